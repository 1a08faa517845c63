* FEEDBACK NETWORK SIZES
* Rf is 20 kOhm of res_high_po (head included) and Cf is 0.45 pF of MIM. The loop bench
* builds its own copy of the TIA from these.
.param tia_rf_w=1.41 tia_rf_l=85.6
.param tia_cf_w=14.4 tia_cf_l=14.4

.subckt leed_tia VDDA VSS SUMP SUMN OUTP OUTN VCM IBO OFF ENA
xota VDDA VSS SUMP SUMN OUTP OUTN VCM IBO OFF ENA leed_ota
xrfp SUMP OUTN VSS sky130_fd_pr__res_high_po w={tia_rf_w} l={tia_rf_l}
xrfn SUMN OUTP VSS sky130_fd_pr__res_high_po w={tia_rf_w} l={tia_rf_l}
xcfp SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w={tia_cf_w} l={tia_cf_l}
xcfn SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w={tia_cf_w} l={tia_cf_l}
.ends leed_tia
