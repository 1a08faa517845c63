.subckt leed_ota_core VDDA VSS INP INN OUTP OUTN CMS VCM IBO OFF ENA
* BIAS FROM IBO
Xpb0 IBO IBO VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpb1 vbn IBO VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnb1 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xpb2 vbnc IBO VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The sink cascode gate sits one scp Vgs above a copy of the CMFB tail node, so the sinks
* run at the CMFB tails' Vds at every corner and the two mirror vbn alike.
Xnbf VDDA VCM cmrep VSS sky130_fd_pr__nfet_01v8_lvt w=1.83 l=0.5 ad=0.53 as=0.53 pd=4.24 ps=4.24  ; CMFB pair density at 10 uA
Xnbr cmrep vbn VSS VSS sky130_fd_pr__nfet_01v8 w=34.2 l=2 ad=9.92 as=9.92 pd=68.98 ps=68.98  ; sink density, 20 uA
Xnb2 vbnc vbnc cmrep VSS sky130_fd_pr__nfet_01v8 w=4.27 l=0.5 ad=1.24 as=1.24 pd=9.12 ps=9.12  ; scp density at 10 uA
Xnb3 vbpc vbn VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* The pfet cascode gate comes from a replica stack whose top device runs in triode. It keeps
* about 0.36 V across the fold sources at ss and -40 C, well above their Vdsat of 0.19 V,
* because near triode their gds turns the CMFB diode's 13 mV of excess Vds there into
* 0.6 uA of fold error.
Xpb3 vbpc vbpc rep VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpb5 rep vbpc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnb4 vpbo vbn VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xpb4 vpbo vpbo VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* INPUT PAIR
* A long tail, because the summing nodes follow the output common mode through Rf
* and a leaky tail feeds that back positively against the CMFB.
Xtail tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=224 l=2 ad=64.96 as=64.96 pd=448.6 ps=448.6
Xinp foldp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xinn foldn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* FOLDED CASCODE
* Each fold source is seven units and the CMFB diode seven more, so the mirror is one to one
* at DC. Only three units a side sit on vcmfb. The other four take their gate through Rslow,
* which holds them still above about 0.4 MHz, so the common-mode loop sees 3/7 of the mirror
* at its crossover and the whole mirror at DC. The CMFB pair can then be nearly undegenerated,
* so a microamp of fold error needs only about 2.6 mV of CMFB input at ss.
* Regular Vt keeps the diode's |Vgs| above the fold sources' Vds at ff and 125 C, so the
* diode's cascode stays saturated.
Xfp_1 foldp vcmfb VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xfp_2 foldp vcmfb VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xfp_3 foldp vcmfb VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xfp_4 foldp vslow VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xfp_5 foldp vslow VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xfp_6 foldp vslow VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xfp_7 foldp vslow VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xfn_1 foldn vcmfb VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xfn_2 foldn vcmfb VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xfn_3 foldn vcmfb VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xfn_4 foldn vslow VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xfn_5 foldn vslow VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xfn_6 foldn vslow VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xfn_7 foldn vslow VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
* One resistor for both sides, so its noise reaches the outputs as common mode only.
XRslow vcmfb vslow VSS sky130_fd_pr__res_high_po w=0.35 l=500  ; 0.5 MOhm on 0.86 pF of gate, slow pole near 0.37 MHz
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
* Tails of one sink each, so the diode side carries a full fold current. The pair's own Vt
* mismatch goes straight to the output common mode, so the pair is sized for its area and
* not for its gate load on CMS, which the lower crossover tolerates.
Xcmta cmsa vbn VSS VSS sky130_fd_pr__nfet_01v8 w=112 l=2 ad=32.48 as=32.48 pd=224.6 ps=224.6
Xcmtb cmsb vbn VSS VSS sky130_fd_pr__nfet_01v8 w=112 l=2 ad=32.48 as=32.48 pd=224.6 ps=224.6
* Rdeg is 0.52 long because the kit's generator draws a 0.5 body with a sliver that fails
* Magic's P+poly.1a. The body grows by 4 %, about 1 % of the whole resistor with its heads.
XRdeg cmsa cmsb VSS sky130_fd_pr__res_high_po w=1.41 l=0.52  ; about 0.4 kOhm, so the pair gm alone sets the conversion
Xcma cmd VCM cmsa VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; 1.6 mV of Vt sigma across the pair
Xcmb vcmfb CMS cmsb VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; 1.6 mV of Vt sigma across the pair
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
* The replica pair is wider than half the main pair, because its drains sit at vcmfb and at
* ss it runs with 0.13 V across it, which raises its Vgs and starves its tail.
Xrp vcmfb INP rtail VSS sky130_fd_pr__nfet_01v8_lvt w=17 l=0.5 ad=4.93 as=4.93 pd=34.58 ps=34.58
Xrn vcmfb INN rtail VSS sky130_fd_pr__nfet_01v8_lvt w=17 l=0.5 ad=4.93 as=4.93 pd=34.58 ps=34.58

* POWER-DOWN
* With IBO gone, each diode of the bias chain would discharge its gate only through its own
* falling subthreshold current, and its mirrors, about 50 times wider in all, would keep drawing
* microamps for tens of microseconds. vbn is clamped to VSS and vpbo to VDDA instead, which
* turns off the tail, the sinks, the CMFB tails and the output loads at once.
Xoffb vbn OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoffl vpbo ENA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Hold the outputs at VSS while the bias is off. Each adds about 2 fF to an output that carries
* 2 pF, and leaks far less than a unit cell while the OTA runs.
Xoffp OUTP OFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffn OUTN OFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends leed_ota_core
