# LEED

LEED is an 8-bit segmented current-steering DAC hard macro on SKY130 (sky130A) for the bias, trim
and waveform outputs of a sensor-interface SoC. It updates at 10 MS/s and drives 2.04 V
peak-to-peak differential at 0.9 V common mode into 2 pF per side, from a 1.7 to 1.9 V supply
over −40 to 125 °C. The six upper code bits switch 63 unary cells of 4 LSB and the two lower bits
a 1 LSB and a 2 LSB cell. The cells sit in an 8x8 array in the order of Beverley's semi-magic
knight tour, so a gradient across the array largely cancels along the code. A fully differential
transimpedance amplifier with 20 kOhm feedback turns the 51 µA full scale into the output
voltage, and a 5-bit trim sets the full scale.

## Block diagram

```
 CODE[7:0] CLK RST_N   EN          TRIM[4:0]   IREF
       |           |    +-----------+  |          |
       |           |    |           |  |          |
 +-----v-----------v----v-+     +---v--v----------v------------+
 | leed_logic             |     | leed_bias                    |
 | thermometer and        |     | cascoded nfet mirror, 5-bit  |
 | retiming flops         |     | trim bank, cascode, OTA bias |
 |                        |     | EN buffers, power-down clamps|
 +-----+------------------+     +--+-----------+---------+--+--+
       | T, TB [63:1]              | IBP       | VBN     |  | IBO, OFF, ENA
       | B, BB [1:0]               |           |         |  |
 +-----v---------------------------v--+   +----v-----+   |  |
 | leed_array  8x8 knight-tour        |   | leed_sink|   |  |
 | pfet unit cells, cascodes,         |   | 2 x 25.5 |   |  |
 | switch pairs, VBP diode            |   | uA       |   |  |
 +-------+---------------+------------+   +--+----+--+   |  |
         | SUMP          | SUMN              |    |      |  |
         +-----------------------------------+    |      |  |
         |               +------------------------+      |  |
 +-------v---------------v-------------------------------v--v--+
 | leed_tia  leed_ota_core: fully differential two-stage OTA,   |
 | output clamps to VSS while EN is low; leed_ota_sense:        |
 | resistive-sense CMFB against VCM; leed_feedback: 20 kOhm Rf, |
 | 0.45 pF Cf                                                   |
 +-----------------+-------------------+------------------------+
                   OUTP                OUTN
```

## Results

The whole-DAC figures below come from the CI run of commit d08edfa on 2026-12-24 (`.ci/run`,
which calls `make test` and so `signoff run` on every configuration), unless a row names another
run. Every whole-DAC bench simulates every analog leaf (leed_array, leed_bias, leed_sink,
leed_ota_core, leed_ota_sense and leed_feedback) as Magic extracts it, capacitance only, with the
estimated wire loads between the leaves (below) and the logic as the kit's cells. Rows with
mismatch give the range over the two fixed seeds. That run ended SIGNOFF PASS for
`signoff/leed.toml` (28 of 28 rows, and the faults `miller_capacitor`, `decoder_threshold` and
`iref_switch` caught at −5.7° to −14.9°, 124 mismatches and 10.09 µA), `signoff/leed_array.toml`
(with `two_lsb_cell` caught at |DNL| 1.10 to 1.15 LSB), `signoff/leed_bias.toml`,
`signoff/leed_sink.toml` and `signoff/leed_tia.toml` (with `feedback_crossed` caught by LVS).
It took 52.6 minutes on 8 cores and 189 CPU minutes, with nothing else running, against the aim
of 30 minutes (`ci_time` in `signoff/pending`). An earlier run in this issue's working history
(f932c7b, recommitted as b2a2eb9 and d08edfa with the same circuits, layouts and benches, and a
tb/loop.sp edit that changes no figure) gave the same figures and took 73.4 minutes and 256 CPU
minutes; the cause of that spread was not traced. `make test` runs at most as many simulations
at once as the machine has cores, so on a 2-core machine the 189 CPU minutes come to about 95
minutes of wall time, under the 120 minutes that such a machine allows; a 2-core run was not
made. The run of d2a154a, with the TIA on the schematic, took 58.6 minutes and 203 CPU minutes.
In the run of f932c7b the static runs took 5 to 6 minutes each against 3.5 on d2a154a, from the
drawn TIA's parasitics, and the TIA's own configuration adds about 4 minutes. What is still open
stands in `signoff/pending`, which signoff does not judge.

