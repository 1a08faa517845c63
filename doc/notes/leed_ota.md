# leed_ota design notes

leed_ota is a fully differential two-stage OTA. The first stage is a folded cascode with an
nfet_01v8_lvt input pair (W=30 L=0.5 each, 135 uA tail), pfet fold sources and cascoded nfet
sinks of 66 uA each. The second stage is a common-source nfet (W=40 L=0.25) per side with a
pfet_01v8_lvt current-source load, compensated by a 0.65 pF MIM Miller capacitor and a
res_high_po nulling resistor. All currents are mirrored from IBO (10 uA from leed_bias).

The output common mode is sensed by two res_high_po resistors with 8x8 um MIM feed-forward
capacitors (leed_ota_sense) and compared with VCM by a nearly undegenerated nfet pair. Its diode
sets the fold sources through a one-to-one mirror, seven units of W=14 L=1.4 on each side. Three
units a side take their gate from the diode directly and four through a shared resistor, so the
common-mode loop sees the whole mirror at DC and three sevenths of it at its crossover. A
half-size replica of the input pair and its tail draws half of the diode's current, so the fold
sources follow the input pair's current.

In leed_tia the OTA closes around 20 kOhm res_high_po and 0.45 pF MIM per side, with the
summing nodes at the output common mode.

## Main sizes

- The input pair is lvt so that, with its gates at 0.9 V, the tail keeps 0.24 V at ss and
  -40 C.
- The tail is W=224 L=2. A leaky tail lets the summing nodes, which follow the output common
  mode through Rf, feed back positively against the CMFB.
- Each fold source is seven pfet_01v8 units of W=14 L=1.4, and the CMFB diode is seven more.
  Regular Vt is used because the lvt diode's |Vgs| falls to 0.36 V at ff and 125 C, below the
  fold sources' Vds plus a Vdsat, which pushes the diode's cascode into triode.
- Each diode unit has a cascode replica (pfet_01v8_lvt W=10 L=0.5) at the density of the fold
  cascodes, so the diode's Vds matches the fold sources'.
- The pfet cascode gate comes from a replica stack with a triode top device (W=0.5 L=0.5),
  which keeps about 0.36 V across the fold sources at ss and -40 C, well above their Vdsat of
  0.19 V.
- The sink cascode gate vbnc sits one sink-cascode Vgs above cmrep, a copy of the CMFB tail
  node made by an lvt follower on VCM, so the sinks and the CMFB tails mirror vbn at the same
  Vds at every corner (see "Output common mode across corners").
- The CMFB tails are one sink each (W=112 L=2, 66 uA), the pair is W=24 L=1 and Rdeg
  (res_high_po W=1.41 L=0.52) is about 0.4 kOhm. The common-mode crossover is 18 MHz at ss and
  22 MHz at tt and ff (see "Common-mode spread mend"). The VCM side's diode is seven units at half width, the current density of the
  diode side, so both halves of the pair run at the same Vds.
- The replica pair is W=17, a little wider than half the main pair, because its drains sit
  at vcmfb and at ss it has only 0.13 V across it.

At tt, without mismatch, the tail carries 135.6 uA, each sink 66.5 uA, the replica tail
67.6 uA and each output branch 457 uA. VDDA draws 1.312 mA for the whole analog core at code 128
(scratch operating point of the static deck at tt, schematic, before the common-mode mend,
which adds 11 uA).

## Output common mode under mismatch

With the two mismatch seeds of the static bench the output common mode of the earlier design
read 0.866 V at full scale (tt, seed 2), 0.860 V (ff, seed 2), and 0.872 to 0.926 V at ss, up to
40 mV from VCM. Scratch operating points of the static deck at code 0, tt, seeds 1 to 12, gave
a mean of -7.1 mV, a sigma of 20.2 mV and a worst of -42.1 mV.

The cause was the matching of the fold sources against their CMFB diode, not the loop's DC gain.
The loop gain is large, so the CMFB's input settles wherever its pair supplies the current error
at the fold nodes. That error, referred through the mirror ratio k and the pair's Gm, gives
an input offset of dI / (Gm k). The product Gm k is fixed by the common-mode crossover (about
Gm k = 2 pi f Cc), so only a smaller dI helps. In seed 2 the fold sources ran 4.6 % above the
single W=10 L=0.5 diode unit, so the pair had to give 0.74 uA of its 10 uA, which took 33 mV
of input. A unit of W=10 L=0.5 showed about 4 % sigma in current, and one diode unit against
the average of fourteen fold units carries nearly all of it.

The fix makes the mirror one to one and the units larger. The diode is now seven units, so its
error averages like the fold sources', and the units are W=14 L=1.4, four times the area at
half the W/L, which lowers the unit's spread to about 1.5 %. The CMFB tails and the replica
grow to carry a full fold current, and Rdeg falls to keep the crossover. The larger diode's
gate capacitance is balanced by its seven times larger gm, so the pole at vcmfb stays near
where it was. The pair stays small (W=12 L=0.5) because a W=16 L=1 pair loads CMS with its gate
capacitance and cost 2 deg of common-mode phase margin, and the sense capacitors grew from 5x5
to 8x8 um for the same reason. The whole change costs 167 uA of VDDA, about 0.3 mW.

| Design | Mean | Sigma | Worst | Common-mode phase margin at ff |
|---|---|---|---|---|
| earlier, 7:1 mirror, W=10 L=0.5 | -7.1 mV | 20.2 mV | -42.1 mV | 48.0 deg |
| 1:1 mirror, W=10 L=0.5, pair W=16 L=1 | +5.8 mV | 14.6 mV | -27.1 mV | not run |
| 1:1 mirror, W=14 L=1.4, pair W=16 L=1 | +4.1 mV | 7.1 mV | +12.9 mV | 48.1 deg |
| 1:1 mirror, W=14 L=1.4, pair W=16 L=0.5, half-width VCM diode | 0.0 mV | 6.6 mV | -12.2 mV | 45.2 deg |
| chosen: as above, pair W=12 L=0.5, 8x8 um sense capacitors | +1.0 mV | 6.1 mV | -11.7 mV | 50.3 deg |

The error columns are scratch operating points of the static deck at code 0, tt, seeds 1 to 12
(1 to 18 for the chosen design), on the schematic, as the difference of the average output and
VCM. The phase margins are from `signoff sim signoff/leed.toml loop --corner ff_125C_1v90
--samples 0`, schematic. The own row `output_common_mode` now holds the error at codes 0, 128 and
255 for both seeds at every corner, at most 20 mV, and `make mc` gives its statistics over 100
seeds.

