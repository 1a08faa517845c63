# Transistor benches

Every bench is a plain ngspice deck under `tb/`, except trim, which is `leed/trim.py` (see
`leed_trim.md`). Signoff supplies the corner's models and the leaf cells, and runs each deck under
ngspice's HSPICE compatibility mode on one thread. Inputs reach the macro through 1 kOhm (switch
and trim lines) or 100 Ohm (clock, reset and code) with 1 ns edges, and each output carries 2 pF.

| Bench | Deck | What it does | Figures |
|---|---|---|---|
| static | `tb/static.sp` | analog core at TRIM 16, switch lines from sources, one transient holding each code 250 ns, then an operating point at TRIM 31 | `inl_lsb`, `dnl_lsb`, `lsb_mv`, `out_cm_err_mv` (codes 0, 128 and 255), bias and headroom voltages |
| tran | `tb/tran.sp` | whole macro with its logic, reset, then 0, 255, 0 (three periods each), 3, 4, 127, 128, 251, 252 at 10 MS/s | `err_lsb`, `settle_ns`, `power_mw` |
| loop | `tb/loop.sp` | loop gain broken at the OTA outputs, differential and common mode, by voltage and current injection, with the array at mid-code, the sinks, the sense and feedback networks and 2 pF on the load side; the phase at each crossing is taken modulo 360 into (-360, 0]; also the bench `tia` of `signoff/leed_tia.toml` | `pm_deg`, `cm_pm_deg` |
| noise | `tb/noise.sp` | `.noise` of V(OUTP, OUTN) at mid-code, 10 Hz to 5 MHz | `vn_uv` |
| powerup | `tb/powerup.sp` | supplies ramp in 1 us, then mid-code, code 0 and code 255; once with IREF and VCM present, once with them arriving after the supplies | `vcm_err_mv`, `fs_v`, `late_vcm_err_mv`, `vbp_settle_us` (late run, from IREF's arrival at 1.1 us until VBP stays within 2 mV of its value at 6.9 us) |
| powerdown | `tb/powerdown.sp` | whole macro with its logic, EN falls while codes run at 10 MS/s, then CLK stops; TRIM 16 | `idle_ua` (VDDA, VDDD and IREF together, 2 to 2.5 us), its three parts, `iref_off_v`, `off_out_v` |
| wakeup | `tb/wakeup.sp` | whole macro with its logic from the power-down state, EN rises and code 255 is loaded; TRIM 16 and 0 | `wake_us` (EN rising until the full scale stays within 0.5 LSB), `wake_cm_err_mv` |
| trim | `leed/trim.py` | the production trim search at 27 C and at the corner, with the bench's IREF and again with a poly-referenced IREF | `fs_err_pct`, `range_lo_pct`, `range_hi_pct`, `untrimmed_pct`, `drift_pct`, `drift_polyref_pct` |
| model | `leed/model_bench.py` | block runs of the core at the corner and seed, the model (`leed/model.py`), and the static deck on the same netlist (see `model.md`) | `inl_diff_lsb`, `sfdr_dbc`, `inl_ratio`, the model's INL, DNL and noise by block, the transistor `.noise` total |
| logic | `leed/logic_bench.py` | the self-checking testbench `tb/leed_logic_tb.sv` and the reset test `tb/leed_logic_reset_tb.sv` in Icarus, no corners | `failures`, `unknown_outputs` |
| flow | `leed/flow.py` | the stock OpenROAD flow on leed_logic at the slow and fast sky130_fd_sc_hd corners (`leed_logic_flow.md`), no corners | `setup_slack_ns`, `hold_slack_ns`, `route_violations` |
| array | `tb/array.sp` | the extracted leed_array alone, biased by the schematic leed_bias at TRIM 16, its summing nodes held at 0.9 V, one transient holding each code 250 ns (in `signoff/leed_array.toml`) | `inl_lsb`, `dnl_lsb`, `lsb_na` of the differential current |
| bias | `tb/bias.sp` | the extracted leed_bias alone, IREF 10 uA, EN high, IBP held at VDDA − 1.15 V (VBP of the static bench at tt) and IBO into a pfet diode, operating points at TRIM 16, 0 and 31 changed by `alter` (in `signoff/leed_bias.toml`) | `trim_span_pct`, the smaller reach of IBP down and up against TRIM 16 |
| sink | `tb/sink.sp` | the extracted leed_sink alone, biased by the schematic leed_bias at TRIM 16, both summing nodes held at 0.9 V, `.noise` of the difference current through 20 kOhm, 10 Hz to 5 MHz (in `signoff/leed_sink.toml`) | `noise_uv` |

The decks that hold leed_analog or leed instance the estimated wire loads of
`spice/leed_wires.spice` on the macro's inner nets by their flattened names (for example
`xdac.xcore.VBP`), so the schematic in `spice/leed.spice` holds instances alone. The loop deck,
which builds its own TIA from the leaves, instances the same loads on its own nets. The loads
stand for the runs between the blocks, which no drawing covers until the macro is assembled.

