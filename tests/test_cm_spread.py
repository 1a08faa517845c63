from leed import cm_spread

RUN = """* run at ss
.option seed=1 reltol=1e-4
.subckt leed_static_line T TB k=1
vt t_drive 0 pwl(0 0 {4*k*hold-settle} 0 {4*k*hold-settle+1n} {vddd})
rt t_drive T 1k
.ends leed_static_line
xline1 T1 TB1 leed_static_line k=1
vb0 b0_drive 0 pulse(0 {vddd} {hold-settle} 1n 1n {hold-1n} {2*hold})
rb0 b0_drive B0 1k
rbb1 bb1_drive BB1 1k
.control
tran 250n 64u 0 20n
.endc
.param MC_MM_SWITCH=1
"""


def test_deck_holds_codes_and_seed():
    text = cm_spread.deck(RUN, 7, ".control\nop\n.endc\n")
    assert ".option seed=7 " in text
    assert "xline1 T1 TB1 code leed_static_line k=1" in text
    assert "vcode code 0 0" in text and "pulse" not in text and "tran" not in text
    assert ".param MC_MM_SWITCH=1" in text


def test_nominal_deck_has_no_mismatch():
    text = cm_spread.deck(RUN, 1, cm_spread.control(), mismatch=False)
    assert ".param MC_MM_SWITCH=0" in text
    assert 'echo "NOM @m.xdac.xtia.xota.xcore.xcma.msky130_fd_pr__nfet_01v8_lvt' in text


def test_seed_control_restores_every_device():
    nominal = {device: 0.01 for devices in cm_spread.GROUPS.values() for device in devices}
    text = cm_spread.control(nominal)
    for devices in cm_spread.GROUPS.values():
        for device in devices:
            assert text.count(f"alter {device}") == 3


def test_rows_survive_a_note_inside_a_line():
    log = ("ROW full 0 err_mv=1.5 itail=13Note: Starting dynamic gmin stepping\n"
           "Note: Dynamic gmin stepping completed\n3.2\nROW full 255 err_mv=-2\n")
    assert cm_spread.rows(log) == {("full", 0): {"err_mv": 1.5, "itail": 133.2}, ("full", 255): {"err_mv": -2.0}}


def test_rows_skip_a_partial_line():
    assert cm_spread.rows("ROW full 0 err_mv=1.5 itail=") == {}