The drawing of the TIA was done on a working history whose commits did not reach the
repository: it was recommitted whole as b2a2eb9 (circuits, layouts, configurations, benches)
and d08edfa (notes and results). The notes still name the working commits on which their runs
were made (f932c7b, d42c705, 58df0f2, ed1256b and 1455d96; 9f308da, 25fb95e, 88b175c, 0a083dc and
36c229b of the OTA core; ca318ec, da1e5d9, d4ab709, 728a801 and 18aa617 of the sense network),
and those names cannot be checked out here. The circuits and layouts of f932c7b and d42c705
are those of b2a2eb9.

| Row | Limit | tt 27 °C 1.8 V | ss −40 °C 1.7 V | ff 125 °C 1.9 V |
|---|---|---|---|---|
| function, code error (LSB) | ≤ 1 | 0.061 | 0.067 | 0.058 |
| settling of a full-scale step (ns) | ≤ 80 | 48.7 | 65.0 | 34.0 |
| power (mW) | ≤ 4 at tt | 2.45 | | |
| \|DNL\| (LSB), two seeds | ≤ 0.5 | 0.110 to 0.120 | 0.128 to 0.141 | 0.093 to 0.099 |
| \|INL\| (LSB), two seeds | ≤ 1.0 | 0.218 to 0.351 | 0.256 to 0.409 | 0.181 to 0.294 |
| full scale after trim (%) | ±1 | +0.53 | +0.69 | −0.11 |
| trim range down (%) | ≤ −20 | −23.3 | −23.3 | −23.7 |
| trim range up (%) | ≥ 20 | +21.9 | +21.9 | +22.4 |
| full scale untrimmed (%) | printed | +3.5 | +12.2 | −1.6 |
| full-scale drift from a 27 °C trim (%) | printed | +0.5 | −2.6 | +8.7 |
| the same with a poly-referenced IREF (%) | printed | +0.3 | −0.8 | +1.9 |
| phase margin (°) | ≥ 55 | 71.9 | 79.3 | 63.8 |
| common-mode phase margin (°) | ≥ 45 | 62.0 | 62.0 | 58.6 |
| start-up common-mode error (mV) | ≤ 20 | 0.57 | 0.26 | 0.98 |
| start-up full scale (V) | 1.70 to 2.55 | 2.113 | 2.289 | 2.008 |
| start-up with IREF and VCM late (mV), own row | ≤ 20 | 0.57 | 0.26 | 0.98 |
| full scale within 0.5 LSB after the supply ramp starts (µs) | printed | 5.98 | 6.18 | 5.70 |
| full scale within 0.5 LSB after IREF arrives late (µs) | printed | 5.70 | 5.78 | 5.53 |
| VBP within 2 mV after IREF arrives (µs) | printed | 4.67 | 4.78 | 4.49 |
| output noise, 10 Hz to 5 MHz (µV rms), an estimate from .noise | ≤ 300 | 195.8 | 200.0 | 196.6 |
| output common mode − VCM at codes 0, 128, 255 (mV), own row, two seeds | ≤ 20 | 2.4 to 4.6 | 2.2 to 4.6 | 2.7 to 4.9 |
| VBP at TRIM 31 (V), own row, two seeds | ≥ 0.35 | 0.628 to 0.636 | 0.427 to 0.435 | 0.871 to 0.879 |
| cascode gate at TRIM 31 (V), own row, two seeds | ≥ 0.25 | 0.708 to 0.740 | 0.475 to 0.510 | 0.951 to 0.981 |
| idle current, EN low, into VDDA, VDDD and IREF (µA), own row | ≤ 1 at tt | 0.0793 | 0.053, printed | 21.3, printed |
| wake-up from EN rising, TRIM 16 and 0 (µs), own row | ≤ 10 | 5.80, 6.93 | 5.91, 7.07 | 5.60, 6.65 |
| output common mode after wake-up (mV), own row | ≤ 20 | 0.56 | 0.24 | 0.97 |
| \|DNL\| of the extracted array alone (LSB), two seeds | ≤ 0.5 | 0.133 to 0.139 | 0.155 to 0.163 | 0.111 to 0.116 |
| trim span of the extracted bias alone (%), two seeds | ≥ 20 | 22.20 to 22.29 | 22.20 to 22.28 | 22.59 to 22.85 |
| noise of the extracted sinks alone through 20 kOhm (µV rms) | ≤ 212 | 144.4 | 136.9 | 156.3 |
| phase margin of the extracted TIA leaves, schematic bias, array and sinks (°) | ≥ 55 | 70.4 | 77.1 | 62.3 |
| model against transistor INL, per code (LSB), two seeds | ≤ 0.2 at tt | 0.0092, 0.0089 | | |
| model: full-scale shift under gradients, reference where drawn (%), own row | ≤ 0.2 | 0.0046 | 0.0046 | 0.0046 |
| model: SFDR of a 0.9985 MHz tone under gradients (dBc), stretch | ≥ 60 | 62.90 | 62.90 | 62.91 |
| model: tour over raster worst \|INL\| under gradients, stretch | ≤ 0.25 | 0.303, missed | 0.303, missed | 0.303, missed |
| model: output noise beside the transistor `.noise` (µV rms) | printed | 195.8, 195.8 | 200.0, 200.0 | 196.6, 196.6 |
| logic testbench mismatches, unknown outputs after reset (RTL) | 0, 0 | 0, 0 | | |
| logic setup and hold slack, slow and fast Liberty, 5 % derate (ns) | ≥ 0 | 76.3, 0.31 | | |
| logic detailed-route violations | 0 | 0 | | |

