LEED wake-up: EN rises with IREF at its source's compliance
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

* No KLU, for the same reason as in tb/powerdown.sp.
* zero=0 runs at TRIM 16, zero=1 at TRIM 0, where IBP is smallest and VBP slowest to settle.
.param zero=0

* SUPPLIES
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* IREF SOURCE
* A pfet mirror on its own supply, as an SoC reference would feed the pin. While the macro is
* off, the pin rises to the mirror's compliance and its current falls to what the pin leaks.
vsrc src 0 {vdd}
iset srcd 0 10u
xsrcd srcd srcd src src sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrco IREF srcd src src sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cpin IREF 0 1p

vvcm vcm_drive 0 0.9
rvcm vcm_drive VCM 1k

* TRIM 16 OR 0
vtrim4 trim4_drive 0 {vddd*(1-zero)}
rtrim4 trim4_drive TRIM4 1k
rtrim0 0 TRIM0 1k
rtrim1 0 TRIM1 1k
rtrim2 0 TRIM2 1k
rtrim3 0 TRIM3 1k

* CLOCK, RESET, EN AND CODE, 1 ns edges through 100 Ohm
* The macro starts off, with EN low, CLK stopped and code 255 on the pins, so the operating
* point is the power-down state with IREF at its source's compliance. EN rises at 1 us, the
* clock runs from 1.05 us, and its third edge, at 1.25 us, loads code 255, which is held to
* the end.
vclk clk_drive 0 pulse(0 {vddd} 1.05u 1n 1n 49n 100n 4)
rclk clk_drive CLK 100
rrst VDDD RST_N 100
ven en_drive 0 pwl(0 0 1u 0 1.001u {vddd})
ren en_drive EN 100
rcode0 VDDD CODE0 100
rcode1 VDDD CODE1 100
rcode2 VDDD CODE2 100
rcode3 VDDD CODE3 100
rcode4 VDDD CODE4 100
rcode5 VDDD CODE5 100
rcode6 VDDD CODE6 100
rcode7 VDDD CODE7 100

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
save v(outp) v(outn) v(vcm) v(iref)
foreach zero 0 1
alterparam zero=$zero
reset
* A 100 ns print step, because every time point costs the logic cells.
tran 100n 13u
meas tran iref_off_v find v(iref) at=0.9u

* WAKE-UP
* Code 255 puts half the full scale on the output, so the full scale is within 0.5 LSB once
* V(OUTP, OUTN) stays within a quarter LSB of its final value.
let vdiff = v(outp) - v(outn)
meas tran vdiff_final find vdiff at=13u
let quarter_lsb = vdiff_final/255/2
let wake_err = abs(vdiff - vdiff_final)
meas tran settled when wake_err=$&quarter_lsb cross=last
let wake_us = (settled - 1u)*1e6
meas tran outp_final find v(outp) at=13u
meas tran outn_final find v(outn) at=13u
meas tran vcm_final find v(vcm) at=13u
let wake_cm_err_mv = 1000*abs((outp_final + outn_final)/2 - vcm_final)
print iref_off_v wake_us vdiff_final wake_cm_err_mv
let is_trim0 = $zero
if is_trim0 > 0
let wake_trim0_us = wake_us
print wake_trim0_us
else
let wake_trim16_us = wake_us
print wake_trim16_us
end
end
.endc
