# Crossings of supply, temperature and passives

The project's three corners pair slow devices with cold, the low supply and high passives, and
fast devices with hot, the high supply and low passives. The specification's ranges
(1.7 to 1.9 V, -40 to 125 C) also allow other pairings. We ran each block's short benches once at
those crossings, outside CI, with `make crossings`. Its configuration,
`signoff/crossings/leed_crossings.toml`, includes `signoff/leed.toml` and adds five corners. It
sits one folder down because CI runs every `signoff/*.toml`. Runs R1 to R5 simulated the
schematic with the array's estimated wire loads, because they were made before the drawn array
was merged, and R6 to R8 the drawn array as Magic extracts it. The OTA is the one-to-one CMFB
design.

## Corners

| Corner | Process | VDDA, VDDD | Temperature | res, cap | Run for |
|---|---|---|---|---|---|
| ss_m40C_1v70 | ss | 1.7 V | -40 C | high | slow and cold, the project's own corner |
| ff_125C_1v70 | ff | 1.7 V | 125 C | low | fast and hot at the low supply |
| ss_m40C_1v70_rc_low | ss | 1.7 V | -40 C | low | slow devices against low passives |
| ss_125C_1v90_rc_low | ss | 1.9 V | 125 C | low | the same, other end for the loop |
| ff_125C_1v90_rc_high | ff | 1.9 V | 125 C | high | fast devices against high passives |
| ff_125C_1v70_rc_high | ff | 1.7 V | 125 C | high | the same, least supply for the largest swing |

ss_m40C_1v70 was run again, because the OTA (one-to-one CMFB mirror) changed after the earlier
runs at that corner.

We chose the supply and temperature of each passives crossing per block:

- leed_bias, leed_array and leed_sink (static, trim). On slow devices the headroom of VBP, VCASP
  and the unit cells is least at 1.7 V and -40 C. Every current comes from IREF, so the full
  scale follows Rf alone. res_high_po is smallest at res low and -40 C, and largest at res high
  and 125 C (tc1 +514 ppm/K), so these two crossings set the trim's reach down and up.
- leed_ota_core and leed_ota_sense (loop). Low capacitors give the smallest Miller, feedback and
  sense capacitors, and high capacitors the largest. On fast devices the bandwidth and power are
  highest at 1.9 V and 125 C. On slow devices the phase margin follows the ratio of the two
  stages' gm, and the project's corners do not show which temperature lowers it, so we ran both
  -40 C at 1.7 V and 125 C at 1.9 V.
- At ff with high passives, 1.7 V puts the largest output swing (over 2.6 V differential at the
  middle trim code) against the least supply, so static and trim were also run there.

powerup and tran were run at the two crossings that threaten them most:

- ff_125C_1v70_rc_high has the largest untrimmed full scale on the least supply, which the
  output stage and the start_up_full_scale window must hold, and the largest Rf Cf product,
  which sets the settling.
- ss_m40C_1v70_rc_low has the slowest devices with the least headroom, the lowest common-mode
  phase margin of the short runs and the smallest untrimmed full scale, against the floor of
  start_up_full_scale.

## Rerun on the current design

R10 and R11 reran `make crossings` on the current design: the power-down switches and clamps,
the common-mode mend of `leed_ota.md`, the drawn array as Magic extracts it, and the logic with
junction areas. The power-down devices take mismatch draws of their own, so the seeds are other
parts than in R1 to R9. Static figures are the worst of seeds 1 and 2. Every figure meets its
limit unless it is marked missed.

