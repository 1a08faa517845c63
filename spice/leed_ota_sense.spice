.subckt leed_ota_sense OUTP OUTN CMS VSS
XRsp OUTP CMS VSS sky130_fd_pr__res_high_po w=0.69 l=229  ; double width at the same 108 kOhm halves the ratio error
XRsn OUTN CMS VSS sky130_fd_pr__res_high_po w=0.69 l=229  ; double width at the same 108 kOhm halves the ratio error
* Feed-forward caps large beside the CMFB pair's gate, so the sense network adds little phase
XCsp OUTP CMS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCsn OUTN CMS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends leed_ota_sense
