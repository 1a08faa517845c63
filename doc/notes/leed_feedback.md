# leed_feedback layout notes

The TIA's feedback network is drawn by one Magic script, `layout/leed_feedback.tcl`, from the
kit's res_high_po_1p41 and cap_mim_m3_1 generators (`make layout` writes
`build/layout/leed_feedback.gds` in about a second). Each side's Rf is four series segments of
W=1.41 L=20.48 and each side's Cf one 14.4 x 14.4 um MIM capacitor, with two dummy segments, as
in `spice/leed_feedback.spice`, which the drawing did not change. The cell measures
22.05 x 57.6 um (leed_feedback.area_um2 = 1270.1 um²). `doc/leed_tia.png` shows it beside the
other two leaves of the TIA (`make doc/leed_tia.png`, by `layout/plot.py`).

## Floorplan

The ten segments are one generated cell (nx 10) on the generator's 1.89 um pitch, so every
segment sees the same poly neighbours and one resistor implant covers the row. The P side's
capacitor (SUMP to OUTN) sits above the row and the N side's below it, both centred on the row's
vertical centre line. The links between segments run in a channel at each end of the row, inside
a ptap ring that is the resistors' body terminal.

| Item | Placement |
|---|---|
| segments | one row of ten, 18.8 x 25.0 um, heads on met1 at both ends |
| ptap ring | 0.7 um of ptap under met1, its inner edge 1.09 um from the outer segments' poly and 0.68 um beyond the poly ends |
| capacitors | 16.3 x 14.8 um each, 0.3 um beyond the ring above (P side) and below (N side) |

## Matching

The row reads D P N N P N P P N D from left to right (positions 0 to 9). Measured in pitches
from the row's centre, the P segments sit at -3.5, -0.5, +1.5 and +2.5 and the N segments at
+3.5, +0.5, -1.5 and -2.5. Both sets sum to zero, so a linear gradient along the row cancels
between the sides, and both have a sum of squares of 21, so a quadratic one about the centre
cancels too. The order D P N N P P N N P D has the same centroid but sums of squares of 25 and
17, and its two chains cannot be wired as copies of each other.

The N set is the P set turned half a turn about the row's centre. The script draws the P side's
wiring in the top channel and the same wiring turned half a turn in the bottom channel for the N
side, and the lower capacitor is the upper one turned the same way. Every wire of SUMP and OUTN
therefore has a counterpart on SUMN and OUTP with the same length, layers and neighbours, and the
extracted capacitances of the two sides agree to the last digit (below).

Shorted dummies are dropped by LVS. Both heads of each dummy are tied to the ring on met1.

## Nets and layers

| Net | Segment ends | Wiring |
|---|---|---|
| SUMP | top of 1 | via stack from met1 to met4 on the head, 3.2 um met4 finger to the upper top plate |
| rfp_1 | bottoms of 1 and 4 | met1 beyond the heads |
| rfp_2 | tops of 4 and 6 | met2 across the heads, over the head of 5 |
| rfp_3 | bottoms of 6 and 7 | met1 between the adjacent heads |
| OUTN | top of 7 | via1 and via2 on the head, met3 up into the upper bottom plate |
| SUMN, rfn_1, rfn_2, rfn_3, OUTP | bottom of 8, tops of 8 and 5, bottoms of 5 and 3, tops of 3 and 2, bottom of 2 | the rows above turned half a turn |
| VSS | dummy heads | met1 to the ring |

The summing node is the capacitor's top plate (met4), so the bottom plate (met3) on the output
side faces the substrate. SUMP is one head, one via stack, a short finger and the plate, and no
summing-node wire runs over or beside the other side's output.

## Ports

Every port is a label on metal in the top cell, made a port in the schematic's order.
Coordinates are from the row's centre.

| Index | Port | Layer | Place |
|---|---|---|---|
| 1 | SUMP | met4 | top edge, on the upper top plate (x = -6.6 um) |
| 2 | SUMN | met4 | bottom edge, on the lower top plate (x = +6.6 um) |
| 3 | OUTP | met3 | bottom edge, on the lower bottom plate (x = -4.7 um) |
| 4 | OUTN | met3 | top edge, on the upper bottom plate (x = +4.7 um) |
| 5 | VSS | met1 | left side of the ring, at the row's centre height |

## Wiring capacitance

From the pex netlist of the full run below (commit ed1256b, capacitance only, wiring without the
devices):