| Bench | Figure | Limit | ss_m40C_1v70 | ff_125C_1v70 | ss_m40C_1v70_rc_low | ss_125C_1v90_rc_low | ff_125C_1v90_rc_high | ff_125C_1v70_rc_high |
|---|---|---|---|---|---|---|---|---|
| static, R10 | dnl_lsb | <= 0.5 | 0.153 | 0.110 | 0.153 | 0.107 | 0.112 | 0.111 |
| static, R10 | inl_lsb | <= 1.0 | 0.379 | 0.270 | 0.377 | 0.263 | 0.273 | 0.274 |
| static, R10 | vbp_trim31_v | >= 0.35 | 0.430 | 0.675 | 0.428 | 0.846 | 0.878 | 0.679 |
| static, R10 | vcasp_trim31_v | >= 0.25 | 0.489 | 0.764 | 0.485 | 0.769 | 0.973 | 0.774 |
| static, R10 | out_cm_err_mv | <= 20 | 9.19 | 5.90 | 8.49 | 4.96 | 5.19 | 6.11 |
| loop, R10 | pm_deg | >= 55 | 80.6 | 63.4 | 66.3 | 62.7 | 77.7 | 76.6 |
| loop, R10 | cm_pm_deg | >= 45 | 67.3 | 53.7 | 54.1 | 53.0 | 67.2 | 66.9 |
| trim, R10 | fs_err_pct | -1 to +1 | -0.62 | -0.08 | +0.06 | -0.16 | +0.75 | +0.41 |
| trim, R10 | range_lo_pct | <= -20 | -23.2 | -23.4 | -23.2 | -23.8 | -23.2 | -23.2 |
| trim, R10 | range_hi_pct | >= 20 | +21.8 | +22.1 | +21.8 | +22.5 | +21.9 | +21.9 |
| trim, R10 | untrimmed_pct | printed | +12.5 | -1.5 | -14.7 | -3.1 | +28.7 | +28.3 |
| tran, R11 | err_lsb | <= 1 | | | 0.124 | | | 0.115 |
| tran, R11 | settle_ns | <= 80 | | | 36.0 | | | 65.9 |
| tran, R11 | power_mw | <= 4 at tt | | | 2.16 | | | 2.27 |
| powerup, R11 | vcm_err_mv | <= 20 | | | 2.64 | | | 0.29 |
| powerup, R11 | fs_v | 1.70 to 2.55 | | | 1.740 | | | 2.617 missed |
| powerup, R11 | fs_settle_us | printed | | | 6.09 | | | 5.83 |
| powerup, R11 | fs_settle_late_us | printed | | | 5.68 | | | 5.62 |
| powerdown, R11, R12 | idle_ua | <= 1 at tt | | | 0.099 | | | 19.07 |
| powerdown, R11, R12 | wake_us, TRIM 16 and 0 | <= 10 | | | 5.72, 6.90 | | | 5.68, 6.76 |
| powerdown, R11, R12 | wake_cm_err_mv | <= 20 | | | 2.58 | | | 0.27 |

Blank cells were not run, as in R1 and R2. The common-mode mend lifted the lowest common-mode
phase margin of the crossings from 47.6 to 53.0 deg and brought the worst output common mode
with seeds from 16.3 to 9.2 mV. The start-up full scale at ff_125C_1v70_rc_high is still above
its window, as in R2, R5, R7 and R9 below. The idle current at ff and 125 C is the off-state
leakage of the OTA's lvt output loads (about 10 uA each with their gates at VDDA), which only
the typical corner budgets.

- R10: `signoff sim signoff/crossings/leed_crossings.toml static loop trim --corner
  ss_m40C_1v70,ff_125C_1v70,ss_m40C_1v70_rc_low,ss_125C_1v90_rc_low,ff_125C_1v90_rc_high,ff_125C_1v70_rc_high
  --samples 2 -j 2 --out build/signoff/crossings.short` (about 40 min on 2 cores).
- R11: `signoff sim signoff/crossings/leed_crossings.toml powerup tran powerdown --corner
  ff_125C_1v70_rc_high,ss_m40C_1v70_rc_low --samples 0 -j 2 --out build/signoff/crossings.long`.
  Its powerdown run at ss_m40C_1v70_rc_low was killed for lack of memory while CI ran beside
  it, and a rerun alone was stopped unfinished after about 20 minutes.
- R12: `signoff sim signoff/crossings/leed_crossings.toml powerdown --corner ss_m40C_1v70_rc_low
  --samples 0`, the same design with the powerdown deck on ngspice's default solver in place of
  KLU (`benches.md`), 11.7 minutes beside one other simulation. It fills the cells that R11 left
  open.

## Common-mode spread mend at the crossings

R10 to R12 ran the design before the common-mode spread mend of `leed_ota.md`. The mend moves
the common-mode loop, so R13 reran the loop bench on it at the two crossings with the least
common-mode phase margin. The other cells of the table above were not rerun on the mend.