## Where the spread comes from

We split the mismatch spread of the output common mode at ss_m40C_1v70 into the device groups
of the CMFB balance, on the design before the common-mode spread mend below. The deck is the static bench's run.sp as `signoff sim` writes it, with the
same header, `.option seed` and netlist, so every seed draws the same mismatch as in `make mc`.
Only the stimulus changes: the switch lines are held by one control voltage, and an operating
point is taken at codes 0, 128 and 255. Its folded figure matches `doc/mc/static_mc.csv` within
0.001 mV for each of seeds 1 to 20, and its nominal error is +3.06 mV.

Every FET's mismatch in the PDK is a Vt shift (delvto), and each res_high_po has its own head
and body resistance. For each seed we ran the operating points with full mismatch, then with
one group's delvto or resistances altered back to their nominal values, then with all five
groups at nominal. Altering the instances keeps every other draw of the seed. The contribution
of a group is the full error less the error without that group's mismatch. The remainder
(all other devices) is the error with all five groups at nominal less the nominal error.

| Group | Devices | Estimate | Sigma | Share of variance |
|---|---|---|---|---|
| Fold sources against the CMFB diode | Xfp_1..7, Xfn_1..7, Xpdb_1..7 | 5.8 mV | 4.89 mV | 0.55 |
| Main tail against the replica tail | Xtail, Xrtail | 1.7 mV | 2.35 mV | 0.13 |
| Sinks against the CMFB tails | Xsp, Xsn, Xcmta, Xcmtb | 1.7 mV | 2.42 mV | 0.14 |
| CMFB pair Vt offset | Xcma, Xcmb | 2 mV | 2.86 mV | 0.19 |
| Sense resistor ratio | XRsp, XRsn of leed_ota_sense (one piece a side then, eight segments since it was drawn) | 2.5 mV | 1.18 mV | 0.03 |
| All other devices | bias, array, leed_sink, cascodes, pairs, output stage | | 0.76 mV | 0.01 |
| Output common-mode error | | | 6.58 mV | 1 |

The sigmas are of the signed contribution at the output at code 0, over seeds 1 to 20 at
ss_m40C_1v70, on the schematic. The sense term has the same sigma at code 255 with the opposite
sign. The share is the group's variance over the variance of the error. The shares add to 1.05 at ss because the groups' sample covariances over 20 seeds
are not zero. The estimate column is the hand estimate that this study checked.

The groups add linearly. The nominal error plus the six contributions gives the full error of
every seed within 0.08 mV (0.036 mV rms) at codes 0 and 255.

The signed error had a sigma of 6.58, 7.09 and 7.74 mV at codes 0, 128 and 255, a mean of
+1.0 mV at code 0, and a folded mean of 6.83 mV (sigma 3.97 mV) over the same 20 seeds. The
folded sigma in `doc/mc/summary.md` therefore understates the signed spread by almost half. The
output common mode at full scale over the 100 seeds of `make mc` has a sigma of 6.65 mV.

The fold sources against the CMFB diode remain the largest group, with about half the variance,
but the hand estimate was 20 % high for them. The main tail, the sinks and the CMFB pair are
each 40 to 70 % above their estimates. The estimate for the pair matches one device's Vt sigma
(5.456 mV um over the root of W L, 2.2 mV), whereas the offset is the difference of two devices
(3.2 mV expected, 2.86 mV measured). The sense resistors give half the estimate. The body
coefficient of res_high_po (2.06 % um) gives 0.35 % per resistor at W=0.35 L=108, which
predicts 1.35 mV at the full-scale differential output of 1.1 V, and 20 seeds gave 1.18 mV. The
sense term has opposite signs at codes 0 and 255 (correlation -1.00) and is 0.005 mV at 128.

The currents of the CMFB balance give the same picture. Over the 20 seeds at ss,
Idiode - Ifold had a sigma of 0.78 uA, Itail/2 - Ireplica 0.38 uA and Isink - Icmfb_tail
0.34 uA. Ir computed from these terms equals half the difference of the CMFB pair's drain
currents within 0.7 nA. The fold switch-off moves CMS by 6.55 mV per uA of Ir (median of 17
seeds, 6.41 to 6.92), close to the 6.3 mV per uA above. At that gain the three current terms
give 5.13, 2.45 and 2.24 mV. The sinks' group also holds the difference of the two CMFB tails,
which reaches CMS through Rdeg rather than through Ir. Of its 2.42 mV, the sinks' mean against
the tails' mean gives 2.01 mV and the tails' difference 0.84 mV.

At tt_27C_1v80 we ran seeds 1 to 3 only, too few for a sigma. A seed draws the same
normalized mismatch at every corner, so the contributions can be compared seed by seed. At tt
the fold, tail and sink groups gave 0.79 to 0.89 of their ss contribution wherever it
exceeded 0.4 mV, the CMFB pair 1.00 to
1.07 and the sense resistors 0.92 to 0.94. The pair's share therefore grows at tt. The groups
closed on the full error within 0.008 mV, and the folded figures matched `doc/mc/static_mc.csv`
within 0.001 mV.

| Seed | Error at code 0 | Fold | Tail | Sinks | Pair | Sense | Other |
|---|---|---|---|---|---|---|---|
| 1 | -2.24 mV | -1.63 | +2.92 | +0.45 | -4.97 | +0.11 | -0.16 |
| 2 | +6.92 mV | -2.49 | +0.42 | +3.30 | +4.05 | +0.29 | +0.30 |
| 3 | -0.31 mV | +0.06 | -1.42 | +1.29 | -0.73 | -1.30 | +0.77 |

The contributions are in mV at the output, and the nominal error at tt is +1.03 mV.

The runs are scratch operating points built by `python3 -m leed.cm_spread deck` from the run.sp
of `signoff sim signoff/leed.toml static --corner CORNER --samples 2`, and the figures come
from `python3 -m leed.cm_spread report`.

## Start-up latch

This section describes the design before the CMFB rework above, with its 7:1 mirror and a
1/14 replica. The replica principle carried over unchanged.


With VDDA ramped from 0 to 1.8 V in 1 us, the outputs sat 225 mV low at 3 us. In the original
design at tt, code 128, IREF and VCM present from t=0, the state at 3.0 us was:

