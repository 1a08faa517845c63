# Static and noise model

The model (`leed/model.py`) predicts the DAC's static transfer, its linearity under process
gradients and its output noise from a handful of block runs. The model bench
(`leed/model_bench.py`, bench `model` in `signoff/leed.toml`) makes those runs at the corner and
seed that signoff gives it, on the same netlist as the static bench (the drawn array as Magic
extracts it, the other blocks on the schematic), and then runs the static deck itself, so that
model and transistors can be compared code by code.

## Block runs

Every run instantiates the whole analog core exactly as the static bench does and adds its
probes at the top level only. ngspice draws the mismatch of each device in instance order, so an
extra device ahead of the core, or a core built from its leaves in another order, would give the
same seed a different part. The probes are ideal sources on the summing nodes and outputs, which
are test stimuli and not part of the macro.

| Run | What it holds or drives | What the model takes from it |
|---|---|---|
| TIA | code 128, a differential current stepped from −62 to +62 µA into SUMP and SUMN, 250 ns a step | V(OUTP) − V(OUTN) and both summing nodes against the added current |
| cells | summing nodes held at their level from the TIA run, outputs held at 0.9 V, code 0, then each position on alone, all twice with the summing nodes 50 mV apart | each position's current and its change with the summing-node voltage |
| held noise | code 127, summing nodes and outputs held, `.noise` of i(SUMP) − i(SUMN) | current noise density of the cells, sinks, bias and Rf, each summed over its devices |
| loop noise | code 127, the closed TIA with 2 pF loads, `.noise` of V(OUTP, OUTN), then an `.ac` of the transimpedance | the OTA's own output noise, the transimpedance, and the transistor total |
| static | the static bench's deck | transistor INL at every code |

## Equations

Position p (63 unary cells, then the 1-LSB and 2-LSB cells) carries I_p and steers it into SUMP
when on (s_p = +1) and into SUMN when off (s_p = −1). Against code 128, the TIA sees the
differential current

x(c) = Σ_p (s_p(c) − s_p(128)) I_p + Σ_p g_p [ΔV_p(c) − ΔV_p(128)],

where g_p is the position's output conductance and ΔV_p the offset, from the cells run's level,
of the summing node that it steers to. Both summing nodes follow the output, as the TIA run
gives them, so x is found by a few fixed-point steps. The output is the TIA run's transfer
interpolated at x, which carries the OTA's gain over the swing. INL and DNL follow on the
endpoint line, as in the static bench.

The gradient study replaces the measured currents by ideal weights times 1 + e(x, y), with
e = g_l (cos θ x + sin θ y) + g_q (x² + y²) − a0 on the cell centres (x and y from −1 to 1). g_l
gives 2 % peak to peak over the 64 places in every direction, g_q puts the corner cells 1 %
above the centre, and a0 removes the mean. θ runs from 0 to 355° in 5° steps, in tour order
and in raster order, through the same TIA transfer. `inl_ratio` is the tour order's worst |INL|
over the raster order's. `sfdr_dbc` is the tour order's worst SFDR over θ for a full-scale tone
of 409 cycles in 4096 samples at 10 MS/s (0.9985 MHz), coherent so that no window is needed.
The spectrum is static, from the code sequence through the modelled transfer, without settling.

The VBP diode sets VBP so that its units carry IBP. A gradient that moves the diode's units by
g_ref, their mean, and cell k by g_k therefore scales cell k by (1 + g_k)/(1 + g_ref), and the
full scale by the weighted mean of that ratio. `fs_gradient_pct` is the largest |shift| over θ
under the same gradients, with the diode units at the places of `design/diode.txt` on the
cells' scale. The unary cells weigh 4 LSB and the binary slot 3 LSB.

The output noise is

v_n² = Σ_b ∫ |Z(f)|² S_b(f) df + v_OTA²,

over the blocks b of the held-noise run, with Z the transimpedance from i(SUMP) − i(SUMN) to
the output and v_OTA the OTA's share of the loop-noise run. Both the model's figure and the
transistor figure beside it are estimates from `.noise`, at mid-code, over the `.noise` sweep
of 10 Hz to 5 MHz. ngspice has no periodic noise analysis, so the switching of the cells does
not enter either.

