# leed_array layout notes

The array is drawn by one Magic script, `layout/leed_array.tcl`, from the kit's pfet generators
(`make layout` writes `build/layout/leed_array.gds` in under a second). It reads
`design/tour.txt` and `design/diode.txt` and places a 10x10 grid on a 24 um pitch: the 8x8 tour
positions, a ring of 32 dummy positions and four corner positions that hold the VBP diode's
cascodes. The grid is 240 um square. With the gate straps, the VSS ring and the pins the cell
measures 254 x 253 um (64262 um²).

Every position holds a fifth unit device of the cell's 1.4/7 geometry one unit step below its
four cell units. In the 16 tour positions listed in `design/diode.txt` it is a VBP diode unit,
and everywhere else it is a dummy on VDDA, so all 64 tour positions look the same to the
lithography and the gradients. The 16 places are two octets, at (±0.5, ±3.5) and (±3.5, ±0.5)
pitches from the array centre and at (±1.5, ±2.5) and (±2.5, ±1.5). Their mean square radius is
(12.5 + 8.5)/2 = 10.5 pitch², exactly that of the 64 positions, and their 4-fold symmetry cancels
any linear gradient, so the diode sees the mean cell. The diode keeps its 16 units into four lvt
cascodes at the units' current density of today. The cascodes stay at the ring corners, because
a cascode only sets the units' Vds. Each row and each column holds two diode units, and none sits
in the binary slot.

Six position cells are drawn once and placed 100 times:

| Cell | Placed | Contents |
|---|---|---|
| `leed_unary` | 47 tour positions | four units (pfet_01v8 1.4/7) into one lvt cascode (2/1) and a switch pair (1/0.15), a dummy fifth unit |
| `leed_unary_diode` | 16 tour positions | as `leed_unary`, with the fifth unit a VBP diode unit whose drain is on the diode row |
| `leed_binary` | the binary slot | the lowest two units feed the 2-LSB leg, the third feeds the 1-LSB leg and the top one is a dummy, with the second leg 6 um to the right of the first, and a dummy fifth unit |
| `leed_dummy` | 32 ring positions | the unary contents and the fifth unit with every terminal on VDDA |
| `leed_corner` | 4 ring corners | five idle units and a diode cascode from the diode row to VBP, no switches |

Every unit that is not a working unit is a dummy with gate, source and drain on VDDA. The
positions of the diode units come from `design/diode.txt` alone, which the layout script,
`leed/array_netlist.py`, `leed/tour_check.py` and the model read.

`doc/leed_array.png` is drawn from the GDS by `layout/plot.py` (`make doc/leed_array.png`).

## Position floorplan

Each position has a VDDA met1 rail (1 um) on its left and bottom edges, with the ntap under the
left rail, and a met2 shield on VDDA over the bottom rail. The nwell covers the whole grid. Above the bottom rail runs the row's channel of
met2 tracks (0.32 um on a 0.5 um pitch). The unit stack sits on the left at a 2.4 um step,
which poly and met1 spacing between the units set. The cascode and the switch pair sit to its
right, with the switch gates contacted on the channel side. The VBP and VCASP row lines run
along the top of every position.

The fifth unit fits in the 24 um pitch, so the pitch and the area stay as they were. Its row
is at 8.6 um, one 2.4 um step below the cell units at 11.0 to 18.2 um, in a band that held no
device before. Below it the switch tracks end at 6.3 um on met2. A unit above the cell units
would fit under the VBP and VCASP met2 rows at 21.5 to 23.1 um, but its drain row would then
have to squeeze between those rows and the next position's shield, so the free band below was
taken. The fifth unit's drain strap ends under a met2 diode row at 8.25 to 8.65 um, which runs
through every position of the grid. A diode unit has a via1 onto that row, and the source bar
of a cell stops at 10.5 um above it. A VDDA met2 row at 6.55 to 6.95 um, tied to the left rail,
shields the diode row from the switch tracks. The VBP riser of every tour position now starts
at 9.2 um so that it reaches the fifth unit's gate. The diode units sit at least one pitch from
the well edge, where the corner pieces had their left units 1.6 um from it.

## Nets and layers

