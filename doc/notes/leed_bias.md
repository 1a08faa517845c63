# leed_bias and leed_sink design notes

IREF feeds a cascoded nfet_01v8 diode of ten 1 uA units. Its legs give IBO (10 uA, untrimmed),
the fixed part of I_M (7 uA) and a 1.04 uA feed, from a reference unit 4 % wider than the
others, that a pfet_01v8_lvt turn mirrors into a diode of seven units of 1.04/7 uA. The trim
bank takes 1, 2, 4, 8 and 16 of those units, each leg switched in its drain by its TRIM line,
and five more are always on, so I_M = 7 uA + (5 + code) x 1.04/7 uA. The always-on units and the
larger unit centre and widen the trim over the crossings of the passives with temperature,
without mismatch (see `crossings.md`).
A cascoded pfet_01v8_lvt mirror of five units
sums I_M and hands one fifth each to the sink diode (four units, VBN and VBNC) and to the IBP
diode (five units). The IBP leg has eight of those units (0.32 I_M), and two more pull the VCASP
stack, which is one array cascode (lvt W=2 L=1) under a triode lvt device that sets the unit
devices' drain-source voltage. Every cascode gate is self-biased by a res_high_po drop, and every
current follows from IREF, so the bias has no zero-current state.

The block also holds the power-down devices: the EN buffers on VDDA, the series switch on the
IREF pin and the clamps on the bias nodes (`power_down.md`).

Each sink in leed_sink is 51 units of I_M/20 (W=0.42 L=8) under one W=20 L=0.5 cascode.

## Results (schematic, a scratch deck of leed_bias alone with ideal loads)

The scratch deck was not kept, so these figures cannot be rerun as they stand. They predate the
recentring of the trim, which puts I_M at 7.74, 10.12 and 12.35 uA at codes 0, 16 and 31. The trim bench
(`signoff sim signoff/leed.toml trim`) measures the same range on the whole core, and the static
bench prints VBP and VCASP at TRIM 31.

| Corner | I_M code 0 | I_M code 16 | I_M code 31 | range lo | range hi |
|---|---|---|---|---|---|
| tt 27 C 1.8 V | 8.00 uA | 10.34 uA | 12.53 uA | -22.6 % | +21.2 % |
| ss -40 C 1.7 V | 7.99 uA | 10.30 uA | 12.46 uA | -22.4 % | +21.0 % |
| ff 125 C 1.9 V | 8.01 uA | 10.40 uA | 12.64 uA | -23.0 % | +21.6 % |

At ss, -40 C, 1.7 V and TRIM 31, VBP is 0.428 V, VCASP 0.483 V, the IBP leg's bottom drain sits
at 0.170 V (Vdsat 0.06 V) and the unit devices see 0.374 V (Vdsat 0.155 V). The deck used the
plain process sections, so resistors were at their typical value.

## Failures met

- The resistors were first written with an `r` prefix and ngspice refused them, because the
  kit's res_high_po is a subcircuit. They are `x` instances now.
- The first sink units (L=8, 60 kOhm cascode resistor) sat in triode with 0.22 V across them
  against a Vdsat of 0.28 V at tt. The sink-diode resistor is now 120 kOhm, and the sink
  cascode is wider (W=20 L=0.5) to keep VBNC near 1.1 V, inside the pfet mirror's reach.
- L=4 sinks gave 140 uV rms each at ff 125 C (a scratch .noise deck, not kept, 10 Hz to 5 MHz
  through 20 kOhm), 198 uV for the pair. L=8 gives 98 uV each, 139 uV for the pair.
- At ff, 125 C, 1.9 V and TRIM 31 the unit devices see 0.51 V, above the 0.4 V aim. A wider
  triode device in the VCASP stack would lower it, but it also lowers the unit devices' Vds at
  ss, -40 C, where the headroom is least. It was not changed, and the item stands in
  `signoff/pending` as `bias_vcasp_triode` until the bias is drawn.
- VBP settles slowly after power-up. The supply ramp drags it up with VDDA through the array's
  gate capacitance (1.63 V at the end of a 1 us ramp at tt), and only IBP (3.3 uA) pulls it back,
  so the outputs need about 5 us after IREF arrives (scratch start-up run of the analog core
  without logic, schematic, not kept). A start-up pull-down was tried: a four-unit pfet copy
  against a sink unit detected VBP near VDDA and drove an nfet on VBP and VCASP. Its threshold
  sat too close to the working point, so it fired again at 2.6 us while the TIA turned on, pulled
  VBP to 0.58 V and railed the outputs. It was removed. The powerup bench waits for VBP instead,
  and the power-up time stands as a figure of the macro.

## Layout

