# leed_sink layout notes

The two sinks are drawn by one Magic script, `layout/leed_sink.tcl`, from the kit's nfet_01v8
generator (`make layout` writes `build/layout/leed_sink.gds` in about a second). Each side is 51
units (W=0.42 L=8) under one cascode (W=20 L=0.5), as in `spice/leed_sink.spice`, which the
drawing did not change. The 102 units sit in 12 rows of an 11-column grid with a dummy at each
row end, and the two cascodes sit side by side above the grid. The cell measures 99.45 x 38.08 um
(leed_sink.area_um2 = 3786.6 um²). `doc/leed_sink.png` is drawn from the GDS by `layout/plot.py`
(`make doc/leed_sink.png`).

## Floorplan

Every unit is its own single-finger device on an 8.9 um column pitch, so every unit sees the
same diffusion and poly surroundings. The rows come in six pairs. The lower row of a pair has its
gate contact on top and its channel below, and the upper row is its mirror image, 1.2 um higher.
The two gate lines of a pair are joined into one met1 strip, and neighbouring pairs share the VSS
rail between them, so a pair takes 5.45 um.

| Item | Placement |
|---|---|
| units | columns 1 to 9 (rows of nine) or 2 to 8 (rows 0, 5 and 11, seven units) |
| dummies | the remaining columns at both ends of every row, 30 in all |
| channel of a row | the SUMP and SUMN unit drain lines on met2, 1.0 and 1.5 um from the row's origin |
| VSS rails | met1 on a ptap, 0.65 um, under the bottom row, between the pairs and over the top row, joined by met1 spines at both ends |
| cascodes | eight fingers of W=2.5 L=0.5 each, centred 4.3 um left (SUMP) and right (SUMN) of the grid's centre line |

A dummy has its gate and drain tied to its source on met1, so all its terminals are on VSS and
LVS drops it.

## Interdigitation

Within a row the units alternate between the sides, and because every row holds an odd number of
units, both ends carry the same side and the two sides share one centroid in x in every row. The
rows follow the Thue-Morse order 0 1 1 0 1 0 0 1 1 0 0 1, where a 0 row starts and ends with a
SUMP unit (one more SUMP than SUMN unit) and a 1 row with a SUMN unit. The two sets of rows hold
the same pair indices and three upper rows each, so the sides also share one centroid in y.

| Side | Units | Centroid x | Centroid y |
|---|---|---|---|
| SUMP | 51 | 44.50 um | 14.27 um |
| SUMN | 51 | 44.50 um | 14.27 um |

A linear gradient in either direction therefore cancels between the two sides. A radial
(quadratic) gradient does not quite: the mean square distance from the grid's centre is 562 um²
for SUMP and 575 um² for SUMN.

The cascodes are one cell placed twice, mirrored about the centre line together with their
wiring. Cascode mismatch moves the sink current only through the units' output resistance, so we
kept the two devices whole and beside each other, which keeps SUMP and SUMN exact mirror images.

## Nets and layers

| Net | Layers | Routing |
|---|---|---|
| SUMP, SUMN | met2 drain straps, met3 | the four drains of each cascode to a met2 strap and one met3 riser to the top edge, 0.5 um long |
| ap, an (cascode sources) | met1 stubs, met2 row lines, met3 | each unit drain to its side's line in its row's channel, one met3 column 3.0 um either side of the centre joining all rows to the cascode's source strap |
| VBN | met1 gate strips, met3 | one met3 column on the centre line, via1 and via2 onto every pair's gate strip |
| VBNC | met1, met3 | the two cascode gate strips joined across the centre, met3 to the top edge |
| VSS | met1 on ptap | source stubs to the rails, rails to the spines |

## Ports

Every port is a label on metal in the top cell, made a port in the schematic's order.

| Index | Port | Layer | Place |
|---|---|---|---|
| 1 | SUMP | met3 | top edge, 3.0 um left of the centre line (x = 41.5 um) |
| 2 | SUMN | met3 | top edge, 3.0 um right of the centre line (x = 47.5 um) |
| 3 | VBN | met3 | bottom edge, on the centre line (x = 44.5 um) |
| 4 | VBNC | met3 | top edge, on the centre line |
| 5 | VSS | met1 | lower left corner of the left spine |

## Summing-node capacitance

From `signoff extract signoff/leed_sink.toml leed_sink` on the drawing of commit c2f5992
(capacitance only, wiring without the device junctions):

