LEED power-down: EN falls while codes run, then the idle current with CLK stopped
.include ../spice/leed_bias.spice
.include ../spice/leed_array.spice
.include ../spice/leed_sink.spice
.include ../spice/leed_ota_core.spice
.include ../spice/leed_ota_sense.spice
.include ../spice/leed_feedback.spice
.include ../spice/leed_ota.spice
.include ../spice/leed_tia.spice
.include ../spice/leed.spice
.include ../spice/leed_wires.spice
.include ../build/logic/leed_logic.spice

* No KLU: while EN is low it takes about 37 Newton iterations a time point against 4 with the
* default solver and holds the step near 1 ns, so the run at ss, -40 C never ended (doc/notes/benches.md).

* SUPPLIES
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* IREF SOURCE
* A pfet mirror on its own supply, as an SoC reference would feed the pin. While the macro is
* off, the pin rises to the mirror's compliance and its current falls to what the pin leaks.
* vmeas reads the current into IREF.
vsrc src 0 {vdd}
iset srcd 0 10u
xsrcd srcd srcd src src sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrco iref_out srcd src src sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmeas iref_out IREF 0
cpin IREF 0 1p

vvcm vcm_drive 0 0.9
rvcm vcm_drive VCM 1k

* TRIM 16
rtrim4 VDDD TRIM4 1k
rtrim0 0 TRIM0 1k
rtrim1 0 TRIM1 1k
rtrim2 0 TRIM2 1k
rtrim3 0 TRIM3 1k

* CLOCK, RESET, EN AND CODE, 1 ns edges through 100 Ohm
* Reset is released at 120 ns and the edges at 350 and 450 ns load codes 255 and 0. EN falls
* at 520 ns, while code 0 is being driven, and the clock stops after its edge at 550 ns. The
* code changes to 255 at 1.2 us, because the decoder switches with EN low too, and the idle
* current is then read from 2 to 2.5 us with every input still.
vclk clk_drive 0 pulse(0 {vddd} 50n 1n 1n 49n 100n 6)
rclk clk_drive CLK 100
vrst rst_drive 0 pwl(0 0 120n 0 121n {vddd})
rrst rst_drive RST_N 100
ven en_drive 0 pwl(0 {vddd} 520n {vddd} 521n 0)
ren en_drive EN 100
vcode code_drive 0 pwl(0 0 300n 0 301n {vddd} 400n {vddd} 401n 0 1.2u 0 1.201u {vddd})
rcode0 code_drive CODE0 100
rcode1 code_drive CODE1 100
rcode2 code_drive CODE2 100
rcode3 code_drive CODE3 100
rcode4 code_drive CODE4 100
rcode5 code_drive CODE5 100
rcode6 code_drive CODE6 100
rcode7 code_drive CODE7 100

* DEVICE UNDER TEST
xdac VDDA VDDD 0 IREF VCM CLK RST_N EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUTP OUTN leed
xwires 0 xdac.xcore.SUMP xdac.xcore.SUMN xdac.xcore.VBP xdac.xcore.VCASP xdac.xcore.VBN xdac.xcore.VBNC xdac.xcore.IBO OUTP OUTN xdac.xcore.OFF xdac.xcore.ENA leed_analog_wires
xlinewires 0 CLK xdac.T1 xdac.T2 xdac.T3 xdac.T4 xdac.T5 xdac.T6 xdac.T7 xdac.T8 xdac.T9 xdac.T10 xdac.T11 xdac.T12
+ xdac.T13 xdac.T14 xdac.T15 xdac.T16 xdac.T17 xdac.T18 xdac.T19 xdac.T20 xdac.T21 xdac.T22 xdac.T23 xdac.T24
+ xdac.T25 xdac.T26 xdac.T27 xdac.T28 xdac.T29 xdac.T30 xdac.T31 xdac.T32 xdac.T33 xdac.T34 xdac.T35 xdac.T36
+ xdac.T37 xdac.T38 xdac.T39 xdac.T40 xdac.T41 xdac.T42 xdac.T43 xdac.T44 xdac.T45 xdac.T46 xdac.T47 xdac.T48
+ xdac.T49 xdac.T50 xdac.T51 xdac.T52 xdac.T53 xdac.T54 xdac.T55 xdac.T56 xdac.T57 xdac.T58 xdac.T59 xdac.T60
+ xdac.T61 xdac.T62 xdac.T63 xdac.TB1 xdac.TB2 xdac.TB3 xdac.TB4 xdac.TB5 xdac.TB6 xdac.TB7 xdac.TB8 xdac.TB9
+ xdac.TB10 xdac.TB11 xdac.TB12 xdac.TB13 xdac.TB14 xdac.TB15 xdac.TB16 xdac.TB17 xdac.TB18 xdac.TB19 xdac.TB20 xdac.TB21
+ xdac.TB22 xdac.TB23 xdac.TB24 xdac.TB25 xdac.TB26 xdac.TB27 xdac.TB28 xdac.TB29 xdac.TB30 xdac.TB31 xdac.TB32 xdac.TB33
+ xdac.TB34 xdac.TB35 xdac.TB36 xdac.TB37 xdac.TB38 xdac.TB39 xdac.TB40 xdac.TB41 xdac.TB42 xdac.TB43 xdac.TB44 xdac.TB45
+ xdac.TB46 xdac.TB47 xdac.TB48 xdac.TB49 xdac.TB50 xdac.TB51 xdac.TB52 xdac.TB53 xdac.TB54 xdac.TB55 xdac.TB56 xdac.TB57
+ xdac.TB58 xdac.TB59 xdac.TB60 xdac.TB61 xdac.TB62 xdac.TB63 xdac.B0 xdac.B1 xdac.BB0 xdac.BB1 leed_logic_wires
cloadp OUTP 0 2p
cloadn OUTN 0 2p

.control
save v(outp) v(outn) v(iref) i(vdda) i(vddd) i(vmeas)
* A 100 ns print step lets the quiet stretch run on long time steps, because every time
* point costs the logic cells. The clock and code edges still break the steps.
tran 100n 2.5u

* IDLE CURRENT, EN LOW AND CLK STOPPED
let supply_ua = 1e6*(-i(vdda) - i(vddd) + i(vmeas))
meas tran idle_ua avg supply_ua from=2u to=2.5u
meas tran idle_vdda_ua avg i(vdda) from=2u to=2.5u
meas tran idle_vddd_ua avg i(vddd) from=2u to=2.5u
meas tran idle_iref_ua avg i(vmeas) from=2u to=2.5u
meas tran iref_off_v find v(iref) at=2.5u
let off_out = abs(v(outp)) + abs(v(outn))
meas tran off_out_v max off_out from=2u to=2.5u
let idle_vdda_ua = -1e6*idle_vdda_ua
let idle_vddd_ua = -1e6*idle_vddd_ua
let idle_iref_ua = 1e6*idle_iref_ua
print idle_ua idle_vdda_ua idle_vddd_ua idle_iref_ua iref_off_v off_out_v
.endc
