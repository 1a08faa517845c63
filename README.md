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
 | leed_tia  fully differential two-stage OTA, 20 kOhm          |
 | Rf, 0.45 pF Cf, resistive-sense CMFB against VCM,            |
 | output clamps to VSS while EN is low                         |
 +-----------------+-------------------+------------------------+
                   OUTP                OUTN
```

## Results

The figures below come from the CI run of commit b6f1e84 on 2026-12-23, before EN, its power-down
devices and the common-mode mend were added, and are not yet replaced by a run of this design. They come from `.ci/run`, which calls
`make test` and so `signoff run` on both configurations, unless a row names another run. Every
whole-DAC bench simulates the drawn leed_array as Magic extracts it (capacitance only), with the
other blocks on the schematic and their estimated wire loads, and the logic as the kit's cells.
Rows with mismatch give the range over the two fixed seeds. The whole run took 22.6 minutes on
8 cores and ended SIGNOFF PASS for both `signoff/leed.toml` and `signoff/leed_array.toml`, with
every planted fault caught. What is still open stands in `signoff/pending`, which signoff does not
judge.

| Row | Limit | tt 27 °C 1.8 V | ss −40 °C 1.7 V | ff 125 °C 1.9 V |
|---|---|---|---|---|
| function, code error (LSB) | ≤ 1 | 0.123 | 0.127 | 0.118 |
| settling of a full-scale step (ns) | ≤ 80 | 47.9 | 64.0 | 33.2 |
| power (mW) | ≤ 4 at tt | 2.42 | | |
| \|DNL\| (LSB), two seeds | ≤ 0.5 | 0.082 to 0.127 | 0.096 to 0.149 | 0.068 to 0.106 |
| \|INL\| (LSB), two seeds | ≤ 1.0 | 0.370 to 0.482 | 0.434 to 0.566 | 0.308 to 0.402 |
| full scale after trim (%) | ±1 | −0.55 | −0.63 | +0.51 |
| trim range down (%) | ≤ −20 | −23.1 | −23.2 | −23.3 |
| trim range up (%) | ≥ 20 | +21.7 | +21.8 | +22.1 |
| full scale untrimmed (%) | printed | +4.0 | +12.4 | −1.0 |
| full-scale drift from a 27 °C trim (%) | printed | −0.5 | −3.9 | +9.3 |
| the same with a poly-referenced IREF (%) | printed | +0.7 | −0.5 | +2.5 |
| phase margin (°) | ≥ 55 | 71.7 | 78.9 | 63.8 |
| common-mode phase margin (°) | ≥ 45 | 58.8 | 63.8 | 51.5 |
| start-up common-mode error (mV) | ≤ 20 | 0.3 | 6.3 | 5.5 |
| start-up full scale (V) | 1.70 to 2.55 | 2.122 | 2.295 | 2.022 |
| start-up with IREF and VCM late (mV), own row | ≤ 20 | 0.3 | 6.3 | 5.5 |
| VBP settling after IREF arrives (µs) | printed | 4.59 | 4.71 | 4.41 |
| output noise, 10 Hz to 5 MHz (µV rms), an estimate from .noise | ≤ 300 | 196.8 | 200.9 | 197.6 |
| output common mode − VCM at codes 0, 128, 255 (mV), own row, two seeds | ≤ 20 | 4.3 to 6.2 | 12.7 to 12.8 | 1.6 to 3.6 |
| VBP at TRIM 31 (V), own row, two seeds | ≥ 0.35 | 0.630 to 0.633 | 0.429 to 0.432 | 0.873 to 0.876 |
| cascode gate at TRIM 31 (V), own row, two seeds | ≥ 0.25 | 0.720 to 0.730 | 0.489 to 0.499 | 0.962 to 0.971 |
| \|DNL\| of the extracted array alone (LSB), two seeds | ≤ 0.5 | 0.091 to 0.167 | 0.106 to 0.196 | 0.076 to 0.139 |
| model against transistor INL, per code (LSB), two seeds | ≤ 0.2 at tt | 0.023 to 0.024 | | |
| model: SFDR of a 0.9985 MHz tone under gradients (dBc), stretch | ≥ 60 | 62.90 | 62.89 | 62.90 |
| model: tour over raster worst \|INL\| under gradients, stretch | ≤ 0.25 | 0.302, missed | 0.302, missed | 0.303, missed |
| model: output noise beside the transistor `.noise` (µV rms) | printed | 196.8, 196.8 | 200.9, 200.9 | 197.6, 197.6 |
| logic testbench mismatches, unknown outputs after reset (RTL) | 0, 0 | 0, 0 | | |
| logic setup and hold slack, slow and fast Liberty, 5 % derate (ns) | ≥ 0 | 76.5, 0.31 | | |
| logic detailed-route violations | 0 | 0 | | |

Commit b6f1e84 widened the trim step and changed the bias devices, which moves ngspice's
mismatch draws, so each seed is now another part than in the earlier runs. With the same
array, the worst |INL| of the two seeds rose from 0.256 to 0.566 LSB, and the model still
tracks each seed to within 0.024 LSB.

The model rows come from `leed/model.py` fed by block runs of the same netlist at each corner
(`doc/notes/model.md`), and the noise figures of the model and of `.noise` are both estimates.
The logic rows have no transistor corner: the testbenches run the RTL in Icarus, and the flow
times the routed logic at the kit's slow and fast Liberty corners (`doc/notes/leed_logic_flow.md`).
The datasheet is `doc/datasheet.md`. The benches that make each figure are in
`doc/notes/benches.md`. The array row is `signoff/leed_array.toml`, whose drawn array also
passes DRC (the kit's KLayout deck and Magic's full rules) and LVS, and
whose two layout faults are caught. The static bench also prints the operating point at full
scale. At tt with seed 1 it gives an LSB of 8.05 mV at TRIM 16, VBP 0.653 V and 0.379 V across each unit
device. The powerup bench reads its outputs from 6.94 µs because VBP needs up to 4.7 µs after
IREF arrives, as the table shows.

Two runs outside CI complete the picture, both on the current design. `make crossings` ran the
short benches at five more combinations of supply, temperature and passives (runs R10 and R11 in
`doc/notes/crossings.md`). `make mc` ran the static bench over 100 seeds at tt and ss with the
extracted array (`doc/mc/summary.md`): no seed missed a row, and the worst figures were 0.68 LSB
of INL, 0.22 LSB of DNL and 17.6 mV of output common mode. The open points are in
`signoff/pending`.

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
| `make all` | writes the array netlist from the tour table, draws the array in Magic (`make layout`) and synthesises the logic to kit cells |
| `make test` | pytest, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` (this is what CI runs) |
| `make run` | simulates the whole DAC at the typical corner and prints every figure |
| `make plots` | redraws the datasheet's plots in `doc/plots/` from the last `signoff run signoff/leed.toml` (`PLOT_PYTHON` names a Python with matplotlib) |
| `make flow` | places and routes leed_logic with the stock OpenROAD flow in `build/flow` and prints its slack and routing figures (`doc/notes/leed_logic_flow.md`) |
| `make crossings` | runs the short benches at the crossings of supply, temperature and passives, and powerup, tran and powerdown at two of them (outside CI, `doc/notes/crossings.md`) |
| `make mc` | runs the static bench with 100 fixed seeds at tt_27C_1v80 and ss_m40C_1v70 and writes `doc/mc/static_mc.csv` and `doc/mc/summary.md` (outside CI; `MC_WORKERS` sets the cores, 8 by default) |