| Bench | Figure | Limit | ss_m40C_1v70_rc_low | ss_125C_1v90_rc_low |
|---|---|---|---|---|
| loop, R10 (before) | cm_pm_deg | >= 45 | 54.1 | 53.0 |
| loop, R13 (mend) | cm_pm_deg | >= 45 | 55.6 | 58.7 |
| loop, R10 (before) | pm_deg | >= 55 | 66.3 | 62.7 |
| loop, R13 (mend) | pm_deg | >= 55 | 66.2 | 62.7 |

- R13: `signoff sim signoff/crossings/leed_crossings.toml loop --corner
  ss_m40C_1v70_rc_low,ss_125C_1v90_rc_low --samples 0`, on the mended design before it was
  merged, schematic with the extracted array.

## Drawn bias and sinks at the crossings

Each drawn block's own bench ran once at the five crossings on the block as Magic extracts it,
as `make crossings` now runs them. Both rows hold at every crossing.

| Crossing | bias_trim_span (%), seeds 1, 2, R15 | sink_noise (uV), R14 |
|---|---|---|
| limit | >= 20 | <= 212 |
| ff_125C_1v70 | 22.85, 22.60 | 155.9 |
| ss_m40C_1v70_rc_low | 22.42, 22.19 | 133.5 |
| ss_125C_1v90_rc_low | 23.53, 23.01 | 147.9 |
| ff_125C_1v90_rc_high | 22.41, 22.37 | 160.6 |
| ff_125C_1v70_rc_high | 22.37, 22.33 | 160.3 |

- R14: `signoff sim signoff/crossings/leed_sink_crossings.toml sink --corner <the five>
  --samples 0`, on the drawn sinks at c2f5992.
- R15: `signoff sim signoff/crossings/leed_bias_crossings.toml bias --corner <the five>
  --samples 2`, on the drawn bias at f02f919.

The whole-DAC benches of R10 to R13 were not rerun with the drawn bias, the drawn sinks and the
VBP diode inside the array.

## Every analog leaf drawn at the crossings

