# Planted faults

Each fault is a slip that a designer could make, kept as a patch under `tests/faults/`. Signoff
applies it to a copy of the project, rebuilds what it touches and reruns the row or command that
must catch it. The product carries no switch for any of them.

| Fault | Configuration | The slip | Caught by |
|---|---|---|---|
| `miller_capacitor` | `leed.toml` | the OUTP side's Miller capacitor left out of the schematic and the drawn core | row `phase_margin` |
| `feedback_crossed` | `leed_tia.toml` | in the drawn feedback network, a link of the SUMP chain lands on an N segment | LVS |
| `two_lsb_cell` | `leed_array.toml` | the binary slot draws the second unit of its 2-LSB leg idle, so the leg has one device | row `array_dnl` |
| `iref_switch` | `leed.toml` | the reference resistor tied to the IREF pin ahead of the series switch, in the schematic and the drawn bias alike | row `power_down_current` |
| `decoder_threshold` | `leed.toml` | thermometer line 32 turns on at level 33 in the RTL | row `logic_bench` |
| `array_pitch` | `leed_array.toml` | an array position off the tour pitch | DRC |
| `array_swapped_cells` | `leed_array.toml` | two unary cells take each other's switch lines | `make tourcheck` |

## How far the two-LSB fault moves the figures

With the patch applied to a scratch copy of the project before commit b6f1e84 changed the bias
(and with it the mismatch draws), at tt_27C_1v80 and mismatch sample 1 on the extracted array
(`signoff sim ... static`, and the model bench run on the same header and netlist):

| Figure | Without | With |
|---|---|---|
| model \|DNL\| (LSB) | 0.085 | 1.065 |
| model \|INL\| (LSB) | 0.222 | 1.055 |
| transistor \|INL\| (LSB) | 0.219 | 1.044 |
| model against transistor INL (LSB) | 0.024 | 0.024 |

Without mismatch the static bench read |DNL| 1.016 LSB and |INL| 0.998 LSB. The code 1 to 2
step vanishes and the code 3 to 4 step doubles, so DNL sits near −1 and +1 LSB. The gradient
figures of the model do not move, because they use ideal weights.

In the CI run of commit b6f1e84 the fault runs gave |DNL| of 1.059 to 1.148 LSB at the three
corners with both seeds (row dnl), 110 mismatches for the decoder fault (row logic_bench) and a
phase margin down to 6.0° at ss for the Miller fault (row phase_margin).

The decoder fault gives 110 mismatches in the logic testbench (`python3 -m leed.logic_bench` on
a patched copy).

## Faults moved by the drawn bias

- The first CI run with the drawn bias (af2dcda) missed `iref_switch`: the idle current stayed
  at 0.077 µA with the patch in. The patch still changed only `spice/leed_bias.spice`, and every
  whole-DAC bench now simulates the bias as Magic extracts it, so the slip never reached a
  simulation. A slip in the schematic alone is LVS's to catch in `signoff/leed_bias.toml`. The
  patch now makes the same slip in `layout/leed_bias.tcl` too, as a designer who got the circuit
  wrong would, and the fault rebuilds the layout (`build = "make layout"`).
- The same run spent 44 of its CPU minutes on `two_lsb_cell`, which reran the whole-DAC static
  bench at three corners and two seeds, about 7 minutes each beside the other faults. The slip
  lies in the array, whose own `array_dnl` row reads |DNL| 1.009 LSB with it (array bench, tt,
  no mismatch, on a scratch copy) in about 2 minutes a run, so the fault now sits in
  `signoff/leed_array.toml`. The whole-DAC `dnl` row is unchanged.

In the CI run of d2a154a, `iref_switch` gave 10.08 µA at tt against the limit of 1 µA, and
`two_lsb_cell` gave |DNL| of 1.10 to 1.15 LSB on the array alone at the three corners with both
seeds. The faults of `signoff/leed.toml` took 428 s and those of `signoff/leed_array.toml` 505 s.

## Faults moved by the drawn TIA

- `miller_capacitor` wired the OUTP side's Miller capacitor from foldp in the schematic alone.
  With the core drawn, no whole-DAC bench simulates that schematic, so the slip would have been
  LVS's to catch and the loop row would have missed it, as `iref_switch` did with the bias. The
  core's channel router places its columns from the nets, so the same rewiring is no short patch
  of `layout/leed_ota_core.tcl`. The fault now leaves XCcp out of the schematic and the drawing
  alike and rebuilds the layout.
- With that patch the loop deck printed a phase margin of 349.0 deg at tt and the row passed.
  The uncompensated side lifts the loop's phase through zero before the crossing at 249 MHz,
  where the phase read +169.0 deg, and the deck added 180 to it. The deck now takes the phase
  at each crossing modulo 360 into (-360, 0], so the same run prints -11.0 deg and the row fails
  (scratch copy of 1455d96, `signoff sim signoff/leed.toml loop --corner tt_27C_1v80`). The
  unpatched design prints the same margins as before, because its phases at the crossings lie
  between -180 and 0.
- `feedback_crossed` is new with the drawn feedback network. Rf of both sides is interleaved in
  one row (`doc/notes/leed_feedback.md`), so a link that lands one segment over joins the two
  chains. LVS reports 4 resistors against 2 and 7 nets against 5 (scratch copy, `--only lvs`).
  Swapping two segments' places without their links would keep the netlist, and only a
  mismatch figure could see it.
