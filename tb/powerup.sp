LEED start-up from a supply ramp, then codes 0 and 255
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

* No KLU: on this deck it takes about 19 Newton iterations a time point against 4 with the
* default solver, and the run takes three times as long (doc/notes/benches.md).
* late=0: IREF and VCM are there before the supplies ramp. late=1: VDDA and VDDD first,
* then IREF at 1.1 us, then VCM rising from 0 V at 1.2 us, as in an SoC whose references come up last.
.param late=0

* SUPPLIES AND REFERENCES
vdda VDDA 0 pwl(0 0 1u {vdd})
vddd VDDD 0 pwl(0 0 1u {vddd})
iref VDDA IREF pwl(0 {10u*(1-late)} 1.1u {10u*(1-late)} 1.15u 10u)
rref VDDA IREF 100meg
vvcm vcm_drive 0 pwl(0 {0.9*(1-late)} 1.2u {0.9*(1-late)} 1.5u 0.9)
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
* Reset is released at 1.02 us and four clock edges from 1.05 us load code 255 (at 1.25 us),
* which is held while IREF and VCM come up in the late run and VBP settles. The clock then
* stops, because VBP takes about 5 us from the arrival of IREF to settle, and a running clock
* would only cost time steps. Ten edges from 10.95 us load code 0 (at 11.05 us) and mid-code
* 128 (at 11.35 us). Code 255 is read at 10.94 us, code 0 at 11.34 us and code 128 at 11.94 us.
vclk1 clk_first 0 pulse(0 {vddd} 1.05u 1n 1n 49n 100n 4)
vclk2 clk_drive clk_first pulse(0 {vddd} 10.95u 1n 1n 49n 100n 10)
rclk clk_drive CLK 100
vrst rst_drive 0 pwl(0 0 1.02u 0 1.021u {vddd})
rrst rst_drive RST_N 100
vcode code_drive 0 pwl(0 {vddd} 11u {vddd} 11.001u 0)
vcode7 code7_drive 0 pwl(0 {vddd} 11u {vddd} 11.001u 0 11.3u 0 11.301u {vddd})
rcode0 code_drive CODE0 100
rcode1 code_drive CODE1 100
rcode2 code_drive CODE2 100
rcode3 code_drive CODE3 100
rcode4 code_drive CODE4 100
rcode5 code_drive CODE5 100
rcode6 code_drive CODE6 100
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
* Both runs print vcm_err_mv and fs_v, so the row holds the worse; the late run also prints its own.
save v(outp) v(outn) v(vcm) v(xdac.xcore.vbp)
foreach late 0 1
alterparam late=$late
reset
* A 50 ns print step, so the quiet stretch runs on long time steps, because every time point
* costs the logic cells. The clock and code edges still break the steps.
tran 50n 11.95u
meas tran outp_high find v(outp) at=10.94u
meas tran outn_high find v(outn) at=10.94u
meas tran vcm_high find v(vcm) at=10.94u
meas tran outp_low find v(outp) at=11.34u
meas tran outn_low find v(outn) at=11.34u
meas tran vcm_low find v(vcm) at=11.34u
meas tran outp_mid find v(outp) at=11.94u
meas tran outn_mid find v(outn) at=11.94u
meas tran vcm_mid find v(vcm) at=11.94u
let error_mid = abs((outp_mid + outn_mid)/2 - vcm_mid)
let error_low = abs((outp_low + outn_low)/2 - vcm_low)
let error_high = abs((outp_high + outn_high)/2 - vcm_high)
let vcm_err_mv = 1000*error_mid
if 1000*error_low > vcm_err_mv
let vcm_err_mv = 1000*error_low
end
if 1000*error_high > vcm_err_mv
let vcm_err_mv = 1000*error_high
end
let fs_v = (outp_high - outn_high) - (outp_low - outn_low)
let mid_v = outp_mid - outn_mid
print vcm_err_mv fs_v mid_v

* FULL SCALE AFTER POWER-UP
* Code 255 puts half the full scale on the output, so the full scale is within 0.5 LSB once
* V(OUTP, OUTN) stays within a quarter LSB of its value at 10.94 us. The time counts from the
* start of the supply ramp, or in the late run from the arrival of IREF at 1.1 us.
let vdiff = v(outp) - v(outn)
let vdiff_high = outp_high - outn_high
let quarter_lsb = vdiff_high/255/2
let fs_err = abs(vdiff - vdiff_high)
meas tran fs_settled when fs_err=$&quarter_lsb cross=last from=1.25u to=10.94u
let is_late = $late
if is_late > 0
let late_vcm_err_mv = vcm_err_mv
let fs_settle_late_us = (fs_settled - 1.1u)*1e6
print late_vcm_err_mv fs_settle_late_us
* VBP falls from near VDDA once IREF arrives at 1.1 us; settled means within 2 mV of its
* value at 10.9 us, about 1 % of a cell's current.
meas tran vbp_final find v(xdac.xcore.vbp) at=10.9u
let vbp_band = vbp_final + 2m
meas tran vbp_settled when v(xdac.xcore.vbp)=$&vbp_band fall=last
let vbp_settle_us = (vbp_settled - 1.1u)*1e6
print vbp_settle_us
else
let fs_settle_us = fs_settled*1e6
print fs_settle_us
end
end
.endc