With the OTA core, its sense network and the feedback network drawn, every analog device of the
whole-DAC benches is simulated as Magic extracts it. R16 reran the loop at the six crossings, and
R17 tran and powerup at the two crossings that threaten them most, on d42c705 (the drawn leaves
as merged, with the loop deck's phase taken modulo 360). d42c705 belongs to a working history
that was recommitted as b2a2eb9 and d08edfa and is no longer in the repository; its circuits,
layouts and benches are those of b2a2eb9. The loop ran without mismatch and with
seeds 1 and 2, and the table gives the least of the three. Every figure meets its limit unless it
is marked missed.

| Bench | Figure | Limit | ss_m40C_1v70 | ff_125C_1v70 | ss_m40C_1v70_rc_low | ss_125C_1v90_rc_low | ff_125C_1v90_rc_high | ff_125C_1v70_rc_high |
|---|---|---|---|---|---|---|---|---|
| loop, R16 | pm_deg | >= 55 | 79.3 | 62.8 | 65.2 | 61.8 | 77.0 | 76.0 |
| loop, R16 | cm_pm_deg | >= 45 | 61.9 | 57.7 | 53.2 | 56.3 | 66.6 | 65.8 |
| tran, R17 | err_lsb | <= 1 | | | 0.062 | | | 0.062 |
| tran, R17 | settle_ns | <= 80 | | | 36.6 | | | 66.5 |
| tran, R17 | power_mw | <= 4 at tt | | | 2.14 | | | 2.31 |
| powerup, R17 | vcm_err_mv | <= 20 | | | 0.24 | | | 0.72 |
| powerup, R17 | fs_v | 1.70 to 2.55 | | | 1.734 | | | 2.605 missed |
| powerup, R17 | fs_settle_us | printed | | | 6.11 | | | 5.87 |
| powerup, R17 | fs_settle_late_us | printed | | | 5.72 | | | 5.67 |

Against the schematic leaves the lowest margins fell by a degree or two. At
ss_m40C_1v70_rc_low the common-mode margin went from 55.6 deg (R13, schematic OTA after the
common-mode spread mend) to 53.2 deg and the differential one from 66.2 to 65.2 deg, and at
ss_125C_1v90_rc_low from 58.7 and 62.7 to 56.3 and 61.8 deg. The 47.6 deg often quoted for
ss_m40C_1v70_rc_low is R1's, before the common-mode mend. Settling at ff_125C_1v70_rc_high
moved from 65.9 ns (R11) to 66.5 ns, and the start-up full scale there from 2.617 to 2.605 V,
still above its window (`crossing_start_up_full_scale` in `signoff/pending`).

- R16: `signoff sim signoff/crossings/leed_crossings.toml loop --corner
  ss_m40C_1v70,ff_125C_1v70,ss_m40C_1v70_rc_low,ss_125C_1v90_rc_low,ff_125C_1v90_rc_high,ff_125C_1v70_rc_high
  --samples 2 -j 2 --out build/signoff/crossings.short` (8 min beside the mismatch runs of
  `make mc`).
- R17: `signoff sim signoff/crossings/leed_crossings.toml powerup tran --corner
  ff_125C_1v70_rc_high,ss_m40C_1v70_rc_low --samples 0 -j 2 --out build/signoff/crossings.long`
  (28 min, beside the same).

The rest of `make crossings` (static and trim at the six crossings, powerdown and wakeup at the
two, and the bias and sink benches) was not rerun on the drawn TIA. The drawn leaves change the
OTA's parasitics and not its DC operating point, except for the sense network's split resistors
and XRdeg at L=0.52, which the whole-DAC static and trim rows of the CI run cover at the
project's corners.

## Results

Runs, from the project's root, with the bias as it was before the mend below:

- R1: `signoff sim signoff/crossings/leed_crossings.toml static loop trim --corner
  ss_m40C_1v70,ff_125C_1v70,ss_m40C_1v70_rc_low,ss_125C_1v90_rc_low,ff_125C_1v90_rc_high,ff_125C_1v70_rc_high
  --samples 2 -j 3 --out build/signoff/crossings.short` (7 min 43 s on 3 cores).
- R2: `signoff sim signoff/crossings/leed_crossings.toml powerup tran --corner
  ff_125C_1v70_rc_high,ss_m40C_1v70_rc_low --samples 0 -j 3 --out build/signoff/crossings.long`
  (12 min 12 s).

`make crossings` runs R1 and then R2. Static figures are the worst of seeds 1 and 2, as in the
project's rows. Loop, trim, powerup and tran figures have no mismatch. powerup and tran at
ss_m40C_1v70 belong to the project's own runs and were not repeated. Every figure meets its
limit unless it is marked missed.

| Bench, run | Figure | Limit | ss_m40C_1v70 | ff_125C_1v70 | ss_m40C_1v70_rc_low | ss_125C_1v90_rc_low | ff_125C_1v90_rc_high | ff_125C_1v70_rc_high |
|---|---|---|---|---|---|---|---|---|
| static, R1 | dnl_lsb | <= 0.5 | 0.166 | 0.118 | 0.165 | 0.115 | 0.119 | 0.119 |
| static, R1 | inl_lsb | <= 1.0 | 0.400 | 0.285 | 0.397 | 0.277 | 0.287 | 0.288 |
| static, R1 | vbp_trim31_v | >= 0.35 | 0.431 | 0.676 | 0.430 | 0.849 | 0.879 | 0.679 |
| static, R1 | vcasp_trim31_v | >= 0.25 | 0.497 | 0.773 | 0.495 | 0.783 | 0.980 | 0.781 |
| static, R1 | out_cm_err_mv | <= 20 | 16.3 | 12.9 | 13.8 | 9.06 | 16.2 | 14.8 |
| loop, R1 | pm_deg | >= 55 | 77.3 | 61.6 | 61.9 | 60.7 | 77.1 | 75.9 |
| loop, R1 | cm_pm_deg | >= 45 | 62.3 | 50.2 | 47.6 | 48.2 | 64.6 | 64.3 |
| trim, R1 | fs_err_pct | -1 to +1 | -0.05 | -0.64 | +0.40 | +0.28 | +1.67 missed | +1.37 missed |
| trim, R1 | range_lo_pct | <= -20 | -21.8 | -22.2 | -21.9 | -22.5 | -22.0 | -22.0 |
| trim, R1 | range_hi_pct | >= 20 | +20.5 | +21.0 | +20.5 | +21.3 | +20.8 | +20.7 |
| trim, R1 | untrimmed_pct | printed | +14.0 | -0.6 | -13.7 | -2.5 | +30.3 | +29.9 |
| tran, R2 | err_lsb | <= 1 | not run | not run | 0.0029 | not run | not run | 0.028 |
| tran, R2 | settle_ns | <= 80 | not run | not run | 37.0 | not run | not run | 69.5 |
| tran, R2 | power_mw | <= 4 at tt | not run | not run | 2.13 | not run | not run | 2.24 |
| powerup, R2 | vcm_err_mv | <= 20 | not run | not run | 5.39 | not run | not run | 5.01 |
| powerup, R2 | late_vcm_err_mv | <= 20 | not run | not run | 5.39 | not run | not run | 5.01 |
| powerup, R2 | fs_v | 1.70 to 2.55 | not run | not run | 1.762 | not run | not run | 2.652 missed |

No block stopped working at any crossing. The bias, the array and both OTA loops meet their rows
everywhere. The two misses both come from the full scale at ff, 125 C and res high.

## Trimmed full scale at ff, 125 C, res high

At ff_125C_1v90_rc_high the trim log of R1 gives 2.457 V at TRIM 16 and 27 C, 2.659 V at TRIM 16
and 125 C, and 2.074 V at TRIM 0 and 125 C. TRIM 0 is the lowest code, so the residual stays
at +1.67 %. The full scale is 51 uA times twice Rf, and every current follows the flat IREF, so
the full scale moves with Rf. At 27 C res high puts TRIM 16 14 % above the 2.148 V of tt, and
125 C adds another 8 %. The middle code also sat 5.3 % above 2.04 V at tt, because
I_M = 8 uA + code/7 uA gives 10.29 uA at TRIM 16. Over the crossings the untrimmed full scale
spans -13.7 % to +30.3 %, a ratio of 1.51. The trim spans I_M(31)/I_M(0) = 12.43/8 = 1.55, so it
can hold both ends only when the middle code is centred.

The mend was tried in `spice/leed_bias.spice`. The fixed part of I_M loses one 1 uA unit and
gains six trim units (1/7 uA each) that are always on, so I_M = 7 6/7 uA + code/7 uA. TRIM 16
now gives 10.14 uA (1.4 % lower), the span is 12.29/7.86 = 1.56, and the step stays 1/7 uA.

Trim without mismatch, before (R1, or R0 where R1 did not run) and after the mend (R3). R0 is
`signoff sim signoff/leed.toml trim` at the project's corners before the CMFB rework, as the README
quoted it then.

| Corner | fs_err_pct before | after | range_lo_pct before | after | range_hi_pct before | after | untrimmed_pct before | after |
|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | -0.51 (R0) | -0.28 | -21.8 (R0) | -22.1 | +20.5 (R0) | +20.8 | +5.3 (R0) | +4.0 |
| ss_m40C_1v70 | -0.05 | -0.03 | -21.8 | -22.1 | +20.5 | +20.8 | +14.0 | +12.4 |
| ff_125C_1v90 | -0.10 (R0) | +0.58 | -22.2 (R0) | -22.3 | +21.0 (R0) | +21.1 | -0.1 (R0) | -0.8 |
| ff_125C_1v70 | -0.64 | +0.00 | -22.2 | -22.4 | +21.0 | +21.2 | -0.6 | -1.4 |
| ss_m40C_1v70_rc_low | +0.40 | +0.53 | -21.9 | -22.1 | +20.5 | +20.7 | -13.7 | -14.8 |
| ss_125C_1v90_rc_low | +0.28 | -0.32 | -22.5 | -22.6 | +21.3 | +21.4 | -2.5 | -3.1 |
| ff_125C_1v90_rc_high | +1.67 missed | +0.29 | -22.0 | -22.2 | +20.8 | +21.0 | +30.3 | +28.9 |
| ff_125C_1v70_rc_high | +1.37 missed | -0.05 | -22.0 | -22.2 | +20.7 | +21.0 | +29.9 | +28.5 |

- R3: `signoff sim signoff/crossings/leed_crossings.toml trim --corner
  tt_27C_1v80,ss_m40C_1v70,ff_125C_1v90,ff_125C_1v70,ss_m40C_1v70_rc_low,ss_125C_1v90_rc_low,ff_125C_1v90_rc_high,ff_125C_1v70_rc_high
  --samples 0 -j 3 --out build/signoff/mend.trim`.
- R4: `signoff sim signoff/crossings/leed_crossings.toml static --corner
  tt_27C_1v80,ss_m40C_1v70_rc_low,ff_125C_1v70_rc_high --samples 2 -j 3 --out build/signoff/mend.static`
  gave, after the mend, at most 0.161 LSB of DNL, 0.391 LSB of INL and 13.3 mV of output
  common-mode error, with VBP at least 0.427 V and VCASP at least 0.480 V at TRIM 31 (both at
  ss_m40C_1v70_rc_low). Note that the six added devices take mismatch draws of their own, so a
  seed after the mend need not be the same part as before it. VBP at TRIM 31, which the lower
  current should raise, fell by 2 mV at ss_m40C_1v70_rc_low.

With the mend the trimmed full scale held at every corner and crossing without mismatch. The
case is not a corner of `signoff/leed.toml`, because every row of the configuration would run
there and start_up_full_scale cannot hold there (below). It stays in
`signoff/crossings/leed_crossings.toml`, and `make crossings` reruns it.

## Trim under mismatch

The runs above, and R1, simulated the array on the schematic. R6 reran the trim at the crossings
with seeds 1 and 2 on the drawn array as extracted, with the mend in place. The range now held
at every crossing (range_hi_pct at least +20.00 %, at ss_m40C_1v70_rc_low seed 1), but at
ff_125C_1v90_rc_high seed 2 the part read +29.2 % untrimmed and TRIM 0 still left it +1.01 %
high. The trim span of 1.55 covered the crossings' untrimmed spread without mismatch, but the
seeds widened that spread and the centre sat 0.4 % too high for the part at the top.

Two changes were tried in scratch copies of `spice/leed_bias.spice`:

- R7: five always-on units instead of six (TRIM 16 about 1.4 % lower), with a four times larger
  turn for the trim units. At ss_m40C_1v70_rc_low seeds 1 and 2 read −19.0 and −18.7 %
  untrimmed, and TRIM 31 could no longer reach 2.04 V (fs_err_pct −1.69 and −1.19 %). The
  larger turn did not narrow the range's spread over two seeds either (range_hi_pct +20.49 and
  +21.46 % with the turn alone, against +20.00 and +20.78 % without).