The bias is drawn by `layout/leed_bias.tcl`, a Magic script that builds every device with the
kit's generators (`make build/layout/leed_bias.gds`, about 2 s). The devices stand in rows with
their diffusion on one baseline and their gates contacted on top. Sources and drains drop on met1
to met2 tracks in the channel below the row, gates rise to tracks in the channel above, so no
riser crosses another. The tracks of each half channel are packed by the left-edge rule, and a
net that reaches more than one half channel has one met3 column, placed where it needs the least
track. Every port column rises on met4 to a pin row above the ring. The cell measures 61.8 by
145.4 um (8980 um², the `leed_bias.area_um2` figure), pins included. `doc/leed_bias.png` is
drawn from the GDS by `layout/plot.py` (`make doc/leed_bias.png`).
The row builder and the channel router are shared with the OTA core in `layout/rows.tcl`. The
first shared version moved the VBN column from x = 13.37 to 14.17 um, because the OTA's contact
arithmetic for fingered devices rounds single fingers differently and the bias's column
placement breaks a cost tie on that rounding. Single-finger devices keep the bias's arithmetic,
and a KLayout XOR then found both drawings unchanged on every layer, with the same labels.

### Floorplan

From the bottom edge up:

| Rows | Contents |
|---|---|
| 1 | EN inverter nfets, the IREF switch nfet and the five clamps to VSS |
| 1 | sink diode, four 0.42/8 units between two dummies, with its cascode |
| 9 | trim units, 0.5/7 |
| 1 | the four resistors, then the trim cascodes and the TRIM switches right above the trim units |
| 4 | reference diode, OTA bias and fixed legs, 2/4, each row with one of the four cascodes at its end |
| 2 | IBP diode, IBP and VCASP legs, 4/4, with their cascodes at the row ends |
| 1 | pfet mirror units, 4/2 lvt, with the mirror cascodes |
| 1 | trim turn (fp1, fp2), VCASP stack, the IREF switch pfet, then the EN inverter pfets and the clamps to VDDA at the top edge |

The two pfet rows share one nwell, tied to VDDA by an ntap at each row's start and an ntap strip
above each row. Every nfet row has a ptap at its start and a ptap strip above it that runs out to
the VSS ring on li, which keeps each device inside the 15 um latch-up reach. The ptap ring is
joined to the VSS column at the bottom.

### Matching groups

Each family is one block whose units are paired with their point mirror about the block's
centre, with a dummy at both ends of every row. Dummies have every terminal on VSS (VDDA for the
pfets), with the gate tied to the source on met1, so LVS drops them. We drew the 2/4 and the
0.5/7 families as separate blocks, because their units differ in size and a shared block would
not be a grid of equal devices.

| Block | Grid | Contents |
|---|---|---|
| 2/4 nfet | 4 x 7 | xref (10), xibo (10), xfix (7) and xfd_1; fix_7 and the 4 % wider fd_1 take the two centre places and mirror each other |
| 0.5/7 nfet | 9 x 5 | xtr (7), xtf (5), xtb0 to xtb4 (1, 2, 4, 8, 16) and two dummies; bit 0 sits at the centre, tr_7 and tf_5 mirror each other |
| 4/4 nfet | 2 x 8 | xibp (8), xbd (5), xcpn (2); bd_5 mirrors a dummy |
| 4/2 pfet lvt | 1 x 7 | xm (5) with xms_1 and xmb_1 at mirrored places |
| 2/4 pfet lvt | 1 x 4 | fp1 and fp2, each drawn as two parallel w=1 halves in ABBA order |

The grids, from the bottom row up, with D for a dummy:

| 0.5/7 row | Units | | 2/4 row | Units |
|---|---|---|---|---|
| 1 | 4 3 r 3 4 | | 1 | I R F I F R I |
| 2 | 2 4 f 4 2 | | 2 | R I R fix_7 I F R |
| 3 | 4 r tr_7 r 4 | | 3 | R F I fd_1 R I R |
| 4 | 3 4 1 4 3 | | 4 | I R F I F R I |
| 5 | D f 0 f D | | | |
| 6 | 3 4 1 4 3 | | | |
| 7 | 4 r tf_5 r 4 | | | |
| 8 | 2 4 f 4 2 | | | |
| 9 | 4 3 r 3 4 | | | |

Here the digits are the trim bits, r and f the xtr and xtf units, and R, I and F the reference,
OTA bias and fixed units.

Three wide devices are drawn as two parallel halves, which LVS merges: xmc (two 5/0.5), xibpc
(two 4/1) and fp1 and fp2 (two 1/4 each). The schematic is unchanged. Each resistor is one snake
from the res_high_po_0p35 generator (rref and rm two legs, rs and rb eight), so it keeps the
schematic's single pair of heads. The leg lengths are fitted to Magic's extraction, which gives
24.99, 19.99, 120.03 and 100.03 um against 25, 20, 120 and 100 um.

### Trim bench