`.ci/run` installs what the checks use and calls `make test`.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one block a file (`leed_bias`, `leed_array`, `leed_sink`, `leed_ota_core`, `leed_ota_sense`), and the parent levels `leed_ota`, `leed_tia` and `leed` |
| `design/` | Beverley's tour table |
| `rtl/` | `leed_logic.sv` |
| `tb/` | ngspice benches and the logic's SystemVerilog testbenches |
| `leed/` | tour reader, array netlist generator, tour check of the drawn array, measurement, trim, the model and its bench, the logic testbench runner, mismatch statistics and flow scripts |
| `layout/` | Magic script that draws `leed_array`, and the script of its plot |
| `flow/` | Yosys synthesis script and its make rules, and the OpenROAD flow's configuration, SDC and hooks |
| `signoff/` | `leed.limits.toml` and `leed_array.limits.toml` (the specification's limits), the locked limits of the blocks still to be drawn (`leed_bias`, `leed_sink`, `leed_tia`, `leed_macro`), `leed.toml`, `leed_array.toml`, `pending`, and `crossings/` for `make crossings` |
| `tests/` | pytest and its cases |
| `doc/` | `datasheet.md` with its plots in `plots/` (from `plots.py`), design notes, `design_review.rst`, the layout picture and the mismatch statistics in `mc/` |

`spice/leed_array.spice` is generated by `python3 -m leed.array_netlist` from `design/tour.txt`,
and the sign-off checks that the committed copy equals a fresh one.
