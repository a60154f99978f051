v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integrator 1 switches: V1 += (AOP - AON) - D1 x Vr} 0 -520 0 0 0.3 0.3 {}
T {input sampling on Cs bottom plates} 0 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MSA1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=CSBP}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=AOP}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=P2D}
T {sample, 14k at 2.1 V -40 C mid-rail} -20 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MSA1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=CSBP}
C {lab_pin.sym} 280 30 0 1 {name=l6 lab=AOP}
C {lab_pin.sym} 280 0 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=P2DB}
T {sample, 14k at 2.1 V -40 C mid-rail} 240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MSA2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=CSBN}
C {lab_pin.sym} 540 30 0 1 {name=l10 lab=AON}
C {lab_pin.sym} 540 0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=P2D}
T {sample, 14k at 2.1 V -40 C mid-rail} 500 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=MSA2P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=CSBN}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=AON}
C {lab_pin.sym} 800 0 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 760 0 0 0 {name=l16 lab=P2DB}
T {sample, 14k at 2.1 V -40 C mid-rail} 760 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MSA3N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=CSBP}
C {lab_pin.sym} 1060 30 0 1 {name=l18 lab=CSBN}
C {lab_pin.sym} 1060 0 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=P1D}
T {bottom-plate short, CM-free transfer} 1020 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MSA3P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=CSBP}
C {lab_pin.sym} 1320 30 0 1 {name=l22 lab=CSBN}
C {lab_pin.sym} 1320 0 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 1280 0 0 0 {name=l24 lab=P1DB}
T {bottom-plate short, CM-free transfer} 1280 50 0 0 0.15 0.15 {}
T {top plates} 0 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=MTP1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l25 lab=TOPP}
C {lab_pin.sym} 20 450 0 1 {name=l26 lab=VCM}
C {lab_pin.sym} 20 420 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} -20 420 0 0 {name=l28 lab=P2}
T {to VCM, carries only sampling charge} -20 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 420 0 0 {name=MTP1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 390 0 1 {name=l29 lab=TOPP}
C {lab_pin.sym} 280 450 0 1 {name=l30 lab=VCM}
C {lab_pin.sym} 280 420 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 240 420 0 0 {name=l32 lab=P2B}
T {to VCM, carries only sampling charge} 240 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 420 0 0 {name=MTP2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 390 0 1 {name=l33 lab=TOPN}
C {lab_pin.sym} 540 450 0 1 {name=l34 lab=VCM}
C {lab_pin.sym} 540 420 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 500 420 0 0 {name=l36 lab=P2}
T {to VCM, carries only sampling charge} 500 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 420 0 0 {name=MTP2P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 390 0 1 {name=l37 lab=TOPN}
C {lab_pin.sym} 800 450 0 1 {name=l38 lab=VCM}
C {lab_pin.sym} 800 420 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 760 420 0 0 {name=l40 lab=P2B}
T {to VCM, carries only sampling charge} 760 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 420 0 0 {name=MTP3N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 390 0 1 {name=l41 lab=TOPP}
C {lab_pin.sym} 1060 450 0 1 {name=l42 lab=SUMP}
C {lab_pin.sym} 1060 420 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 420 0 0 {name=l44 lab=P1}
T {into summing node, R x 2 pF = 30 ns} 1020 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 420 0 0 {name=MTP3P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 390 0 1 {name=l45 lab=TOPP}
C {lab_pin.sym} 1320 450 0 1 {name=l46 lab=SUMP}
C {lab_pin.sym} 1320 420 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 1280 420 0 0 {name=l48 lab=P1B}
T {into summing node, R x 2 pF = 30 ns} 1280 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 420 0 0 {name=MTP4N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 390 0 1 {name=l49 lab=TOPN}
C {lab_pin.sym} 1580 450 0 1 {name=l50 lab=SUMN}
C {lab_pin.sym} 1580 420 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1540 420 0 0 {name=l52 lab=P1}
T {into summing node, R x 2 pF = 30 ns} 1540 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 420 0 0 {name=MTP4P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 390 0 1 {name=l53 lab=TOPN}
C {lab_pin.sym} 1840 450 0 1 {name=l54 lab=SUMN}
C {lab_pin.sym} 1840 420 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 1800 420 0 0 {name=l56 lab=P1B}
T {into summing node, R x 2 pF = 30 ns} 1800 470 0 0 0.15 0.15 {}
T {reference DAC} 0 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 840 0 0 {name=MRF1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l57 lab=CRBP}
C {lab_pin.sym} 20 870 0 1 {name=l58 lab=CRBN}
C {lab_pin.sym} 20 840 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} -20 840 0 0 {name=l60 lab=P2D}
T {precharge short, mid-rail} -20 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 840 0 0 {name=MRF1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 810 0 1 {name=l61 lab=CRBP}
C {lab_pin.sym} 280 870 0 1 {name=l62 lab=CRBN}
C {lab_pin.sym} 280 840 0 1 {name=l63 lab=VDDA}
C {lab_pin.sym} 240 840 0 0 {name=l64 lab=P2DB}
T {precharge short, mid-rail} 240 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 840 0 0 {name=MRF2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 810 0 1 {name=l65 lab=REFP}
C {lab_pin.sym} 540 870 0 1 {name=l66 lab=CRBP}
C {lab_pin.sym} 540 840 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 500 840 0 0 {name=l68 lab=DPB}
T {REFP near VDDA, PMOS alone} 500 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 840 0 0 {name=MRF3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 810 0 1 {name=l69 lab=CRBP}
C {lab_pin.sym} 800 870 0 1 {name=l70 lab=REFN}
C {lab_pin.sym} 800 840 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 760 840 0 0 {name=l72 lab=DN}
T {REFN near VSS, NMOS alone} 760 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 840 0 0 {name=MRF4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 810 0 1 {name=l73 lab=CRBN}
C {lab_pin.sym} 1060 870 0 1 {name=l74 lab=REFN}
C {lab_pin.sym} 1060 840 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1020 840 0 0 {name=l76 lab=DP}
T {REFN near VSS, NMOS alone} 1020 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 840 0 0 {name=MRF5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 810 0 1 {name=l77 lab=REFP}
C {lab_pin.sym} 1320 870 0 1 {name=l78 lab=CRBN}
C {lab_pin.sym} 1320 840 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 1280 840 0 0 {name=l80 lab=DNB}
T {REFP near VDDA, PMOS alone} 1280 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 840 0 0 {name=MRF6N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 810 0 1 {name=l81 lab=CXBP}
C {lab_pin.sym} 1580 870 0 1 {name=l82 lab=CRBP}
C {lab_pin.sym} 1580 840 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1540 840 0 0 {name=l84 lab=G24}
T {G24 unit joins Cref} 1540 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 840 0 0 {name=MRF6P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 810 0 1 {name=l85 lab=CXBP}
C {lab_pin.sym} 1840 870 0 1 {name=l86 lab=CRBP}
C {lab_pin.sym} 1840 840 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 1800 840 0 0 {name=l88 lab=G24B}
T {G24 unit joins Cref} 1800 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 840 0 0 {name=MRF7N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 810 0 1 {name=l89 lab=CXBN}
C {lab_pin.sym} 2100 870 0 1 {name=l90 lab=CRBN}
C {lab_pin.sym} 2100 840 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2060 840 0 0 {name=l92 lab=G24}
T {G24 unit joins Cref} 2060 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 840 0 0 {name=MRF7P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 810 0 1 {name=l93 lab=CXBN}
C {lab_pin.sym} 2360 870 0 1 {name=l94 lab=CRBN}
C {lab_pin.sym} 2360 840 0 1 {name=l95 lab=VDDA}
C {lab_pin.sym} 2320 840 0 0 {name=l96 lab=G24B}
T {G24 unit joins Cref} 2320 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 840 0 0 {name=MRF8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 810 0 1 {name=l97 lab=CXBP}
C {lab_pin.sym} 2620 870 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 2620 840 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2580 840 0 0 {name=l100 lab=G24B}
T {idle G24 unit to VSS} 2580 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 840 0 0 {name=MRF9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 810 0 1 {name=l101 lab=CXBN}
C {lab_pin.sym} 2880 870 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 2880 840 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2840 840 0 0 {name=l104 lab=G24B}
T {idle G24 unit to VSS} 2840 890 0 0 0.15 0.15 {}
T {DAC drivers, decision gated by the delayed phase} 0 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1260 0 0 {name=MDPNA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l105 lab=DPB}
C {lab_pin.sym} 20 1290 0 1 {name=l106 lab=DPM}
C {lab_pin.sym} 20 1260 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} -20 1260 0 0 {name=l108 lab=D1}
T {minimum logic, VDDA domain} -20 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1260 0 0 {name=MDPNB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1230 0 1 {name=l109 lab=DPM}
C {lab_pin.sym} 280 1290 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 280 1260 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 240 1260 0 0 {name=l112 lab=P1D}
T {minimum logic, VDDA domain} 240 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1260 0 0 {name=MDPPA l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1230 0 1 {name=l113 lab=VDDA}
C {lab_pin.sym} 540 1290 0 1 {name=l114 lab=DPB}
C {lab_pin.sym} 540 1260 0 1 {name=l115 lab=VDDA}
C {lab_pin.sym} 500 1260 0 0 {name=l116 lab=D1}
T {minimum logic, VDDA domain} 500 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1260 0 0 {name=MDPPB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1230 0 1 {name=l117 lab=VDDA}
C {lab_pin.sym} 800 1290 0 1 {name=l118 lab=DPB}
C {lab_pin.sym} 800 1260 0 1 {name=l119 lab=VDDA}
C {lab_pin.sym} 760 1260 0 0 {name=l120 lab=P1D}
T {minimum logic, VDDA domain} 760 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1260 0 0 {name=MDPIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1230 0 1 {name=l121 lab=DP}
C {lab_pin.sym} 1060 1290 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 1060 1260 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1020 1260 0 0 {name=l124 lab=DPB}
T {minimum logic, VDDA domain} 1020 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1260 0 0 {name=MDPIP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1230 0 1 {name=l125 lab=VDDA}
C {lab_pin.sym} 1320 1290 0 1 {name=l126 lab=DP}
C {lab_pin.sym} 1320 1260 0 1 {name=l127 lab=VDDA}
C {lab_pin.sym} 1280 1260 0 0 {name=l128 lab=DPB}
T {minimum logic, VDDA domain} 1280 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1260 0 0 {name=MDNNA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1230 0 1 {name=l129 lab=DNB}
C {lab_pin.sym} 1580 1290 0 1 {name=l130 lab=DNM}
C {lab_pin.sym} 1580 1260 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1540 1260 0 0 {name=l132 lab=D1B}
T {minimum logic, VDDA domain} 1540 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1260 0 0 {name=MDNNB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1230 0 1 {name=l133 lab=DNM}
C {lab_pin.sym} 1840 1290 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1840 1260 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1800 1260 0 0 {name=l136 lab=P1D}
T {minimum logic, VDDA domain} 1800 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1260 0 0 {name=MDNPA l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1230 0 1 {name=l137 lab=VDDA}
C {lab_pin.sym} 2100 1290 0 1 {name=l138 lab=DNB}
C {lab_pin.sym} 2100 1260 0 1 {name=l139 lab=VDDA}
C {lab_pin.sym} 2060 1260 0 0 {name=l140 lab=D1B}
T {minimum logic, VDDA domain} 2060 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 1260 0 0 {name=MDNPB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 1230 0 1 {name=l141 lab=VDDA}
C {lab_pin.sym} 2360 1290 0 1 {name=l142 lab=DNB}
C {lab_pin.sym} 2360 1260 0 1 {name=l143 lab=VDDA}
C {lab_pin.sym} 2320 1260 0 0 {name=l144 lab=P1D}
T {minimum logic, VDDA domain} 2320 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1260 0 0 {name=MDNIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1230 0 1 {name=l145 lab=DN}
C {lab_pin.sym} 2620 1290 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 2620 1260 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 2580 1260 0 0 {name=l148 lab=DNB}
T {minimum logic, VDDA domain} 2580 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 1260 0 0 {name=MDNIP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 1230 0 1 {name=l149 lab=VDDA}
C {lab_pin.sym} 2880 1290 0 1 {name=l150 lab=DN}
C {lab_pin.sym} 2880 1260 0 1 {name=l151 lab=VDDA}
C {lab_pin.sym} 2840 1260 0 0 {name=l152 lab=DNB}
T {minimum logic, VDDA domain} 2840 1310 0 0 0.15 0.15 {}
T {OTA chopper} 0 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1680 0 0 {name=MCI1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l153 lab=SUMP}
C {lab_pin.sym} 20 1710 0 1 {name=l154 lab=OIN}
C {lab_pin.sym} 20 1680 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} -20 1680 0 0 {name=l156 lab=REVIB}
T {input, gate load only} -20 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1680 0 0 {name=MCI1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1650 0 1 {name=l157 lab=SUMP}
C {lab_pin.sym} 280 1710 0 1 {name=l158 lab=OIN}
C {lab_pin.sym} 280 1680 0 1 {name=l159 lab=VDDA}
C {lab_pin.sym} 240 1680 0 0 {name=l160 lab=REVI}
T {input, gate load only} 240 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1680 0 0 {name=MCI2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1650 0 1 {name=l161 lab=SUMN}
C {lab_pin.sym} 540 1710 0 1 {name=l162 lab=OIP}
C {lab_pin.sym} 540 1680 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 500 1680 0 0 {name=l164 lab=REVIB}
T {input, gate load only} 500 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1680 0 0 {name=MCI2P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1650 0 1 {name=l165 lab=SUMN}
C {lab_pin.sym} 800 1710 0 1 {name=l166 lab=OIP}
C {lab_pin.sym} 800 1680 0 1 {name=l167 lab=VDDA}
C {lab_pin.sym} 760 1680 0 0 {name=l168 lab=REVI}
T {input, gate load only} 760 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1680 0 0 {name=MCI3N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1650 0 1 {name=l169 lab=SUMP}
C {lab_pin.sym} 1060 1710 0 1 {name=l170 lab=OIP}
C {lab_pin.sym} 1060 1680 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 1020 1680 0 0 {name=l172 lab=REVI}
T {input reversed} 1020 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1680 0 0 {name=MCI3P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1650 0 1 {name=l173 lab=SUMP}
C {lab_pin.sym} 1320 1710 0 1 {name=l174 lab=OIP}
C {lab_pin.sym} 1320 1680 0 1 {name=l175 lab=VDDA}
C {lab_pin.sym} 1280 1680 0 0 {name=l176 lab=REVIB}
T {input reversed} 1280 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1680 0 0 {name=MCI4N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1650 0 1 {name=l177 lab=SUMN}
C {lab_pin.sym} 1580 1710 0 1 {name=l178 lab=OIN}
C {lab_pin.sym} 1580 1680 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1540 1680 0 0 {name=l180 lab=REVI}
T {input reversed} 1540 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1680 0 0 {name=MCI4P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1650 0 1 {name=l181 lab=SUMN}
C {lab_pin.sym} 1840 1710 0 1 {name=l182 lab=OIN}
C {lab_pin.sym} 1840 1680 0 1 {name=l183 lab=VDDA}
C {lab_pin.sym} 1800 1680 0 0 {name=l184 lab=REVIB}
T {input reversed} 1800 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1680 0 0 {name=MCO1N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1650 0 1 {name=l185 lab=OOP}
C {lab_pin.sym} 2100 1710 0 1 {name=l186 lab=V1P}
C {lab_pin.sym} 2100 1680 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 2060 1680 0 0 {name=l188 lab=REVIB}
T {output, inside the loop} 2060 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 1680 0 0 {name=MCO1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 1650 0 1 {name=l189 lab=OOP}
C {lab_pin.sym} 2360 1710 0 1 {name=l190 lab=V1P}
C {lab_pin.sym} 2360 1680 0 1 {name=l191 lab=VDDA}
C {lab_pin.sym} 2320 1680 0 0 {name=l192 lab=REVI}
T {output, inside the loop} 2320 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1680 0 0 {name=MCO2N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1650 0 1 {name=l193 lab=OON}
C {lab_pin.sym} 2620 1710 0 1 {name=l194 lab=V1N}
C {lab_pin.sym} 2620 1680 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 2580 1680 0 0 {name=l196 lab=REVIB}
T {output, inside the loop} 2580 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 1680 0 0 {name=MCO2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 1650 0 1 {name=l197 lab=OON}
C {lab_pin.sym} 2880 1710 0 1 {name=l198 lab=V1N}
C {lab_pin.sym} 2880 1680 0 1 {name=l199 lab=VDDA}
C {lab_pin.sym} 2840 1680 0 0 {name=l200 lab=REVI}
T {output, inside the loop} 2840 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 1680 0 0 {name=MCO3N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 1650 0 1 {name=l201 lab=OON}
C {lab_pin.sym} 3140 1710 0 1 {name=l202 lab=V1P}
C {lab_pin.sym} 3140 1680 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 3100 1680 0 0 {name=l204 lab=REVI}
T {output reversed} 3100 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3380 1680 0 0 {name=MCO3P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3400 1650 0 1 {name=l205 lab=OON}
C {lab_pin.sym} 3400 1710 0 1 {name=l206 lab=V1P}
C {lab_pin.sym} 3400 1680 0 1 {name=l207 lab=VDDA}
C {lab_pin.sym} 3360 1680 0 0 {name=l208 lab=REVIB}
T {output reversed} 3360 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 1680 0 0 {name=MCO4N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 1650 0 1 {name=l209 lab=OOP}
C {lab_pin.sym} 3660 1710 0 1 {name=l210 lab=V1N}
C {lab_pin.sym} 3660 1680 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 3620 1680 0 0 {name=l212 lab=REVI}
T {output reversed} 3620 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 1680 0 0 {name=MCO4P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 1650 0 1 {name=l213 lab=OOP}
C {lab_pin.sym} 3920 1710 0 1 {name=l214 lab=V1N}
C {lab_pin.sym} 3920 1680 0 1 {name=l215 lab=VDDA}
C {lab_pin.sym} 3880 1680 0 0 {name=l216 lab=REVIB}
T {output reversed} 3880 1730 0 0 0.15 0.15 {}
T {reset and wake-up settling} 0 1920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2100 0 0 {name=MRS1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l217 lab=SUMP}
C {lab_pin.sym} 20 2130 0 1 {name=l218 lab=V1P}
C {lab_pin.sym} 20 2100 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} -20 2100 0 0 {name=l220 lab=R1}
T {shorts Ci, unity feedback} -20 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2100 0 0 {name=MRS1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2070 0 1 {name=l221 lab=SUMP}
C {lab_pin.sym} 280 2130 0 1 {name=l222 lab=V1P}
C {lab_pin.sym} 280 2100 0 1 {name=l223 lab=VDDA}
C {lab_pin.sym} 240 2100 0 0 {name=l224 lab=R1B}
T {shorts Ci, unity feedback} 240 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2100 0 0 {name=MRS2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2070 0 1 {name=l225 lab=SUMN}
C {lab_pin.sym} 540 2130 0 1 {name=l226 lab=V1N}
C {lab_pin.sym} 540 2100 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 500 2100 0 0 {name=l228 lab=R1}
T {shorts Ci, unity feedback} 500 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2100 0 0 {name=MRS2P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2070 0 1 {name=l229 lab=SUMN}
C {lab_pin.sym} 800 2130 0 1 {name=l230 lab=V1N}
C {lab_pin.sym} 800 2100 0 1 {name=l231 lab=VDDA}
C {lab_pin.sym} 760 2100 0 0 {name=l232 lab=R1B}
T {shorts Ci, unity feedback} 760 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2100 0 0 {name=MST1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2070 0 1 {name=l233 lab=OIP}
C {lab_pin.sym} 1060 2130 0 1 {name=l234 lab=VCM}
C {lab_pin.sym} 1060 2100 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 1020 2100 0 0 {name=l236 lab=SETTLE}
T {OTA input to VCM, gate load only} 1020 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2100 0 0 {name=MST1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2070 0 1 {name=l237 lab=OIP}
C {lab_pin.sym} 1320 2130 0 1 {name=l238 lab=VCM}
C {lab_pin.sym} 1320 2100 0 1 {name=l239 lab=VDDA}
C {lab_pin.sym} 1280 2100 0 0 {name=l240 lab=SETTLEB}
T {OTA input to VCM, gate load only} 1280 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 2100 0 0 {name=MST2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2070 0 1 {name=l241 lab=OIN}
C {lab_pin.sym} 1580 2130 0 1 {name=l242 lab=VCM}
C {lab_pin.sym} 1580 2100 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 1540 2100 0 0 {name=l244 lab=SETTLE}
T {OTA input to VCM, gate load only} 1540 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 2100 0 0 {name=MST2P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2070 0 1 {name=l245 lab=OIN}
C {lab_pin.sym} 1840 2130 0 1 {name=l246 lab=VCM}
C {lab_pin.sym} 1840 2100 0 1 {name=l247 lab=VDDA}
C {lab_pin.sym} 1800 2100 0 0 {name=l248 lab=SETTLEB}
T {OTA input to VCM, gate load only} 1800 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 2100 0 0 {name=MST3N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 2070 0 1 {name=l249 lab=OOP}
C {lab_pin.sym} 2100 2130 0 1 {name=l250 lab=OON}
C {lab_pin.sym} 2100 2100 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 2060 2100 0 0 {name=l252 lab=SETTLE}
T {outputs together, CMFB sets level} 2060 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 2100 0 0 {name=MST3P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 2070 0 1 {name=l253 lab=OOP}
C {lab_pin.sym} 2360 2130 0 1 {name=l254 lab=OON}
C {lab_pin.sym} 2360 2100 0 1 {name=l255 lab=VDDA}
C {lab_pin.sym} 2320 2100 0 0 {name=l256 lab=SETTLEB}
T {outputs together, CMFB sets level} 2320 2150 0 0 0.15 0.15 {}
T {summing and top-plate nets run across the array} 0 2880 0 0 0.15 0.15 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=VCM}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=AOP}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=AON}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=REFP}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=REFN}
C {ipin.sym} -400 -60 0 0 {name=p8 lab=P1}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=P1B}
C {ipin.sym} -400 -20 0 0 {name=p10 lab=P2}
C {ipin.sym} -400 0 0 0 {name=p11 lab=P2B}
C {ipin.sym} -400 20 0 0 {name=p12 lab=P1D}
C {ipin.sym} -400 40 0 0 {name=p13 lab=P1DB}
C {ipin.sym} -400 60 0 0 {name=p14 lab=P2D}
C {ipin.sym} -400 80 0 0 {name=p15 lab=P2DB}
C {ipin.sym} -400 100 0 0 {name=p16 lab=REVI}
C {ipin.sym} -400 120 0 0 {name=p17 lab=REVIB}
C {ipin.sym} -400 140 0 0 {name=p18 lab=R1}
C {ipin.sym} -400 160 0 0 {name=p19 lab=R1B}
C {ipin.sym} -400 180 0 0 {name=p20 lab=D1}
C {ipin.sym} -400 200 0 0 {name=p21 lab=D1B}
C {ipin.sym} -400 220 0 0 {name=p22 lab=G24}
C {ipin.sym} -400 240 0 0 {name=p23 lab=G24B}
C {ipin.sym} -400 260 0 0 {name=p24 lab=SETTLE}
C {ipin.sym} -400 280 0 0 {name=p25 lab=SETTLEB}
C {iopin.sym} -400 300 0 0 {name=p26 lab=TOPP}
C {iopin.sym} -400 320 0 0 {name=p27 lab=TOPN}
C {iopin.sym} -400 340 0 0 {name=p28 lab=CSBP}
C {iopin.sym} -400 360 0 0 {name=p29 lab=CSBN}
C {iopin.sym} -400 380 0 0 {name=p30 lab=CRBP}
C {iopin.sym} -400 400 0 0 {name=p31 lab=CRBN}
C {iopin.sym} -400 420 0 0 {name=p32 lab=CXBP}
C {iopin.sym} -400 440 0 0 {name=p33 lab=CXBN}
C {iopin.sym} -400 460 0 0 {name=p34 lab=SUMP}
C {iopin.sym} -400 480 0 0 {name=p35 lab=SUMN}
C {opin.sym} -400 500 0 0 {name=p36 lab=V1P}
C {opin.sym} -400 520 0 0 {name=p37 lab=V1N}
C {opin.sym} -400 540 0 0 {name=p38 lab=OIP}
C {opin.sym} -400 560 0 0 {name=p39 lab=OIN}
C {ipin.sym} -400 580 0 0 {name=p40 lab=OOP}
C {ipin.sym} -400 600 0 0 {name=p41 lab=OON}
