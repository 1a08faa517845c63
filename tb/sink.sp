LEED sinks alone: noise of their difference current into held summing nodes
.include ../spice/leed_bias.spice
.include ../spice/leed_sink.spice

* SUPPLY, REFERENCE AND TRIM 16
vdda VDDA 0 {vdd}
iref VDDA IREF dc 10u ac 1
rref VDDA IREF 100meg
vtrim_hi trim_hi 0 {vddd}
rtrim4 trim_hi TRIM4 1k
rtrim0 0 TRIM0 1k
rtrim1 0 TRIM1 1k
rtrim2 0 TRIM2 1k
rtrim3 0 TRIM3 1k
ren trim_hi EN 1k

* BIAS
* IBP and IBO each feed a pfet diode, standing in for the array's VBP diode and the OTA bias.
xbias VDDA 0 IREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IBP VCASP VBN VBNC IBO OFF ENA leed_bias
xibp IBP IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xibo IBO IBO VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SINKS INTO HELD SUMMING NODES
* 0.9 V is where the TIA holds them: the static bench reads 0.901 to 0.902 V at full scale.
vsump SUMP 0 0.9
vsumn SUMN 0 0.9
xsink SUMP SUMN VBN VBNC 0 leed_sink

* DIFFERENCE CURRENT THROUGH 20 KOHM
hsensep sensep 0 vsump 20k
hsensen sensen 0 vsumn 20k

.control
set num_threads=1
noise v(sensep,sensen) iref dec 20 10 5meg
setplot noise2
let noise_uv = onoise_total*1e6
print noise_uv
.endc
