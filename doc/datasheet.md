# LEED datasheet

LEED is an 8-bit current-steering DAC hard macro on SKY130 for bias, trim and waveform outputs.
It updates at 10 MS/s and drives a 2.04 V peak-to-peak differential output at 0.9 V common mode
into 2 pF per side. The six upper code bits switch 63 unary cells of 4 LSB, and the two lower
bits a 1-LSB and a 2-LSB cell. The cells sit in an 8x8 array in the order of Beverley's
semi-magic knight tour, so a process gradient spreads across every code instead of building up
along it. A fully differential transimpedance amplifier with 20 kΩ feedback turns the 51 µA full
scale into the output voltage, and a 5-bit trim sets the full scale in production.

All figures below come from the CI run of commit b6f1e84 (`.ci/run`, which runs `signoff run` on
`signoff/leed.toml`) unless a row names another run. The source column says what made each one:

- **extracted**: transistors in ngspice, with the drawn leed_array as Magic extracts it
  (capacitance only), the other analog blocks on the schematic with estimated wire loads, and
  the logic as the kit's cells where a bench needs it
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
| \|DNL\|, two seeds | 0.068 | 0.082, 0.127 | 0.149 | ≤ 0.5 | LSB | extracted, static |
| \|INL\|, endpoint, two seeds | 0.308 | 0.482, 0.370 | 0.566 | ≤ 1.0 | LSB | extracted, static |
| LSB at TRIM 16, two seeds | 7.72 | 8.05, 8.23 | 8.87 | | mV | extracted, static |
| code error at 10 MS/s, end of each period | 0.118 | 0.123 | 0.127 | ≤ 1.0 | LSB | extracted, tran |
| full-scale step settling to 0.5 LSB | 33.2 | 47.9 | 64.0 | ≤ 80 | ns | extracted, tran |
| power, VDDA plus VDDD, at 10 MS/s | | 2.42 | | ≤ 4 at tt | mW | extracted, tran |
| full scale untrimmed, against 2.04 V | −1.0 | +4.0 | +12.4 | printed | % | extracted, trim |
| full scale after trim at the corner | −0.63 | −0.55 | +0.51 | ±1 | % | extracted, trim |
| trim range down, TRIM 0 against 16 | −23.3 | −23.1 | −23.1 | ≤ −20 | % | extracted, trim |
| trim range up, TRIM 31 against 16 | +21.7 | +21.7 | +22.1 | ≥ +20 | % | extracted, trim |
| full-scale drift of a part trimmed at 27 °C | −3.9 | −0.5 | +9.3 | printed | % | extracted, trim |
| the same on a poly-referenced IREF | −0.5 | +0.7 | +2.5 | printed | % | extracted, trim |
| differential loop phase margin | 63.8 | 71.7 | 78.9 | ≥ 55 | ° | extracted, loop |
| common-mode loop phase margin | 51.5 | 58.8 | 63.8 | ≥ 45 | ° | extracted, loop |
| output noise, 10 Hz to 5 MHz, mid-code | 196.8 | 196.8 | 200.9 | ≤ 300 | µV rms | extracted, noise (`.noise` estimate) |
| output common mode − VCM at codes 0, 128, 255, two seeds | 1.6 | 4.3 to 6.2 | 12.8 | ≤ 20 | mV | extracted, static |
| common-mode error after power-up | 0.29 | 0.29 | 6.33 | ≤ 20 | mV | extracted, powerup |
| full scale right after power-up | 2.021 | 2.122 | 2.295 | 1.70 to 2.55 | V | extracted, powerup |
| VBP settling after IREF arrives | 4.41 | 4.59 | 4.71 | printed | µs | extracted, powerup |
| model against transistor INL, per code, two seeds | | 0.024, 0.024 | | ≤ 0.2 at tt | LSB | model and extracted |
| SFDR, 0.9985 MHz full-scale tone, with gradients | 62.89 | 62.90 | 62.90 | ≥ 60, stretch | dBc | model |
| tour over raster worst \|INL\|, with gradients | 0.3024 | 0.3024 | 0.3026 | ≤ 0.25, stretch | | model |
| logic testbench mismatches, unknown outputs after reset | | 0, 0 | | 0 | | RTL |
| logic setup and hold slack, slow and fast corners, 5 % derate | | 76.5, 0.31 | | ≥ 0 | ns | routed |

The tour-over-raster ratio misses its stretch limit of 0.25 at every corner. The tour's first
cells all lie in the left half of the array, which holds the ratio near 0.30, as the plan's
review had worked out by hand.

## Transfer and linearity

The output follows (code − 127.5) times the LSB, where the LSB is the trimmed full scale over 255.
Code 0 gives −1.02 V and code 255 +1.02 V once trimmed. INL and DNL are taken against the line
through codes 0 and 255, with each code held 250 ns in one transient.

![INL and DNL against code](plots/inl_dnl.png)

INL and DNL at tt, mismatch sample 1, extracted array (static bench). The model traces the same
INL to within 0.024 LSB at every code.

![Full-scale steps](plots/step.png)

