# Place and route of leed_logic

leed_logic is placed and routed by the stock OpenROAD-flow-scripts Makefile in `$FLOW_HOME` on
sky130hd. The flow synthesises `rtl/leed_logic.sv` itself through its slang front end, so the
netlist here is not the one that `flow/synth.tcl` writes for the transistor benches. `make flow`
runs `python3 -m leed.flow`, which starts the flow up to the finished design and then prints the
slack and routing figures that signoff judges. Every output lands in `$SIGNOFF_DIR` when signoff
runs the bench, and in `build/flow` otherwise.

| File | Contents |
|---|---|
| `flow/config.mk` | design, corners, die, hooks |
| `flow/leed_logic.sdc` | clock, port budgets, drivers, loads, reset and derates |
| `flow/post_cts.tcl` | timing repair once the clock tree is built |
| `flow/tie_padding.tcl` | padding of the tie cell before each legalisation |
| `flow/corner_slack.tcl` | worst setup and hold slack of each corner, in the final report |
| `leed/flow.py` | runs the flow and reads its reports |

## Constraints

| Item | Value |
|---|---|
| clock (CLK) | 100 ns |
| clock uncertainty | 0.25 ns |
| input delay (CODE, RST_N, EN) | 20 ns |
| output delay (T, TB, B, BB) | 20 ns |
| input driver | sky130_fd_sc_hd__buf_2 |
| output load | 30 fF |
| derate | 0.95 early, 1.05 late |
| RST_N, EN | at most 100 ns to the synchroniser, no removal check |

The 30 fF load covers the longest switch line drawn in leed_array (27 fF) and its switch gate.
Port budgets count from the mean clock arrival at the registers (`at_mean_arrival` from
`/opt/signoff/sdc.tcl`), so the SDC is sourced again after clock tree synthesis and timing is
repaired only then (`SKIP_CTS_REPAIR_TIMING` and `POST_CTS_TCL`).

## Corners

The flow repairs and reports two corners of sky130_fd_sc_hd, both with the 5 % derate and the
parasitics that OpenRCX extracts from the routed design.

| Corner | Liberty |
|---|---|
| slow | `sky130_fd_sc_hd__ss_n40C_1v60.lib` |
| fast | `sky130_fd_sc_hd__ff_n40C_1v95.lib` |

The slow library is the slowest of the kit at 1.6 V (a dfrtp_1 clock-to-Q of 0.594 ns against
0.572 ns at 100 C), below our 1.7 V minimum. The fast one is the fastest of the kit and lies
above our 1.9 V maximum. Hold is repaired with a margin of 0.1 ns (`HOLD_SLACK_MARGIN`).

The tie cell that holds the synchroniser's first input at 1 breaks npc.2 beside some cells, so
it gets one site of padding on each side before every detailed placement.

## Results

With the EN pin added, `python3 -m leed.flow` on one core took 2 min 56 s and printed the
figures below. The worst setup path runs from CODE[7] through the decoder to the flop of TB[61]
at the slow corner. The worst hold path runs from reset_sync[0] to reset_sync[1] at the fast
corner, after the flow put a delay cell between them. Both figures include the recovery and
removal checks. The path from EN to the synchroniser has 78.56 ns of slack against its 100 ns
bound at the slow corner.

| Figure | slow | fast | Worst | Limit |
|---|---|---|---|---|
| setup slack (ns) | 76.3288 | 78.8410 | 76.3288 | ≥ 0 |
| hold slack (ns) | 1.3824 | 0.3086 | 0.3086 | ≥ 0 |
| detailed route violations | | | 0 | 0 |

The die is 130 µm by 130 µm with a core of 110 µm by 110 µm, and the finished design holds
6549 µm² of cells, 55 % of the core.