| Net | Total | To VBNC | To its own cascode source | To VSS | To the other side's source | To the other summing node |
|---|---|---|---|---|---|---|
| SUMP | 3.87 fF | 1.32 fF | 2.05 fF | 0.43 fF | 0.06 fF | 0.02 fF |
| SUMN | 3.87 fF | 1.32 fF | 2.11 fF | 0.43 fF | 0.00 fF | 0.02 fF |

The totals agree to 1 aF. SUMP carries 58 aF to the SUMN source, and SUMN carries the same amount
more to its own source than SUMP does to its own. Both come from the top row's SUMN drain line,
the only SUMN source metal that runs under both cascodes.

## Noise bench

`tb/sink.sp` loads the extracted sinks alone. VBN and VBNC come from the schematic leed_bias
(IREF 10 uA, EN high, TRIM 16 as in `tb/static.sp`), so the bias's own noise is in. IBP and IBO
each feed a pfet diode (W=4 L=1) in place of the array's VBP diode and the OTA's bias. Both
summing nodes are held at 0.9 V, which is where the TIA holds them. The whole-DAC static bench,
`signoff sim signoff/leed.toml static --corner tt_27C_1v80,ss_m40C_1v70,ff_125C_1v90 --samples 0`
on commit 8de9e06 (schematic sinks), printed sum_cm_v = 0.901, 0.902 and 0.901 V at full scale.
Two current-controlled sources of 20 kOhm turn the held currents into voltages, and `.noise` of
their difference from 10 Hz to 5 MHz gives `noise_uv`. The deck does not use KLU, which breaks
`.noise`. A scratch operating point of the same deck at tt (not kept) gave 26.5 uA in each sink
and 0.37 V across the units.

## Results

`signoff run -j 2 signoff/leed_sink.toml` on commit c2f5992 printed SIGNOFF PASS:

| Check | Result |
|---|---|
| drc | PASS, no violation in the kit's KLayout deck and Magic's full rules |
| lvs | PASS |
| pex | PASS, capacitance only (the default "c"), leed_sink.wiring_fF = 450 |
| spec | PASS, sink_noise on the extracted sinks (below) |
| lock | N/A, because this clone has no ../shared/lock. We compared `signoff/leed_sink.limits.toml` with the lock by hand and found it equal. |
| lef, rebuilt, goals, faults | N/A, none listed |

| Corner | sink_noise, extracted | sink_noise, schematic | Limit |
|---|---|---|---|
| tt_27C_1v80 | 144.40 uV | 145.28 uV | ≤ 212 uV |
| ss_m40C_1v70 | 136.90 uV | 137.71 uV | ≤ 212 uV |
| ff_125C_1v90 | 156.27 uV | 157.09 uV | ≤ 212 uV |

The schematic column comes from `signoff sim signoff/leed_sink.toml sink --schematic --samples 0`
at the three corners. Both columns are without mismatch.

### Crossings

`signoff/crossings/leed_sink_crossings.toml` adds the five crossing corners of
`signoff/crossings/leed_crossings.toml` to this configuration. One run of the sink bench on the
extracted sinks, `signoff sim signoff/crossings/leed_sink_crossings.toml sink --corner <the five>
--samples 0 -j 2 --out build/signoff/sink.crossings` on commit c2f5992, printed:

| Corner | sink_noise |
|---|---|
| ff_125C_1v70 | 155.87 uV |
| ss_m40C_1v70_rc_low | 133.54 uV |
| ss_125C_1v90_rc_low | 147.90 uV |
| ff_125C_1v90_rc_high | 160.64 uV |
| ff_125C_1v70_rc_high | 160.29 uV |

Every crossing meets the 212 uV limit.

## Design failures

- The first drawing painted the via cuts at their bare size (0.15 um for via1, 0.2 um for via2).
  Magic draws a via as its cut with the minimum enclosure, so it made no cut, and LVS found 126
  nets against 7 with every drain and gate row apart. The vias are now 0.26 and 0.28 um squares
  on larger pads.
- In the same drawing the VBN via1 pad on each gate line (0.32 um) came 0.11 um from the VSS rail
  of the row above, which failed met1.2 (11 places in KLayout, 44 marks in Magic). The rails are
  now 0.65 um instead of 0.7 um tall, which leaves 0.16 um.
- The first floorplan gave every row its own gate line and rail, on a 3.1 um row pitch, with
  four-finger W=5 cascodes, and measured 99.4 x 44.5 um (4423 um²). It passed DRC, LVS and
  sink_noise (145.16 uV at tt). Mirrored row pairs and eight-finger W=2.5 cascodes brought it to
  3786.6 um², and sink_noise moved to 144.40 uV at tt.
