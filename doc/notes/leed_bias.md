# leed_bias and leed_sink design notes

IREF feeds a cascoded nfet_01v8 diode of ten 1 uA units. Its legs give IBO (10 uA, untrimmed),
the fixed part of I_M (7 uA) and a 1.04 uA feed, from a reference unit 4 % wider than the
others, that a pfet_01v8_lvt turn mirrors into a diode of seven units of 1.04/7 uA. The trim
bank takes 1, 2, 4, 8 and 16 of those units, each leg switched in its drain by its TRIM line,
and five more are always on, so I_M = 7 uA + (5 + code) x 1.04/7 uA. The always-on units and the
larger unit centre and widen the trim over the crossings of the passives with temperature,
with mismatch (see `crossings.md`).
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