Full-scale steps at tt from the clock edge that launches them, whole macro with its logic (tran
bench). The full-scale steps settle to 0.5 LSB within 47.9 ns.

## Production trim

The trim sets the differential full scale to 2.04 V at the tester's temperature. TRIM adds
0.149 µA a code to the 7.74 µA that sets the cell current, so each code moves the full scale by
about 1.47 % and TRIM 16 sits near 4 % above 2.04 V at tt. The procedure, which `leed/trim.py` runs on the transistors, is:

1. Set TRIM to a candidate code and measure V(OUTP) − V(OUTN) at codes 0 and 255. The full scale
   is their difference.
2. Binary-search the 32 codes for the last one at or below 2.04 V, starting at code 16, then
   take whichever of it and the next code lies nearer 2.04 V. This costs six full scales.
3. Log the chosen code and its residual against 2.04 V.

The log of the tt run, trimmed and measured at 27 °C:

```
target 2.04 V differential, trimmed at 27 C, measured at 27 C
27 C ideal IREF trim 12  full scale 1.99794 V
27 C ideal IREF trim 13  full scale 2.02883 V
27 C ideal IREF trim 14  full scale 2.05954 V
27 C ideal IREF trim 16  full scale 2.12081 V  from the gain 2.12084 V
chosen trim code 13 at 27 C, residual -0.547 %
```

The chosen codes are 13 at tt, 8 at ss and 17 at ff, with residuals of −0.55, −0.63 and +0.51 %.
The bench also measures every code for the plot below (`trim.log` in each corner's run folder).

![Full scale against trim code](plots/trim.png)

Full scale against trim code at the three corners, each at its own temperature (trim bench).

## Power-up

The powerup bench ramps VDDA and VDDD from 0 V in 1 µs, once with IREF and VCM present and once
with IREF and then VCM arriving after the supplies. The OTA and its common-mode loop start
without help in both cases, and the output common mode comes within 6.3 mV of VCM at every
corner. The cell bias VBP, which drives the gates of the whole array, is the slow node. It needs
4.4 to 4.7 µs after IREF arrives to settle within 2 mV, so codes should be relied on from 5 µs
after IREF is present.

## Full-scale drift and the IREF

With a flat 10 µA IREF, a part trimmed at 27 °C drifts by −3.9 % at −40 °C and +9.3 % at 125 °C,
because the full scale is IREF times a res_high_po feedback resistor, whose body rises by about
514 ppm/K. An SoC reference that forces a band-gap voltage across a res_high_po of its own and
mirrors that current into IREF makes IREF fall as Rf rises, so the product holds. On such an
IREF the same parts drift by −0.5 % and +2.5 % (the trim bench's second IREF, 1.2 V across
about 120 kΩ of res_high_po). The rest at 125 °C has not been separated. The resistor heads,
whose tempco weighs differently in the short Rf and the long reference resistor, and the drift
of the mirror ratios are the candidates (`notes/full_scale_drift.md`).

## Noise

The output noise is 196.8 µV rms at tt over 10 Hz to 5 MHz at mid-code, and 200.9 µV rms at worst
(ss). Both this figure and the model's are estimates from ngspice's `.noise`, because ngspice has
no periodic noise analysis and its devices are silent in a transient, so the switching of the
cells is not in them. The model builds the total from each block's noise and the transimpedance:

| Block | tt | ss | ff | Unit |
|---|---|---|---|---|
| sinks | 144.3 | 149.5 | 142.6 | µV rms |
| unit cells | 118.8 | 122.2 | 117.8 | µV rms |
| feedback resistors | 54.0 | 49.6 | 59.6 | µV rms |
| OTA with its CMFB | 29.3 | 24.8 | 35.9 | µV rms |
| bias | 3.0 | 3.4 | 2.7 | µV rms |
| model total | 196.79 | 200.94 | 197.63 | µV rms |
| transistor `.noise` | 196.79 | 200.94 | 197.63 | µV rms |

Model runs without mismatch. The bias noise is common mode at mid-code, which is why it hardly
shows.

## Loop stability

![Loop gain](plots/loop.png)

Differential loop gain of the TIA at mid-code with the array, sinks and 2 pF loads, at the three
corners (loop bench, double injection at the OTA outputs). The phase margin is 180° plus the
phase where the gain crosses 0 dB.

## Gradients

![Tour against raster INL](plots/gradients.png)

Worst |INL| against the direction of a 2 % peak-to-peak linear gradient plus a 1 %
centre-to-corner quadratic one, for the tour order and a raster order, with the TIA's measured
transfer (model at tt without mismatch). The tour order stays at or below 0.23 LSB in every
direction, against up to 0.76 LSB in raster order.

## Layout

![Drawn unit array](leed_array.png)

The unit array as drawn (`layout/leed_array.tcl`), 254 by 253 µm: 64 positions on a 24 µm pitch in
tour order inside a dummy ring, with the VBP diode at the ring's corners.

## Plots

`doc/plots.py` makes the plots from a `signoff run` spec folder (`make plots`, which needs
matplotlib), and `layout/plot.py` the picture of the array (`make doc/leed_array.png`). The plots
above come from the CI run of commit b6f1e84.
