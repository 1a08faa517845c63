LEED static linearity: all 256 codes, each settled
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
iref VDDA IREF 10u
rref VDDA IREF 100meg
vvcm vcm_drive 0 0.9
rvcm vcm_drive VCM 1k

* TRIM 16, THEN 31
* The transient runs at TRIM 16. An operating point at TRIM 31 then gives the bias at the
* largest currents, where VBP and the cascode gate sit lowest.
.param upper=0
vtrim_hi trim_hi 0 {vddd}
vtrim_lo trim_lo 0 {vddd*upper}
rtrim4 trim_hi TRIM4 1k
rtrim0 trim_lo TRIM0 1k
rtrim1 trim_lo TRIM1 1k
rtrim2 trim_lo TRIM2 1k
rtrim3 trim_lo TRIM3 1k

* ENABLED
ren trim_hi EN 1k

* SWITCH LINES
* One transient walks the codes up: code k is applied at k*hold - settle and read at k*hold,
* so each code has settled for 200 ns, more than twice the settling row. A transient and
* not a .dc sweep, because under ngspice's HSPICE compatibility each .dc point starts
* its operating point afresh. Each line is a rail level through 1 kOhm with 1 ns edges,
* standing in for the retiming flops; thermometer line k rises at code 4k.
.param hold=250n settle=200n
.subckt leed_static_line T TB k=1
vt t_drive 0 pwl(0 0 {4*k*hold-settle} 0 {4*k*hold-settle+1n} {vddd})
rt t_drive T 1k
vtb tb_drive 0 pwl(0 {vddd} {4*k*hold-settle} {vddd} {4*k*hold-settle+1n} 0)
rtb tb_drive TB 1k
.ends leed_static_line
xline1 T1 TB1 leed_static_line k=1
xline2 T2 TB2 leed_static_line k=2
xline3 T3 TB3 leed_static_line k=3
xline4 T4 TB4 leed_static_line k=4
xline5 T5 TB5 leed_static_line k=5
xline6 T6 TB6 leed_static_line k=6
xline7 T7 TB7 leed_static_line k=7
xline8 T8 TB8 leed_static_line k=8
xline9 T9 TB9 leed_static_line k=9
xline10 T10 TB10 leed_static_line k=10
xline11 T11 TB11 leed_static_line k=11
xline12 T12 TB12 leed_static_line k=12
xline13 T13 TB13 leed_static_line k=13
xline14 T14 TB14 leed_static_line k=14
xline15 T15 TB15 leed_static_line k=15
xline16 T16 TB16 leed_static_line k=16
xline17 T17 TB17 leed_static_line k=17
xline18 T18 TB18 leed_static_line k=18
xline19 T19 TB19 leed_static_line k=19
xline20 T20 TB20 leed_static_line k=20
xline21 T21 TB21 leed_static_line k=21
xline22 T22 TB22 leed_static_line k=22
xline23 T23 TB23 leed_static_line k=23
xline24 T24 TB24 leed_static_line k=24
xline25 T25 TB25 leed_static_line k=25
xline26 T26 TB26 leed_static_line k=26
xline27 T27 TB27 leed_static_line k=27
xline28 T28 TB28 leed_static_line k=28
xline29 T29 TB29 leed_static_line k=29
xline30 T30 TB30 leed_static_line k=30
xline31 T31 TB31 leed_static_line k=31
xline32 T32 TB32 leed_static_line k=32
xline33 T33 TB33 leed_static_line k=33
xline34 T34 TB34 leed_static_line k=34
xline35 T35 TB35 leed_static_line k=35
xline36 T36 TB36 leed_static_line k=36
xline37 T37 TB37 leed_static_line k=37
xline38 T38 TB38 leed_static_line k=38
xline39 T39 TB39 leed_static_line k=39
xline40 T40 TB40 leed_static_line k=40
xline41 T41 TB41 leed_static_line k=41
xline42 T42 TB42 leed_static_line k=42
xline43 T43 TB43 leed_static_line k=43
xline44 T44 TB44 leed_static_line k=44
xline45 T45 TB45 leed_static_line k=45
xline46 T46 TB46 leed_static_line k=46
xline47 T47 TB47 leed_static_line k=47
xline48 T48 TB48 leed_static_line k=48
xline49 T49 TB49 leed_static_line k=49
xline50 T50 TB50 leed_static_line k=50
xline51 T51 TB51 leed_static_line k=51
xline52 T52 TB52 leed_static_line k=52
xline53 T53 TB53 leed_static_line k=53
xline54 T54 TB54 leed_static_line k=54
xline55 T55 TB55 leed_static_line k=55
xline56 T56 TB56 leed_static_line k=56
xline57 T57 TB57 leed_static_line k=57
xline58 T58 TB58 leed_static_line k=58
xline59 T59 TB59 leed_static_line k=59
xline60 T60 TB60 leed_static_line k=60
xline61 T61 TB61 leed_static_line k=61
xline62 T62 TB62 leed_static_line k=62
xline63 T63 TB63 leed_static_line k=63
* The binary bits: B0 is high on odd codes, B1 on codes 2 and 3 of every four.
vb0 b0_drive 0 pulse(0 {vddd} {hold-settle} 1n 1n {hold-1n} {2*hold})
rb0 b0_drive B0 1k
vbb0 bb0_drive 0 pulse({vddd} 0 {hold-settle} 1n 1n {hold-1n} {2*hold})
rbb0 bb0_drive BB0 1k
vb1 b1_drive 0 pulse(0 {vddd} {2*hold-settle} 1n 1n {2*hold-1n} {4*hold})
rb1 b1_drive B1 1k
vbb1 bb1_drive 0 pulse({vddd} 0 {2*hold-settle} 1n 1n {2*hold-1n} {4*hold})
rbb1 bb1_drive BB1 1k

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
* tstep is the hold of .param hold: linearize puts code k at index k.
save v(outp) v(outn) v(vcm) v(vdda) v(xdac.vbp) v(xdac.vcasp) v(xdac.xarray.sr1c1) v(xdac.xarray.dr1c1) v(xdac.sump) v(xdac.sumn)
tran 250n 64u 0 20n
linearize v(outp) v(outn) v(vcm) v(vdda) v(xdac.vbp) v(xdac.vcasp) v(xdac.xarray.sr1c1) v(xdac.xarray.dr1c1) v(xdac.sump) v(xdac.sumn)
wrdata static.dat v(outp) v(outn)
* OPERATING POINT AT FULL SCALE
let vbp_v = v(xdac.vbp)[255]
let vcasp_v = v(xdac.vcasp)[255]
let unit_vds_v = v(vdda)[255] - v(xdac.xarray.sr1c1)[255]
let cascode_vds_v = v(xdac.xarray.sr1c1)[255] - v(xdac.xarray.dr1c1)[255]
let sum_cm_v = (v(xdac.sump)[255] + v(xdac.sumn)[255])/2
let out_cm_v = (v(outp)[255] + v(outn)[255])/2
print vbp_v vcasp_v unit_vds_v cascode_vds_v sum_cm_v out_cm_v

* OUTPUT COMMON MODE AT CODES 0, 128 AND 255
let cm_err = vector(3)
let cm_err[0] = abs((v(outp)[0] + v(outn)[0])/2 - v(vcm)[0])
let cm_err[1] = abs((v(outp)[128] + v(outn)[128])/2 - v(vcm)[128])
let cm_err[2] = abs((v(outp)[255] + v(outn)[255])/2 - v(vcm)[255])
let out_cm_err_mv = 1000*vecmax(cm_err)
print out_cm_err_mv

* BIAS AT TRIM 31
alterparam upper=1
reset
op
let vbp_trim31_v = v(xdac.vbp)
let vcasp_trim31_v = v(xdac.vcasp)
print vbp_trim31_v vcasp_trim31_v
.endc
