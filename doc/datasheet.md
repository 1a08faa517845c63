# LEED datasheet

LEED is an 8-bit current-steering DAC hard macro on SKY130 for bias, trim and waveform outputs.
It updates at 10 MS/s and drives a 2.04 V peak-to-peak differential output at 0.9 V common mode
into 2 pF per side. The six upper code bits switch 63 unary cells of 4 LSB, and the two lower
bits a 1-LSB and a 2-LSB cell. The cells sit in an 8x8 array in the order of Beverley's
semi-magic knight tour, so a process gradient spreads across every code instead of building up
along it. A fully differential transimpedance amplifier with 20 kΩ feedback turns the 51 µA full
scale into the output voltage, and a 5-bit trim sets the full scale in production.

All figures below come from the CI run of commit d08edfa on 2026-12-24 (`.ci/run`, which runs
`signoff run` on `signoff/leed.toml`) unless a row names another run. The source column says what
made each one:

- **extracted**: transistors in ngspice, with every analog leaf (leed_array, leed_bias, leed_sink,
  leed_ota_core, leed_ota_sense and leed_feedback) as Magic extracts it (capacitance only), the
  estimated wire loads between the leaves (`spice/leed_wires.spice`), and the logic as the kit's
  cells where a bench needs it
- **model**: `leed/model.py`, fed by block runs of the same netlist at the same corner and seed
- **RTL** and **routed**: the logic's Icarus testbenches and its stock OpenROAD flow

The corners are tt at 27 °C and 1.8 V, ss at −40 °C and 1.7 V, and ff at 125 °C and 1.9 V.
Rows with mismatch use two fixed seeds at each corner.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | analog supply |
| VDDD | supply | logic supply |
| VSS | ground | common ground |
| IREF | input | 10 µA reference current into the macro |
| VCM | input | output common-mode reference, a gate input |
| CLK | input | sample clock, CODE is taken at its rising edge |
| RST_N | input | asynchronous active-low reset, outputs go to code 0; release is synchronised to CLK |
| EN | input | enable, active high (VDDD domain); low turns every bias current off, holds code 0 and pulls OUTP and OUTN to VSS; release is synchronised to CLK |
| CODE[7:0] | input | binary code |
| TRIM[4:0] | input | static full-scale trim, code 16 is the middle |
| OUTP, OUTN | output | differential output, V(OUTP) − V(OUTN) = (code − 127.5) × 8 mV once trimmed |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.7 | 1.8 | 1.9 | V |
| junction temperature | −40 | 27 | 125 | °C |
| IREF | | 10 | | µA |
| VCM | | 0.9 | | V |
| CLK frequency | | 10 | | MHz |
| load on OUTP and OUTN, each to VSS | | 2 | | pF |

## Electrical characteristics

Min and max are over the three corners (and both seeds where the row has mismatch), typ is tt.
TRIM is 16 unless a row says otherwise.