| Node | 3.0 us | operating point |
|---|---|---|
| OUTP, OUTN | 0.676 V, 0.675 V | 0.893 V, 0.889 V |
| SUMP, SUMN | 0.352 V | 0.892 V |
| tail | 0.5 mV | 0.278 V |
| vcmfb | 1.264 V | 1.194 V |
| x1p | 0.783 V | 0.777 V |
| VBP | 0.715 V | 0.648 V |

The bias core was in its right state. refg, mi, mg, IBO, bc and bg of leed_bias matched the
operating point to 0.1 mV. VBP was not in a wrong state either, but still settling. The ramp
drags VBP up with VDDA through the gate capacitance of the array (1.63 V at 1.0 us), and only
IBP (3.3 uA) pulls it down, at about 0.6 V/us. It read 1.02 V at 2.0 us and 0.715 V at 3.0 us,
and the array delivered almost no current before about 2.7 us.

While the array is off, each sink takes its 26 uA through Rf, so the summing nodes sit about
0.5 V below the outputs and the input pair turns off. With the pair off each fold source must
drop from 140 uA to the sinks' 70 uA. The degenerated CMFB can only do that with about 0.22 V
of error (10 uA of diode current through about 22 kOhm), so the outputs settled there. A 20 us run of
the same deck ended in the normal state, with the TIA recovering between 3.0 and 3.5 us once
VBP approached 0.67 V. The full circuit therefore has one stable state at code 128, and the
wrong one is held for as long as the array is off.

The fix makes the fold sources follow the input pair's current. The replica pair (Xrp, Xrn
with tail Xrtail, 10 uA) draws half of the CMFB diode's 20 uA, and the CMFB tails drop from
20 uA to 10 uA each. With the pair on nothing changes at DC. With the pair off the replica is
off too, the diode carries 10 uA and the fold sources fall to exactly the sinks' 70 uA with no
CMFB error, so the output common mode stays at VCM. The replica's drains are tied together,
so it carries no differential signal, and its tail holds its current against input common-mode
changes. It adds 10 uA while the CMFB tails save 20 uA.

Two further changes were needed for the 20 mV target at every corner, because the original
design missed it at ff even in normal operation (0.843 V output common mode from an operating
point). At ff and 125 C the lvt CMFB diode's |Vgs| was 0.36 V, its cascode had 0.11 V across
it and the diode's Vds was 0.25 V against 0.35 V on the fold sources, which made the 7:1
mirror 7.6:1. The fold sources and the CMFB diodes are now pfet_01v8, the fold sources built
from seven diode units. The sink cascode gate diode went from L=1 to L=1.4 to bring the sink
Vds toward the tail's.

The VBP settling time is unchanged. At 3 us the differential output is not yet at full scale
(0.48 V at tt and 0 V at ss for code 255, against 1.16 V at ss by 5 us), and at ss the array turns on
only at about 3.1 us. The power-up testbench therefore reads its outputs from 6.94 us (see
`leed_bias.md` for the VBP start-up).

### Results

Start-up figures are from the scratch start-up deck of leed_analog without logic (VDDA ramp in
1 us, IREF at 10 uA and VCM at 0.9 V through 1 kOhm, code held from t=0, 2 pF per output, end
state at 3 us), on the schematic. LATE 0 has IREF and VCM present from t=0. LATE 1 brings IREF
at 1.1 us and ramps VCM from 0 V between 1.2 and 1.5 us. The output common-mode error is the
same within 0.1 mV for codes 0, 128 and 255.

| Corner | LATE | Before | After |
|---|---|---|---|
| tt 27 C 1.8 V | 0 | -224.8 mV | +3.4 mV |
| tt 27 C 1.8 V | 1 | not run | +0.6 mV |
| ss -40 C 1.7 V | 0 | not run | +5.7 mV |
| ss -40 C 1.7 V | 1 | not run | +5.6 mV |
| ff 125 C 1.9 V | 0 | -67.0 mV | -8.3 mV |
| ff 125 C 1.9 V | 1 | not run | -8.7 mV |

The error is largest while the pair turns on. At ss, code 255 and LATE 0 it peaked at +22 mV
at 3.4 us and settled to +11 mV by 4 us. At ss the normal-state offset is +11 mV, at tt +1 mV
and at ff -8 mV.

Loop and noise figures are from `signoff sim signoff/leed.toml loop noise --corner CORNER
--samples 0`, and linearity from `signoff sim signoff/leed.toml static --corner tt_27C_1v80
--samples 0`, on the schematic.

| Figure | Corner | Before | After |
|---|---|---|---|
| pm_deg | tt | 75.8 | 73.8 |
| pm_deg | ss | 84.0 | 81.5 |
| pm_deg | ff | 67.5 | 65.2 |
| cm_pm_deg | tt | 58.0 | 56.0 |
| cm_pm_deg | ss | 72.3 | 62.4 |
| cm_pm_deg | ff | 38.7 | 48.0 |
| vn_uv | tt | 197.5 | 197.5 |
| vn_uv | ss | 201.8 | 201.7 |
| vn_uv | ff | 198.0 | 198.2 |
| inl_lsb | tt | 0.0023 | 0.0024 |
| dnl_lsb | tt | 0.0027 | 0.0026 |
| out_cm_v (static) | tt | 0.8908 | 0.9013 |
| VDDA current, operating point | tt | 1.155 mA | 1.145 mA |

The differential unity-gain frequency rose from 140 to 152 MHz at tt. The tran and power-up
testbenches were run afterwards with this design at the three corners (`signoff sim
signoff/leed.toml tran` and `powerup`, schematic), and their figures were quoted in the README of that time. A scratch step of the same deck (code 0 to 255 at
5 us, 1 ns edges, no logic) gave the same differential settling to 0.5 LSB before and after:

| Corner | Settling before | Settling after | Common-mode excursion before | after |
|---|---|---|---|---|
| tt 27 C 1.8 V | 57.8 ns | 58.0 ns | 10.5 mV | 19.3 mV |
| ss -40 C 1.7 V | 115.3 ns | 115.2 ns | 11.7 mV | 12.6 mV |
| ff 125 C 1.9 V | 40.7 ns | 41.1 ns | 13.3 mV | 28.8 mV |

