.subckt leed_ota_sense OUTP OUTN CMS VSS

* RSP AND RSN, EIGHT SEGMENTS A SIDE
* Each side is eight res_high_po segments in series, interleaved with the other side's in one
* row. Double width at the same resistance halves the ratio error. The seven extra heads are paid
* for by body length, so the eight come within 0.01 % of one 229 um piece at tt (105.9 kOhm).
xrsp_1 OUTP rsp_1 VSS sky130_fd_pr__res_high_po w=0.69 l=27.63
xrsp_2 rsp_1 rsp_2 VSS sky130_fd_pr__res_high_po w=0.69 l=27.63
xrsp_3 rsp_2 rsp_3 VSS sky130_fd_pr__res_high_po w=0.69 l=27.63
xrsp_4 rsp_3 rsp_4 VSS sky130_fd_pr__res_high_po w=0.69 l=27.63
xrsp_5 rsp_4 rsp_5 VSS sky130_fd_pr__res_high_po w=0.69 l=27.63
xrsp_6 rsp_5 rsp_6 VSS sky130_fd_pr__res_high_po w=0.69 l=27.63
xrsp_7 rsp_6 rsp_7 VSS sky130_fd_pr__res_high_po w=0.69 l=27.63
xrsp_8 rsp_7 CMS VSS sky130_fd_pr__res_high_po w=0.69 l=27.63
xrsn_1 OUTN rsn_1 VSS sky130_fd_pr__res_high_po w=0.69 l=27.63
xrsn_2 rsn_1 rsn_2 VSS sky130_fd_pr__res_high_po w=0.69 l=27.63
xrsn_3 rsn_2 rsn_3 VSS sky130_fd_pr__res_high_po w=0.69 l=27.63
xrsn_4 rsn_3 rsn_4 VSS sky130_fd_pr__res_high_po w=0.69 l=27.63
xrsn_5 rsn_4 rsn_5 VSS sky130_fd_pr__res_high_po w=0.69 l=27.63
xrsn_6 rsn_5 rsn_6 VSS sky130_fd_pr__res_high_po w=0.69 l=27.63
xrsn_7 rsn_6 rsn_7 VSS sky130_fd_pr__res_high_po w=0.69 l=27.63
xrsn_8 rsn_7 CMS VSS sky130_fd_pr__res_high_po w=0.69 l=27.63

* DUMMIES AT THE ROW ENDS
xrsd_1 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=27.63
xrsd_2 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=27.63

* FEED-FORWARD CAPACITORS
* Large beside the CMFB pair's gate, so the sense network adds little phase. The top plate is on
* CMS and the bottom plate, with its larger capacitance to the substrate, on the output.
XCsp CMS OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCsn CMS OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends leed_ota_sense
