* ESTIMATED WIRE LOADS
* The runs between the blocks, which no drawing covers yet. The decks instance these on the
* nets inside leed_analog and leed by their flattened names (xdac.xcore.VBP), so that the
* schematic of the macro holds devices and instances alone.

.subckt leed_analog_wires VSS SUMP SUMN VBP VCASP VBN VBNC IBO OUTP OUTN OFF ENA
cw_sump SUMP VSS 10f   $ 100 um of met3, array tree root to the TIA
cw_sumn SUMN VSS 10f   $ 100 um of met3
cw_vbp VBP VSS 10f     $ 100 um of met2, bias to the array edge
cw_vcasp VCASP VSS 10f $ 100 um of met2
cw_vbn VBN VSS 20f     $ 200 um, bias to sinks
cw_vbnc VBNC VSS 20f   $ 200 um
cw_ibo IBO VSS 20f     $ 200 um, bias to OTA
cw_outp OUTP VSS 30f   $ 300 um to the macro edge
cw_outn OUTN VSS 30f   $ 300 um
cw_off OFF VSS 10f     $ 100 um, bias to the OTA's clamps
cw_ena ENA VSS 10f     $ 100 um
.ends leed_analog_wires

.subckt leed_logic_wires VSS CLK T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32
+ T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48
+ T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 TB1
+ TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 TB16 TB17
+ TB18 TB19 TB20 TB21 TB22 TB23 TB24 TB25 TB26 TB27 TB28 TB29 TB30 TB31 TB32 TB33
+ TB34 TB35 TB36 TB37 TB38 TB39 TB40 TB41 TB42 TB43 TB44 TB45 TB46 TB47 TB48 TB49
+ TB50 TB51 TB52 TB53 TB54 TB55 TB56 TB57 TB58 TB59 TB60 TB61 TB62 TB63 B0 B1
+ BB0 BB1
* Each switch line runs about 150 um of met2/met3 from its flop to the array.
cw_t1 T1 VSS 15f
cw_t2 T2 VSS 15f
cw_t3 T3 VSS 15f
cw_t4 T4 VSS 15f
cw_t5 T5 VSS 15f
cw_t6 T6 VSS 15f
cw_t7 T7 VSS 15f
cw_t8 T8 VSS 15f
cw_t9 T9 VSS 15f
cw_t10 T10 VSS 15f
cw_t11 T11 VSS 15f
cw_t12 T12 VSS 15f
cw_t13 T13 VSS 15f
cw_t14 T14 VSS 15f
cw_t15 T15 VSS 15f
cw_t16 T16 VSS 15f
cw_t17 T17 VSS 15f
cw_t18 T18 VSS 15f
cw_t19 T19 VSS 15f
cw_t20 T20 VSS 15f
cw_t21 T21 VSS 15f
cw_t22 T22 VSS 15f
cw_t23 T23 VSS 15f
cw_t24 T24 VSS 15f
cw_t25 T25 VSS 15f
cw_t26 T26 VSS 15f
cw_t27 T27 VSS 15f
cw_t28 T28 VSS 15f
cw_t29 T29 VSS 15f
cw_t30 T30 VSS 15f
cw_t31 T31 VSS 15f
cw_t32 T32 VSS 15f
cw_t33 T33 VSS 15f
cw_t34 T34 VSS 15f
cw_t35 T35 VSS 15f
cw_t36 T36 VSS 15f
cw_t37 T37 VSS 15f
cw_t38 T38 VSS 15f
cw_t39 T39 VSS 15f
cw_t40 T40 VSS 15f
cw_t41 T41 VSS 15f
cw_t42 T42 VSS 15f
cw_t43 T43 VSS 15f
cw_t44 T44 VSS 15f
cw_t45 T45 VSS 15f
cw_t46 T46 VSS 15f
cw_t47 T47 VSS 15f
cw_t48 T48 VSS 15f
cw_t49 T49 VSS 15f
cw_t50 T50 VSS 15f
cw_t51 T51 VSS 15f
cw_t52 T52 VSS 15f
cw_t53 T53 VSS 15f
cw_t54 T54 VSS 15f
cw_t55 T55 VSS 15f
cw_t56 T56 VSS 15f
cw_t57 T57 VSS 15f
cw_t58 T58 VSS 15f
cw_t59 T59 VSS 15f
cw_t60 T60 VSS 15f
cw_t61 T61 VSS 15f
cw_t62 T62 VSS 15f
cw_t63 T63 VSS 15f
cw_tb1 TB1 VSS 15f
cw_tb2 TB2 VSS 15f
cw_tb3 TB3 VSS 15f
cw_tb4 TB4 VSS 15f
cw_tb5 TB5 VSS 15f
cw_tb6 TB6 VSS 15f
cw_tb7 TB7 VSS 15f
cw_tb8 TB8 VSS 15f
cw_tb9 TB9 VSS 15f
cw_tb10 TB10 VSS 15f
cw_tb11 TB11 VSS 15f
cw_tb12 TB12 VSS 15f
cw_tb13 TB13 VSS 15f
cw_tb14 TB14 VSS 15f
cw_tb15 TB15 VSS 15f
cw_tb16 TB16 VSS 15f
cw_tb17 TB17 VSS 15f
cw_tb18 TB18 VSS 15f
cw_tb19 TB19 VSS 15f
cw_tb20 TB20 VSS 15f
cw_tb21 TB21 VSS 15f
cw_tb22 TB22 VSS 15f
cw_tb23 TB23 VSS 15f
cw_tb24 TB24 VSS 15f
cw_tb25 TB25 VSS 15f
cw_tb26 TB26 VSS 15f
cw_tb27 TB27 VSS 15f
cw_tb28 TB28 VSS 15f
cw_tb29 TB29 VSS 15f
cw_tb30 TB30 VSS 15f
cw_tb31 TB31 VSS 15f
cw_tb32 TB32 VSS 15f
cw_tb33 TB33 VSS 15f
cw_tb34 TB34 VSS 15f
cw_tb35 TB35 VSS 15f
cw_tb36 TB36 VSS 15f
cw_tb37 TB37 VSS 15f
cw_tb38 TB38 VSS 15f
cw_tb39 TB39 VSS 15f
cw_tb40 TB40 VSS 15f
cw_tb41 TB41 VSS 15f
cw_tb42 TB42 VSS 15f
cw_tb43 TB43 VSS 15f
cw_tb44 TB44 VSS 15f
cw_tb45 TB45 VSS 15f
cw_tb46 TB46 VSS 15f
cw_tb47 TB47 VSS 15f
cw_tb48 TB48 VSS 15f
cw_tb49 TB49 VSS 15f
cw_tb50 TB50 VSS 15f
cw_tb51 TB51 VSS 15f
cw_tb52 TB52 VSS 15f
cw_tb53 TB53 VSS 15f
cw_tb54 TB54 VSS 15f
cw_tb55 TB55 VSS 15f
cw_tb56 TB56 VSS 15f
cw_tb57 TB57 VSS 15f
cw_tb58 TB58 VSS 15f
cw_tb59 TB59 VSS 15f
cw_tb60 TB60 VSS 15f
cw_tb61 TB61 VSS 15f
cw_tb62 TB62 VSS 15f
cw_tb63 TB63 VSS 15f
cw_b0 B0 VSS 15f
cw_b1 B1 VSS 15f
cw_bb0 BB0 VSS 15f
cw_bb1 BB1 VSS 15f
cw_clk CLK VSS 30f  $ 300 um clock spine to the flops
.ends leed_logic_wires
