.subckt leed_bias VDDA VSS IREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IBP VCASP VBN VBNC IBO OFF ENA

* REFERENCE DIODE, 10 UNITS OF 1 UA
* The resistor drop sets the bottom drain-source voltage of every reference leg.
xrref iref_in refg VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrefc refg iref_in refa VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_1 refa refg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_2 refa refg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_3 refa refg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_4 refa refg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_5 refa refg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_6 refa refg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_7 refa refg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_8 refa refg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_9 refa refg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_10 refa refg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OTA BIAS, 10 UA UNTRIMMED
xiboc IBO iref_in iboa VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xibo_1 iboa refg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xibo_2 iboa refg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xibo_3 iboa refg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xibo_4 iboa refg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xibo_5 iboa refg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xibo_6 iboa refg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xibo_7 iboa refg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xibo_8 iboa refg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xibo_9 iboa refg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xibo_10 iboa refg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FIXED PART OF I_M, 7 UA
xfixc mi iref_in fixa VSS sky130_fd_pr__nfet_01v8 w=2.8 l=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
xfix_1 fixa refg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfix_2 fixa refg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfix_3 fixa refg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfix_4 fixa refg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfix_5 fixa refg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfix_6 fixa refg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfix_7 fixa refg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRIM UNIT REFERENCE, 1.04 UA THROUGH A PFET TURN
* The reference unit is 4 % wider than the others, which widens the trim span to about 1.59
* so that it covers the untrimmed spread of every crossing without mismatch.
xfdc fd iref_in fda VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfd_1 fda refg VSS VSS sky130_fd_pr__nfet_01v8 w=2.08 l=4 ad=0.6032 as=0.6032 pd=4.74 ps=4.74
xfp1 fd fd VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp2 trg fd VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrc trg iref_in tra VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtr_1 tra trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtr_2 tra trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtr_3 tra trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtr_4 tra trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtr_5 tra trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtr_6 tra trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtr_7 tra trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58

* FIXED PART OF I_M, FIVE TRIM UNITS
* Five trim units stay on, so I_M = 7 uA + (5 + code) x 1.04/7 uA. This centres the 5-bit range
* on the spread of Rf, so the trim reaches 2.04 V from ff, 125 C with res high to ss, -40 C
* with res low, without mismatch.
xtfc mi iref_in tfa VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xtf_1 tfa trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtf_2 tfa trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtf_3 tfa trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtf_4 tfa trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtf_5 tfa trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TRIM BANK, BIT K IS 2^K UNITS OF 1.04/7 UA
xsw0 mi TRIM0 tbs0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtb0c tbs0 iref_in tba0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtb0_1 tba0 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw1 mi TRIM1 tbs1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtb1c tbs1 iref_in tba1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtb1_1 tba1 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb1_2 tba1 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw2 mi TRIM2 tbs2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtb2c tbs2 iref_in tba2 VSS sky130_fd_pr__nfet_01v8 w=0.48 l=1 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xtb2_1 tba2 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb2_2 tba2 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb2_3 tba2 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb2_4 tba2 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw3 mi TRIM3 tbs3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtb3c tbs3 iref_in tba3 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=1 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xtb3_1 tba3 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb3_2 tba3 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb3_3 tba3 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb3_4 tba3 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb3_5 tba3 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb3_6 tba3 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb3_7 tba3 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb3_8 tba3 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw4 mi TRIM4 tbs4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtb4c tbs4 iref_in tba4 VSS sky130_fd_pr__nfet_01v8 w=1.92 l=1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtb4_1 tba4 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb4_2 tba4 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb4_3 tba4 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb4_4 tba4 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb4_5 tba4 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb4_6 tba4 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb4_7 tba4 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb4_8 tba4 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb4_9 tba4 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb4_10 tba4 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb4_11 tba4 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb4_12 tba4 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb4_13 tba4 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb4_14 tba4 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb4_15 tba4 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb4_16 tba4 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=7 ad=0.145 as=0.145 pd=1.58 ps=1.58

* MASTER MIRROR, I_M IN, UNITS OF I_M/5
xrm mg mi VSS sky130_fd_pr__res_high_po w=0.35 l=20
xmc mg mi ma VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_1 ma mg VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_2 ma mg VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_3 ma mg VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_4 ma mg VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_5 ma mg VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* I_M/5 TO THE SINK DIODE
xmsc VBNC mi msa VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms_1 msa mg VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* I_M/5 TO THE IBP DIODE
xmbc bc mi mba VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb_1 mba mg VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SINK DIODE, 4 UNITS OF I_M/20, THE SINKS HAVE 51
xrs VBNC VBN VSS sky130_fd_pr__res_high_po w=0.35 l=120
xsdc VBN VBNC sda VSS sky130_fd_pr__nfet_01v8 w=1.57 l=0.5 ad=0.4553 as=0.4553 pd=3.72 ps=3.72
xsd_1 sda VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsd_2 sda VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsd_3 sda VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsd_4 sda VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* IBP DIODE, 5 UNITS OF I_M/25
xrb bc bg VSS sky130_fd_pr__res_high_po w=0.35 l=100
xbdc bg bc bda VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbd_1 bda bg VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbd_2 bda bg VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbd_3 bda bg VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbd_4 bda bg VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbd_5 bda bg VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* IBP, 8 UNITS, 0.32 I_M
xibpc IBP bc ibpa VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xibp_1 ibpa bg VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xibp_2 ibpa bg VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xibp_3 ibpa bg VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xibp_4 ibpa bg VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xibp_5 ibpa bg VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xibp_6 ibpa bg VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xibp_7 ibpa bg VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xibp_8 ibpa bg VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCASP, 2 UNITS, THE CASCODE CURRENT OF ONE ARRAY POSITION
* The triode device drops the unit devices' working drain-source voltage, and the
* diode below it is an array cascode at its own current.
xcp1 cpa VCASP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp2 VCASP VCASP cpa VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpc VCASP bc cpn VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpn_1 cpn bg VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpn_2 cpn bg VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* POWER-DOWN
* EN comes from the VDDD domain, which may sit 0.2 V below VDDA, so it is buffered on VDDA before
* it gates a pfet. OFF is high and ENA low while the macro is off. The long inverters keep the
* current of the first pfet small when its gate sits 0.2 V below its source.
xoffp OFF EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffn OFF EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp ENA OFF VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenn ENA OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The resistor ties IREF to the diode gate, so the pin itself is opened, or the pulled-down gate
* would still sink the whole reference. A transmission gate, because the pin sits near 1.1 V at
* ss and -40 C, where neither device alone has much overdrive. Its on-drop only raises the pin.
* Off, with the pin at its source's compliance, it leaks 0.5 nA at tt and 0.2 uA at ff, 125 C.
xsrp iref_in OFF IREF VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrn iref_in ENA IREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Clamps to VSS: reference, trim reference, IBP and sink diode gates, sink cascode gate.
* L=1 keeps each one's leakage far below a unit's 1 uA at ff and 125 C while the macro runs, and
* none carries current once the reference is open.
xcrg refg OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctr trg OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbg bg OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcvbn VBN OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcvbnc VBNC OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Clamps to VDDA: master mirror gate, VBP and VCASP, which turn off every pfet that they bias.
* The IBP diode's gate bg is clamped too, so nothing pulls against the VBP and VCASP clamps.
xcmg mg ENA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The VBP clamp is wider, because it must lift about 20 pF of array gates within a microsecond.
xcvbp IBP ENA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcvcp VCASP ENA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends leed_bias