| Net | Layers | Routing |
|---|---|---|
| VDDA | met1, met2 | 1 um rails on every position's left and bottom edges, closed on the right and top, a grid of 24 um mesh, a 0.8 um met2 shield over each bottom rail and a 0.4 um met2 shield under each diode row |
| VSS | met1 on ptap | ring 5 um outside the nwell, ties the substrate only |
| VBP, VCASP | met2 rows, met3 columns, met4 straps | via2 at every row and column crossing, met4 straps above and below the grid tie all ten columns, pins at the middle of the top straps |
| sdiode (diode units' drains, internal) | met2 rows, met3 | a met2 row at 8.45 um in every row of the grid, joined by a met3 line at x = 12 um in both ring columns, which feeds the source bar of each corner cascode |
| SUMP, SUMN | met3 vertical, met4 horizontal | H-trees from the array's right edge to a tap in each tour position |
| T1..T63, TB1..TB63, B0, B1, BB0, BB1 | met1 jog, met2 track | columns 1 to 4 leave to the left edge and 5 to 8 to the right, so one track serves one line of each side |

The H-tree halves the 8x8 leaves six times, in x and y by turns, so every tap is 7 pitches
(168 um) of tree from the root at the centre of the tour array. The root runs on met4 to the
right edge (127 um for SUMP, 123 um for SUMN). The SUMN tree is the SUMP tree moved by (3.6, 6.0)
um, and its tap is lifted 5.1 um on met3 from the switch drain to reach it. Each position's tap
is a via stack from met1 to met4 at the same place in every position. The binary slot joins both
legs' switch drains to that one tap on met2.

Every pin is a port label on metal in the top cell, in the schematic's port order. The switch
line pins are on met2 at x = -7 um and x = 247 um, SUMP and SUMN on met4 at the right edge.

## Schematic changes

`leed/array_netlist.py` writes the 63 unary cells and the binary slot first, in the order they
had before the diode moved, so that they keep their mismatch draws. The VBP diode follows (its 16
units on the internal net sdiode and the four cascodes from sdiode to VBP), then the 48 dummy
fifth units of the tour positions, the five idle units of each corner and the dummy ring (32
positions of five units, a cascode and two switches, all on VDDA). The subcircuit has a VSS port
after VDDA for the substrate ring, which `spice/leed.spice` passes as VSS and `tb/loop.sp` as 0.
The ports are unchanged. The netlist holds 795 devices.

`make tourcheck` also traces the diode. It takes every 7 um gate on VBP with a side on the source
of a 1 um cascode whose drain is VBP, places it by the switch grid, and fails unless exactly the
positions of `design/diode.txt` hold one each, on one shared source net with four cascodes.

## Results

`signoff run -j 2 signoff/leed_array.toml` on commit 791e6b9 (in this clone, not in CI) ended
SIGNOFF PASS:

| Check | Result |
|---|---|
| drc | PASS, no violation in the kit's KLayout deck and Magic's full rules |
| lvs | PASS, 795 devices and 136 ports match |
| pex | PASS, capacitance only (the default "c") |
| lock | N/A, the clone has no `../shared/lock` beside it, so nothing was compared |
| spec | PASS, array_dnl 0.111 to 0.163 LSB over the three corners and two seeds |
| faults | PASS, array_pitch fails drc (nwell.2a in KLayout) and array_swapped_cells prints "r5c1 (cell 5): 2 switches with xn on T9" |

The whole-DAC fault two_lsb_cell still applies. On a scratch copy of the same commit with it
applied, the static bench at tt without mismatch read |DNL| 1.009 LSB (`signoff sim
signoff/leed.toml static --corner tt_27C_1v80 --samples 0`), so spec:dnl fails as it must.
The fault has since moved to `signoff/leed_array.toml`, where the array bench reads |DNL| 1.009
LSB with it at tt without mismatch and spec:array_dnl must fail (`faults.md`).

We ran the whole-DAC static bench at tt with its two mismatch seeds before and after the move
(`signoff sim signoff/leed.toml static --corner tt_27C_1v80 --samples 2 -j 2`, extracted array,
the other blocks on the schematic), on commit 8de9e06 and on commit eb47113. The full scale is
255 LSB of the differential output.

| Figure | Seed 1 before | Seed 1 after | Seed 2 before | Seed 2 after |
|---|---|---|---|---|
| VBP at TRIM 16 | 0.6525 V | 0.6537 V | 0.6516 V | 0.6512 V |
| VBP at TRIM 31 | 0.6324 V | 0.6335 V | 0.6311 V | 0.6308 V |
| LSB | 8.059 mV | 8.026 mV | 8.162 mV | 8.177 mV |
| full scale | 2.055 V | 2.047 V | 2.081 V | 2.085 V |
| \|INL\| | 0.324 LSB | 0.217 LSB | 0.278 LSB | 0.239 LSB |
| \|DNL\| | 0.132 LSB | 0.160 LSB | 0.116 LSB | 0.117 LSB |

The bench holds no gradient, so the move changes the full scale only through the diode's
mismatch draw. The 16 diode units are new devices with their own draws, and their mean spreads
by about 0.55 % (2.2 % for one unit, over the square root of 16), so full-scale moves of -0.40 %
and +0.18 % are what we expected. INL and DNL move although the cells keep their draws. The
likely cause is that the bench reads each code 250 ns after its step, while VBP still recovers
from the kick of the switch lines, which the new layout balances better (at most 0.07 fF of T
to TB imbalance to VBP and sdiode against 0.17 fF before). We did not run the bench without
mismatch to separate the two.

The area figure is leed_array.area_um2 = 64262, 254 x 253 um as before, because the fifth unit
fits in the pitch. The capacitances below add up every capacitor on the net in
`build/extracted/leed_array.spice` (from `signoff extract signoff/leed_array.toml leed_array` on
commit eb47113, whose layout 791e6b9 keeps). Device junctions are not included. The figures
before the diode moved are from the extraction that the static bench made on commit 8de9e06.

| Net | Wiring C | Largest parts | Before |
|---|---|---|---|
| SUMP | 271 fF | VDDA 114, SUMN 49, VBP 27, VCASP 24 fF | 266 fF |
| SUMN | 300 fF | VDDA 114, VBP 56, SUMP 49, VSS 25 fF | 288 fF |
| VBP | 1220 fF | VDDA 750, VCASP 205, VSS 78, SUMN 56 fF | 1161 fF |
| VCASP | 759 fF | VDDA 366, VBP 205, VSS 84 fF | 745 fF |
| sdiode | 356 fF | VDDA 254, VBP 35, VSS 20, VCASP 17 fF | |
| T, TB, B, BB | 8 to 27 fF | | 7 to 27 fF |

No switch line's T and TB differ by more than 0.07 fF in what they carry to VBP and sdiode
together (0.17 fF before), so a switching pair leaves the diode nearly alone.

SUMN carries about 29 fF more than SUMP (22 fF before the diode moved), most of it to VBP (56
against 27 fF). Moving the VBP
riser from x = 5.5 um to 8.2 um, away from the SUMN branches, left it unchanged. Swapping the
leaf heights (SUMP at 8.3 um, SUMN at 12.2 um) gave 285 and 273 fF with 61 fF between the two,
so the drawn version was kept. These replace the wire loads of
40 fF per summing node that `spice/leed.spice` held before the array was drawn. We ran the loop bench
(`signoff sim signoff/leed.toml loop`, schematic) once with its wire loads raised to these figures
(SUMP 263 fF, SUMN 286 fF, VBP 1154 fF, all to ground, as extracted from the first drawing before
the shield). `tb/loop.sp` was edited for that run
and restored after it:

| Corner | pm_deg | cm_pm_deg | f_unity |
|---|---|---|---|
| tt_27C_1v80 | 74.3 | 57.2 | 114 MHz |
| ss_m40C_1v70 | 82.4 | 63.8 | 137 MHz |
| ff_125C_1v90 | 66.0 | 49.1 | 98 MHz |

With the 40 fF loads, tt gave pm_deg 73.7, cm_pm_deg 56.0 and f_unity 152 MHz.

A scratch copy of the script with one unary position moved 0.5 um off the pitch failed drc
(met1.1, met3.2 and met4.2 in Magic) and lvs.

## Failures met

- With the SUMN tree moved by only (3.6, 0.9) um, its met4 branches ran 0.56 um from SUMP's and
  the two nodes shared 132 fF. The SUMN tap is now lifted to give a 6 um offset, which brings the
  coupling to 49 fF.
- Magic exits with status 0 when the script stops on an error, so the make rule deletes the GDS
  first and fails when Magic has not written it again.
- The first drawing had no met2 shield over the bottom rail. The lowest switch tracks then ran
  2.3 um above the VCASP row of the position below, and the extraction gave each T line up to
  2.4 fF to VCASP against 0.3 fF for its TB line (63 lines, 28 fF net). A full-scale step moved
  every T line up and every TB line down together and kicked VCASP by 54 mV, which recovered
  with a time constant near 300 ns. The whole DAC then settled in 161 ns at ss against 80 ns
  (`signoff sim signoff/leed.toml tran --corner ss_m40C_1v70`, extracted array), and the array
  alone read |DNL| of 0.041 LSB without mismatch at ss. With the shield the T and TB lines carry
  12.6 fF each to VCASP in total, a step moves VCASP by 0.3 mV in a scratch step test of the
  array alone at ss, and the same array run reads 0.016 LSB (`signoff sim
  signoff/leed_array.toml array --corner ss_m40C_1v70 --samples 0`).
- The first drawing with the diode units in the array passed drc and lvs, but its diode row ran
  3 um above the highest switch track. The TB lines of column 4 sit on that track and run left
  under three positions, and each carried 1.8 fF to the diode row against 0.2 fF for its T line.
  Each switching then kicked VBP through the diode's cascodes, and the model's cells run at tt
  without mismatch read every column-4 cell at 797 nA against 835 nA elsewhere, which put the
  model 0.203 LSB from the transistors against the 0.2 LSB row (`signoff sim signoff/leed.toml
  model --corner tt_27C_1v80 --samples 2 -j 2`, commit d69ece1). A VDDA met2 shield between the
  tracks and the diode row brings both lines to 0.15 fF, and the same run then gives 0.009 LSB.
- Adding the fifth unit changed a context line of `tests/faults/two_lsb_cell.patch`, which then
  no longer applied. The three layout patches were written again on the new script with the same
  slips.
- In the tour check's own test layout the first diode units and their lines sat on the height
  of the synthetic switch tracks and shorted them. The test units now stand left of the switches,
  with their lines above the tracks.