The output common mode swings about twice as far during the slew at tt and ff and is back
within 1 mV after 20 ns. This step differs from the tran testbench, so its settling times are
not comparable with the specification's limit.

## Output common mode across corners

Without mismatch the output common mode sat +6.3 mV from VCM at ss_m40C_1v70, -0.3 mV at
tt_27C_1v80 and -5.5 mV at ff_125C_1v90. The static testbench prints the magnitude, so ff
reads 5.5 mV there, but the output sits below VCM at ff. We traced it with scratch operating
points of leed_analog at code 128 (schematic, no mismatch, loop testbench's stimulus). Codes 0
and 255 give the same error within 0.05 mV.

The CMFB pair settles where it diverts a current Ir from its VCM side to its diode side. Ir is
what the diode side lacks against the fold sources:

Ir = (Idiode - Ifold) + (Itail/2 - Ireplica) + (Isink - Icmfb_tail)

Each term is a pair of vbn or vcmfb mirrors at different drain voltages. The pair converts Ir
into an input offset of Ir (Rdeg (1 + eta) + 2/gm), where eta (0.17) is the body effect of the
source shift. This comes to 6.3 to 6.4 mV per uA at every corner, because the larger Rdeg at
ss (3.66 kOhm against 3.07 kOhm at ff) offsets the larger gm there. The CMFB pair's own drain
mismatch (cmd against vcmfb) adds up to 0.6 mV at ss.

| Term | Cause | ss | tt | ff |
|---|---|---|---|---|
| Idiode - Ifold | diode Vds above the fold sources' by 13.2, 7.3 and -1.6 mV | +0.62 uA | +0.23 uA | -0.04 uA |
| Itail/2 - Ireplica | replica tail Vds 15.5, 11.5 and 8.6 mV below the tail's | +0.30 uA | +0.17 uA | +0.09 uA |
| Isink - Icmfb_tail | sink Vds 175, 194, 214 mV against 177, 220, 269 mV | -0.03 uA | -0.46 uA | -0.92 uA |
| Ir | sum | +0.89 uA | -0.06 uA | -0.86 uA |
| Output common mode | | +6.3 mV | -0.3 mV | -5.5 mV |

Each term has its own cause:

- The sinks and the CMFB tails are both W=112 L=2 mirrors of vbn, with a gds of 14 to 22 uS.
  The CMFB tail node is VCM less one lvt Vgs of the CMFB pair, which falls from 0.73 V at ss to
  0.63 V at ff, so the tails' Vds spans 97 mV. The sink Vds comes from the weak vbnc diode less
  one Vgs of the sink cascode and spans only 39 mV. The two agree at ss and drift apart toward
  ff.
- At ss and -40 C the regular-Vt CMFB diode has a |Vgs| of 1.35 V, so vcmfb sits at 0.35 V and
  the diode's cascode (lvt, L=0.5) has 1.10 V across it against 0.65 V on the fold cascodes. Its
  drain-induced barrier lowering cuts its |Vgs| by 13 mV, which lifts the diode's Vds by the
  same amount. The fold sources had only 0.23 V across them against a Vdsat of 0.19 V, so their
  gds (7.6 uS a unit) turned those 13 mV into 0.6 uA. At ff vcmfb sits at 0.78 V and the two
  cascodes see nearly the same Vds.
- The replica pair drains into vcmfb, so at ss it has only 0.13 V across it. Its Vgs rises and
  its tail node falls below the main tail's.

All three terms fall from ss to ff, so they add rather than cancel. The tt result of -0.3 mV was
a cancellation of +0.40 uA from the first two terms against -0.46 uA from the third.

## Common-mode mend

The mend matches each pair of mirrors at its source:

- The sink cascode gate vbnc is now one sink-cascode Vgs above cmrep, a copy of the CMFB tail
  node. An lvt follower at the CMFB pair's density (W=1.83 L=0.5, 10 uA, gate on VCM) sets
  cmrep, a vbn mirror at the sinks' density (W=34.2 L=2, 20 uA) loads it, and a diode at the
  sink cascode's density (W=4.27 L=0.5, 10 uA) stands on it. The sinks then run at 177, 219
  and 264 mV, within 8 mV of the CMFB tails at every corner.
- The triode top device of the pfet cascode-gate stack (Xpb5) went from W=1 to W=0.5. It lowers
  vbpc, which puts 0.36 V across the fold sources at ss (0.46 V at ff) and halves their gds.
  The diode's 14 mV of excess Vds at ss now costs 0.14 uA.
- The replica pair went from W=15 to W=17, which raises its tail node by 5 mV.

The mend adds 11 uA of VDDA, nearly all of it through the follower (1.317 to 1.328 mA for the
analog core at code 128, tt, operating point). The fold cascodes keep 0.52 V at ss and the
diode's cascode 0.66 V at ff.

| Term | ss | tt | ff |
|---|---|---|---|
| Idiode - Ifold | +0.14 uA | +0.07 uA | -0.01 uA |
| Itail/2 - Ireplica | +0.21 uA | +0.09 uA | +0.01 uA |
| Isink - Icmfb_tail | +0.06 uA | -0.03 uA | -0.10 uA |
| Ir | +0.41 uA | +0.14 uA | -0.10 uA |

The remaining ss error comes mostly from the replica pair, which still has only 0.13 V across it.

| Figure | Corner | Before | After |
|---|---|---|---|
| out_cm_err_mv | tt | 0.28 | 1.03 |
| out_cm_err_mv | ss | 6.33 | 3.07 |
| out_cm_err_mv | ff | 5.46 | 0.54 |
| pm_deg | tt | 71.7 | 72.7 |
| pm_deg | ss | 78.9 | 80.6 |
| pm_deg | ff | 63.8 | 64.4 |
| cm_pm_deg | tt | 58.8 | 61.6 |
| cm_pm_deg | ss | 63.8 | 67.3 |
| cm_pm_deg | ff | 51.5 | 53.8 |
| vn_uv | tt | 196.8 | 196.8 |
| vn_uv | ss | 200.9 | 200.9 |
| vn_uv | ff | 197.6 | 197.7 |
| vcm_err_mv, late_vcm_err_mv (powerup) | tt | not run | 1.03 |
| vcm_err_mv, late_vcm_err_mv (powerup) | ss | not run | 3.07 |
| vcm_err_mv, late_vcm_err_mv (powerup) | ff | not run | 0.54 |

out_cm_err_mv is from `signoff sim signoff/leed.toml static --corner CORNER --samples 0`, the
margins from `loop`, the noise from `noise` and the start-up errors from `powerup`, all with
`--samples 0` on the schematic. The powerup figures after the mend equal the static ones, so
both start-ups, including the one with VCM arriving last, end in the normal state. While VCM
is absent the follower is off and the sinks lose their bias, which the late start-up covers.
The tt and ff values before the mend are from the operating points, which matched the static
testbench at ss to 0.01 mV. Operating points at the crossings of `doc/notes/crossings.md`, and
at tt at -40 C and 125 C, give at most 2.6 mV after the mend against 6.4 mV before.

| Corner | Before | After |
|---|---|---|
| ff_125C_1v70 | -4.2 mV | +0.3 mV |
| ss_m40C_1v70_rc_low | +5.4 mV | +2.6 mV |
| ss_125C_1v90_rc_low | +2.1 mV | -0.7 mV |
| ff_125C_1v90_rc_high | -6.4 mV | -0.7 mV |
| ff_125C_1v70_rc_high | -4.9 mV | +0.3 mV |
| tt_m40C_1v80 | +0.1 mV | +1.9 mV |
| tt_125C_1v80 | -1.3 mV | -0.3 mV |

Under mismatch (`static --corner ss_m40C_1v70 --samples 10 -j 2`, schematic, after the mend)
out_cm_err_mv had a mean of 7.8 mV and a worst of 14.7 mV over seeds 1 to 10. The output
common mode at full scale had a mean of +3.5 mV and a sigma of 7.5 mV. Before the mend, seeds 1
and 2 read 12.8 and 12.7 mV. The new devices come before most of the core in the netlist, so a seed
probably draws different mismatch after the mend, and only the statistics compare. `make mc`
was not run.

## Common-mode spread mend

Under mismatch the CMFB pair settles where it supplies the current error Ir at the diode, and
its input offset is Ir (Rdeg (1 + eta) + 2/gm). Before this change that came to 6.4 mV per uA
at ss (2.15 kOhm of 2/gm and 4.3 kOhm of degeneration), and the fold sources against the
diode units gave most of Ir. A larger Gm alone would have raised the common-mode crossover,
because the crossover follows the product of Gm and the mirror ratio.

Each fold source is now split. Three units a side keep their gate on vcmfb, and four take it
from vslow, which reaches vcmfb through one res_high_po of W=0.35 L=500 (about 0.5 MOhm) shared
by both sides. The slow gates hold 0.86 pF, which puts a pole near 0.37 MHz and a zero 7/3
higher, both far below the crossover. At DC the mirror is still one to one, and above the
doublet the loop sees three sevenths of it. Rdeg fell to about 0.4 kOhm (W=1.41 L=0.5), so the
conversion is now about 2.6 mV per uA at ss and 3.1 mV per uA at ff (scratch operating points, gm of
the pair 0.95 and 0.73 mS). The crossover fell from 29 to 18 MHz at ss, from 33 to 22 MHz at
tt and from 36 to 22 MHz at ff. vcmfb now carries the gates of 13 units instead of 21, which
moves its pole up.

The pair's own Vt mismatch reaches the output unchanged. The model gives 5.5 mV um for the
lvt nfet, 3.2 mV of sigma across the W=12 L=0.5 pair, so the pair is now W=24 L=1 (1.6 mV).
Its larger gate costs little phase at the lower crossover. The sense resistors went from
W=0.35 L=108 to W=0.69 L=229 at the same 108 kOhm, which halves their ratio error in the model.
The part of the error that changes with code (code 255 less code 0) had a sigma of 1.5 mV
before (seeds 1 to 10) and 1.6 mV after (seeds 1 to 30), so the sense resistors are not its
main source. Larger fold and diode units (W=18 L=1.8) were tried and dropped, because the
pair and the lower conversion already met the goal and the units cost differential phase
margin.

vslow carries no current. With EN low the diode pulls vcmfb to VDDA once vbn is clamped, and
vslow follows through Rslow with a time constant of about 0.4 us, so it needs no clamp of its
own. Power is unchanged.

### Attempts

Unless a row says otherwise, the statistics are out_cm_err_mv at ss_m40C_1v70 over seeds 1 to
10 from scratch operating points of the static deck's circuit at codes 0, 128 and 255. They
reproduced the static testbench seed for seed on the unchanged and on the chosen design. The
margins are from `loop` at ff_125C_1v90 and from the crossings' `loop` at
ss_m40C_1v70_rc_low and ss_125C_1v90_rc_low, all schematic and without mismatch. Designs that
differ only in the split or in capacitors draw the same mismatch and share their statistics.
Noise was run on the chosen design alone, and the first row repeats it from "Common-mode mend".

| Design | Mean | Sigma | Mean + 3 sigma | cm_pm_deg ff (crossover) | cm_pm_deg crossings | pm_deg ff | vn_uv ss, tt, ff |
|---|---|---|---|---|---|---|---|
| before (static testbench) | 6.71 mV | 3.66 mV | 17.70 mV | 53.8 deg (36.0 MHz) | 54.1, 53.0 deg | 64.4 deg | 200.9, 196.8, 197.7 |
| units W=18 L=1.8, 2 fast and 5 slow, Rslow L=300, Rdeg 0.4 kOhm | 5.28 mV | 2.97 mV | 14.19 mV | 63.1 deg (16.0 MHz) | not run | 63.6 deg | not run |
| as above, 3 fast and 4 slow | as above | | | 54.8 deg (26.5 MHz) | not run | 63.6 deg | not run |
| 2 fast, pair W=24 L=0.5 | not run | | | 59.4 deg (19.5 MHz) | not run | 63.6 deg | not run |
| 2 fast, pair W=24 L=1, sense W=0.69 | as below | | | 55.2 deg (14.0 MHz) | not run | 63.6 deg | not run |
| as above, 11x11 um sense capacitors | 2.50 mV | 1.27 mV | 6.31 mV | 61.6 deg (14.5 MHz) | not run | 62.9 deg | not run |
| as above, 8x8 um sense capacitors, units back to W=14 L=1.4, Rslow L=500 | 2.59 mV | 1.46 mV | 6.98 mV | 60.9 deg (13.9 MHz) | not run | 64.4 deg | not run |
| chosen: as above, 3 fast and 4 slow (static testbench) | 2.59 mV | 1.46 mV | 6.98 mV | 60.4 deg (22.4 MHz) | 55.6, 58.7 deg | 64.4 deg | 200.9, 196.8, 197.7 |
| as above, 4 fast and 3 slow | as above | | | 55.2 deg (30.7 MHz) | not run | 64.4 deg | not run |

The attempts that were not taken, with their causes:

- W=18 L=1.8 units with the W=12 L=0.5 pair: the pair's Vt left mean + 3 sigma at 14.2 mV.
  The larger fold units also cost 0.8 deg of differential phase margin at ff.
- 11x11 um sense capacitors: 6 deg more common-mode phase margin at ff, but 0.7 deg less
  differential phase margin.
- Two fast units a side: the common-mode crossover fell to 13.9 MHz at ff, and three units
  bring it back to 22.4 MHz for 0.5 deg of margin.
- Four fast units a side: 30.7 MHz but 55.2 deg at ff, 5 deg below three units.

### Results

Seeds 1 to 30 of the chosen design at ss gave a mean of 3.08 mV, a sigma of 1.82 mV and a mean
+ 3 sigma of 8.55 mV (seeds 11 to 30 from the scratch operating points). At tt the static
testbench gave 2.35 mV, 1.20 mV and 5.95 mV over seeds 1 to 10 (worst 4.91 mV), against
6.65 mV, 3.71 mV and 17.80 mV before from the scratch operating points. Seeds 1 to 30 at tt
gave 2.90 mV, 1.74 mV and 8.11 mV. Linearity under mismatch at ss did not move (worst
inl_lsb 0.396 before and 0.397 after over seeds 1 to 10), and at tt the worst was 0.337.

| Figure | Corner | Before | After |
|---|---|---|---|
| out_cm_err_mv, no mismatch | ss | 3.07 | 0.00 |
| out_cm_err_mv, no mismatch | tt | 1.03 | 0.50 |
| out_cm_err_mv, no mismatch | ff | 0.54 | 1.06 |
| pm_deg | ss | 80.6 | 80.6 |
| pm_deg | tt | 72.7 | 72.7 |
| pm_deg | ff | 64.4 | 64.4 |
| cm_pm_deg | ss | 67.3 | 64.5 |
| cm_pm_deg | tt | 61.6 | 64.0 |
| cm_pm_deg | ff | 53.8 | 60.4 |
| cm_pm_deg | ss_m40C_1v70_rc_low | 54.1 | 55.6 |
| cm_pm_deg | ss_125C_1v90_rc_low | 53.0 | 58.7 |
| pm_deg | ss_m40C_1v70_rc_low | 66.3 | 66.2 |
| pm_deg | ss_125C_1v90_rc_low | 62.7 | 62.7 |
| vn_uv | ss, tt, ff | 200.9, 196.8, 197.7 | 200.9, 196.8, 197.7 |
| settle_ns (tran) | ss | not run | 64.3 |
| settle_ns (tran) | ff | not run | 33.2 |
| err_lsb (tran) | ss, ff | not run | 0.128, 0.118 |
| vcm_err_mv, late_vcm_err_mv (powerup) | ss | 3.07 | 0.03, 0.03 |
| fs_settle_us, fs_settle_late_us (powerup) | ss | not run | 6.13, 5.72 |

The common-mode phase margin at ss falls by 2.8 deg. By estimate the doublet takes about
1.6 deg of it at the 18 MHz crossover.
The lowest common-mode phase margin over these corners rises from 53.0 to 55.6 deg.

The runs, from the project's root, all schematic with the drawn leed_array as Magic extracts
it:

- `signoff sim signoff/leed.toml static --corner ss_m40C_1v70 --samples 10 -j 2`, and the
  same at tt_27C_1v80 on the chosen design
- `signoff sim signoff/leed.toml static --corner ss_m40C_1v70,tt_27C_1v80,ff_125C_1v90
  --samples 0 -j 2`
- `signoff sim signoff/leed.toml loop --corner ss_m40C_1v70,tt_27C_1v80,ff_125C_1v90
  --samples 0`, and `noise` likewise
- `signoff sim signoff/crossings/leed_crossings.toml loop --corner
  ss_m40C_1v70_rc_low,ss_125C_1v90_rc_low --samples 0`
- `signoff sim signoff/leed.toml tran --corner ss_m40C_1v70 --samples 0`, the same at
  ff_125C_1v90, and `powerup` at ss_m40C_1v70

The figures before are the same runs on the unchanged design, except the static rows without
mismatch, the noise and the powerup row, which are from "Common-mode mend" above. `make mc`, `powerdown`,
tran at tt and powerup at tt and ff were not run. The CI run of 0d3eed8 then ran every bench on the mend
at the three corners (the README's results), and `make mc` its 100 seeds (`doc/mc/summary.md`).

## Common-mode phase margin at ff

The ff common-mode phase margin was 38.7 deg, below the specification's 45 deg. It was
48.0 deg after the start-up changes, with no change made for it alone, and is 50.3 deg after
the CMFB rework. The crossover fell from
43.9 to 40.4 MHz and the phase at crossover from -141 to -132 deg. The lower CMFB tail
current and the regular-Vt fold sources both lower the common-mode loop gain, and their
shares were not separated.

## Attempts that did not work

- Replica pair at the scaled W=2.14 with lvt fold sources: the pair-off state held at
  +2 mV, but the turn-on left +21.5 mV at 3 us at tt, and ff stayed at -68 mV because of the
  diode's triode cascode.
- pfet_01v8 fold sources as single W=70 devices: the mirror ran at 6.7:1 against the W=10
  diode with matched Vds, and the output common mode rose by 31 mV at tt.
- Replica widths 3.0 and 3.5: at 3.0 the replica tail node sat 3 to 7 mV low at tt and ss,
  and at 3.5 it sat 13 mV high at ff. W=3.2 centers it over the corners.
- Sink cascode gate diode at L=1, 1.8 and 2.5: the normal-state offsets at tt, ss and ff were
  -4, +7 and -16 mV at L=1 and +8, +18 and 0 mV at L=2.5. L=1.4 centers them.
- A catch device on the main tail with a fixed gate was rejected before simulation. The tail
  has only 0.22 V at ss, which must cover both the catch's margin in normal operation and its
  headroom when active.

## Layout

The core is drawn by `layout/leed_ota_core.tcl`, a Magic script in the style of
`layout/leed_bias.tcl`: every device comes from the kit's generators, the devices stand in rows
with their diffusion on one baseline and their gates contacted on top, sources and drains drop
on met1 to met2 tracks in the channel below, gates rise to tracks in the channel above, and a
net that reaches more than one half channel gets one met3 column. Every port rises on met4 to a
pin row above the ring. Two things are new. A wide device is one cell of several fingers (nf),
whose source and drain contacts all drop to their tracks and whose gate contacts are joined by a
met1 bar. Every row is centred on the OTA's axis, with the OUTP side on the left and the OUTN
side its mirror image on the right.
The row builder and the channel router are shared with the bias in `layout/rows.tcl`.

The cell measures 104.4 by 115.7 um, 12083 um² (the `leed_ota_core.area_um2` figure), pins
included. `doc/leed_tia.png` shows it beside the sense and feedback networks (`make
doc/leed_tia.png`, by `layout/plot.py`). The script runs in about 2 s.

### Floorplan

From the bottom edge up:

| Row | Contents |
|---|---|
| 1, 2 | sinks Xsp, Xsn and CMFB tails Xcmta, Xcmtb, 28/2 units of four fingers of 7 um |
| 3 | tail Xtail and replica tail Xrtail, 28/2 units of two fingers of 14 um |
| 4 | Rslow, then Xnb3, Xnb1 with Xoffb beside it, Xnb4, Xnbr, Xnb2, Xnbf, the CMFB pair and Rdeg |
| 5 | Xoffp, Xop, XRzp and Xscp, the input quad, then Xscn, XRzn, Xon and Xoffn as their mirror image |
| 6 | fold sources and CMFB diode units, 14/1.4 as two fingers of 7 um |
| 7 | Xcp, the diode cascodes Xpcb and Xpca, the half-width diode units Xpda, Xcn |
| 8 | Xlp, the pfet bias (Xpb3, Xpb5, Xpb4 with Xoffl beside it, Xpb1, Xpb0, Xpb2), Xln |

The Miller capacitors stand at the left and right edges beside rows 7 and 8, which are the
narrowest, XCcp on the OUTP side and XCcn on the OUTN side as its mirror image, so both
bottom-plate contact strips face the axis. Each top plate is reached on met4
from its met3 column, and each bottom plate is joined by its own met3 column. The three pfet
rows share one nwell, tied to VDDA by an ntap at each row's start and an ntap strip above each
row. Every nfet row has a ptap at its start and a ptap strip above it that runs out to the VSS
ring on li, and the ring is joined to the VSS column at the bottom.

The wide devices are drawn as fingers, or as parallel devices where the generator cannot
finger them. LVS merges both, so the schematic keeps its sizes.

| Device | Drawn as |
|---|---|
| Xtail | 8 units of 2 x 14/2 |
| Xrtail | 4 units of 2 x 14/2 |
| Xsp, Xsn, Xcmta, Xcmtb | 4 units of 4 x 7/2 each |
| Xnbr | 4 x 8.55/2 |
| Xnb1, Xnb3, Xnb4 | 2 x 8/2 each |
| Xinp, Xinn | 4 parallel 7.5/0.5 each |
| Xrp, Xrn | 2 parallel 8.5/0.5 each |
| Xcma, Xcmb | 2 units of 2 x 6/1 each |
| Xscp, Xscn | 4 x 7/0.5 each |
| Xop, Xon | 5 parallel 8/0.25 each |
| Xcp, Xcn | 5 x 7/0.5 each |
| Xlp, Xln | 20 x 8/0.5 each |
| Xfp_*, Xfn_*, Xpdb_* | 2 x 7/1.4 each |
| Xpcb_* | 2 x 5/0.5 each |

Xop and Xon are parallel single fingers because the generator staggers the gate contacts of
L=0.25 fingers between top and bottom, and the rows take gates on top only. The other devices
are single fingers of their schematic size.

### Matching groups

Dummies have every terminal on VSS (VDDA in the fold row), so LVS drops them.

| Group | Row | Order, left to right |
|---|---|---|
| sinks A, B and CMFB tails C, E | 1, 2 | D A C A E E B C B D, then D C A E A B E B C D |
| tail T and replica tail R | 3 | D T R T T R T T R T T R T D |
| CMFB pair, Xcma A and Xcmb B | 4 | D A B B A D |
| input pair P, N and replica R (Xrp), Q (Xrn) | 5 | D P N R Q N P P N Q R N P D |
| fold units and diode units | 6 | X P N d N P d p n d n d p d p n d N P d P N X |

In the fold row, p and n are the fast fold units (Xfp_1..3, Xfn_1..3, gate vcmfb), P and N
the slow ones (Xfp_4..7, Xfn_4..7, gate vslow) and d the diode units. Each unit's mirror image
about the axis is its other side's twin, and the fast units, the slow units and the diode units
each share the row's centre as their centroid. The sinks and the CMFB tails share one centroid
in each row, and Xsp and Xsn are mirror images. The input quad is one row in which the pair and
its replica share one centroid. The second net of each differential pair (INN, OUTN, foldn,
x1n, zn, sn) takes the mirror image of its twin's column.

### Ports

Every port is labelled on met4 in the pin row above the ring, at y = 112.3 um, in the
schematic's order.

| Port | x (um) | | Port | x (um) |
|---|---|---|---|---|
| VDDA | 26.5 | | CMS | 77.8 |
| VSS | 74.1 | | VCM | 72.6 |
| INP | 41.8 | | IBO | 53.0 |
| INN | 57.6 | | OFF | 55.2 |
| OUTP | 28.3 | | ENA | 49.2 |
| OUTN | 71.2 | | | |

The axis is at x = 49.7 um.

### Results

`signoff run build/tia_mine.toml` on commit 36c229b ended SIGNOFF PASS: DRC clean (the kit's
KLayout deck and Magic's full rules), LVS matched, extraction done, and tia_phase_margin met at
the three corners. The scratch configuration includes `signoff/leed_tia.limits.toml`, lists
leed_ota_core alone with its layout and runs `tb/loop.sp`, so leed_ota_sense, leed_feedback,
the bias, the array and the sinks are schematics there. It also carries the crossing corner
ss_m40C_1v70_rc_low, which `signoff sim build/tia_mine.toml tia --corner ss_m40C_1v70_rc_low
--samples 0` ran on the same commit. The schematic columns are the same runs with the core's
layout taken away, all without mismatch.

| Corner | pm_deg schematic | pm_deg extracted | cm_pm_deg schematic | cm_pm_deg extracted |
|---|---|---|---|---|
| tt_27C_1v80 | 71.5 | 70.5 | 61.7 | 59.6 |
| ss_m40C_1v70 | 79.0 | 77.2 | 61.0 | 58.4 |
| ff_125C_1v90 | 63.1 | 62.4 | 58.2 | 56.4 |
| ss_m40C_1v70_rc_low | 63.6 | 62.4 | 51.3 | 48.9 |

The limits are 55 deg for pm_deg and the whole DAC's 45 deg for cm_pm_deg, so the crossing
corner leaves 3.9 deg of common-mode margin. The drawn core also went into the whole-DAC loop
bench at the crossing corner, with the drawn array, bias and sinks (`signoff sim` of a scratch
configuration that includes `signoff/crossings/leed_crossings.toml` and names the core's
layout, `loop --corner ss_m40C_1v70_rc_low --samples 0`, same commit). It gave 65.2 deg of
pm_deg and 53.3 deg of cm_pm_deg there, against 66.2 and 55.4 deg with the core's schematic.

The extracted wiring on the nets that set the margins, from the same run's netlist:

| Net | Wiring | Largest parts |
|---|---|---|
| foldp, foldn | 59, 58 fF | 20 and 10 fF to VDDA, 10 fF between them |
| x1p, x1n | 58, 57 fF | 31 fF each to zp, zn |
| tail, rtail | 65, 39 fF | 21 and 7 fF to VSS, 19 and 12 fF to vbn |
| vcmfb | 117 fF | 37 fF to VDDA, 17 fF to cmrb |
| vslow | 53 fF | 27 fF to VDDA |
| INP, INN | 15, 16 fF | |
| CMS | 12 fF | 6 fF to VSS |

The 31 fF between x1p and zp matches met4 over the MIM's met3 plate, which the extraction
appears to count beside the MIM device. It adds to Cc.

### Failures met

- XRdeg at l=0.5 failed Magic's P+poly.1a: the kit's generator draws the 0.5 um body with a
  10 nm sliver of xhrpoly at the end of its head, and the generator's own cell fails alone. At
  0.52 um it is clean, so the schematic and the layout now use l=0.52. The body grows by 4 %,
  about 1 % of the resistor with its heads. The loop moved by less than 0.01 deg (schematic, tt
  and ss_m40C_1v70_rc_low, l=0.5 against 0.52).
- With the Miller capacitors moved from above the rows to the edges beside rows 7 and 8, the
  top-plate columns ended 0.4 um under the plates, which failed capm.11 (1.34 um from the MIM
  to other met3, Magic) and capm.2b_a (1.2 um from a bottom plate to other met3, KLayout). The
  plates now start 2.3 um above the top-plate column's highest track, other columns keep
  1.6 um from the plates, and a top-plate column keeps 2 um from its bottom-plate column.

The first cut (commit 9f308da, capacitors above the rows, 14503 um²) lost 2.4 deg of
cm_pm_deg at the crossing corner against the schematic (48.97 against 51.34 deg), and the
capacitor move (25fb95e, 12425 um²) another 0.4 deg (48.55 deg). The cause was found by
deleting the extracted capacitors of one group of nets at a time from the netlist of that run
and rerunning its deck at ss_m40C_1v70_rc_low (scratch ngspice runs of the run.sp that
`signoff sim` wrote, without mismatch):

| Capacitors deleted | pm_deg | cm_pm_deg |
|---|---|---|
| none (25fb95e) | 62.79 | 48.55 |
| tail, rtail | 63.37 | 50.70 |
| CMS | 63.00 | 49.73 |
| vslow | 63.23 | 49.29 |
| vcmfb | 63.24 | 49.65 |
| foldp, foldn | 66.67 | 48.69 |
| cmd, cmra, cmrb | 63.24 | 48.67 |
| sp, sn | 62.98 | 48.12 |
| cmsa, cmsb | 62.98 | 48.41 |
| INP, INN | 62.77 | 48.45 |

The tail nodes and CMS cost the most common-mode margin, and the fold nodes the most
differential margin. The tail and the replica tail moved from two rows of 4 x 7/2 units at
the bottom edge to one row of 2 x 14/2 units above the sinks, which halves the tail tracks
and shortens their columns (tail 79 to 65 fF, rtail 46 to 39 fF), and the CMS column keeps
2.4 um from the other rising columns (CMS to VCM 3.8 to 0.3 fF). That gave 48.94 deg at
12083 um² (88b175c). Mirroring the differential pairs' columns then cost 0.17 deg (48.77 deg,
0a083dc), and placing XCcn as the mirror image of XCcp gave it back (48.94 deg, 36c229b).

Two further attempts were measured and dropped:

- Fold nodes and x1p, x1n on their own track levels with an empty level either side: pm_deg
  +0.7 deg and cm_pm_deg unchanged at the crossing corner, for 13 % more area.
- The same for tail, rtail, vcmfb and vslow (one empty level between them): cm_pm_deg +0.04 deg
  for 7 % more area. The empty levels took only 4 to 11 fF off each net, so most of their
  wiring is not between tracks.

## Open points

- `make mc` on the spread mend gives a mean + 3 sigma of 8.5 mV at ss and 7.8 mV at tt
  over 100 seeds (`doc/mc/summary.md`), so the spread is no longer an open point.
- The part of the output common-mode error that changes with code has a sigma of about 1.6 mV
  between codes 0 and 255, and its source has not been traced.
- The drawn core gives 48.9 deg of cm_pm_deg at ss_m40C_1v70_rc_low in `tb/loop.sp` (2.4 deg
  below its schematic) and 53.3 deg in the whole-DAC loop bench. The level above adds the CMS
  route from leed_ota_sense, which costs about 0.1 deg a femtofarad.
- The tracks come from the left-edge packer, so only the devices, the capacitors and the
  columns of the two halves are mirror images.
- The input quad is a single row with one centroid, not a two-dimensional cross-coupled quad.
- The extraction counts 31 fF between x1p and zp (x1n and zn) for the met4 over each MIM's
  plate, which may count the top plate twice.
- The drawn core has not been run with mismatch (`make mc` and the static bench's seeds).
