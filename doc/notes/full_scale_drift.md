# Full-scale drift

The full scale is the differential output current times the feedback resistance. The current
is IREF scaled by the bias mirror and the array, so a part trimmed at 27 °C keeps its full scale
only as far as IREF times Rf holds still over temperature. Rf is res_high_po, whose body has
tc1 = +514 ppm/K and tc2 = +1.22 ppm/K² in the kit's model (tnom 30 °C). Against 27 °C the body
alone moves by +6.1 % at 125 °C and −2.9 % at −40 °C. With the bench's IREF, an ideal 10 µA source that
does not move with temperature, nothing cancels it.

A reference in the SoC is usually a bandgap voltage forced across an on-chip resistor. When that
resistor is res_high_po as well, IREF falls as Rf rises and their product holds. The trim bench
therefore repeats the trim with a second reference, 1.2 V across a res_high_po of W = 1.41 µm and
L = 513 µm (about 120 kΩ) whose current is mirrored into IREF, and prints the drift of that part
as `drift_polyref_pct`. The source that forces the voltage and the mirror are ideal bench
elements standing in for the SoC. The trim takes up the resistor's spread at 27 °C.

| Corner | Drift with the ideal IREF | Drift with the poly-referenced IREF |
|---|---|---|
| ss −40 °C 1.7 V | −3.12 % | −0.27 % |
| tt 27 °C 1.8 V | −0.28 % (trim residual) | −0.49 % (trim residual) |
| ff 125 °C 1.9 V | +8.98 % | +2.94 % |

Each figure is the full scale at the corner, with the trim code chosen at 27 °C on the same
part, against 2.04 V. They come from the trim bench in the CI run of commit ff7ef58 (extracted
array, the other blocks on the schematic). At tt both columns are the residual of the trim
itself. Before the trim was recentred (`crossings.md`) the same bench gave −3.17 and +9.71 % with
the ideal IREF and −0.34 and +2.42 % with the poly-referenced one. After the wider trim step of commit b6f1e84,
its CI run gives −3.86 and +9.27 % with the ideal IREF and −0.48 and +2.53 % with the
poly-referenced one, at ss and ff.

The poly-referenced IREF removes about two thirds of the drift at 125 °C and nine tenths at
−40 °C. The remainder at 125 °C is not the body tempco. Candidates are the resistor heads, whose tempco
(−430 ppm/K) weighs differently in the short Rf and the long reference resistor, and the drift
of the mirror ratios between the bias block, the array and the sinks. We have not separated
them.