The idle current at ff was traced, on the design before the common-mode spread mend, to the
off-state leakage of the OTA's lvt output loads with their gates at VDDA, about 10 µA each at
125 °C (`doc/notes/crossings.md`). Only the typical corner budgets it. The idle current at tt fell
from 0.122 µA in the first CI run of this design's power-down (89950ff) to 0.076 µA with the
spread mend, which was not traced.

### Wires that are still estimates

Every device of the analog core sits in a drawn leaf, and the wiring inside each leaf comes from
Magic's extraction. The runs between the leaves are drawn only when the macro is assembled, so
the decks load them with the estimates in `spice/leed_wires.spice`:

| Net | Run | Estimate |
|---|---|---|
| SUMP, SUMN | array to the OTA core and the feedback network | 10 fF each |
| VBP, VCASP | bias to the array | 10 fF each |
| VBN, VBNC | bias to the sinks | 20 fF each |
| IBO | bias to the OTA core | 20 fF |
| OFF, ENA | bias to the OTA core's clamps | 10 fF each |
| OUTP, OUTN | OTA core to the sense and feedback networks and the macro's edge | 30 fF each |
| T1 to T63, TB1 to TB63, B0, B1, BB0, BB1 | logic to the array | 15 fF each |
| CLK | clock spine of the logic | 30 fF |

CMS, the run from the sense network to the CMFB pair's gate, carries no estimate. Each
femtofarad there costs about 0.1° of common-mode phase margin (`doc/notes/leed_ota.md`), and the
two leaves are meant to abut.

### What drawing the TIA moved

The last CI run with the OTA core, its sense network and the feedback on the schematic is that of
af2dcda. Since then the three leaves are drawn (`doc/notes/leed_ota.md`,
`doc/notes/leed_ota_sense.md`, `doc/notes/leed_feedback.md`, picture `doc/leed_tia.png`), Rf and
Cf moved out of leed_tia into leed_feedback as four segments a side, the sense resistors became
eight segments a side, Rdeg grew from L=0.5 to 0.52 for the kit generator's rules, and the loop
deck takes the shared wire loads. The rows that moved by more than their last printed digit:

| Row | af2dcda, tt / ss / ff | d08edfa, tt / ss / ff | Cause of the change |
|---|---|---|---|
| phase margin (°) | 72.7 / 80.6 / 64.4 | 71.9 / 79.3 / 63.8 | the extracted fold nodes, about 58 fF each |
| common-mode phase margin (°) | 64.1 / 64.7 / 60.4 | 62.0 / 62.0 / 58.6 | the tail, CMS, vcmfb and vslow wiring of the drawn core |
| settling (ns) | 47.2 / 63.4 / 32.9 | 48.7 / 65.0 / 34.0 | the lower phase margin and the 19 fF that each Cf cell adds across Rf |
| code error (LSB) | 0.061 / 0.064 / 0.058 | 0.061 / 0.067 / 0.058 | not traced |
| full scale after trim (%) | +0.60 / +0.70 / +0.07 | +0.53 / +0.69 / −0.11 | not traced; Rf of four segments is within 0.02 % of one piece at tt, which accounts for none of it |
| idle current (µA) | 0.0766 / 0.049 / 20.8 | 0.0793 / 0.053 / 21.3 | not traced |
| start-up common-mode error (mV) | 0.50 / 0.02 / 1.06 | 0.57 / 0.26 / 0.98 | not traced |
| noise (µV rms) | 196.0 / 200.2 / 196.9 | 195.8 / 200.0 / 196.6 | not traced |