## Results

From the model bench in the CI run of commit b6f1e84 at tt_27C_1v80, mismatch sample 1,
extracted array:

| Figure | Model | Transistors |
|---|---|---|
| largest per-code INL difference (LSB) | 0.024 | |
| \|INL\| (LSB) | 0.483 | 0.482 |
| \|DNL\| (LSB) | 0.081 | |
| unit current spread, one sigma (%) | 0.94 | |
| \|INL\| of the TIA alone on ideal cells (LSB) | 0.0004 | |
| output noise (µV rms) | 194.8 | 194.8 |
| noise of cells, sinks, Rf, OTA, bias (µV rms) | 117, 143, 54, 29, 2 | |
| worst SFDR over θ, tour order (dBc) | 62.9 at 180° | |
| worst SFDR over θ, raster order (dBc) | 50.8 | |
| worst \|INL\| over θ, tour and raster (LSB) | 0.229 and 0.758 | |
| tour over raster | 0.302 | |

The OTA's gain over the swing bows INL by under 0.001 LSB, far less than the plan's estimate, so
almost all of the agreement rests on the cell currents. The tour order holds the gradients to
about a third of the raster order's INL, not the quarter of the stretch row, as the plan's
review worked out by hand (0.30), because the tour's first cells lie in the left half. The
figures of the other corners and of the second seed are in the README. Without mismatch the
model and the transistors still differ by 0.022 to 0.024 LSB at the three corners, so most of
the difference is systematic and not the model's reading of the seed.

### Full scale under the gradients

`fs_gradient_pct` is geometry alone, so it is the same at every corner and seed. With the 16
diode units at their drawn places the model bench (`signoff sim signoff/leed.toml model --corner
tt_27C_1v80 --samples 2 -j 2` on commit eb47113, extracted array) printed 0.0046 %, worst
at θ = 0. The diode's units see exactly the mean of the quadratic part and none of the linear
part, so what is left is the binary slot's share, which weighs 3 LSB against the 4 LSB that the
gradient's mean assumes. With the four diode pieces at the ring corners, as drawn before, the
same function gives 1.214 % (`model.full_scale_gradient` with the corner places, from the
tests), because the corners sit at 4.5 pitches, where the quadratic part is 1.22 % above the
cells' mean. That was about 3 LSB at full scale against the row's 0.2 %.

The same run gave:

| Figure | Nominal | Seed 1 | Seed 2 |
|---|---|---|---|
| largest per-code INL difference (LSB) | 0.0088 | 0.0089 | 0.0089 |
| \|INL\|, model and transistors (LSB) | 0.008, 0.006 | 0.220, 0.217 | 0.236, 0.239 |
| unit current spread, one sigma (%) | 0.07 | 1.09 | 1.13 |
| output noise, model and transistors (µV rms) | 196.8, 196.8 | 195.2, 195.2 | 196.2, 196.2 |

The per-code difference fell from 0.024 to 0.009 LSB when the array gained the VDDA shield
under its diode rows (`doc/notes/leed_array_layout.md`). Most of the systematic difference that
we saw before was then the kick that each switching cell gave VBP through its switch lines,
which the cells run reads 200 ns after each edge.

## Failures met

- The first cells run read code 0 200 ns after the summing nodes stepped 50 mV. The held nodes
  were still settling, which put the same −54 nA into every position's second reading and gave
  an output conductance of −1 µS. With code 0 held 2 µs the conductance still read −9.3 nS and
  drifted over the first six positions. Code 0 is now held 4 µs at the start of each pass, and
  the conductance reads −0.2 to −0.4 nS (about 3 GΩ) with no trend along the positions (a
  scratch run of the cells deck at tt, seed 1).
- The first model run with the diode units in the array (tt, two seeds) gave a per-code
  difference of 0.203 LSB without mismatch and 0.205 to 0.209 LSB with it, over the 0.2 LSB
  row. Column 4 of the cells run read 797 nA against 835 nA elsewhere. The TB lines of that
  column coupled into the new diode row, and the fix was in the layout (a VDDA shield between
  the switch tracks and the diode row), after which the difference is 0.009 LSB.
