.subckt leed_feedback SUMP SUMN OUTP OUTN VSS

* RF, FOUR SEGMENTS A SIDE
* Each side is 20 kOhm in four res_high_po segments, interleaved with the other side's in one
* row. The three extra heads are paid for by body length, so the four come within 0.02 % of one
* 85.6 um piece at tt.
xrfp_1 SUMP rfp_1 VSS sky130_fd_pr__res_high_po w=1.41 l=20.48
xrfp_2 rfp_1 rfp_2 VSS sky130_fd_pr__res_high_po w=1.41 l=20.48
xrfp_3 rfp_2 rfp_3 VSS sky130_fd_pr__res_high_po w=1.41 l=20.48
xrfp_4 rfp_3 OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=20.48
xrfn_1 SUMN rfn_1 VSS sky130_fd_pr__res_high_po w=1.41 l=20.48
xrfn_2 rfn_1 rfn_2 VSS sky130_fd_pr__res_high_po w=1.41 l=20.48
xrfn_3 rfn_2 rfn_3 VSS sky130_fd_pr__res_high_po w=1.41 l=20.48
xrfn_4 rfn_3 OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=20.48

* DUMMIES AT THE ROW ENDS
xrfd_1 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=20.48
xrfd_2 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=20.48

* CF, 0.45 PF A SIDE
xcfp SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=14.4 l=14.4
xcfn SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=14.4 l=14.4
.ends leed_feedback
