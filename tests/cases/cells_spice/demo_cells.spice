.subckt demo_inv A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt demo_dff CLK D RESET_B
+ VGND VNB VPB VPWR Q
X0 D VGND VNB VPB VPWR d_bar demo_inv
X1 d_bar VGND VNB VPB VPWR Q demo_inv
.ends
.subckt demo_tie VGND VNB VPB VPWR HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
XR1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends
