v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} 0 -180 0 0 0.3 0.3 {}
T {folded cascode core} 0 220 0 0 0.3 0.3 {}
T {switched-capacitor CMFB} 0 620 0 0 0.3 0.3 {}
T {bias diode, 1 uA, L 4u for mirror match} -20 50 0 0 0.15 0.15 {}
T {0.5 uA into PMOS bias diode} 240 50 0 0 0.15 0.15 {}
T {PMOS bias diode, 0.5 uA} 500 50 0 0 0.15 0.15 {}
T {0.5 uA into NMOS cascode bias} 760 50 0 0 0.15 0.15 {}
T {W/L 1/8 lifts VCN for sink headroom} 1020 50 0 0 0.15 0.15 {}
T {0.5 uA from PMOS cascode bias} 1280 50 0 0 0.15 0.15 {}
T {W/L 1/10 gives 0.3 V source headroom} 1540 50 0 0 0.15 0.15 {}
T {tail half, 1 uA} -20 450 0 0 0.15 0.15 {}
T {tail half, 1 uA} 240 450 0 0 0.15 0.15 {}
T {weak inversion, Vgs low for 1.05 V CM} 500 450 0 0 0.15 0.15 {}
T {weak inversion, Vgs low for 1.05 V CM} 760 450 0 0 0.15 0.15 {}
T {1.5 uA fold source, L 4u for gain} 1020 450 0 0 0.15 0.15 {}
T {1.5 uA fold source, L 4u for gain} 1280 450 0 0 0.15 0.15 {}
T {cascode, 0.5 uA, L 1u for gain} 1540 450 0 0 0.15 0.15 {}
T {cascode, 0.5 uA, L 1u for gain} 1800 450 0 0 0.15 0.15 {}
T {cascode, 0.5 uA} 2060 450 0 0 0.15 0.15 {}
T {cascode, 0.5 uA} 2320 450 0 0 0.15 0.15 {}
T {CMFB sink, half of bias diode} 2580 450 0 0 0.15 0.15 {}
T {CMFB sink, half of bias diode} 2840 450 0 0 0.15 0.15 {}
T {switch, min L} -20 850 0 0 0.15 0.15 {}
T {switch, passes VCM at 2.1 V} 240 850 0 0 0.15 0.15 {}
T {switch, min L} 500 850 0 0 0.15 0.15 {}
T {switch, passes VCM at 2.1 V} 760 850 0 0 0.15 0.15 {}
T {low node, NMOS only} 1020 850 0 0 0.15 0.15 {}
T {low node, NMOS only} 1280 850 0 0 0.15 0.15 {}
T {switch, min L} 1540 850 0 0 0.15 0.15 {}
T {switch, passes output CM} 1800 850 0 0 0.15 0.15 {}
T {switch, min L} 2060 850 0 0 0.15 0.15 {}
T {switch, passes output CM} 2320 850 0 0 0.15 0.15 {}
T {low node, NMOS only} 2580 850 0 0 0.15 0.15 {}
T {low node, NMOS only} 2840 850 0 0 0.15 0.15 {}
T {sense cap, 100 fF} 3180 850 0 0 0.15 0.15 {}
T {sense cap, 100 fF} 3380 850 0 0 0.15 0.15 {}
T {reset cap, 100 fF} 3580 850 0 0 0.15 0.15 {}
T {reset cap, 100 fF} 3780 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=IB}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MB2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=VBP}
C {lab_pin.sym} 280 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MB3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 540 30 0 1 {name=l10 lab=VBP}
C {lab_pin.sym} 540 0 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=VBP}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=MB4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=VCN}
C {lab_pin.sym} 800 0 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 760 0 0 0 {name=l16 lab=VBP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MB5 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=VCN}
C {lab_pin.sym} 1060 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=VCN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MB6 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=VCP}
C {lab_pin.sym} 1320 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l24 lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MB7 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 1580 30 0 1 {name=l26 lab=VCP}
C {lab_pin.sym} 1580 0 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 1540 0 0 0 {name=l28 lab=VCP}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MT1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l29 lab=TAIL}
C {lab_pin.sym} 20 430 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l32 lab=IB}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 400 0 0 {name=MT2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l33 lab=TAIL}
C {lab_pin.sym} 280 430 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 280 400 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 240 400 0 0 {name=l36 lab=IB}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 400 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l37 lab=FOLDN}
C {lab_pin.sym} 540 430 0 1 {name=l38 lab=TAIL}
C {lab_pin.sym} 540 400 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 500 400 0 0 {name=l40 lab=INP}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 400 0 0 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l41 lab=FOLDP}
C {lab_pin.sym} 800 430 0 1 {name=l42 lab=TAIL}
C {lab_pin.sym} 800 400 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 760 400 0 0 {name=l44 lab=INN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 400 0 0 {name=MP1 l=4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 1060 430 0 1 {name=l46 lab=FOLDN}
C {lab_pin.sym} 1060 400 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 1020 400 0 0 {name=l48 lab=VBP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 400 0 0 {name=MP2 l=4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 1320 430 0 1 {name=l50 lab=FOLDP}
C {lab_pin.sym} 1320 400 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 1280 400 0 0 {name=l52 lab=VBP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 400 0 0 {name=MPC1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l53 lab=FOLDN}
C {lab_pin.sym} 1580 430 0 1 {name=l54 lab=OUTN}
C {lab_pin.sym} 1580 400 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 1540 400 0 0 {name=l56 lab=VCP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 400 0 0 {name=MPC2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 370 0 1 {name=l57 lab=FOLDP}
C {lab_pin.sym} 1840 430 0 1 {name=l58 lab=OUTP}
C {lab_pin.sym} 1840 400 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 1800 400 0 0 {name=l60 lab=VCP}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 400 0 0 {name=MNC1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 370 0 1 {name=l61 lab=OUTN}
C {lab_pin.sym} 2100 430 0 1 {name=l62 lab=SINKN}
C {lab_pin.sym} 2100 400 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2060 400 0 0 {name=l64 lab=VCN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 400 0 0 {name=MNC2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 370 0 1 {name=l65 lab=OUTP}
C {lab_pin.sym} 2360 430 0 1 {name=l66 lab=SINKP}
C {lab_pin.sym} 2360 400 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 2320 400 0 0 {name=l68 lab=VCN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 400 0 0 {name=MN1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l69 lab=SINKN}
C {lab_pin.sym} 2620 430 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 2620 400 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2580 400 0 0 {name=l72 lab=CMFB}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 400 0 0 {name=MN2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 370 0 1 {name=l73 lab=SINKP}
C {lab_pin.sym} 2880 430 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 2880 400 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2840 400 0 0 {name=l76 lab=CMFB}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MS1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l77 lab=TOPP}
C {lab_pin.sym} 20 830 0 1 {name=l78 lab=VCM}
C {lab_pin.sym} 20 800 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} -20 800 0 0 {name=l80 lab=P1}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 800 0 0 {name=MS1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l81 lab=VCM}
C {lab_pin.sym} 280 830 0 1 {name=l82 lab=TOPP}
C {lab_pin.sym} 280 800 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 240 800 0 0 {name=l84 lab=P1B}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 800 0 0 {name=MS2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l85 lab=TOPN}
C {lab_pin.sym} 540 830 0 1 {name=l86 lab=VCM}
C {lab_pin.sym} 540 800 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 500 800 0 0 {name=l88 lab=P1}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 800 0 0 {name=MS2P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l89 lab=VCM}
C {lab_pin.sym} 800 830 0 1 {name=l90 lab=TOPN}
C {lab_pin.sym} 800 800 0 1 {name=l91 lab=VDDA}
C {lab_pin.sym} 760 800 0 0 {name=l92 lab=P1B}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 800 0 0 {name=MS3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l93 lab=BOTP}
C {lab_pin.sym} 1060 830 0 1 {name=l94 lab=IB}
C {lab_pin.sym} 1060 800 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l96 lab=P1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 800 0 0 {name=MS4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l97 lab=BOTN}
C {lab_pin.sym} 1320 830 0 1 {name=l98 lab=IB}
C {lab_pin.sym} 1320 800 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1280 800 0 0 {name=l100 lab=P1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 800 0 0 {name=MS5N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l101 lab=TOPP}
C {lab_pin.sym} 1580 830 0 1 {name=l102 lab=OUTP}
C {lab_pin.sym} 1580 800 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1540 800 0 0 {name=l104 lab=P2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 800 0 0 {name=MS5P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 770 0 1 {name=l105 lab=OUTP}
C {lab_pin.sym} 1840 830 0 1 {name=l106 lab=TOPP}
C {lab_pin.sym} 1840 800 0 1 {name=l107 lab=VDDA}
C {lab_pin.sym} 1800 800 0 0 {name=l108 lab=P2B}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 800 0 0 {name=MS6N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 770 0 1 {name=l109 lab=TOPN}
C {lab_pin.sym} 2100 830 0 1 {name=l110 lab=OUTN}
C {lab_pin.sym} 2100 800 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2060 800 0 0 {name=l112 lab=P2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 800 0 0 {name=MS6P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 770 0 1 {name=l113 lab=OUTN}
C {lab_pin.sym} 2360 830 0 1 {name=l114 lab=TOPN}
C {lab_pin.sym} 2360 800 0 1 {name=l115 lab=VDDA}
C {lab_pin.sym} 2320 800 0 0 {name=l116 lab=P2B}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 800 0 0 {name=MS7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l117 lab=BOTP}
C {lab_pin.sym} 2620 830 0 1 {name=l118 lab=CMFB}
C {lab_pin.sym} 2620 800 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2580 800 0 0 {name=l120 lab=P2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 800 0 0 {name=MS8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 770 0 1 {name=l121 lab=BOTN}
C {lab_pin.sym} 2880 830 0 1 {name=l122 lab=CMFB}
C {lab_pin.sym} 2880 800 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 2840 800 0 0 {name=l124 lab=P2}
C {sg13g2_pr/cap_cmim.sym} 3200 800 0 0 {name=CS1 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 770 0 0 {name=l125 lab=OUTP}
C {lab_pin.sym} 3200 830 0 0 {name=l126 lab=CMFB}
C {sg13g2_pr/cap_cmim.sym} 3400 800 0 0 {name=CS2 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 3400 770 0 0 {name=l127 lab=OUTN}
C {lab_pin.sym} 3400 830 0 0 {name=l128 lab=CMFB}
C {sg13g2_pr/cap_cmim.sym} 3600 800 0 0 {name=CR1 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 770 0 0 {name=l129 lab=TOPP}
C {lab_pin.sym} 3600 830 0 0 {name=l130 lab=BOTP}
C {sg13g2_pr/cap_cmim.sym} 3800 800 0 0 {name=CR2 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 3800 770 0 0 {name=l131 lab=TOPN}
C {lab_pin.sym} 3800 830 0 0 {name=l132 lab=BOTN}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=IB}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=VCM}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=INP}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=INN}
C {opin.sym} -400 -80 0 0 {name=p7 lab=OUTP}
C {opin.sym} -400 -60 0 0 {name=p8 lab=OUTN}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=P1}
C {ipin.sym} -400 -20 0 0 {name=p10 lab=P1B}
C {ipin.sym} -400 0 0 0 {name=p11 lab=P2}
C {ipin.sym} -400 20 0 0 {name=p12 lab=P2B}