| Net | Total | To its own SUM or OUT | To VSS | To its own chain | To the other chain |
|---|---|---|---|---|---|
| SUMP | 22.06 fF | 19.18 fF | 2.44 fF | 0.04 fF | 0.40 fF |
| SUMN | 22.06 fF | 19.18 fF | 2.44 fF | 0.04 fF | 0.40 fF |
| OUTN | 27.36 fF | 19.18 fF | 7.18 fF | 0.39 fF | 0.62 fF |
| OUTP | 27.36 fF | 19.18 fF | 7.18 fF | 0.39 fF | 0.62 fF |

Nearly all of the 19.18 fF between SUM and OUT comes with the kit's capacitor cell, which alone,
extracted by Magic in the same way, gives 19.0 fF between its plates. It adds about 4 %
to Cf in the extracted netlist. There is no capacitance from a summing node to the other side's
output. The largest cross term is 0.37 fF from SUMP to rfn_3 (and SUMN to rfp_3), between the
adjacent heads of segments 1 and 2.

## Results

The run used a scratch configuration (not committed) that lists leed_ota_core without a layout
and leed_feedback with its GDS, includes `signoff/leed_tia.limits.toml` and runs the `tia` bench
(`tb/loop.sp`). `signoff run -j 2` on it at commit ed1256b printed SIGNOFF FAIL, only because
the row could not be signed off while leed_ota_core had no layout (with all three leaves drawn,
`signoff/leed_tia.toml` ends SIGNOFF PASS):

| Check | Result |
|---|---|
| drc | PASS, no violation in the kit's KLayout deck and Magic's full rules |
| lvs | PASS, 12 devices and 5 ports match |
| pex | PASS, capacitance only, leed_feedback.wiring_fF = 70.51 |
| spec | FAIL, "leed_ota_core has no layout yet; met on the schematic"; the figures below |
| lock | N/A, because this clone has no ../shared/lock. We compared `signoff/leed_tia.limits.toml` with the lock by hand and found it equal. |
| lef, rebuilt, goals, faults | N/A, none listed |

The spec column is the loop deck with the extracted feedback network and the schematic OTA core
and sense. The schematic column comes from `signoff sim <scratch configuration> tia --corner
<corner> --samples 0 --schematic`, on the same deck and schematics. Neither is with mismatch.

| Corner | pm_deg, extracted feedback | pm_deg, schematic | cm_pm_deg, extracted feedback | cm_pm_deg, schematic |
|---|---|---|---|---|
| tt_27C_1v80 | 71.46 | 71.52 | 61.62 | 61.67 |
| ss_m40C_1v70 | 78.97 | 79.01 | 60.99 | 60.99 |
| ff_125C_1v90 | 63.10 | 63.10 | 58.17 | 58.23 |

The limit of tia_phase_margin is at least 55 deg, and that of cm_pm_deg for the whole DAC at
least 45 deg. The drawn network moves either margin by 0.06 deg at most.

## Planted slip

`tests/faults/feedback_crossed.patch` ends the top channel's P link on segment 5 instead of
segment 6. Segments 1 and 4 of the SUMP chain then join the N chain's node between segments 8
and 5, and segment 6 is left open at its top. On a scratch copy of commit ed1256b with the patch
applied, `make build/layout/leed_feedback.gds` and `signoff run <scratch configuration> --only
lvs` printed:

    FAIL  lvs          0 of 1 items passed, 1 s
            fail leed_feedback: res_high_po: 4 in the layout, 2 in the schematic (parallel ones as one); 7 nets in the layout, 5 in the schematic; unmatched nets of the layout: net@(-1.65,10.16) (3 res_high_po end), net@(2.13,10.16) (1 res_high_po end)

The first unmatched net is the joined node, the second the open head of segment 6.

## Design failures

- The first ring was 0.6 um wide. The tap and via contacts are drawn 0.24 um inside the ring's
  edge, which left them 0.12 um wide, under the 0.17 um minimum, so Magic made no contacts.
  `signoff extract` showed the resistor bodies on an untied substrate and each side of the ring
  as its own net. The ring is now 0.7 um wide.
- The first drawing failed DRC in two places. The ring's side pieces stopped at the inner edge of
  the top and bottom pieces, and the inset diffusion left 0.1 um notches at the four corners
  (difftap.3, 4 in KLayout, 5 in Magic). The side pieces now run the ring's full height. The met3
  pad in the SUMP and SUMN via stacks was 0.4 x 0.4 um, under the 0.24 um² minimum area (m3.6,
  2 in KLayout, 6 in Magic), and is now 0.4 x 0.7 um.
