* LEED parent levels: the analog core and the whole macro

.subckt leed_analog VDDA VSS IREF EN VCM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUTP OUTN
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32
+ T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48
+ T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 TB1
+ TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 TB16 TB17
+ TB18 TB19 TB20 TB21 TB22 TB23 TB24 TB25 TB26 TB27 TB28 TB29 TB30 TB31 TB32 TB33
+ TB34 TB35 TB36 TB37 TB38 TB39 TB40 TB41 TB42 TB43 TB44 TB45 TB46 TB47 TB48 TB49
+ TB50 TB51 TB52 TB53 TB54 TB55 TB56 TB57 TB58 TB59 TB60 TB61 TB62 TB63 B0 B1
+ BB0 BB1

xbias VDDA VSS IREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBP VCASP VBN VBNC IBO OFF ENA leed_bias
xarray VDDA VSS VBP VCASP SUMP SUMN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 TB16 TB17 TB18 TB19 TB20 TB21 TB22 TB23 TB24 TB25 TB26 TB27 TB28 TB29 TB30 TB31 TB32 TB33 TB34 TB35 TB36 TB37 TB38 TB39 TB40 TB41 TB42 TB43 TB44 TB45 TB46 TB47 TB48 TB49 TB50 TB51 TB52 TB53 TB54 TB55 TB56 TB57 TB58 TB59 TB60 TB61 TB62 TB63 B0 B1 BB0 BB1 leed_array
xsink SUMP SUMN VBN VBNC VSS leed_sink
xtia VDDA VSS SUMP SUMN OUTP OUTN VCM IBO OFF ENA leed_tia
.ends leed_analog

.subckt leed VDDA VDDD VSS IREF VCM CLK RST_N EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUTP OUTN

xlogic VDDD VSS CLK RST_N EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 TB16 TB17 TB18 TB19 TB20 TB21 TB22 TB23 TB24 TB25 TB26 TB27 TB28 TB29 TB30 TB31 TB32 TB33 TB34 TB35 TB36 TB37 TB38 TB39 TB40 TB41 TB42 TB43 TB44 TB45 TB46 TB47 TB48 TB49 TB50 TB51 TB52 TB53 TB54 TB55 TB56 TB57 TB58 TB59 TB60 TB61 TB62 TB63 B0 B1 BB0 BB1 leed_logic
xcore VDDA VSS IREF EN VCM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUTP OUTN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 TB16 TB17 TB18 TB19 TB20 TB21 TB22 TB23 TB24 TB25 TB26 TB27 TB28 TB29 TB30 TB31 TB32 TB33 TB34 TB35 TB36 TB37 TB38 TB39 TB40 TB41 TB42 TB43 TB44 TB45 TB46 TB47 TB48 TB49 TB50 TB51 TB52 TB53 TB54 TB55 TB56 TB57 TB58 TB59 TB60 TB61 TB62 TB63 B0 B1 BB0 BB1 leed_analog
.ends leed
