# Production trim bench

The trim bench runs the production full-scale trim on the transistors of the analog core. It is
the `trim` command bench in `signoff/leed.toml` (`python3 -m leed.trim`), and signoff runs it once
for each corner with the schematics of leed_bias, leed_array, leed_sink and leed_ota.

## Testbench

`leed/trim.py` writes `trim.sp` into `$SIGNOFF_DIR`. The deck includes `$SIGNOFF_HEADER`,
`$SIGNOFF_NETLIST`, `spice/leed_tia.spice` and `spice/leed.spice`, and instantiates leed_analog,
which contains the bias, the array, the sinks, the TIA and the wire loads.

| Node | Drive |
|---|---|
| VDDA | {vdd} |
| IREF | 10 uA ideal source from VDDA (the bench reference) |
| VCM | 0.9 V through 1 kOhm |
| TRIM0..TRIM4, T1..T63, TB1..TB63, B0, B1, BB0, BB1 | 0 or $SIGNOFF_VDDD, each from its own source through 1 kOhm |
| OUTP, OUTN | 2 pF to ground each |

The script keeps one ngspice session open in pipe mode. For each measurement it alters the
line sources, runs an operating point and reads V(OUTP)-V(OUTN), so the part keeps its mismatch
draw through the whole procedure. The thermometer lines follow the code as T_k = (code >> 2) >= k,
and B0 and B1 are the two low bits.

## Procedure

The full scale at a trim code is V(OUTP)-V(OUTN) at code 255 minus that at code 0. It rises with
the trim code, so the tester finds the last code at or below 2.04 V by a binary search that starts
at the middle code 16, then takes whichever of that code and the next one lies nearer 2.04 V
(the lower code on a tie). The search costs six full scales, or twelve operating points.

We trim at 27 C first, with the corner's process and supply, and then repeat the search on the
same part at the corner's temperature. At 27 C corners the second search reuses the first.

| Figure | Definition | Limit |
|---|---|---|
| fs_err_pct | full scale at the chosen code against 2.04 V, in % | -1 to +1 |
| range_lo_pct | FS_est at TRIM 0 against FS_est at TRIM 16, in % | at most -20 |
| range_hi_pct | FS_est at TRIM 31 against FS_est at TRIM 16, in % | at least 20 |
| untrimmed_pct | full scale at TRIM 16 against 2.04 V, in % | none |
| drift_pct | full scale at this corner at the code chosen at 27 C, against 2.04 V, in % | none |

FS_est = (V(191) - V(64)) / 127 * 255 is the full scale taken from the gain between codes 64
and 191, so the range figures never see an output that clips at TRIM 31. The bench also checks
that FS_est at TRIM 31 lies above that at TRIM 0, because the search holds only for a rising full
scale.

The script prints the chosen codes and every full scale that it measured, and writes them with
the residual to `trim.log` in `$SIGNOFF_DIR`. The whole ngspice conversation is kept in
`ngspice.log` there. Any ngspice error, a missing or unreadable output, an analysis at the wrong
temperature, or an operating point found only by the transient fallback stops the bench with
`error: ...` and exit status 1.

## Results (schematic, `signoff sim signoff/leed.toml trim --corner CORNER --samples 0`)

| Corner | Code at 27 C | Code at corner | FS at TRIM 16 | fs_err | range lo | range hi | untrimmed | drift |
|---|---|---|---|---|---|---|---|---|
| tt 27 C 1.8 V | 12 | 12 | 2.1472 V | -0.51 % | -21.82 % | +20.54 % | +5.25 % | -0.51 % |
| ss -40 C 1.7 V | 5 | 7 | 2.3247 V | -0.05 % | -21.84 % | +20.53 % | +13.96 % | -3.17 % |
| ff 125 C 1.9 V | 23 | 16 | 2.0380 V | -0.10 % | -22.15 % | +20.99 % | -0.10 % | +9.71 % |

The table predates the recentring and the wider step of the trim (`crossings.md`). One trim
step now moves the full scale by about 1.47 %, so the worst residual of the nearest code is
about 0.74 %. Each corner takes 16 (tt) or 28 operating points, under a minute on one thread.

- At 27 C the full scale at TRIM 16 is 2.40 V at ss (res high) and 1.87 V at ff (res low). It
  follows the res_high_po corner of Rf, because the bias currents all come from the ideal IREF.
- At tt the middle code sat 5.2 % high. Part of it was by design, because I_M was 8 uA + code/7 uA,
  so TRIM 16 gave 10.29 uA rather than 10 uA. With I_M = 7 uA + (5 + code) x 1.04/7 uA it gives
  10.12 uA and sits 4.0 % high (`crossings.md`). With the 8 uA fixed part the ss part at 27 C needed
  code 5 and the ff part code 23, so the trim kept 5 codes of margin below and 8 above.
- The drift follows the temperature coefficient of res_high_po (tc1 +0.51e-3/K, tc2 1.2e-6/K2,
  about +6 % from 27 C to 125 C and -3 % to -40 C), on top of a flat IREF. A reference that tracks
  Rf would cancel most of it.
- range_hi had the least margin in that table, 0.5 % at tt and ss. In the CI run of commit
  b6f1e84 it is +21.7 % at tt and ss and +22.1 % at ff, with range_lo at −23.1 to −23.3 %.

## Failures met

- The first deck decoded the thermometer lines in B-sources as `floor((v(code)+0.25)/4) >= k`.
  ngspice judged that false at equality for some k (T63 at code 255, and in a dc sweep also T15,
  T29 to T31 and T58 to T62), so code 255 came out 4 LSB short. The lines are now plain sources
  that the script sets from the code.
- Every operating point of the core needs dynamic gmin stepping, from the previous solution too,
  and takes about 4 s with KLU (5.5 s with Sparse). A dc sweep of 32 trim codes by 4 codes took
  13 minutes, so the bench measures only what the search and the figures need. Raising itl1 and
  itl2 to 1000 made the points slower, not faster.
