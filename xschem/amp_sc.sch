v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input mux} 0 -180 0 0 0.3 0.3 {}
T {opens for ZERO, 4u: 15 kOhm worst at ss_cold} -20 50 0 0 0.15 0.15 {}
T {always on, matches the INP series switch} 540 50 0 0 0.15 0.15 {}
T {ZERO ties both inputs to INN} 1100 50 0 0 0.15 0.15 {}
T {straight, input path, 4u} 1660 50 0 0 0.15 0.15 {}
T {straight, input path, 4u} 2220 50 0 0 0.15 0.15 {}
T {crossed, input path, 4u} 2780 50 0 0 0.15 0.15 {}
T {crossed, input path, 4u} 3340 50 0 0 0.15 0.15 {}
T {input sampling and gain select} 0 320 0 0 0.3 0.3 {}
T {bottom plate, three TGs and 2.5 kOhm into 33.6 pF, tau 1.7 us worst} -20 550 0 0 0.15 0.15 {}
T {bottom plate, matches SP} 540 550 0 0 0.15 0.15 {}
T {shorts the bottom plates, tau 0.3 us worst} 1100 550 0 0 0.15 0.15 {}
T {static, 30 kOhm worst into 5.6 pF} 1660 550 0 0 0.15 0.15 {}
T {static, 30 kOhm worst into 5.6 pF} 2220 550 0 0 0.15 0.15 {}
T {idle units held at zero differential} 2780 550 0 0 0.15 0.15 {}
T {static, 30 kOhm worst into 5.6 pF} 3340 550 0 0 0.15 0.15 {}
T {static, 30 kOhm worst into 5.6 pF} 3900 550 0 0 0.15 0.15 {}
T {idle units held at zero differential} 4460 550 0 0 0.15 0.15 {}
T {feedback and holding capacitors} 0 820 0 0 0.3 0.3 {}
T {resets Cf against VCM, 60 kOhm worst into 1.4 pF} -20 1050 0 0 0.15 0.15 {}
T {resets Cf against VCM, 60 kOhm worst into 1.4 pF} 540 1050 0 0 0.15 0.15 {}
T {closes Cf, pole near 2 MHz worst, loop at 0.1 MHz} 1100 1050 0 0 0.15 0.15 {}
T {closes Cf, pole near 2 MHz worst, loop at 0.1 MHz} 1660 1050 0 0 0.15 0.15 {}
T {summing node, small charge, opens first} 2220 1050 0 0 0.15 0.15 {}
T {summing node, small charge, opens first} 2780 1050 0 0 0.15 0.15 {}
T {C3 samples the output against VCM} 3340 1050 0 0 0.15 0.15 {}
T {C3 samples the output against VCM} 3900 1050 0 0 0.15 0.15 {}
T {wake-up settling and output swap} 0 1320 0 0 0.3 0.3 {}
T {holds the OTA input at VCM, gate load only} -20 1550 0 0 0.15 0.15 {}
T {holds the OTA input at VCM, gate load only} 540 1550 0 0 0.15 0.15 {}
T {shorts the outputs, CMFB sets their level} 1100 1550 0 0 0.15 0.15 {}
T {straight, 30 kOhm worst into Cs1 2.65 pF} 1660 1550 0 0 0.15 0.15 {}
T {straight, 30 kOhm worst into Cs1 2.65 pF} 2220 1550 0 0 0.15 0.15 {}
T {crossed, 30 kOhm worst into Cs1 2.65 pF} 2780 1550 0 0 0.15 0.15 {}
T {crossed, 30 kOhm worst into Cs1 2.65 pF} 3340 1550 0 0 0.15 0.15 {}
T {capacitor array, unit 1.4 pF} 0 1820 0 0 0.3 0.3 {}
T {Cs, 16 units, gain 16, 30.5 um square} 0 2050 0 0 0.15 0.15 {}
T {4 units for gain 20, 30.5 um square} 0 2250 0 0 0.15 0.15 {}
T {4 units for gain 24, 30.5 um square} 0 2450 0 0 0.15 0.15 {}
T {Cs, 16 units, gain 16, 30.5 um square} 0 2650 0 0 0.15 0.15 {}
T {4 units for gain 20, 30.5 um square} 0 2850 0 0 0.15 0.15 {}
T {4 units for gain 24, 30.5 um square} 0 3050 0 0 0.15 0.15 {}
T {Cf, 1 unit} 0 3250 0 0 0.15 0.15 {}
T {C3, 1 unit, feedback factor 1/(G+2) in phase 1} 700 3250 0 0 0.15 0.15 {}
T {estimated wire loads} 0 3420 0 0 0.3 0.3 {}
T {top plates of 24 units} 0 3650 0 0 0.15 0.15 {}
T {top plates of 24 units} 200 3650 0 0 0.15 0.15 {}
T {bottom plates, 16 units} 400 3650 0 0 0.15 0.15 {}
T {bottom plates, 16 units} 600 3650 0 0 0.15 0.15 {}
T {bottom plates, 4 units} 800 3650 0 0 0.15 0.15 {}
T {bottom plates, 4 units} 1000 3650 0 0 0.15 0.15 {}
T {bottom plates, 4 units} 1200 3650 0 0 0.15 0.15 {}
T {bottom plates, 4 units} 1400 3650 0 0 0.15 0.15 {}
T {mux to array} 1600 3650 0 0 0.15 0.15 {}
T {mux to array} 1800 3650 0 0 0.15 0.15 {}
T {route to integrator 1} 2000 3650 0 0 0.15 0.15 {}
T {route to integrator 1} 2200 3650 0 0 0.15 0.15 {}
T {OTA to array} 2400 3650 0 0 0.15 0.15 {}
T {OTA to array} 2600 3650 0 0 0.15 0.15 {}
T {input switch chain} 2800 3650 0 0 0.15 0.15 {}
T {input switch chain} 3000 3650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MZIN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=ZP}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=ZEROB}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MZIP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=ZP}
C {lab_pin.sym} 280 30 0 1 {name=l6 lab=INP}
C {lab_pin.sym} 280 0 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=ZERO}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 0 0 0 {name=MZDN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l9 lab=INN}
C {lab_pin.sym} 580 30 0 1 {name=l10 lab=ZN}
C {lab_pin.sym} 580 0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 0 0 0 {name=MZDP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l13 lab=ZN}
C {lab_pin.sym} 840 30 0 1 {name=l14 lab=INN}
C {lab_pin.sym} 840 0 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 0 0 0 {name=MZSN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l17 lab=ZP}
C {lab_pin.sym} 1140 30 0 1 {name=l18 lab=ZN}
C {lab_pin.sym} 1140 0 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1100 0 0 0 {name=l20 lab=ZERO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 0 0 0 {name=MZSP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l21 lab=ZN}
C {lab_pin.sym} 1400 30 0 1 {name=l22 lab=ZP}
C {lab_pin.sym} 1400 0 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 1360 0 0 0 {name=l24 lab=ZEROB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MRAN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l25 lab=ZP}
C {lab_pin.sym} 1700 30 0 1 {name=l26 lab=XP}
C {lab_pin.sym} 1700 0 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1660 0 0 0 {name=l28 lab=REVAB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 0 0 0 {name=MRAP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -30 0 1 {name=l29 lab=XP}
C {lab_pin.sym} 1960 30 0 1 {name=l30 lab=ZP}
C {lab_pin.sym} 1960 0 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 1920 0 0 0 {name=l32 lab=REVA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 0 0 0 {name=MRBN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l33 lab=ZN}
C {lab_pin.sym} 2260 30 0 1 {name=l34 lab=XN}
C {lab_pin.sym} 2260 0 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 2220 0 0 0 {name=l36 lab=REVAB}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 0 0 0 {name=MRBP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l37 lab=XN}
C {lab_pin.sym} 2520 30 0 1 {name=l38 lab=ZN}
C {lab_pin.sym} 2520 0 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 2480 0 0 0 {name=l40 lab=REVA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MRCN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l41 lab=ZP}
C {lab_pin.sym} 2820 30 0 1 {name=l42 lab=XN}
C {lab_pin.sym} 2820 0 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2780 0 0 0 {name=l44 lab=REVA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3060 0 0 0 {name=MRCP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -30 0 1 {name=l45 lab=XN}
C {lab_pin.sym} 3080 30 0 1 {name=l46 lab=ZP}
C {lab_pin.sym} 3080 0 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 3040 0 0 0 {name=l48 lab=REVAB}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 0 0 0 {name=MRDN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 -30 0 1 {name=l49 lab=ZN}
C {lab_pin.sym} 3380 30 0 1 {name=l50 lab=XP}
C {lab_pin.sym} 3380 0 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 3340 0 0 0 {name=l52 lab=REVA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3620 0 0 0 {name=MRDP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 -30 0 1 {name=l53 lab=XP}
C {lab_pin.sym} 3640 30 0 1 {name=l54 lab=ZN}
C {lab_pin.sym} 3640 0 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 3600 0 0 0 {name=l56 lab=REVAB}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MSPN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l57 lab=XP}
C {lab_pin.sym} 20 530 0 1 {name=l58 lab=BP}
C {lab_pin.sym} 20 500 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} -20 500 0 0 {name=l60 lab=P1D}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 500 0 0 {name=MSPP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 470 0 1 {name=l61 lab=BP}
C {lab_pin.sym} 280 530 0 1 {name=l62 lab=XP}
C {lab_pin.sym} 280 500 0 1 {name=l63 lab=VDDA}
C {lab_pin.sym} 240 500 0 0 {name=l64 lab=P1DB}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 500 0 0 {name=MSNN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 470 0 1 {name=l65 lab=XN}
C {lab_pin.sym} 580 530 0 1 {name=l66 lab=BN}
C {lab_pin.sym} 580 500 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 540 500 0 0 {name=l68 lab=P1D}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 500 0 0 {name=MSNP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 470 0 1 {name=l69 lab=BN}
C {lab_pin.sym} 840 530 0 1 {name=l70 lab=XN}
C {lab_pin.sym} 840 500 0 1 {name=l71 lab=VDDA}
C {lab_pin.sym} 800 500 0 0 {name=l72 lab=P1DB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 500 0 0 {name=MSHN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 470 0 1 {name=l73 lab=BP}
C {lab_pin.sym} 1140 530 0 1 {name=l74 lab=BN}
C {lab_pin.sym} 1140 500 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1100 500 0 0 {name=l76 lab=P2D}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 500 0 0 {name=MSHP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 470 0 1 {name=l77 lab=BN}
C {lab_pin.sym} 1400 530 0 1 {name=l78 lab=BP}
C {lab_pin.sym} 1400 500 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 1360 500 0 0 {name=l80 lab=P2DB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 500 0 0 {name=MG20PN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 470 0 1 {name=l81 lab=BP}
C {lab_pin.sym} 1700 530 0 1 {name=l82 lab=BP20}
C {lab_pin.sym} 1700 500 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1660 500 0 0 {name=l84 lab=G20}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 500 0 0 {name=MG20PP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 470 0 1 {name=l85 lab=BP20}
C {lab_pin.sym} 1960 530 0 1 {name=l86 lab=BP}
C {lab_pin.sym} 1960 500 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 1920 500 0 0 {name=l88 lab=G20B}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 500 0 0 {name=MG20NN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 470 0 1 {name=l89 lab=BN}
C {lab_pin.sym} 2260 530 0 1 {name=l90 lab=BN20}
C {lab_pin.sym} 2260 500 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2220 500 0 0 {name=l92 lab=G20}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 500 0 0 {name=MG20NP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 470 0 1 {name=l93 lab=BN20}
C {lab_pin.sym} 2520 530 0 1 {name=l94 lab=BN}
C {lab_pin.sym} 2520 500 0 1 {name=l95 lab=VDDA}
C {lab_pin.sym} 2480 500 0 0 {name=l96 lab=G20B}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 500 0 0 {name=MG20TN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 470 0 1 {name=l97 lab=BP20}
C {lab_pin.sym} 2820 530 0 1 {name=l98 lab=BN20}
C {lab_pin.sym} 2820 500 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2780 500 0 0 {name=l100 lab=G20B}
C {sg13g2_pr/sg13_hv_pmos.sym} 3060 500 0 0 {name=MG20TP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 470 0 1 {name=l101 lab=BN20}
C {lab_pin.sym} 3080 530 0 1 {name=l102 lab=BP20}
C {lab_pin.sym} 3080 500 0 1 {name=l103 lab=VDDA}
C {lab_pin.sym} 3040 500 0 0 {name=l104 lab=G20}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 500 0 0 {name=MG24PN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 470 0 1 {name=l105 lab=BP}
C {lab_pin.sym} 3380 530 0 1 {name=l106 lab=BP24}
C {lab_pin.sym} 3380 500 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 3340 500 0 0 {name=l108 lab=G24}
C {sg13g2_pr/sg13_hv_pmos.sym} 3620 500 0 0 {name=MG24PP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 470 0 1 {name=l109 lab=BP24}
C {lab_pin.sym} 3640 530 0 1 {name=l110 lab=BP}
C {lab_pin.sym} 3640 500 0 1 {name=l111 lab=VDDA}
C {lab_pin.sym} 3600 500 0 0 {name=l112 lab=G24B}
C {sg13g2_pr/sg13_hv_nmos.sym} 3920 500 0 0 {name=MG24NN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3940 470 0 1 {name=l113 lab=BN}
C {lab_pin.sym} 3940 530 0 1 {name=l114 lab=BN24}
C {lab_pin.sym} 3940 500 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 3900 500 0 0 {name=l116 lab=G24}
C {sg13g2_pr/sg13_hv_pmos.sym} 4180 500 0 0 {name=MG24NP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4200 470 0 1 {name=l117 lab=BN24}
C {lab_pin.sym} 4200 530 0 1 {name=l118 lab=BN}
C {lab_pin.sym} 4200 500 0 1 {name=l119 lab=VDDA}
C {lab_pin.sym} 4160 500 0 0 {name=l120 lab=G24B}
C {sg13g2_pr/sg13_hv_nmos.sym} 4480 500 0 0 {name=MG24TN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 470 0 1 {name=l121 lab=BP24}
C {lab_pin.sym} 4500 530 0 1 {name=l122 lab=BN24}
C {lab_pin.sym} 4500 500 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 4460 500 0 0 {name=l124 lab=G24B}
C {sg13g2_pr/sg13_hv_pmos.sym} 4740 500 0 0 {name=MG24TP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4760 470 0 1 {name=l125 lab=BN24}
C {lab_pin.sym} 4760 530 0 1 {name=l126 lab=BP24}
C {lab_pin.sym} 4760 500 0 1 {name=l127 lab=VDDA}
C {lab_pin.sym} 4720 500 0 0 {name=l128 lab=G24}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MFVPN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l129 lab=FP}
C {lab_pin.sym} 20 1030 0 1 {name=l130 lab=VCM}
C {lab_pin.sym} 20 1000 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} -20 1000 0 0 {name=l132 lab=P1D}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1000 0 0 {name=MFVPP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 1 {name=l133 lab=VCM}
C {lab_pin.sym} 280 1030 0 1 {name=l134 lab=FP}
C {lab_pin.sym} 280 1000 0 1 {name=l135 lab=VDDA}
C {lab_pin.sym} 240 1000 0 0 {name=l136 lab=P1DB}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1000 0 0 {name=MFVNN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 970 0 1 {name=l137 lab=FN}
C {lab_pin.sym} 580 1030 0 1 {name=l138 lab=VCM}
C {lab_pin.sym} 580 1000 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 540 1000 0 0 {name=l140 lab=P1D}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 1000 0 0 {name=MFVNP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 970 0 1 {name=l141 lab=VCM}
C {lab_pin.sym} 840 1030 0 1 {name=l142 lab=FN}
C {lab_pin.sym} 840 1000 0 1 {name=l143 lab=VDDA}
C {lab_pin.sym} 800 1000 0 0 {name=l144 lab=P1DB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1000 0 0 {name=MFOPN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 970 0 1 {name=l145 lab=FP}
C {lab_pin.sym} 1140 1030 0 1 {name=l146 lab=OUTN}
C {lab_pin.sym} 1140 1000 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1100 1000 0 0 {name=l148 lab=P2D}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 1000 0 0 {name=MFOPP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 970 0 1 {name=l149 lab=OUTN}
C {lab_pin.sym} 1400 1030 0 1 {name=l150 lab=FP}
C {lab_pin.sym} 1400 1000 0 1 {name=l151 lab=VDDA}
C {lab_pin.sym} 1360 1000 0 0 {name=l152 lab=P2DB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1000 0 0 {name=MFONN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 970 0 1 {name=l153 lab=FN}
C {lab_pin.sym} 1700 1030 0 1 {name=l154 lab=OUTP}
C {lab_pin.sym} 1700 1000 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1660 1000 0 0 {name=l156 lab=P2D}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 1000 0 0 {name=MFONP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 970 0 1 {name=l157 lab=OUTP}
C {lab_pin.sym} 1960 1030 0 1 {name=l158 lab=FN}
C {lab_pin.sym} 1960 1000 0 1 {name=l159 lab=VDDA}
C {lab_pin.sym} 1920 1000 0 0 {name=l160 lab=P2DB}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1000 0 0 {name=MHSPN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 970 0 1 {name=l161 lab=HP}
C {lab_pin.sym} 2260 1030 0 1 {name=l162 lab=SUMP}
C {lab_pin.sym} 2260 1000 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 2220 1000 0 0 {name=l164 lab=P1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1000 0 0 {name=MHSPP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 970 0 1 {name=l165 lab=SUMP}
C {lab_pin.sym} 2520 1030 0 1 {name=l166 lab=HP}
C {lab_pin.sym} 2520 1000 0 1 {name=l167 lab=VDDA}
C {lab_pin.sym} 2480 1000 0 0 {name=l168 lab=P1B}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1000 0 0 {name=MHSNN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 970 0 1 {name=l169 lab=HN}
C {lab_pin.sym} 2820 1030 0 1 {name=l170 lab=SUMN}
C {lab_pin.sym} 2820 1000 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 2780 1000 0 0 {name=l172 lab=P1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3060 1000 0 0 {name=MHSNP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 970 0 1 {name=l173 lab=SUMN}
C {lab_pin.sym} 3080 1030 0 1 {name=l174 lab=HN}
C {lab_pin.sym} 3080 1000 0 1 {name=l175 lab=VDDA}
C {lab_pin.sym} 3040 1000 0 0 {name=l176 lab=P1B}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 1000 0 0 {name=MHVPN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 970 0 1 {name=l177 lab=HP}
C {lab_pin.sym} 3380 1030 0 1 {name=l178 lab=VCM}
C {lab_pin.sym} 3380 1000 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 3340 1000 0 0 {name=l180 lab=P2D}
C {sg13g2_pr/sg13_hv_pmos.sym} 3620 1000 0 0 {name=MHVPP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 970 0 1 {name=l181 lab=VCM}
C {lab_pin.sym} 3640 1030 0 1 {name=l182 lab=HP}
C {lab_pin.sym} 3640 1000 0 1 {name=l183 lab=VDDA}
C {lab_pin.sym} 3600 1000 0 0 {name=l184 lab=P2DB}
C {sg13g2_pr/sg13_hv_nmos.sym} 3920 1000 0 0 {name=MHVNN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3940 970 0 1 {name=l185 lab=HN}
C {lab_pin.sym} 3940 1030 0 1 {name=l186 lab=VCM}
C {lab_pin.sym} 3940 1000 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 3900 1000 0 0 {name=l188 lab=P2D}
C {sg13g2_pr/sg13_hv_pmos.sym} 4180 1000 0 0 {name=MHVNP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4200 970 0 1 {name=l189 lab=VCM}
C {lab_pin.sym} 4200 1030 0 1 {name=l190 lab=HN}
C {lab_pin.sym} 4200 1000 0 1 {name=l191 lab=VDDA}
C {lab_pin.sym} 4160 1000 0 0 {name=l192 lab=P2DB}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MTSPN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l193 lab=SUMP}
C {lab_pin.sym} 20 1530 0 1 {name=l194 lab=VCM}
C {lab_pin.sym} 20 1500 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} -20 1500 0 0 {name=l196 lab=SETTLE}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1500 0 0 {name=MTSPP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1470 0 1 {name=l197 lab=VCM}
C {lab_pin.sym} 280 1530 0 1 {name=l198 lab=SUMP}
C {lab_pin.sym} 280 1500 0 1 {name=l199 lab=VDDA}
C {lab_pin.sym} 240 1500 0 0 {name=l200 lab=SETTLEB}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1500 0 0 {name=MTSNN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1470 0 1 {name=l201 lab=SUMN}
C {lab_pin.sym} 580 1530 0 1 {name=l202 lab=VCM}
C {lab_pin.sym} 580 1500 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 540 1500 0 0 {name=l204 lab=SETTLE}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 1500 0 0 {name=MTSNP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 1470 0 1 {name=l205 lab=VCM}
C {lab_pin.sym} 840 1530 0 1 {name=l206 lab=SUMN}
C {lab_pin.sym} 840 1500 0 1 {name=l207 lab=VDDA}
C {lab_pin.sym} 800 1500 0 0 {name=l208 lab=SETTLEB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1500 0 0 {name=MTON l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1470 0 1 {name=l209 lab=OUTP}
C {lab_pin.sym} 1140 1530 0 1 {name=l210 lab=OUTN}
C {lab_pin.sym} 1140 1500 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 1100 1500 0 0 {name=l212 lab=SETTLE}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 1500 0 0 {name=MTOP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 1470 0 1 {name=l213 lab=OUTN}
C {lab_pin.sym} 1400 1530 0 1 {name=l214 lab=OUTP}
C {lab_pin.sym} 1400 1500 0 1 {name=l215 lab=VDDA}
C {lab_pin.sym} 1360 1500 0 0 {name=l216 lab=SETTLEB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1500 0 0 {name=MOAN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1470 0 1 {name=l217 lab=OUTN}
C {lab_pin.sym} 1700 1530 0 1 {name=l218 lab=AOP}
C {lab_pin.sym} 1700 1500 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 1660 1500 0 0 {name=l220 lab=REVAB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 1500 0 0 {name=MOAP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 1470 0 1 {name=l221 lab=AOP}
C {lab_pin.sym} 1960 1530 0 1 {name=l222 lab=OUTN}
C {lab_pin.sym} 1960 1500 0 1 {name=l223 lab=VDDA}
C {lab_pin.sym} 1920 1500 0 0 {name=l224 lab=REVA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1500 0 0 {name=MOBN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1470 0 1 {name=l225 lab=OUTP}
C {lab_pin.sym} 2260 1530 0 1 {name=l226 lab=AON}
C {lab_pin.sym} 2260 1500 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 2220 1500 0 0 {name=l228 lab=REVAB}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1500 0 0 {name=MOBP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1470 0 1 {name=l229 lab=AON}
C {lab_pin.sym} 2520 1530 0 1 {name=l230 lab=OUTP}
C {lab_pin.sym} 2520 1500 0 1 {name=l231 lab=VDDA}
C {lab_pin.sym} 2480 1500 0 0 {name=l232 lab=REVA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1500 0 0 {name=MOCN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 1 {name=l233 lab=OUTP}
C {lab_pin.sym} 2820 1530 0 1 {name=l234 lab=AOP}
C {lab_pin.sym} 2820 1500 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 2780 1500 0 0 {name=l236 lab=REVA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3060 1500 0 0 {name=MOCP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 1470 0 1 {name=l237 lab=AOP}
C {lab_pin.sym} 3080 1530 0 1 {name=l238 lab=OUTP}
C {lab_pin.sym} 3080 1500 0 1 {name=l239 lab=VDDA}
C {lab_pin.sym} 3040 1500 0 0 {name=l240 lab=REVAB}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 1500 0 0 {name=MODN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 1470 0 1 {name=l241 lab=OUTN}
C {lab_pin.sym} 3380 1530 0 1 {name=l242 lab=AON}
C {lab_pin.sym} 3380 1500 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 3340 1500 0 0 {name=l244 lab=REVA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3620 1500 0 0 {name=MODP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 1470 0 1 {name=l245 lab=AON}
C {lab_pin.sym} 3640 1530 0 1 {name=l246 lab=OUTN}
C {lab_pin.sym} 3640 1500 0 1 {name=l247 lab=VDDA}
C {lab_pin.sym} 3600 1500 0 0 {name=l248 lab=REVAB}
C {sg13g2_pr/cap_cmim.sym} 300 2000 0 0 {name=CS16P0 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1970 0 0 {name=l249 lab=SUMP}
C {lab_pin.sym} 300 2030 0 0 {name=l250 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 420 2000 0 0 {name=CS16P1 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l251 lab=SUMP}
C {lab_pin.sym} 420 2030 0 0 {name=l252 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 540 2000 0 0 {name=CS16P2 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 540 1970 0 0 {name=l253 lab=SUMP}
C {lab_pin.sym} 540 2030 0 0 {name=l254 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 660 2000 0 0 {name=CS16P3 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 660 1970 0 0 {name=l255 lab=SUMP}
C {lab_pin.sym} 660 2030 0 0 {name=l256 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 780 2000 0 0 {name=CS16P4 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 780 1970 0 0 {name=l257 lab=SUMP}
C {lab_pin.sym} 780 2030 0 0 {name=l258 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 900 2000 0 0 {name=CS16P5 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 900 1970 0 0 {name=l259 lab=SUMP}
C {lab_pin.sym} 900 2030 0 0 {name=l260 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 1020 2000 0 0 {name=CS16P6 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 0 {name=l261 lab=SUMP}
C {lab_pin.sym} 1020 2030 0 0 {name=l262 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 1140 2000 0 0 {name=CS16P7 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 1970 0 0 {name=l263 lab=SUMP}
C {lab_pin.sym} 1140 2030 0 0 {name=l264 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 1260 2000 0 0 {name=CS16P8 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1970 0 0 {name=l265 lab=SUMP}
C {lab_pin.sym} 1260 2030 0 0 {name=l266 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 1380 2000 0 0 {name=CS16P9 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1380 1970 0 0 {name=l267 lab=SUMP}
C {lab_pin.sym} 1380 2030 0 0 {name=l268 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 1500 2000 0 0 {name=CS16P10 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 0 {name=l269 lab=SUMP}
C {lab_pin.sym} 1500 2030 0 0 {name=l270 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 1620 2000 0 0 {name=CS16P11 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 0 {name=l271 lab=SUMP}
C {lab_pin.sym} 1620 2030 0 0 {name=l272 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 1740 2000 0 0 {name=CS16P12 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1740 1970 0 0 {name=l273 lab=SUMP}
C {lab_pin.sym} 1740 2030 0 0 {name=l274 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 1860 2000 0 0 {name=CS16P13 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1860 1970 0 0 {name=l275 lab=SUMP}
C {lab_pin.sym} 1860 2030 0 0 {name=l276 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 1980 2000 0 0 {name=CS16P14 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1980 1970 0 0 {name=l277 lab=SUMP}
C {lab_pin.sym} 1980 2030 0 0 {name=l278 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 2100 2000 0 0 {name=CS16P15 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1970 0 0 {name=l279 lab=SUMP}
C {lab_pin.sym} 2100 2030 0 0 {name=l280 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 300 2200 0 0 {name=CS20P0 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 300 2170 0 0 {name=l281 lab=SUMP}
C {lab_pin.sym} 300 2230 0 0 {name=l282 lab=BP20}
C {sg13g2_pr/cap_cmim.sym} 420 2200 0 0 {name=CS20P1 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 2170 0 0 {name=l283 lab=SUMP}
C {lab_pin.sym} 420 2230 0 0 {name=l284 lab=BP20}
C {sg13g2_pr/cap_cmim.sym} 540 2200 0 0 {name=CS20P2 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 540 2170 0 0 {name=l285 lab=SUMP}
C {lab_pin.sym} 540 2230 0 0 {name=l286 lab=BP20}
C {sg13g2_pr/cap_cmim.sym} 660 2200 0 0 {name=CS20P3 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 660 2170 0 0 {name=l287 lab=SUMP}
C {lab_pin.sym} 660 2230 0 0 {name=l288 lab=BP20}
C {sg13g2_pr/cap_cmim.sym} 300 2400 0 0 {name=CS24P0 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 300 2370 0 0 {name=l289 lab=SUMP}
C {lab_pin.sym} 300 2430 0 0 {name=l290 lab=BP24}
C {sg13g2_pr/cap_cmim.sym} 420 2400 0 0 {name=CS24P1 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l291 lab=SUMP}
C {lab_pin.sym} 420 2430 0 0 {name=l292 lab=BP24}
C {sg13g2_pr/cap_cmim.sym} 540 2400 0 0 {name=CS24P2 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 540 2370 0 0 {name=l293 lab=SUMP}
C {lab_pin.sym} 540 2430 0 0 {name=l294 lab=BP24}
C {sg13g2_pr/cap_cmim.sym} 660 2400 0 0 {name=CS24P3 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 660 2370 0 0 {name=l295 lab=SUMP}
C {lab_pin.sym} 660 2430 0 0 {name=l296 lab=BP24}
C {sg13g2_pr/cap_cmim.sym} 300 2600 0 0 {name=CS16N0 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 300 2570 0 0 {name=l297 lab=SUMN}
C {lab_pin.sym} 300 2630 0 0 {name=l298 lab=BN}
C {sg13g2_pr/cap_cmim.sym} 420 2600 0 0 {name=CS16N1 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 2570 0 0 {name=l299 lab=SUMN}
C {lab_pin.sym} 420 2630 0 0 {name=l300 lab=BN}
C {sg13g2_pr/cap_cmim.sym} 540 2600 0 0 {name=CS16N2 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 540 2570 0 0 {name=l301 lab=SUMN}
C {lab_pin.sym} 540 2630 0 0 {name=l302 lab=BN}
C {sg13g2_pr/cap_cmim.sym} 660 2600 0 0 {name=CS16N3 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 660 2570 0 0 {name=l303 lab=SUMN}
C {lab_pin.sym} 660 2630 0 0 {name=l304 lab=BN}
C {sg13g2_pr/cap_cmim.sym} 780 2600 0 0 {name=CS16N4 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 780 2570 0 0 {name=l305 lab=SUMN}
C {lab_pin.sym} 780 2630 0 0 {name=l306 lab=BN}
C {sg13g2_pr/cap_cmim.sym} 900 2600 0 0 {name=CS16N5 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 900 2570 0 0 {name=l307 lab=SUMN}
C {lab_pin.sym} 900 2630 0 0 {name=l308 lab=BN}
C {sg13g2_pr/cap_cmim.sym} 1020 2600 0 0 {name=CS16N6 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1020 2570 0 0 {name=l309 lab=SUMN}
C {lab_pin.sym} 1020 2630 0 0 {name=l310 lab=BN}
C {sg13g2_pr/cap_cmim.sym} 1140 2600 0 0 {name=CS16N7 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 2570 0 0 {name=l311 lab=SUMN}
C {lab_pin.sym} 1140 2630 0 0 {name=l312 lab=BN}
C {sg13g2_pr/cap_cmim.sym} 1260 2600 0 0 {name=CS16N8 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 2570 0 0 {name=l313 lab=SUMN}
C {lab_pin.sym} 1260 2630 0 0 {name=l314 lab=BN}
C {sg13g2_pr/cap_cmim.sym} 1380 2600 0 0 {name=CS16N9 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1380 2570 0 0 {name=l315 lab=SUMN}
C {lab_pin.sym} 1380 2630 0 0 {name=l316 lab=BN}
C {sg13g2_pr/cap_cmim.sym} 1500 2600 0 0 {name=CS16N10 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2570 0 0 {name=l317 lab=SUMN}
C {lab_pin.sym} 1500 2630 0 0 {name=l318 lab=BN}
C {sg13g2_pr/cap_cmim.sym} 1620 2600 0 0 {name=CS16N11 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1620 2570 0 0 {name=l319 lab=SUMN}
C {lab_pin.sym} 1620 2630 0 0 {name=l320 lab=BN}
C {sg13g2_pr/cap_cmim.sym} 1740 2600 0 0 {name=CS16N12 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1740 2570 0 0 {name=l321 lab=SUMN}
C {lab_pin.sym} 1740 2630 0 0 {name=l322 lab=BN}
C {sg13g2_pr/cap_cmim.sym} 1860 2600 0 0 {name=CS16N13 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1860 2570 0 0 {name=l323 lab=SUMN}
C {lab_pin.sym} 1860 2630 0 0 {name=l324 lab=BN}
C {sg13g2_pr/cap_cmim.sym} 1980 2600 0 0 {name=CS16N14 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1980 2570 0 0 {name=l325 lab=SUMN}
C {lab_pin.sym} 1980 2630 0 0 {name=l326 lab=BN}
C {sg13g2_pr/cap_cmim.sym} 2100 2600 0 0 {name=CS16N15 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 2570 0 0 {name=l327 lab=SUMN}
C {lab_pin.sym} 2100 2630 0 0 {name=l328 lab=BN}
C {sg13g2_pr/cap_cmim.sym} 300 2800 0 0 {name=CS20N0 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 300 2770 0 0 {name=l329 lab=SUMN}
C {lab_pin.sym} 300 2830 0 0 {name=l330 lab=BN20}
C {sg13g2_pr/cap_cmim.sym} 420 2800 0 0 {name=CS20N1 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 2770 0 0 {name=l331 lab=SUMN}
C {lab_pin.sym} 420 2830 0 0 {name=l332 lab=BN20}
C {sg13g2_pr/cap_cmim.sym} 540 2800 0 0 {name=CS20N2 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 540 2770 0 0 {name=l333 lab=SUMN}
C {lab_pin.sym} 540 2830 0 0 {name=l334 lab=BN20}
C {sg13g2_pr/cap_cmim.sym} 660 2800 0 0 {name=CS20N3 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 660 2770 0 0 {name=l335 lab=SUMN}
C {lab_pin.sym} 660 2830 0 0 {name=l336 lab=BN20}
C {sg13g2_pr/cap_cmim.sym} 300 3000 0 0 {name=CS24N0 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 300 2970 0 0 {name=l337 lab=SUMN}
C {lab_pin.sym} 300 3030 0 0 {name=l338 lab=BN24}
C {sg13g2_pr/cap_cmim.sym} 420 3000 0 0 {name=CS24N1 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 2970 0 0 {name=l339 lab=SUMN}
C {lab_pin.sym} 420 3030 0 0 {name=l340 lab=BN24}
C {sg13g2_pr/cap_cmim.sym} 540 3000 0 0 {name=CS24N2 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 540 2970 0 0 {name=l341 lab=SUMN}
C {lab_pin.sym} 540 3030 0 0 {name=l342 lab=BN24}
C {sg13g2_pr/cap_cmim.sym} 660 3000 0 0 {name=CS24N3 model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 660 2970 0 0 {name=l343 lab=SUMN}
C {lab_pin.sym} 660 3030 0 0 {name=l344 lab=BN24}
C {sg13g2_pr/cap_cmim.sym} 300 3200 0 0 {name=CFP model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 300 3170 0 0 {name=l345 lab=SUMP}
C {lab_pin.sym} 300 3230 0 0 {name=l346 lab=FP}
C {sg13g2_pr/cap_cmim.sym} 540 3200 0 0 {name=CFN model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 540 3170 0 0 {name=l347 lab=SUMN}
C {lab_pin.sym} 540 3230 0 0 {name=l348 lab=FN}
C {sg13g2_pr/cap_cmim.sym} 900 3200 0 0 {name=C3P model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 900 3170 0 0 {name=l349 lab=HP}
C {lab_pin.sym} 900 3230 0 0 {name=l350 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1140 3200 0 0 {name=C3N model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 3170 0 0 {name=l351 lab=HN}
C {lab_pin.sym} 1140 3230 0 0 {name=l352 lab=OUTP}
C {sg13g2_pr/cap_cpara.sym} 20 3600 0 0 {name=CW0 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l353 lab=SUMP}
C {lab_pin.sym} 20 3630 0 0 {name=l354 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 220 3600 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 220 3570 0 0 {name=l355 lab=SUMN}
C {lab_pin.sym} 220 3630 0 0 {name=l356 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 420 3600 0 0 {name=CW2 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 420 3570 0 0 {name=l357 lab=BP}
C {lab_pin.sym} 420 3630 0 0 {name=l358 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 620 3600 0 0 {name=CW3 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 620 3570 0 0 {name=l359 lab=BN}
C {lab_pin.sym} 620 3630 0 0 {name=l360 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 820 3600 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 820 3570 0 0 {name=l361 lab=BP20}
C {lab_pin.sym} 820 3630 0 0 {name=l362 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1020 3600 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1020 3570 0 0 {name=l363 lab=BN20}
C {lab_pin.sym} 1020 3630 0 0 {name=l364 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1220 3600 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1220 3570 0 0 {name=l365 lab=BP24}
C {lab_pin.sym} 1220 3630 0 0 {name=l366 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1420 3600 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1420 3570 0 0 {name=l367 lab=BN24}
C {lab_pin.sym} 1420 3630 0 0 {name=l368 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1620 3600 0 0 {name=CW8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1620 3570 0 0 {name=l369 lab=XP}
C {lab_pin.sym} 1620 3630 0 0 {name=l370 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1820 3600 0 0 {name=CW9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1820 3570 0 0 {name=l371 lab=XN}
C {lab_pin.sym} 1820 3630 0 0 {name=l372 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2020 3600 0 0 {name=CW10 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 2020 3570 0 0 {name=l373 lab=AOP}
C {lab_pin.sym} 2020 3630 0 0 {name=l374 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2220 3600 0 0 {name=CW11 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 2220 3570 0 0 {name=l375 lab=AON}
C {lab_pin.sym} 2220 3630 0 0 {name=l376 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2420 3600 0 0 {name=CW12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2420 3570 0 0 {name=l377 lab=OUTP}
C {lab_pin.sym} 2420 3630 0 0 {name=l378 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2620 3600 0 0 {name=CW13 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2620 3570 0 0 {name=l379 lab=OUTN}
C {lab_pin.sym} 2620 3630 0 0 {name=l380 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2820 3600 0 0 {name=CW14 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2820 3570 0 0 {name=l381 lab=ZP}
C {lab_pin.sym} 2820 3630 0 0 {name=l382 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3020 3600 0 0 {name=CW15 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3020 3570 0 0 {name=l383 lab=ZN}
C {lab_pin.sym} 3020 3630 0 0 {name=l384 lab=VSS}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -680 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -660 0 0 {name=p3 lab=VCM}
C {ipin.sym} -400 -640 0 0 {name=p4 lab=INP}
C {ipin.sym} -400 -620 0 0 {name=p5 lab=INN}
C {opin.sym} -400 -600 0 0 {name=p6 lab=AOP}
C {opin.sym} -400 -580 0 0 {name=p7 lab=AON}
C {iopin.sym} -400 -560 0 0 {name=p8 lab=SUMP}
C {iopin.sym} -400 -540 0 0 {name=p9 lab=SUMN}
C {ipin.sym} -400 -520 0 0 {name=p10 lab=OUTP}
C {ipin.sym} -400 -500 0 0 {name=p11 lab=OUTN}
C {ipin.sym} -400 -480 0 0 {name=p12 lab=P1}
C {ipin.sym} -400 -460 0 0 {name=p13 lab=P1B}
C {ipin.sym} -400 -440 0 0 {name=p14 lab=P1D}
C {ipin.sym} -400 -420 0 0 {name=p15 lab=P1DB}
C {ipin.sym} -400 -400 0 0 {name=p16 lab=P2D}
C {ipin.sym} -400 -380 0 0 {name=p17 lab=P2DB}
C {ipin.sym} -400 -360 0 0 {name=p18 lab=REVA}
C {ipin.sym} -400 -340 0 0 {name=p19 lab=REVAB}
C {ipin.sym} -400 -320 0 0 {name=p20 lab=ZERO}
C {ipin.sym} -400 -300 0 0 {name=p21 lab=ZEROB}
C {ipin.sym} -400 -280 0 0 {name=p22 lab=G20}
C {ipin.sym} -400 -260 0 0 {name=p23 lab=G20B}
C {ipin.sym} -400 -240 0 0 {name=p24 lab=G24}
C {ipin.sym} -400 -220 0 0 {name=p25 lab=G24B}
C {ipin.sym} -400 -200 0 0 {name=p26 lab=SETTLE}
C {ipin.sym} -400 -180 0 0 {name=p27 lab=SETTLEB}
