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
would fit under the VBP and VCASP met2 rows at 21.5 to 23.1 um, but its drain row would then have
to squeeze between those rows and the next position's shield, so the free band below was taken.
The fifth unit's drain
strap ends under a met2 diode row at 8.25 to 8.65 um, which runs through every position of the
grid. A diode unit has a via1 onto that row, and the source bar of a cell stops at 10.5 um
above it. The VBP riser of every tour position now starts at 9.2 um so that it reaches the
fifth unit's gate. The diode units sit at least one pitch from the well edge, where the corner
pieces had their left units 1.6 um from it.

## Nets and layers

| Net | Layers | Routing |
|---|---|---|
| VDDA | met1, met2 | 1 um rails on every position's left and bottom edges, closed on the right and top, a grid of 24 um mesh, and a 0.8 um met2 shield over each bottom rail |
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

`signoff run signoff/leed_array.toml` in the CI run of commit ff7ef58 printed:

| Check | Result |
|---|---|
| drc | PASS, no violation in the kit's KLayout deck and Magic's full rules |
| lvs | PASS, 695 devices and 136 ports match |
| pex | PASS, capacitance only (the default "c") |
| lock | PASS |
| spec | PASS, array_dnl 0.087 to 0.196 LSB over the three corners and two seeds |
| faults | PASS, array_pitch fails drc and array_swapped_cells fails the tour check |

The area figure is leed_array.area_um2 = 64262. The capacitances below add up every capacitor
on the net in `build/extracted/leed_array.spice` (from `signoff extract signoff/leed_array.toml
leed_array`). Device junctions are not included.

| Net | Wiring C | Largest parts |
|---|---|---|
| SUMP | 266 fF | VDDA 115, SUMN 49, VBP 26, VCASP 24 fF |
| SUMN | 288 fF | VDDA 109, VBP 55, SUMP 49, VSS 25 fF |
| VBP | 1161 fF | VDDA 715, VCASP 205, VSS 86 fF |
| VCASP | 745 fF | VDDA 361, VBP 205, VSS 90 fF |
| T, TB, B, BB | 7 to 27 fF | |

SUMN carries about 22 fF more than SUMP, most of it to VBP (55 against 26 fF). Moving the VBP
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