`tb/bias.sp` loads the extracted block alone: IREF from a 10 uA source as in the static bench,
EN high, IBO into a copy of the OTA's pfet bias diode, and IBP into a source held at VDDA - 1.15 V.
That value is the static bench's VBP at full scale, TRIM 16, tt and seed 1 (0.653 V at 1.8 V).
The IBP leg is cascoded, so its current moves little with that voltage. The deck takes an
operating point at TRIM 16, then at TRIM 0 and TRIM 31 by `alter` on the TRIM sources, and prints
the reach down and up of the IBP current against TRIM 16 and the smaller of the two as
`trim_span_pct`. One run takes about a second.

### Results

`signoff run signoff/leed_bias.toml` on commit f02f919 ended SIGNOFF PASS: DRC clean (the kit's
KLayout deck and Magic's full rules), LVS matched, extraction done, and the row met at every
corner and seed. Figures from the extracted layout, mismatch seeds 1 and 2:

| Corner | Seed | IBP at TRIM 16 | Reach down | Reach up | trim_span_pct |
|---|---|---|---|---|---|
| tt_27C_1v80 | 1 | 3.37 uA | 23.88 % | 22.29 % | 22.29 % |
| tt_27C_1v80 | 2 | 3.41 uA | 23.02 % | 22.20 % | 22.20 % |
| ss_m40C_1v70 | 1 | 3.31 uA | 23.88 % | 22.28 % | 22.28 % |
| ss_m40C_1v70 | 2 | 3.39 uA | 23.00 % | 22.20 % | 22.20 % |
| ff_125C_1v90 | 1 | 3.54 uA | 24.38 % | 22.85 % | 22.85 % |
| ff_125C_1v90 | 2 | 3.55 uA | 23.35 % | 22.59 % | 22.59 % |

The limit is 20 %, so the worst case (22.20 % at ss) leaves 2.2 points. Without mismatch
(`signoff sim signoff/leed_bias.toml bias --samples 0`) the extracted block gives -23.35 % and
+21.93 % at tt, against -23.10 % and +21.73 % from the schematic (`--schematic`), which agrees
with the whole-DAC trim at tt.

At the five crossing corners (`signoff sim signoff/crossings/leed_bias_crossings.toml bias
--samples 2`, the same commit, extracted layout) the figure is met everywhere:

| Corner | Seed 1 | Seed 2 |
|---|---|---|
| ff_125C_1v70 | 22.85 % | 22.60 % |
| ss_m40C_1v70_rc_low | 22.42 % | 22.19 % |
| ss_125C_1v90_rc_low | 23.53 % | 23.01 % |
| ff_125C_1v90_rc_high | 22.41 % | 22.37 % |
| ff_125C_1v70_rc_high | 22.37 % | 22.33 % |

These runs cover the bias alone. The whole-DAC benches still simulate the schematic of the bias
until `signoff/leed.toml` names its layout, and `bias_vcasp_triode` remains open.

### Failures met

- Tcl's integer division (`$l / 2` with l = 1 or 7) placed the L=1 and L=7 devices over each
  other, and LVS found merged diffusion and stray devices. Every half is now taken as `/ 2.0`.
- The first dummies took the block's gate net with their drain and source on VSS, so they were
  not shorted and LVS counted them. A dummy now has every terminal on one net.
- `magic::gencell` also places the new cell in the edit cell, so the first layout kept one copy
  of every device at the origin, which LVS saw as an extra pfet_01v8. The generators now work in
  a separate cell, as in the array script.
- With taps only at the row starts, Magic reported LU.2 (209 places) and LU.3 (30 places), nfet
  and pfet diffusion more than 15 um from a tap. Each row got a tap strip above it.
- The ptap strips' contacts ran into the ring's contacts (licon.2). The strip contacts now start
  outside the ring.
- Two via2 pads of one net on neighbouring track levels sat 0.1 um apart (met2.2). Such pads are
  now joined.
- A chain of straight resistor segments (ten for rs, eight for rb) added one head for each
  segment, about 0.9 kOhm each in the kit's model, which raised rs and rb by about 7 %. The
  resistors became snakes with a single pair of heads. Shortening the segments to make up for
  the heads was tried first, and LVS refused it (L=111 against 120).
- After any transistor had been generated, the resistor generator drew a single leg whatever nx
  was, so the first snakes came out straight and unrecognised. The snakes are now generated
  before any transistor.
- Leg lengths off the 0.01 um grid drew bends narrower than 0.35 um (P+ poly.1a) and extracted
  1.4 % short. Legs are rounded to 0.01 um.
- The figure moved from +21.73 % (schematic) to +21.93 % (extracted, no mismatch) at tt. Scratch
  schematic runs (not kept) traced 0.14 points of it to the split of xmc into two 5/0.5 halves,
  whose narrower width shifts their threshold, and 0.06 points to the split of xibpc, fp1 and fp2.
  The move widens the trim, so it stands.
- The bench's first version read values across `op` runs from the current plot, and ngspice
  failed on the missing vectors. It now reads them from their own plots (op1, op2).