| Parameter | Min | Typ | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|
| resolution | | 8 | | | bit | |
| \|DNL\|, two seeds | 0.093 | 0.120, 0.110 | 0.141 | ≤ 0.5 | LSB | extracted, static |
| \|INL\|, endpoint, two seeds | 0.181 | 0.218, 0.351 | 0.409 | ≤ 1.0 | LSB | extracted, static |
| LSB at TRIM 16, two seeds | 7.55 | 7.83, 8.48 | 9.22 | | mV | extracted, static |
| code error at 10 MS/s, end of each period | 0.058 | 0.061 | 0.067 | ≤ 1.0 | LSB | extracted, tran |
| full-scale step settling to 0.5 LSB | 34.0 | 48.7 | 65.0 | ≤ 80 | ns | extracted, tran |
| power, VDDA plus VDDD, at 10 MS/s | | 2.45 | | ≤ 4 at tt | mW | extracted, tran |
| full scale untrimmed, against 2.04 V | −1.6 | +3.5 | +12.2 | printed | % | extracted, trim |
| full scale after trim at the corner | −0.11 | +0.53 | +0.69 | ±1 | % | extracted, trim |
| trim range down, TRIM 0 against 16 | −23.7 | −23.3 | −23.3 | ≤ −20 | % | extracted, trim |
| trim range up, TRIM 31 against 16 | +21.9 | +21.9 | +22.4 | ≥ +20 | % | extracted, trim |
| full-scale drift of a part trimmed at 27 °C | −2.6 | +0.5 | +8.7 | printed | % | extracted, trim |
| the same on a poly-referenced IREF | −0.8 | +0.3 | +1.9 | printed | % | extracted, trim |
| differential loop phase margin | 63.8 | 71.9 | 79.3 | ≥ 55 | ° | extracted, loop |
| common-mode loop phase margin | 58.6 | 62.0 | 62.0 | ≥ 45 | ° | extracted, loop |
| differential loop phase margin, TIA leaves extracted, bias, array and sinks on the schematic | 62.3 | 70.4 | 77.1 | ≥ 55 | ° | TIA leaves extracted, loop (`signoff/leed_tia.toml` in the same CI run) |
| output noise, 10 Hz to 5 MHz, mid-code | 195.8 | 195.8 | 200.0 | ≤ 300 | µV rms | extracted, noise (`.noise` estimate) |
| output common mode − VCM at codes 0, 128, 255, two seeds | 2.2 | 4.6, 2.4 | 4.9 | ≤ 20 | mV | extracted, static |
| common-mode error after power-up | 0.26 | 0.57 | 0.98 | ≤ 20 | mV | extracted, powerup |
| full scale right after power-up | 2.008 | 2.113 | 2.289 | 1.70 to 2.55 | V | extracted, powerup |
| full scale within 0.5 LSB after the supply ramp starts | 5.70 | 5.98 | 6.18 | printed | µs | extracted, powerup |
| full scale within 0.5 LSB after IREF arrives late | 5.53 | 5.70 | 5.78 | printed | µs | extracted, powerup |
| idle current, EN low, CLK stopped, IREF connected | 0.0529 | 0.0793 | 21.3 | ≤ 1 at tt | µA | extracted, powerdown |
| wake-up from EN rising to the full scale within 0.5 LSB | 5.60 | 6.93 | 7.07 | ≤ 10 | µs | extracted, wakeup |
| output common mode − VCM after wake-up | 0.237 | 0.56 | 0.97 | ≤ 20 | mV | extracted, wakeup |
| model against transistor INL, per code, two seeds | | 0.0092, 0.0089 | | ≤ 0.2 at tt | LSB | model and extracted |
| full-scale shift with gradients, worst direction | 0.0046 | 0.0046 | 0.0046 | ≤ 0.2 | % | model |
| SFDR, 0.9985 MHz full-scale tone, with gradients | 62.90 | 62.90 | 62.91 | ≥ 60, stretch | dBc | model |
| tour over raster worst \|INL\|, with gradients | 0.3022 | 0.3024 | 0.3024 | ≤ 0.25, stretch | | model |
| logic testbench mismatches, unknown outputs after reset | | 0, 0 | | 0 | | RTL |
| logic setup and hold slack, slow and fast corners, 5 % derate | | 76.3, 0.31 | | ≥ 0 | ns | routed |

The code error takes each code 1 ns before the next rising CLK edge and judges it on the line
through the ends of the same run's last code-0 and last code-255 periods, not against each code's
operating point. The sequence is 0, 255 and 0, each held three periods, then 3, 4, 127, 128, 251
and 252. The code-0 and code-255 periods still carry the slow tail of the full-scale steps, so the
line takes up part of that tail.

The tour-over-raster ratio misses its stretch limit of 0.25 at every corner. The tour's first
cells all lie in the left half of the array, which holds the ratio near 0.30, as the plan's
review had worked out by hand.

## Transfer and linearity

The output follows (code − 127.5) times the LSB, where the LSB is the trimmed full scale over 255.
Code 0 gives −1.02 V and code 255 +1.02 V once trimmed. INL and DNL are taken against the line
through codes 0 and 255, with each code held 250 ns in one transient.