The static figures come from `leed/measure.py static` on the data that the deck writes, and the
transient figures from `leed/measure.py tran`. The error of a code is read at the end of its
period against the line through codes 0 and 255. Settling runs from the clock edge of a
full-scale step until the output stays within half an LSB of its value at the end of the hold.

## Failures met

- The first static deck decoded the thermometer lines in B-sources as `floor(code/4) >= k`.
  ngspice judged that false at equality for some k, so cells 15, 29 and 58 never switched and INL
  read 3.7 LSB. The lines are now plain PWL sources, one per line, that rise at code 4k.
- The static bench was first a `.dc` sweep of the code. Under the HSPICE compatibility mode each
  `.dc` point starts its Newton iteration afresh instead of from the previous point, so every code
  took about 80 iterations with gmin stepping and the sweep took many minutes a corner. A transient
  keeps its solution from step to step, so the bench now walks the codes in one transient, holds
  each 250 ns and reads it 200 ns after its edge. At tt it runs in under a minute
  (`signoff sim signoff/leed.toml static --corner tt_27C_1v80 --samples 0`).
- The first transient bench used a 0.1 ns print step. ngspice also takes the print step as the
  largest time step, and with every node saved the run grew past 3.7 GB and ten minutes. The
  print step is now 1 ns, only the measured nodes are saved, and KLU halves the time of each
  Newton iteration of this deck on the logic's cells (65 s against 140 s for the first 400 ns at tt, in a scratch copy of
  the signoff deck that is not kept).
- The powerup bench found the TIA latched with both outputs near 0.67 V after the supply ramp,
  with or without the references present. The cause and fix are in `leed_ota.md`.
- The first array bench held each code 100 ns with the trapezoidal rule. With no mismatch it read
  |DNL| of 0.25 LSB, although operating points at codes 0 to 32 gave every cell within 0.1 %.
  The held summing nodes leave the extracted wire capacitances ringing under the trapezoidal
  rule. Gear integration brought it to 0.077 LSB at 100 ns, and a 250 ns hold to 0.038 LSB,
  which the bench now uses (scratch copies of the signoff deck at tt, not kept). The whole-DAC
  static bench, whose summing nodes are held by the TIA, reads 0.039 LSB without mismatch on the
  extracted array with the trapezoidal rule (`signoff sim signoff/leed.toml static --corner
  tt_27C_1v80 --samples 0`).
- Once the CMFB rework brought the start-up error at tt to 0.29 mV, signoff reported the
  start_up rows as not measured, because a value that small against a 20 mV limit looks like a
  figure printed without its prefix. The figures are printed in mV, so the static and powerup
  benches list `out_cm_err_mv`, `vcm_err_mv` and `late_vcm_err_mv` in `as_printed`.
- Every deck set `.param vddd=1.8` as a default for runs outside signoff. In ngspice the last
  `.param` of a name wins, and signoff also puts the corner's parameters at the end of each deck
  it runs, so under signoff the corner's logic supply always held (the run.sp files of the CI run
  of 2ffade7 at ss_m40C_1v70 end with `.param vddd=1.7`). The model bench reuses the static deck
  with only the corner's header at its top, where the default would have won and driven the
  switch lines at 1.8 V at ss and ff. The decks now leave `vddd` to the corner.
- The powerdown deck did not finish at ss_m40C_1v70: its first run went past 37 minutes and was
  stopped, while the tran deck at the same corner took about 4 minutes. Both decks used KLU.
  The tool notes of the design machines (section "ngspice") record, from `rusage all` on copies
  of the decks at 99eb8b2, about 37 Newton iterations a time point with KLU against 4.3 without
  while EN is low, with the step held near 1 ns, and 19 against 4.2 for the powerup deck at tt. The powerdown and powerup decks now use ngspice's default solver, and the
  powerdown deck finishes at ss_m40C_1v70 in 11.6 minutes (`signoff sim signoff/leed.toml
  powerdown --corner ss_m40C_1v70 --samples 0`, schematic with the extracted array, alone beside
  one other simulation). The tran deck keeps KLU, because its clock runs throughout and KLU is
  there about three times faster.
- The loop deck carried its own first-cut wire loads (40 fF on each summing node, 60 fF on VBP
  and VCASP, 30 fF on each output) apart from `spice/leed_wires.spice`, which holds 10 fF on the
  summing nodes. It now instances the shared loads. At ss_m40C_1v70_rc_low, with every analog
  leaf drawn, the old loads give 65.40 deg differential and 53.68 deg common-mode margin and the
  shared ones 65.16 and 53.22 deg (`signoff sim signoff/crossings/leed_crossings.toml loop` at
  1455d96 and its run.sp with the old loads added back), so the change costs no margin.
