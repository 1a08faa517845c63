LEED output noise at mid-code, an estimate from .noise
.include ../spice/leed_bias.spice
.include ../spice/leed_array.spice
.include ../spice/leed_sink.spice
.include ../spice/leed_ota_core.spice
.include ../spice/leed_ota_sense.spice
.include ../spice/leed_feedback.spice
.include ../spice/leed_ota.spice
.include ../spice/leed_tia.spice
.include ../spice/leed.spice
.include ../spice/leed_wires.spice

* SUPPLIES AND REFERENCES
vdda VDDA 0 {vdd}
iref VDDA IREF dc 10u ac 1
rref VDDA IREF 100meg
vvcm vcm_drive 0 0.9
rvcm vcm_drive VCM 1k

* TRIM 16
vlogic logic_high 0 {vddd}
rtrim4 logic_high TRIM4 1k
rtrim0 0 TRIM0 1k
rtrim1 0 TRIM1 1k
rtrim2 0 TRIM2 1k
rtrim3 0 TRIM3 1k

* ENABLED
ren logic_high EN 1k

* CODE 127, each switch line through 1 kOhm
rt1 logic_high T1 1k
rtb1 0 TB1 1k
rt2 logic_high T2 1k
rtb2 0 TB2 1k
rt3 logic_high T3 1k
rtb3 0 TB3 1k
rt4 logic_high T4 1k
rtb4 0 TB4 1k
rt5 logic_high T5 1k
rtb5 0 TB5 1k
rt6 logic_high T6 1k
rtb6 0 TB6 1k
rt7 logic_high T7 1k
rtb7 0 TB7 1k
rt8 logic_high T8 1k
rtb8 0 TB8 1k
rt9 logic_high T9 1k
rtb9 0 TB9 1k
rt10 logic_high T10 1k
rtb10 0 TB10 1k
rt11 logic_high T11 1k
rtb11 0 TB11 1k
rt12 logic_high T12 1k
rtb12 0 TB12 1k
rt13 logic_high T13 1k
rtb13 0 TB13 1k
rt14 logic_high T14 1k
rtb14 0 TB14 1k
rt15 logic_high T15 1k
rtb15 0 TB15 1k
rt16 logic_high T16 1k
rtb16 0 TB16 1k
rt17 logic_high T17 1k
rtb17 0 TB17 1k
rt18 logic_high T18 1k
rtb18 0 TB18 1k
rt19 logic_high T19 1k
rtb19 0 TB19 1k
rt20 logic_high T20 1k
rtb20 0 TB20 1k
rt21 logic_high T21 1k
rtb21 0 TB21 1k
rt22 logic_high T22 1k
rtb22 0 TB22 1k
rt23 logic_high T23 1k
rtb23 0 TB23 1k
rt24 logic_high T24 1k
rtb24 0 TB24 1k
rt25 logic_high T25 1k
rtb25 0 TB25 1k
rt26 logic_high T26 1k
rtb26 0 TB26 1k
rt27 logic_high T27 1k
rtb27 0 TB27 1k
rt28 logic_high T28 1k
rtb28 0 TB28 1k
rt29 logic_high T29 1k
rtb29 0 TB29 1k
rt30 logic_high T30 1k
rtb30 0 TB30 1k
rt31 logic_high T31 1k
rtb31 0 TB31 1k
rt32 0 T32 1k
rtb32 logic_high TB32 1k
rt33 0 T33 1k
rtb33 logic_high TB33 1k
rt34 0 T34 1k
rtb34 logic_high TB34 1k
rt35 0 T35 1k
rtb35 logic_high TB35 1k
rt36 0 T36 1k
rtb36 logic_high TB36 1k
rt37 0 T37 1k
rtb37 logic_high TB37 1k
rt38 0 T38 1k
rtb38 logic_high TB38 1k
rt39 0 T39 1k
rtb39 logic_high TB39 1k
rt40 0 T40 1k
rtb40 logic_high TB40 1k
rt41 0 T41 1k
rtb41 logic_high TB41 1k
rt42 0 T42 1k
rtb42 logic_high TB42 1k
rt43 0 T43 1k
rtb43 logic_high TB43 1k
rt44 0 T44 1k
rtb44 logic_high TB44 1k
rt45 0 T45 1k
rtb45 logic_high TB45 1k
rt46 0 T46 1k
rtb46 logic_high TB46 1k
rt47 0 T47 1k
rtb47 logic_high TB47 1k
rt48 0 T48 1k
rtb48 logic_high TB48 1k
rt49 0 T49 1k
rtb49 logic_high TB49 1k
rt50 0 T50 1k
rtb50 logic_high TB50 1k
rt51 0 T51 1k
rtb51 logic_high TB51 1k
rt52 0 T52 1k
rtb52 logic_high TB52 1k
rt53 0 T53 1k
rtb53 logic_high TB53 1k
rt54 0 T54 1k
rtb54 logic_high TB54 1k
rt55 0 T55 1k
rtb55 logic_high TB55 1k
rt56 0 T56 1k
rtb56 logic_high TB56 1k
rt57 0 T57 1k
rtb57 logic_high TB57 1k
rt58 0 T58 1k
rtb58 logic_high TB58 1k
rt59 0 T59 1k
rtb59 logic_high TB59 1k
rt60 0 T60 1k
rtb60 logic_high TB60 1k
rt61 0 T61 1k
rtb61 logic_high TB61 1k
rt62 0 T62 1k
rtb62 logic_high TB62 1k
rt63 0 T63 1k
rtb63 logic_high TB63 1k
rb0 logic_high B0 1k
rbb0 0 BB0 1k
rb1 logic_high B1 1k
rbb1 0 BB1 1k

* DEVICE UNDER TEST
xdac VDDA 0 IREF EN VCM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUTP OUTN
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32
+ T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48
+ T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 TB1
+ TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 TB16 TB17
+ TB18 TB19 TB20 TB21 TB22 TB23 TB24 TB25 TB26 TB27 TB28 TB29 TB30 TB31 TB32 TB33
+ TB34 TB35 TB36 TB37 TB38 TB39 TB40 TB41 TB42 TB43 TB44 TB45 TB46 TB47 TB48 TB49
+ TB50 TB51 TB52 TB53 TB54 TB55 TB56 TB57 TB58 TB59 TB60 TB61 TB62 TB63 B0 B1
+ BB0 BB1 leed_analog
xwires 0 xdac.SUMP xdac.SUMN xdac.VBP xdac.VCASP xdac.VBN xdac.VBNC xdac.IBO OUTP OUTN xdac.OFF xdac.ENA leed_analog_wires
cloadp OUTP 0 2p
cloadn OUTN 0 2p

.control
noise v(outp,outn) iref dec 20 10 5meg
setplot noise2
let vn_uv = onoise_total*1e6
print vn_uv
.endc
