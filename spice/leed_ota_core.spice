.subckt leed_ota_core VDDA VSS INP INN OUTP OUTN CMS VCM IBO
* BIAS FROM IBO
Xpb0 IBO IBO VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpb1 vbn IBO VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnb1 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xpb2 vbnc IBO VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnb2 vbnc vbnc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1.4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; weak diode, raises sp toward the tail's Vds
Xnb3 vbpc vbn VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* The pfet cascode gate comes from a replica stack whose top device runs in triode,
* so the fold sources keep about 0.2 V across them at ss and -40 C.
Xpb3 vbpc vbpc rep VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpb5 rep vbpc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnb4 vpbo vbn VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xpb4 vpbo vpbo VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* INPUT PAIR
* A long tail, because the summing nodes follow the output common mode through Rf
* and a leaky tail feeds that back positively against the CMFB.
Xtail tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=224 l=2 ad=64.96 as=64.96 pd=448.6 ps=448.6
Xinp foldp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xinn foldn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* FOLDED CASCODE
* Each fold source is seven units, and the CMFB diode is seven more, so the mirror is one to
* one. Units of W/L 14/1.4 hold a unit's current spread near 1.5 %, because every microamp of
* fold error needs about 5 mV of CMFB input to null. Regular Vt keeps the diode's |Vgs|
* above the fold sources' Vds at ff and 125 C, so the diode's cascode stays saturated.
Xfp_1 foldp vcmfb VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xfp_2 foldp vcmfb VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xfp_3 foldp vcmfb VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xfp_4 foldp vcmfb VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xfp_5 foldp vcmfb VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xfp_6 foldp vcmfb VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xfp_7 foldp vcmfb VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xfn_1 foldn vcmfb VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xfn_2 foldn vcmfb VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xfn_3 foldn vcmfb VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xfn_4 foldn vcmfb VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xfn_5 foldn vcmfb VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xfn_6 foldn vcmfb VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xfn_7 foldn vcmfb VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xcp x1p vbpc foldp VDDA sky130_fd_pr__pfet_01v8_lvt w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
Xcn x1n vbpc foldn VDDA sky130_fd_pr__pfet_01v8_lvt w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
Xscp x1p vbnc sp VSS sky130_fd_pr__nfet_01v8 w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58
Xscn x1n vbnc sn VSS sky130_fd_pr__nfet_01v8 w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58
Xsp sp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=112 l=2 ad=32.48 as=32.48 pd=224.6 ps=224.6
Xsn sn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=112 l=2 ad=32.48 as=32.48 pd=224.6 ps=224.6

* OUTPUT STAGE
Xop OUTP x1p VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xon OUTN x1n VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xlp OUTP vpbo VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 ad=46.4 as=46.4 pd=320.6 ps=320.6
Xln OUTN vpbo VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 ad=46.4 as=46.4 pd=320.6 ps=320.6
* Miller capacitors 0.65 pF with nulling resistors
XCcp x1p zp sky130_fd_pr__cap_mim_m3_1 w=18 l=18
XCcn x1n zn sky130_fd_pr__cap_mim_m3_1 w=18 l=18
XRzp zp OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=3
XRzn zn OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=3

* CMFB ERROR AMPLIFIER
* Tails of one sink each, so the diode side carries a full fold current. Rdeg of about
* 2.9 kOhm sets the common-mode crossover near 35 MHz at ff and 125 C. The pair is kept
* small, because its gate loads the sense network and adds a pole at CMS.
Xcmta cmsa vbn VSS VSS sky130_fd_pr__nfet_01v8 w=112 l=2 ad=32.48 as=32.48 pd=224.6 ps=224.6
Xcmtb cmsb vbn VSS VSS sky130_fd_pr__nfet_01v8 w=112 l=2 ad=32.48 as=32.48 pd=224.6 ps=224.6
XRdeg cmsa cmsb VSS sky130_fd_pr__res_high_po w=0.69 l=6
Xcma cmd VCM cmsa VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xcmb vcmfb CMS cmsb VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* dummy diode at half width, the current density of the diode side
Xpda_1 cmra cmd VDDA VDDA sky130_fd_pr__pfet_01v8 w=7 l=1.4 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xpda_2 cmra cmd VDDA VDDA sky130_fd_pr__pfet_01v8 w=7 l=1.4 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xpda_3 cmra cmd VDDA VDDA sky130_fd_pr__pfet_01v8 w=7 l=1.4 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xpda_4 cmra cmd VDDA VDDA sky130_fd_pr__pfet_01v8 w=7 l=1.4 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xpda_5 cmra cmd VDDA VDDA sky130_fd_pr__pfet_01v8 w=7 l=1.4 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xpda_6 cmra cmd VDDA VDDA sky130_fd_pr__pfet_01v8 w=7 l=1.4 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xpda_7 cmra cmd VDDA VDDA sky130_fd_pr__pfet_01v8 w=7 l=1.4 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xpca_1 cmd vbpc cmra VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpca_2 cmd vbpc cmra VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpca_3 cmd vbpc cmra VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpca_4 cmd vbpc cmra VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpca_5 cmd vbpc cmra VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpca_6 cmd vbpc cmra VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpca_7 cmd vbpc cmra VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* CMFB diode, each unit with a cascode replica so its Vds matches the fold sources
Xpdb_1 cmrb vcmfb VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xpdb_2 cmrb vcmfb VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xpdb_3 cmrb vcmfb VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xpdb_4 cmrb vcmfb VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xpdb_5 cmrb vcmfb VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xpdb_6 cmrb vcmfb VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xpdb_7 cmrb vcmfb VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xpcb_1 vcmfb vbpc cmrb VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpcb_2 vcmfb vbpc cmrb VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpcb_3 vcmfb vbpc cmrb VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpcb_4 vcmfb vbpc cmrb VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpcb_5 vcmfb vbpc cmrb VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpcb_6 vcmfb vbpc cmrb VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpcb_7 vcmfb vbpc cmrb VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* INPUT PAIR REPLICA
* A half-size copy of the pair and its tail draws its current through the CMFB diode, so the
* fold sources follow the pair's current. When the summing nodes sit low at power-up and
* the pair is off, the fold sources then fall to the sinks' current with no CMFB error.
Xrtail rtail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=112 l=2 ad=32.48 as=32.48 pd=224.6 ps=224.6
Xrp vcmfb INP rtail VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xrn vcmfb INN rtail VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

.ends leed_ota_core