![INL and DNL against code](plots/inl_dnl.png)

INL and DNL at tt, mismatch sample 1, extracted blocks (static bench). The model traces the same
INL to within 0.0092 LSB at every code.

![Full-scale steps](plots/step.png)

Full-scale steps at tt from the clock edge that launches them, whole macro with its logic (tran
bench). The full-scale steps settle to 0.5 LSB within 48.7 ns.

## Production trim

The trim sets the differential full scale to 2.04 V at the tester's temperature. TRIM adds
0.149 µA a code to the 7.74 µA that sets the cell current, so each code moves the full scale by
about 1.47 % and TRIM 16 sits about 3.5 % above 2.04 V at tt. The procedure, which `leed/trim.py` runs on the transistors, is:

1. Set TRIM to a candidate code and measure V(OUTP) − V(OUTN) at codes 0 and 255. The full scale
   is their difference.
2. Binary-search the 32 codes for the last one at or below 2.04 V, starting at code 16, then
   take whichever of it and the next code lies nearer 2.04 V. This costs six full scales.
3. Log the chosen code and its residual against 2.04 V.

The bench measures every code for the plot below and repeats the search on the poly-referenced
IREF of the drift section, so its log lists both. The log of the tt run, trimmed and measured at
27 °C (`trim.log` in each corner's run folder):

```
target 2.04 V differential, trimmed at 27 C, measured at 27 C
27 C ideal IREF trim  0  full scale 1.61943 V  from the gain 1.61945 V
27 C ideal IREF trim  1  full scale 1.65048 V
27 C ideal IREF trim  2  full scale 1.68134 V
27 C ideal IREF trim  3  full scale 1.71239 V
27 C ideal IREF trim  4  full scale 1.74257 V
27 C ideal IREF trim  5  full scale 1.77363 V
27 C ideal IREF trim  6  full scale 1.80450 V
27 C ideal IREF trim  7  full scale 1.83557 V
27 C ideal IREF trim  8  full scale 1.86553 V
27 C ideal IREF trim  9  full scale 1.89660 V
27 C ideal IREF trim 10  full scale 1.92748 V
27 C ideal IREF trim 11  full scale 1.95856 V
27 C ideal IREF trim 12  full scale 1.98876 V
27 C ideal IREF trim 13  full scale 2.01985 V
27 C ideal IREF trim 14  full scale 2.05074 V
27 C ideal IREF trim 15  full scale 2.08184 V
27 C ideal IREF trim 16  full scale 2.11238 V  from the gain 2.11241 V
27 C ideal IREF trim 17  full scale 2.14348 V
27 C ideal IREF trim 18  full scale 2.17439 V
27 C ideal IREF trim 19  full scale 2.20550 V
27 C ideal IREF trim 20  full scale 2.23573 V
27 C ideal IREF trim 21  full scale 2.26685 V
27 C ideal IREF trim 22  full scale 2.29777 V
27 C ideal IREF trim 23  full scale 2.32889 V
27 C ideal IREF trim 24  full scale 2.35891 V
27 C ideal IREF trim 25  full scale 2.39004 V
27 C ideal IREF trim 26  full scale 2.42098 V
27 C ideal IREF trim 27  full scale 2.45212 V
27 C ideal IREF trim 28  full scale 2.48237 V
27 C ideal IREF trim 29  full scale 2.51352 V
27 C ideal IREF trim 30  full scale 2.54447 V
27 C ideal IREF trim 31  full scale 2.57563 V  from the gain 2.57566 V
27 C poly IREF trim  8  full scale 1.88916 V
27 C poly IREF trim 12  full scale 2.01393 V
27 C poly IREF trim 13  full scale 2.04540 V
27 C poly IREF trim 14  full scale 2.07668 V
27 C poly IREF trim 16  full scale 2.13908 V
chosen trim code 14 at 27 C, residual +0.527 %
chosen trim code 14 at 27 C, residual at 27 C +0.527 %
poly-referenced IREF: chosen trim code 13 at 27 C, residual at 27 C +0.265 %
```

The chosen codes are 14 at tt, 9 at ss and 17 at ff, with residuals of +0.53, +0.69 and −0.11 %.

The trim rows are simulated without mismatch. At ss, −40 °C and 1.7 V with low-corner resistors,
a part whose mismatch lowers the full scale as the first of the two seeds does stays below the
±1 % band at TRIM 31, so it fails the trimmed full-scale row.

![Full scale against trim code](plots/trim.png)

Full scale against trim code at the three corners, each at its own temperature (trim bench).

## Power-up

The powerup bench ramps VDDA and VDDD from 0 V in 1 µs, once with IREF and VCM present and once
with IREF and then VCM arriving after the supplies. The OTA and its common-mode loop start
without help in both cases, and the output common mode comes within 1.0 mV of VCM at every
corner. The cell bias VBP, which drives the gates of the whole array, is the slow node, so the
full scale is within 0.5 LSB of its final value 5.70 to 6.18 µs after the supply ramp starts, or
5.53 to 5.78 µs after a late IREF arrives. Codes can be relied on from 6.2 µs after both the
supplies and IREF are present.

## Power-down

EN low turns every bias current off, holds the switch lines at code 0 and pulls OUTP and OUTN to
VSS. The SoC should stop CLK while EN is low and may leave IREF connected, because a switch in
series with the IREF pin opens and the pin rises to its source's compliance. EN rising restarts
the bias, and the logic takes CODE again from the third rising CLK edge, as after RST_N.

| Parameter | tt | ss | ff | Limit | Unit | Source |
|---|---|---|---|---|---|---|
| idle current into VDDA, VDDD and IREF | 0.0793 | 0.0529 | 21.3 | ≤ 1 at tt | µA | extracted, powerdown |
| wake-up to the full scale within 0.5 LSB, TRIM 16 and 0 | 5.80, 6.93 | 5.91, 7.07 | 5.60, 6.65 | ≤ 10 | µs | extracted, wakeup |
| output common mode − VCM after wake-up | 0.56 | 0.24 | 0.97 | ≤ 20 | mV | extracted, wakeup |

The idle current at ff was traced, on the design before the common-mode spread mend, to the
off-state leakage of the OTA's lvt output loads, about 10 µA each at 125 °C, and was not traced
again. Both outputs stay within 1 mV of VSS there. TRIM 0 wakes slowest, because only IBP,
which scales with the trim current, pulls VBP down from VDDA.

## Full-scale drift and the IREF

With a flat 10 µA IREF, a part trimmed at 27 °C drifts by −2.6 % at −40 °C and +8.7 % at 125 °C,
because the full scale is IREF times a res_high_po feedback resistor, whose body rises by about
514 ppm/K. An SoC reference that forces a band-gap voltage across a res_high_po of its own and
mirrors that current into IREF makes IREF fall as Rf rises, so the product holds. On such an
IREF the same parts drift by −0.8 % and +1.9 % (the trim bench's second IREF, 1.2 V across
about 120 kΩ of res_high_po). The rest at 125 °C has not been separated. The resistor heads,
whose tempco weighs differently in the short Rf and the long reference resistor, and the drift
of the mirror ratios are the candidates (`notes/full_scale_drift.md`).

## Noise

The output noise is 195.8 µV rms at tt over 10 Hz to 5 MHz at mid-code, and 200.0 µV rms at worst
(ss). Both this figure and the model's are estimates from ngspice's `.noise`, because ngspice has
no periodic noise analysis and its devices are silent in a transient, so the switching of the
cells is not in them. The model builds the total from each block's noise and the transimpedance:

| Block | tt | ss | ff | Unit |
|---|---|---|---|---|
| sinks | 143.1 | 148.5 | 141.4 | µV rms |
| unit cells | 118.6 | 122.0 | 117.4 | µV rms |
| feedback resistors | 54.0 | 49.6 | 59.5 | µV rms |
| OTA with its CMFB | 29.5 | 24.7 | 36.4 | µV rms |
| bias | 3.6 | 4.1 | 3.2 | µV rms |
| model total | 195.80 | 200.01 | 196.58 | µV rms |
| transistor `.noise` | 195.81 | 200.03 | 196.59 | µV rms |

Model runs without mismatch. The bias noise is common mode at mid-code, which is why it hardly
shows.

## Loop stability

![Loop gain](plots/loop.png)

Differential loop gain of the TIA at mid-code with the array, sinks, the estimated wire loads of
`spice/leed_wires.spice` and 2 pF loads, at the three corners (loop bench, double injection at
the OTA outputs). The phase margin is 180° plus the phase where the gain crosses 0 dB, with that
phase taken modulo 360 into (−360°, 0°].

The locked row `tia_phase_margin` of `signoff/leed_tia.toml` runs the same deck with the three
TIA leaves extracted and the bias, array and sinks on the schematic. In the same CI run it gave
70.4° at tt, 77.1° at ss and 62.3° at ff.

## Gradients

![Tour against raster INL](plots/gradients.png)

Worst |INL| against the direction of a 2 % peak-to-peak linear gradient plus a 1 %
centre-to-corner quadratic one, for the tour order and a raster order, with the TIA's measured
transfer (model at tt without mismatch). The tour order stays at or below 0.23 LSB in every
direction, against up to 0.76 LSB in raster order. With the VBP diode units where they are drawn,
the same gradients move the full scale by 0.0046 % at worst.

## Layout

![Drawn unit array](leed_array.png)

The unit array as drawn (`layout/leed_array.tcl`), 254 by 253 µm: 64 positions on a 24 µm pitch in
tour order inside a dummy ring. Every position holds a fifth unit device, which is a VBP diode
unit in 16 positions whose mean square radius equals that of the 64 and a dummy elsewhere, so the
reference sees the mean cell under a linear or quadratic gradient.

| Block | Size (µm) | Area (µm²) | Drawing |
|---|---|---|---|
| leed_array | 254 × 253 | 64262 | `layout/leed_array.tcl` |
| leed_bias | 61.8 × 145.4 | 8980 | `layout/leed_bias.tcl` |
| leed_sink | 99.5 × 38.1 | 3787 | `layout/leed_sink.tcl` |
| leed_ota_core | 104.4 × 115.7 | 12083 | `layout/leed_ota_core.tcl` |
| leed_ota_sense | 21.65 × 41.70 | 902.7 | `layout/leed_ota_sense.tcl` |
| leed_feedback | 22.05 × 57.6 | 1270.1 | `layout/leed_feedback.tcl` |

![Drawn bias](leed_bias.png) ![Drawn sinks](leed_sink.png)

The bias holds each family of equal units (the 2/4 reference and fixed legs, the 0.5/7 trim
units, the 4/4 IBP units and the pfet mirror) in its own common-centroid block with dummies, and
the power-down devices along its edges. The sinks interleave the units of both sides in twelve
rows, with dummies at the row ends and the two cascodes mirrored about the centre line.

![Drawn TIA leaves](leed_tia.png)

The TIA is drawn as three leaves, from the left the OTA core, its sense network and the feedback
network, and leed_tia holds only the wiring between them. In the core every row is centred on
the OTA's axis with the OUTN side the mirror image of the OUTP side, and the input pair with its
replica, the fold units and the tails each share one centroid between dummies. The sense network
interleaves eight res_high_po segments a side in one row with the MIM top plates on CMS, and the
feedback network holds each side's Rf as four interleaved segments and its Cf as one MIM, placed
so that a linear or quadratic gradient along either row cancels between the sides.

## Plots

`doc/plots.py` makes the plots from a `signoff run` spec folder (`make plots`, which needs
matplotlib), and `layout/plot.py` the pictures of the drawn blocks (`make doc/leed_array.png`, and
`make doc/leed_tia.png` for the three TIA leaves). The plots above come from the CI run of commit
d08edfa.
