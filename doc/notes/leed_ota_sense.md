# leed_ota_sense layout notes

The common-mode sense network of the OTA is drawn by one Magic script,
`layout/leed_ota_sense.tcl`, from the kit's res_high_po_0p69 and cap_mim_m3_1 generators (`make
layout` writes `build/layout/leed_ota_sense.gds`). Each sense resistor (OUTP to CMS and OUTN to
CMS) is eight res_high_po segments of W=0.69 L=27.63 in series, and each feed-forward capacitor is
one 8 x 8 um MIM. The cell measures 21.65 x 41.70 um (leed_ota_sense.area_um2 = 902.7 um²).
`doc/leed_tia.png` shows it beside the other two leaves of the TIA (`make doc/leed_tia.png`).

## Floorplan

The 18 resistor legs stand side by side in one generated cell on the generator's 1.17 um pitch,
with a dummy at each end. The two capacitors sit below the row, mirrored about the same vertical
axis as the resistors, and a ptap strip runs between the row and the capacitors.

| Item | Placement |
|---|---|
| resistor row | legs 0 to 17, 27.63 um bodies, heads at top and bottom, centred on x = 0 |
| dummies | legs 0 and 17, both heads tied on met1 to VSS straps outside the row |
| CSN, CSP | left and right of the axis, 1.2 um apart, top plates facing each other |
| ptap | 0.65 um met1 strip on psubdiff under the row, joined to both VSS straps |

The gap of 1.1 um between the row and the capacitors is set by the via stacks on the bottom heads,
whose met3 must stay 1.2 um from a bottom plate (capm.2b_a). The ptap fills that gap, so it costs
no area.

## Matching

The legs are numbered 0 to 17 from the left. RSP holds legs 1, 4, 6, 7, 9, 12, 14 and 15, and RSN
holds the mirror images of those legs (leg 17 - k), so the row reads

    D  P N N P N P P N  P N N P N P P N  D

Every mirror pair of positions holds one segment of each side. The two sides therefore share the
centroid x = 0, and their mean square distance from it is the same (29.09 um²), so a linear or a
quadratic gradient across the row cancels between them. Neither side has more than two segments
next to each other. The capacitors are one generated cell placed twice, the left one mirrored, so
CSP and CSN are exact mirror images about the same axis.

Each chain starts at its output and ends on the axis:

| Side | Legs in chain order | Output end | CMS end |
|---|---|---|---|
| RSP | 15, 14, 12, 1, 4, 6, 7, 9 | leg 15 | leg 9 |
| RSN | 2, 3, 5, 16, 13, 11, 10, 8 | leg 2 | leg 8 |

The links between segments alternate between the top and the bottom heads. They run on met2
straight across the heads, on four tracks at the top and two at the bottom. No link at the bottom
crosses the axis, where CMS leaves the row. A link of RSP and its mirror link of RSN have the same
length, and they share a track wherever they do not overlap, which holds for every bottom link
and for two of the four pairs at the top.

### Segment length

Cutting each 229 um resistor into eight segments adds seven heads a side, so the body length was
shortened to keep the resistance. We checked it with a scratch ngspice deck at the kit's tt
section. One 229 um piece and a chain of eight segments were each held 10 mV off 0.9 V with the
body at 0 V, and `op` gave their resistance. A sweep of the segment length from 27.50 to 27.70 um
is linear at 3.68 kOhm per um of segment. At 27.63 um, which keeps half a segment on Magic's
5 nm grid, the results are:

| Temperature | One 229 um piece | Eight 27.63 um segments | Difference |
|---|---|---|---|
| 27 °C | 105.851 kOhm | 105.855 kOhm | +0.003 % |
| -40 °C | 102.880 kOhm | 103.216 kOhm | +0.33 % |
| 125 °C | 112.359 kOhm | 112.376 kOhm | +0.015 % |

Because the heads have a negative temperature coefficient against the body's positive one, the
segmented resistor runs 0.33 % high at -40 °C. Both sides move together, so the ratio that sets the
output common mode does not change. Magic extracts every segment at L=27.63, and the schematic
lists the same segments, so LVS compares them one for one.

The extra heads also bring their own mismatch, which the kit's model puts at 6.9 % of each
409 Ohm head. By the model's Pelgrom terms the sigma of one side grows from 0.283 % for a single
piece to 0.289 % for eight segments, while the interleaving removes the gradients that the model
does not draw.

## Nets and layers

| Net | Layers | Routing |
|---|---|---|
| OUTP, OUTN | met1 head, via stack, met4 | a stack on the first leg's bottom head (legs 15 and 2), met4 out to the bottom plate strap and down it to the bottom edge |
| CMS | met1, via stack, met4 | the bottom heads of legs 8 and 9 bridged on met1 on the axis, one stack, a 2.4 um met4 column over both top plates to the bottom edge |
| segment links | met2 | across the heads with via1 on each end |
| VSS | met1 on ptap | dummy heads to the straps at both sides, straps to the ptap strip |

The top plates carry CMS and the bottom plates carry OUTP and OUTN (the schematic lists the top
plate first). The bottom plate has more capacitance to the substrate than the top plate, and on
the outputs it only adds to the 2 pF load. CMS drives the gate of the CMFB pair, so it is kept
short and on the axis.

## Ports

Every port is a label on metal in the top cell, made a port in the schematic's order.

| Index | Port | Layer | Place (cell um) |
|---|---|---|---|
| 1 | OUTP | met4 | bottom edge, x = +10.2 |
| 2 | OUTN | met4 | bottom edge, x = -10.2 |
| 3 | CMS | met4 | bottom edge, x = -1.2 to +1.2 |
| 4 | VSS | met1 | top of the left VSS strap, x = -10.8 to -10.4 |

## Extracted capacitance

From the pex step of the run below (capacitance only, wiring without the devices),
leed_ota_sense.wiring_fF = 46.4 fF in all.

| Between | Capacitance |
|---|---|
| CMS and OUTP | 6.71 fF |
| CMS and OUTN | 6.71 fF |
| CMS and VSS | 2.06 fF |
| OUTP and VSS | 3.53 fF |
| OUTN and VSS | 3.53 fF |
| CMS and the link of legs 6 and 7 (RSP) | 0.33 fF |
| CMS and the link of legs 10 and 11 (RSN) | 0.33 fF |
| OUTP and the link of legs 13 and 16 (RSN) | 0.50 fF |
| OUTN and the link of legs 1 and 4 (RSP) | 0.50 fF |

Every coupling of CMS or an output to the other side's nodes has its mirror image at the same
value. Only the top links, where two pairs cannot share a track, differ slightly between the
sides in their coupling to each other and to VSS, far from CMS and the outputs.

## Results

The scratch configuration `build/tia_mine.toml` (not committed) holds leed_ota_core without a
layout and this leaf with its layout, and runs the `tia` bench of `signoff/leed_tia.limits.toml`.
`signoff run -j 2 build/tia_mine.toml` on commit ca318ec, the last to change the layout or the
schematic, ended SIGNOFF FAIL, and only because the OTA core was not drawn yet (with all three
leaves drawn, `signoff/leed_tia.toml` ends SIGNOFF PASS):

| Check | Result |
|---|---|
| drc | PASS, no violation in the kit's KLayout deck and Magic's full rules |
| lvs | PASS |
| pex | PASS, capacitance only, leed_ota_sense.wiring_fF = 46.4 |
| spec | FAIL, tia_phase_margin is met (below) but cannot be signed off while leed_ota_core has no layout |
| lock | N/A, this clone has no ../shared/lock |
| lef, rebuilt, goals, faults | N/A, none listed |

The bench ran with the extracted sense network and the schematic of the core and the feedback
network. `pm_deg` is the locked row, and `cm_pm_deg` comes from the same log. The schematic
columns are `signoff sim build/tia_mine.toml tia --corner tt_27C_1v80,ss_m40C_1v70,ff_125C_1v90
--samples 0 --schematic` on commit da1e5d9, whose schematic is the same. No run included
mismatch.

| Corner | pm_deg, extracted | pm_deg, schematic | cm_pm_deg, extracted | cm_pm_deg, schematic |
|---|---|---|---|---|
| tt_27C_1v80 | 71.42 deg | 71.55 deg | 61.65 deg | 61.47 deg |
| ss_m40C_1v70 | 78.94 deg | 79.05 deg | 60.89 deg | 60.71 deg |
| ff_125C_1v90 | 62.98 deg | 63.12 deg | 58.25 deg | 58.01 deg |

The limits are pm_deg ≥ 55 deg for tia_phase_margin and cm_pm_deg ≥ 45 deg for the whole DAC.
The drawing costs 0.11 to 0.14 deg of differential margin and adds 0.18 to 0.24 deg of
common-mode margin. With the single 229 um pieces of the earlier schematic (as on 372ae09), the
same command at tt on a commit of the working history (58df0f2, see the README) gave 71.52
and 61.67 deg, so the segmentation itself moves the schematic
figures by less than 0.25 deg.

### Whole DAC

Before the leaf got its layout key in `signoff/leed.toml`, the whole-DAC benches simulated the
segmented schematic. `signoff sim signoff/leed.toml static loop --corner tt_27C_1v80 --samples 0 -j 2` on
commit 728a801, whose schematic is the same, printed out_cm_err_mv = 0.50 mV, pm_deg = 72.74 deg
and cm_pm_deg = 63.75 deg.

### Crossing corner

With the [[corner]] ss_m40C_1v70_rc_low of `signoff/crossings/leed_crossings.toml` copied into a
scratch configuration, `signoff sim build/tia_cross.toml tia --corner ss_m40C_1v70_rc_low
--samples 0` on commit ca318ec printed the first row. The second row is the same command with
`--schematic` on commit da1e5d9, whose schematic is the same.

| Netlist | pm_deg | cm_pm_deg |
|---|---|---|
| extracted sense | 63.49 deg | 51.40 deg |
| schematic | 63.62 deg | 51.03 deg |

## Design failures

- The first drawing put the via stacks for OUTP, OUTN and CMS between the row and the capacitors,
  with 0.4 um met3 pads. DRC failed the met3 minimum area (m3.6), the 1.2 um spacing between a
  bottom plate and other met3 (capm.2b_a), the 1.34 um spacing between a MIM and unrelated met3
  (capm.11), and the wide-metal spacing (m3.3cd). The stacks now sit on the bottom heads with
  0.5 um met3 pads, and the capacitors keep their distance below them.
- The first drawing also had the bottom plates on CMS, with their straps side by side on the axis.
  It passed DRC and LVS, and `signoff run -j 2 build/tia_mine.toml` on commit d4ab709 gave 71.45
  and 61.54 deg at tt (extracted), with 5.05 fF from CMS to VSS. With the top plates on CMS
  (commit da1e5d9), that capacitance fell to 1.98 fF and the figures moved to 71.42 and 61.73 deg.
- Turning the capacitors round put their top plates 0.8 um apart and the two bottom plates, now on
  different nets, 0.4 um apart. DRC failed capm.2a (0.84 um between MIMs), capm.2b (1.2 um between
  bottom plates) and capm.11. The plates are now 1.2 um apart.
- The first fit of the segment length used 27.61 um, from a slope read at twice its value, and
  gave -0.066 % at tt. That is within the 0.1 % bound, but the refit to 27.63 um brought it to
  +0.003 %.
- Up to commit da1e5d9 the ptap ran along the top of the row and the VSS straps were 0.7 um wide,
  for 972.3 um². With the ptap in the gap under the row and 0.4 um straps the cell came to
  902.7 um². CMS to VSS rose from 1.98 to 2.12 fF, and the figures at tt moved from 71.42 and
  61.73 deg to 71.42 and 61.71 deg.
- On commit 18aa617 two bottom links crossed the axis under the CMS bridge on different tracks, so
  CMS saw 0.58 fF to a node of RSN and 0.48 fF to a node of RSP, and the outputs' stacks saw their
  nearest links at different heights too. New chains keep every bottom link off the axis, and the
  tracks are now given in mirror pairs. The couplings of CMS and the outputs became equal pairs,
  and the figures at tt moved from 71.42 and 61.71 deg to 71.42 and 61.65 deg.
