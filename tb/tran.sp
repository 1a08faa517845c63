LEED whole macro at 10 MS/s with its logic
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
.include ../build/logic/leed_logic.spice

* KLU halves the time of each iteration on the logic's cells.
.options klu

* SUPPLIES AND REFERENCES
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
iref VDDA IREF 10u
rref VDDA IREF 100meg
vvcm vcm_drive 0 0.9
rvcm vcm_drive VCM 1k

* TRIM 16
rtrim4 VDDD TRIM4 1k
rtrim0 0 TRIM0 1k
rtrim1 0 TRIM1 1k
rtrim2 0 TRIM2 1k
rtrim3 0 TRIM3 1k

* ENABLED
ren VDDD EN 1k

* CLOCK, RESET AND CODE, 1 ns edges through 100 Ohm
* Codes change at the falling clock edge and are taken at the rising edge 50 ns later:
* 0 for three periods, 255 for three, 0 for three, then 3 4 127 128 251 252.
vclk clk_drive 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
rclk clk_drive CLK 100
vrst rst_drive 0 pwl(0 0 120n 0 121n {vddd})
rrst rst_drive RST_N 100
vcode0 code0_drive 0 pwl(0 0 300n 0 301n {vddd} 600n {vddd} 601n 0 900n 0 901n {vddd} 1000n {vddd} 1001n 0 1100n 0 1101n {vddd} 1200n {vddd} 1201n 0 1300n 0 1301n {vddd} 1400n {vddd} 1401n 0)
rcode0 code0_drive CODE0 100
vcode1 code1_drive 0 pwl(0 0 300n 0 301n {vddd} 600n {vddd} 601n 0 900n 0 901n {vddd} 1000n {vddd} 1001n 0 1100n 0 1101n {vddd} 1200n {vddd} 1201n 0 1300n 0 1301n {vddd} 1400n {vddd} 1401n 0)
rcode1 code1_drive CODE1 100
vcode2 code2_drive 0 pwl(0 0 300n 0 301n {vddd} 600n {vddd} 601n 0 1000n 0 1001n {vddd} 1200n {vddd} 1201n 0 1400n 0 1401n {vddd})
rcode2 code2_drive CODE2 100
vcode3 code3_drive 0 pwl(0 0 300n 0 301n {vddd} 600n {vddd} 601n 0 1100n 0 1101n {vddd} 1200n {vddd} 1201n 0 1300n 0 1301n {vddd})
rcode3 code3_drive CODE3 100
vcode4 code4_drive 0 pwl(0 0 300n 0 301n {vddd} 600n {vddd} 601n 0 1100n 0 1101n {vddd} 1200n {vddd} 1201n 0 1300n 0 1301n {vddd})
rcode4 code4_drive CODE4 100
vcode5 code5_drive 0 pwl(0 0 300n 0 301n {vddd} 600n {vddd} 601n 0 1100n 0 1101n {vddd} 1200n {vddd} 1201n 0 1300n 0 1301n {vddd})
rcode5 code5_drive CODE5 100
vcode6 code6_drive 0 pwl(0 0 300n 0 301n {vddd} 600n {vddd} 601n 0 1100n 0 1101n {vddd} 1200n {vddd} 1201n 0 1300n 0 1301n {vddd})
rcode6 code6_drive CODE6 100
vcode7 code7_drive 0 pwl(0 0 300n 0 301n {vddd} 600n {vddd} 601n 0 1200n 0 1201n {vddd})
rcode7 code7_drive CODE7 100

* DEVICE UNDER TEST
xdac VDDA VDDD 0 IREF VCM CLK RST_N EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUTP OUTN leed
xwires 0 xdac.xcore.SUMP xdac.xcore.SUMN xdac.xcore.VBP xdac.xcore.VCASP xdac.xcore.VBN xdac.xcore.VBNC xdac.xcore.IBO OUTP OUTN xdac.xcore.OFF xdac.xcore.ENA leed_analog_wires
xlinewires 0 CLK xdac.T1 xdac.T2 xdac.T3 xdac.T4 xdac.T5 xdac.T6 xdac.T7 xdac.T8 xdac.T9 xdac.T10 xdac.T11 xdac.T12
+ xdac.T13 xdac.T14 xdac.T15 xdac.T16 xdac.T17 xdac.T18 xdac.T19 xdac.T20 xdac.T21 xdac.T22 xdac.T23 xdac.T24
+ xdac.T25 xdac.T26 xdac.T27 xdac.T28 xdac.T29 xdac.T30 xdac.T31 xdac.T32 xdac.T33 xdac.T34 xdac.T35 xdac.T36
+ xdac.T37 xdac.T38 xdac.T39 xdac.T40 xdac.T41 xdac.T42 xdac.T43 xdac.T44 xdac.T45 xdac.T46 xdac.T47 xdac.T48
+ xdac.T49 xdac.T50 xdac.T51 xdac.T52 xdac.T53 xdac.T54 xdac.T55 xdac.T56 xdac.T57 xdac.T58 xdac.T59 xdac.T60
+ xdac.T61 xdac.T62 xdac.T63 xdac.TB1 xdac.TB2 xdac.TB3 xdac.TB4 xdac.TB5 xdac.TB6 xdac.TB7 xdac.TB8 xdac.TB9
+ xdac.TB10 xdac.TB11 xdac.TB12 xdac.TB13 xdac.TB14 xdac.TB15 xdac.TB16 xdac.TB17 xdac.TB18 xdac.TB19 xdac.TB20 xdac.TB21
+ xdac.TB22 xdac.TB23 xdac.TB24 xdac.TB25 xdac.TB26 xdac.TB27 xdac.TB28 xdac.TB29 xdac.TB30 xdac.TB31 xdac.TB32 xdac.TB33
+ xdac.TB34 xdac.TB35 xdac.TB36 xdac.TB37 xdac.TB38 xdac.TB39 xdac.TB40 xdac.TB41 xdac.TB42 xdac.TB43 xdac.TB44 xdac.TB45
+ xdac.TB46 xdac.TB47 xdac.TB48 xdac.TB49 xdac.TB50 xdac.TB51 xdac.TB52 xdac.TB53 xdac.TB54 xdac.TB55 xdac.TB56 xdac.TB57
+ xdac.TB58 xdac.TB59 xdac.TB60 xdac.TB61 xdac.TB62 xdac.TB63 xdac.B0 xdac.B1 xdac.BB0 xdac.BB1 leed_logic_wires
cloadp OUTP 0 2p
cloadn OUTN 0 2p

.control
save v(outp) v(outn) v(clk) v(vdda) v(vddd) i(vdda) i(vddd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
* A 1 ns print step also bounds the time step, which resolves every edge of the sequence.
tran 1n 1555n
let power = -(v(vdda)*i(vdda) + v(vddd)*i(vddd))
wrdata tran.dat v(outp) v(outn) v(clk) power v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.endc