- R8, kept: five always-on units and a trim unit 4 % larger, from a reference unit of W=2.08
  against the others' 2.0. I_M = 7 uA + (5 + code) × 1.04/7 uA, so TRIM 16 stays within 0.2 % of
  the mended design while the span grows from 1.55 to 1.59 and each step to about 1.47 % of the
  full scale.

| Corner | fs_err_pct R8, no mismatch | seeds 1 and 2, least and greatest | range_lo_pct worst | range_hi_pct worst | untrimmed_pct, no mismatch |
|---|---|---|---|---|---|
| tt_27C_1v80 | −0.55 | −0.64, +0.65 | −22.28 | +21.03 | +3.96 |
| ss_m40C_1v70 | −0.63 | −0.74, −0.59 | −22.29 | +21.04 | +12.45 |
| ff_125C_1v90 | +0.51 | +0.02, +0.41 | −22.50 | +21.37 | −0.97 |
| ff_125C_1v70 | −0.08 | −0.54, −0.13 | −22.53 | +21.36 | −1.55 |
| ss_m40C_1v70_rc_low | +0.06 | −0.22, +0.13 | −22.07 | +20.77 | −14.73 |
| ss_125C_1v90_rc_low | −0.16 | −0.53, −0.37 | −22.57 | +21.40 | −3.12 |
| ff_125C_1v90_rc_high | +0.75 | −0.72, +0.57 | −22.56 | +21.38 | +28.72 |
| ff_125C_1v70_rc_high | +0.41 | +0.24, +0.88 | −22.55 | +21.34 | +28.28 |

