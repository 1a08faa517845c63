LEED bias alone: reach of the full-scale trim at TRIM 0 and 31 against TRIM 16
.include ../spice/leed_bias.spice

* SUPPLY, REFERENCE AND ENABLE
vdda VDDA 0 {vdd}
iref VDDA IREF 10u
rref VDDA IREF 100meg
ven en_drive 0 {vddd}
ren en_drive EN 1k

* TRIM 16
vtrim0 trim0_drive 0 0
vtrim1 trim1_drive 0 0
vtrim2 trim2_drive 0 0
vtrim3 trim3_drive 0 0
vtrim4 trim4_drive 0 {vddd}
rtrim0 trim0_drive TRIM0 1k
rtrim1 trim1_drive TRIM1 1k
rtrim2 trim2_drive TRIM2 1k
rtrim3 trim3_drive TRIM3 1k
rtrim4 trim4_drive TRIM4 1k

* LOADS
* IBP is held 1.15 V below VDDA, where the static bench puts VBP at full scale (0.653 V at tt,
* TRIM 16), so the IBP leg sees its working drain voltage. IBO feeds a copy of the OTA's bias diode.
vibp IBP 0 {vdd-1.15}
xibo IBO IBO VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xbias VDDA 0 IREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IBP VCASP VBN VBNC IBO OFF ENA leed_bias

.control
set num_threads=1
op
let ibp_trim16_ua = -1e6*i(vibp)
set high = "$&v(trim4_drive)"

* TRIM 0
alter vtrim4 dc = 0
op
let ibp_trim0_ua = -1e6*i(vibp)

* TRIM 31
alter vtrim0 dc = $high
alter vtrim1 dc = $high
alter vtrim2 dc = $high
alter vtrim3 dc = $high
alter vtrim4 dc = $high
op
let ibp_trim31_ua = -1e6*i(vibp)

* Each op makes its own plot, so the first two points are read from theirs.
let ibp_trim0_ua = op2.ibp_trim0_ua
let ibp_trim16_ua = op1.ibp_trim16_ua
let trim_down_pct = 100*(ibp_trim16_ua - ibp_trim0_ua)/ibp_trim16_ua
let trim_up_pct = 100*(ibp_trim31_ua - ibp_trim16_ua)/ibp_trim16_ua
let trim_span_pct = (trim_down_pct + trim_up_pct - abs(trim_down_pct - trim_up_pct))/2
print ibp_trim0_ua ibp_trim16_ua ibp_trim31_ua trim_down_pct trim_up_pct trim_span_pct
.endc