The causes given are read from the extracted netlists and the leaves' own loop runs, and no
further run separated them. The margins that were closest to their limits stay met: the lowest common-mode margin
over the crossings is 53.2° at ss_m40C_1v70_rc_low (55.6° with the schematic core, R13 and R16
in `doc/notes/crossings.md`), and settling is 65.0 ns at ss and 66.5 ns at
ff_125C_1v70_rc_high against 80 ns. INL, DNL, VBP and VCASP at TRIM 31 and the trim's reach are
the same as in af2dcda to their last digit, because the two seeds draw the same mismatch in the
array and the bias. The output common mode with seeds moved within its range (worst 6.9 mV then,
4.9 mV now), because the split devices of the drawn leaves take draws of their own.

### What drawing the bias and the sinks, and the reference inside the array, moved

The last CI run with the bias and the sinks on the schematic and the VBP diode at the ring's
corners is that of 0d3eed8. Since then the bias and the sinks are drawn and simulated as
extracted, the diode units sit inside the array (16 of its 64 positions, with a dummy fifth unit
in the rest), and the array gained a VDDA met2 shield between the switch tracks and the diode
row (`doc/notes/leed_array_layout.md`). All of it went in together, so the shares are not
separated:

| Row | 0d3eed8, tt / ss / ff | af2dcda, tt / ss / ff | Cause of the change |
|---|---|---|---|
| function, code error (LSB) | 0.123 / 0.127 / 0.118 | 0.061 / 0.064 / 0.058 | the shield, which takes the switch lines' kick off the diode row and VBP |
| settling (ns) | 47.9 / 64.3 / 33.2 | 47.2 / 63.4 / 32.9 | not traced |
| model against transistor INL (LSB) | 0.024 | 0.009 | the same kick, which the model does not carry |
| wake-up, TRIM 0 (µs) | 6.82 / 6.99 / 6.54 | 6.93 / 7.08 / 6.65 | about 60 fF more on VBP and 356 fF on the diode units' drain net |
| full scale untrimmed (%) | +4.0 / +12.5 / −1.0 | +3.6 / +12.2 / −1.4 | new mismatch draws of the diode units and the drawn bias |
| trim range up (%) | +21.7 / +21.8 / +22.1 | +21.9 / +21.9 / +22.4 | the split devices of the drawn bias (`doc/notes/leed_bias.md`) |
| phase margin (°) | 72.7 / 80.6 / 64.4 | 72.7 / 80.6 / 64.4 | none |
| common-mode phase margin (°) | 64.0 / 64.5 / 60.4 | 64.1 / 64.7 / 60.4 | none to speak of |
| noise (µV rms) | 196.8 / 200.9 / 197.7 | 196.0 / 200.2 / 196.9 | not traced |

The rows with seeds (INL, DNL, output common mode, VBP and VCASP at TRIM 31) take new draws on
the new and split devices, so the two seeds are other parts than in 0d3eed8 and are not compared
here. The model places the reference where it is drawn and gives a full-scale shift under the
gradients of 0.0046 %, against 1.214 % for the old corner pieces (`doc/notes/model.md`).

### What the power-down devices and the common-mode mends cost

The last run before EN was added is the CI run of b6f1e84. Since then the IREF switch, the
clamps on every bias node and the output pull-downs went in, together with the two common-mode
mends of `doc/notes/leed_ota.md` (the balance of the CMFB mirrors and the spread under
mismatch). Each row below was run once with all of them in, so their shares are not separated.
No margin of the specification was given away:

| Row | b6f1e84, tt / ss / ff | 0d3eed8, tt / ss / ff | Cause of the change |
|---|---|---|---|
| settling (ns) | 47.9 / 64.0 / 33.2 | 47.9 / 64.3 / 33.2 | the pull-downs (about 2 fF beside 2 pF) and the mends, not separated |
| full scale after trim (%) | −0.55 / −0.63 / +0.51 | −0.54 / −0.62 / +0.51 | the IREF switch in the reference path, the only change there |
| power at tt (mW) | 2.42 | 2.45 | the follower of the first mend (11 µA, 20 µW); the rest not traced |
| phase margin (°) | 71.7 / 78.9 / 63.8 | 72.7 / 80.6 / 64.4 | the first mend and the pull-downs, not separated |
| common-mode phase margin (°) | 58.8 / 63.8 / 51.5 | 64.0 / 64.5 / 60.4 | both mends; the second lowered ss by 2.8° against the first alone |
| noise (µV rms) | 196.8 / 200.9 / 197.6 | 196.8 / 200.9 / 197.7 | none |
| start-up common-mode error (mV) | 0.3 / 6.3 / 5.5 | 0.50 / 0.03 / 1.06 | the mends |
| start-up full scale (V) | 2.122 / 2.295 / 2.022 | 2.121 / 2.294 / 2.021 | the IREF switch, as for the trimmed full scale |

Settling at ss gave up 0.3 ns of its 16 ns of margin, and the trimmed full scale moved by a
hundredth of a percent. The common-mode phase margin at ss fell from 67.3° with the first mend
to 64.5° with the second, of which an estimate in its note gives about 1.6° to the doublet of
the slow fold units, while the lowest margin over the corners rose from 53.8° to 60.4°. The power-down devices take mismatch
draws of their own, so the two seeds are other parts than in b6f1e84, and the rows with seeds
are not compared here.