The worst columns are over all three runs of a corner. On the design that R8 ran, before the
bias and the TIA were drawn, every trim row held at every corner and crossing, with and without
mismatch. The current design no longer trims every part at ss_m40C_1v70_rc_low under mismatch,
as the datasheet's section "Production trim" says. The larger step costs residual: the worst is
+0.88 % (ff_125C_1v70_rc_high, one of its seeds) against ±1 %, where the mended design's worst
without mismatch was +0.58 %.

- R6: `signoff sim signoff/crossings/leed_crossings.toml trim --corner
  ss_m40C_1v70,ff_125C_1v70,ss_m40C_1v70_rc_low,ss_125C_1v90_rc_low,ff_125C_1v90_rc_high,ff_125C_1v70_rc_high
  --samples 2 -j 6 --out build/signoff/crossings.trim` (commit 2614806).
- R7: the same bench at ss_m40C_1v70_rc_low with `--samples 2`, and powerup at
  ff_125C_1v70_rc_high with `--samples 0`, each in a scratch copy that was not kept.
- R8: `signoff sim signoff/crossings/leed_crossings.toml trim --corner
  tt_27C_1v80,ss_m40C_1v70,ff_125C_1v90,ff_125C_1v70,ss_m40C_1v70_rc_low,ss_125C_1v90_rc_low,ff_125C_1v90_rc_high,ff_125C_1v70_rc_high
  --samples 2 -j 7`, in a copy of the project equal to commit b6f1e84, which took the change.