The model rows come from `leed/model.py` fed by block runs of the same netlist at each corner
(`doc/notes/model.md`), and the noise figures of the model and of `.noise` are both estimates.
The logic rows have no transistor corner: the testbenches run the RTL in Icarus, and the flow
times the routed logic at the kit's slow and fast Liberty corners (`doc/notes/leed_logic_flow.md`).
The datasheet is `doc/datasheet.md`. The benches that make each figure are in
`doc/notes/benches.md`. The array, bias, sink and TIA rows are `signoff/leed_array.toml`, `signoff/leed_bias.toml`,
`signoff/leed_sink.toml` and `signoff/leed_tia.toml`, whose drawn leaves also pass DRC (the kit's
KLayout deck and Magic's full rules) and LVS. The array's three layout faults and the slip planted
in the drawn feedback network are caught. The static bench also prints the operating point at full
scale. A run of it at tt without mismatch on 5c3c751 (`signoff sim signoff/leed.toml static --corner
tt_27C_1v80 --samples 0`) gives an LSB of 8.30 mV at TRIM 16, VBP 0.650 V and 0.402 V
across each unit device. The powerup bench reads its outputs from 6.94 µs because the full scale needs
up to 6.2 µs from the start of the supply ramp to settle within 0.5 LSB, as the table shows.

Runs outside CI complete the picture, with every analog leaf drawn (d42c705, a commit of
the working history recommitted as b2a2eb9, with its circuits and layouts). The loop bench ran
at the six crossings of `make crossings` with seeds 1 and 2, and
tran and powerup at the two crossings that threaten them most (R16 and R17 in
`doc/notes/crossings.md`). The least margins are 61.8° differential at ss_125C_1v90_rc_low and
53.2° common mode at ss_m40C_1v70_rc_low, settling is 66.5 ns at ff_125C_1v70_rc_high, and the
start-up full scale there is 2.605 V, still above its window. The rest of `make crossings`
(static and trim at the crossings, powerdown, wakeup, bias and sink) was not rerun on the drawn
TIA. `make mc MC_SAMPLES=40` ran the static bench over 40 fixed seeds at tt and ss
(`doc/mc/summary.md`), 40 of the 100 seeds a corner because the 200 runs would have taken about
three hours. No seed missed a row. The worst INL was 0.56 LSB and the worst DNL 0.21 LSB. The
output common-mode error had a mean + 3 sigma of 10.2 mV at tt and 10.8 mV at ss (worst 11.7
and 12.1 mV), against 7.8 and 8.5 mV over 100 seeds before the bias, the sinks and the TIA were
drawn. That widening was not traced. Both points stand in `signoff/pending`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | analog supply, 1.7 to 1.9 V |
| VDDD | supply | logic supply, 1.7 to 1.9 V |
| VSS | ground | common ground |
| IREF | input | 10 µA reference current into the macro |
| VCM | input | 0.9 V output common-mode reference |
| CLK | input | 10 MHz clock |
| RST_N | input | asynchronous active-low reset to code 0 |
| EN | input | enable, active high, VDDD domain; low turns every bias current off, holds code 0 and pulls OUTP and OUTN to VSS |
| CODE[7:0] | input | binary code, taken at the rising edge of CLK |
| TRIM[4:0] | input | static full-scale trim, code 16 is the middle |
| OUTP, OUTN | output | V(OUTP) − V(OUTN) = (code − 127.5) × 8 mV once trimmed |

## Building and checking

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice, Magic, Yosys, Icarus Verilog, OpenROAD-flow-scripts (`$FLOW_HOME`), and Python 3 with
NumPy, pytest and the klayout module (the tour check reads the drawn array through it, and
`layout/plot.py` draws its picture). `make plots` also needs matplotlib. `signoff` judges the design against the
specification's limits in `signoff/leed.limits.toml`. Its last line is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list.

| Command | What it does |
|---|---|
| `make all` | writes the array netlist from the tour and diode tables, draws the array, the bias, the sinks and the TIA's three leaves in Magic (`make layout`) and synthesises the logic to kit cells |
| `make test` | pytest, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` (this is what CI runs) |
| `make run` | simulates the whole DAC at the typical corner and prints every figure |
| `make plots` | redraws the datasheet's plots in `doc/plots/` from the last `signoff run signoff/leed.toml` (`PLOT_PYTHON` names a Python with matplotlib) |
| `make flow` | places and routes leed_logic with the stock OpenROAD flow in `build/flow` and prints its slack and routing figures (`doc/notes/leed_logic_flow.md`) |
| `make crossings` | runs the short benches at the crossings of supply, temperature and passives, powerup, tran, powerdown and wakeup at two of them, and the bias and sink benches on the drawn blocks at five (outside CI, `doc/notes/crossings.md`) |
| `make mc` | runs the static bench with 100 fixed seeds at tt_27C_1v80 and ss_m40C_1v70 and writes `doc/mc/static_mc.csv` and `doc/mc/summary.md` (outside CI; `MC_WORKERS` sets the cores, 8 by default) |

`.ci/run` installs what the checks use and calls `make test`.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one block a file (`leed_bias`, `leed_array`, `leed_sink`, `leed_ota_core`, `leed_ota_sense`, `leed_feedback`), the parent levels `leed_ota`, `leed_tia` and `leed`, and the estimated wire loads between blocks that only the decks include (`leed_wires`) |
| `design/` | Beverley's tour table and the places of the VBP diode units |
| `rtl/` | `leed_logic.sv` |
| `tb/` | ngspice benches and the logic's SystemVerilog testbenches |
| `leed/` | tour reader, array netlist generator, tour check of the drawn array, measurement, trim, the model and its bench, the logic testbench runner, mismatch statistics, the output common-mode spread study (`cm_spread`) and flow scripts |
| `layout/` | Magic scripts that draw `leed_array`, `leed_bias`, `leed_sink`, `leed_ota_core`, `leed_ota_sense` and `leed_feedback`, their shared drawing helpers, and the script of their pictures |
| `flow/` | Yosys synthesis script and its make rules, and the OpenROAD flow's configuration, SDC and hooks |
| `signoff/` | `leed.limits.toml`, `leed_array.limits.toml`, `leed_bias.limits.toml`, `leed_sink.limits.toml` and `leed_tia.limits.toml` (the specification's limits), the locked limits of the macro still to be assembled (`leed_macro`) and of the 10-bit member still to be built (`leed10`), a configuration for the whole DAC and for each drawn block (`leed.toml`, `leed_array.toml`, `leed_bias.toml`, `leed_sink.toml`, `leed_tia.toml`), `pending`, and `crossings/` for `make crossings` |
| `tests/` | pytest and its cases |
| `doc/` | `datasheet.md` with its plots in `plots/` (from `plots.py`), design notes, `design_review.rst`, the layout pictures of the drawn blocks and the mismatch statistics in `mc/` |

`spice/leed_array.spice` is generated by `python3 -m leed.array_netlist` from `design/tour.txt`,
and the sign-off checks that the committed copy equals a fresh one.