## Start-up full scale at ff, 125 C, res high

powerup reads the full scale at TRIM 16, which is the untrimmed full scale. At
ff_125C_1v70_rc_high R2 gives 2.652 V, above the 2.55 V ceiling of start_up_full_scale, while
ss_m40C_1v70_rc_low gives 1.762 V against its 1.70 V floor. The window is a ratio of 1.50 and the
untrimmed spread 1.51, so no centring of the middle code holds both ends. After the mend (R5)
the same benches give:

| Corner | fs_v before (R2) | fs_v after (R5) | vcm_err_mv after (R5) |
|---|---|---|---|
| ss_m40C_1v70_rc_low | 1.762 | 1.740 | 5.39 |
| ff_125C_1v70_rc_high | 2.652 missed | 2.623 missed | 5.00 |

- R5: `signoff sim signoff/crossings/leed_crossings.toml powerup --corner
  ff_125C_1v70_rc_high,ss_m40C_1v70_rc_low --samples 0 -j 3 --out build/signoff/mend.powerup`.

A second attempt, R7 above, lowered TRIM 16 by about 1.4 %. With the drawn array it gave
2.583 V at ff_125C_1v70_rc_high, still above 2.55 V, and it cost the trim its reach at
ss_m40C_1v70_rc_low under mismatch, so it was not kept. The kept design (R8) gives 2.618 V at
ff_125C_1v70_rc_high and 1.740 V at ss_m40C_1v70_rc_low on the drawn array (R9).

- R9: `signoff sim signoff/crossings/leed_crossings.toml powerup --corner
  ff_125C_1v70_rc_high,ss_m40C_1v70_rc_low --samples 0 -j 2`, on the kept design.

This stays a miss. Its cause is the process corner and temperature coefficient of res_high_po
in Rf on top of a flat IREF. The window's ratio of 1.50 is narrower than the spread of 1.51, so
no centring holds both ends. A reference current that tracks Rf, drawn through res_high_po of
the same kind, would cancel most of both, but it changes the bias architecture and was not
tried.

## Margins to watch

These rows are met with little margin:

- cm_pm_deg is 47.6 deg at ss_m40C_1v70_rc_low and 48.2 deg at ss_125C_1v90_rc_low, against
  45 deg, close to the 51.5 deg of ff_125C_1v90 in the CI run of commit ff7ef58. All three have
  low capacitors.
- settle_ns is 69.5 ns at ff_125C_1v70_rc_high, against 80 ns (64.1 ns at ss_m40C_1v70 in the
  CI run of commit ff7ef58). Rf and Cf are both at their largest there.
- out_cm_err_mv reaches 16.3 mV at ss_m40C_1v70 (seed 1) with the one-to-one CMFB mirror,
  against 20 mV.
- R1 also ran trim with seeds 1 and 2, before the mend. Under mismatch range_hi_pct fell to
  +18.8 % (at ss_m40C_1v70_rc_low) and range_lo_pct to -19.9 %, both outside their limits. The
  trim rows carry no samples, so the sign-off judges them without mismatch. R6 and R8 above
  repeat this after the mend and after the wider step.
- With mismatch on, the untrimmed full scale moved by about -4 % at ss_m40C_1v70 in both seeds
  alike (+14.0 % without, +10.0 % and +10.1 % with), which looks like a shift of the kit's
  mismatch models rather than a draw. It was not investigated further.
