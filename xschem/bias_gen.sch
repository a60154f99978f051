v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier core} -800 -700 0 0 0.2 0.2 {}
T {L 6u for low supply sensitivity} 40 -350 0 0 0.2 0.2 {}
T {diode, same as MP1} 240 -350 0 0 0.2 0.2 {}
T {diode, unit device} 40 -50 0 0 0.2 0.2 {}
T {K = 4, weak inversion at 1 uA} 240 -50 0 0 0.2 0.2 {}
T {sets 1 uA from n*VT*ln(4)} 240 150 0 0 0.2 0.2 {}
T {1:1 copy of MP2} 440 -350 0 0 0.2 0.2 {}
T {1:1 copy of MP2} 640 -350 0 0 0.2 0.2 {}
T {1:1 copy of MP2} 840 -350 0 0 0.2 0.2 {}
T {1:1 copy of MP2} 1040 -350 0 0 0.2 0.2 {}
T {start-up} -800 300 0 0 0.2 0.2 {}
T {weak pull-up, under 0.5 uA} -360 -350 0 0 0.2 0.2 {}
T {4x MN1 W/L, outsinks MS1 cold} -360 -50 0 0 0.2 0.2 {}
T {pulls PBIAS low when dead} -160 -50 0 0 0.2 0.2 {}
T {power down} -800 500 0 0 0.2 0.2 {}
T {ties PBIAS to VDDA} 40 450 0 0 0.2 0.2 {}
T {ties NBIAS to VSS} 240 450 0 0 0.2 0.2 {}
T {holds start-up off} 440 450 0 0 0.2 0.2 {}
T {VCM divider} -800 800 0 0 0.2 0.2 {}
T {Ron << 3.75 MOhm} 40 750 0 0 0.2 0.2 {}
T {1.25 MOhm segment} 220 750 0 0 0.2 0.2 {}
T {1.25 MOhm segment} 370 750 0 0 0.2 0.2 {}
T {1.25 MOhm segment} 520 750 0 0 0.2 0.2 {}
T {1.25 MOhm segment} 670 750 0 0 0.2 0.2 {}
T {1.25 MOhm segment} 820 750 0 0 0.2 0.2 {}
T {1.25 MOhm segment} 970 750 0 0 0.2 0.2 {}
T {Ron << 3.75 MOhm} 1240 750 0 0 0.2 0.2 {}
T {5 pF decoupling} 1420 750 0 0 0.2 0.2 {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -800 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -800 -560 0 0 {name=p3 lab=PD}
C {ipin.sym} -800 -540 0 0 {name=p4 lab=PDB}
C {opin.sym} -800 -520 0 0 {name=p5 lab=VCM}
C {opin.sym} -800 -500 0 0 {name=p6 lab=IB1}
C {opin.sym} -800 -480 0 0 {name=p7 lab=IB2}
C {opin.sym} -800 -460 0 0 {name=p8 lab=IB3}
C {opin.sym} -800 -440 0 0 {name=p9 lab=IB4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP1 l=6u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l10 lab=NBIAS}
C {lab_pin.sym} 20 -330 0 0 {name=l11 lab=VDDA}
C {lab_pin.sym} -20 -300 0 0 {name=l12 lab=PBIAS}
C {lab_pin.sym} 20 -300 0 0 {name=l13 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MP2 l=6u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 0 {name=l14 lab=PBIAS}
C {lab_pin.sym} 220 -330 0 0 {name=l15 lab=VDDA}
C {lab_pin.sym} 180 -300 0 0 {name=l16 lab=PBIAS}
C {lab_pin.sym} 220 -300 0 0 {name=l17 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l18 lab=NBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l20 lab=NBIAS}
C {lab_pin.sym} 20 0 0 0 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN2 l=6u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l22 lab=PBIAS}
C {lab_pin.sym} 220 30 0 0 {name=l23 lab=SRC}
C {lab_pin.sym} 180 0 0 0 {name=l24 lab=NBIAS}
C {lab_pin.sym} 220 0 0 0 {name=l25 lab=VSS}
C {sg13g2_pr/rppd.sym} 220 200 0 0 {name=R1 w=1u l=305u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 170 0 0 {name=l26 lab=SRC}
C {lab_pin.sym} 220 230 0 0 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MO1 l=6u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 0 {name=l28 lab=IB1}
C {lab_pin.sym} 420 -330 0 0 {name=l29 lab=VDDA}
C {lab_pin.sym} 380 -300 0 0 {name=l30 lab=PBIAS}
C {lab_pin.sym} 420 -300 0 0 {name=l31 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MO2 l=6u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 0 {name=l32 lab=IB2}
C {lab_pin.sym} 620 -330 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} 580 -300 0 0 {name=l34 lab=PBIAS}
C {lab_pin.sym} 620 -300 0 0 {name=l35 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=MO3 l=6u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 0 {name=l36 lab=IB3}
C {lab_pin.sym} 820 -330 0 0 {name=l37 lab=VDDA}
C {lab_pin.sym} 780 -300 0 0 {name=l38 lab=PBIAS}
C {lab_pin.sym} 820 -300 0 0 {name=l39 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MO4 l=6u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 0 {name=l40 lab=IB4}
C {lab_pin.sym} 1020 -330 0 0 {name=l41 lab=VDDA}
C {lab_pin.sym} 980 -300 0 0 {name=l42 lab=PBIAS}
C {lab_pin.sym} 1020 -300 0 0 {name=l43 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -300 0 0 {name=MS1 l=150u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -270 0 0 {name=l44 lab=KICK}
C {lab_pin.sym} -380 -330 0 0 {name=l45 lab=VDDA}
C {lab_pin.sym} -420 -300 0 0 {name=l46 lab=PD}
C {lab_pin.sym} -380 -300 0 0 {name=l47 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 0 0 0 {name=MS2 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l48 lab=KICK}
C {lab_pin.sym} -380 30 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} -420 0 0 0 {name=l50 lab=NBIAS}
C {lab_pin.sym} -380 0 0 0 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 0 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 0 {name=l52 lab=PBIAS}
C {lab_pin.sym} -180 30 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} -220 0 0 0 {name=l54 lab=KICK}
C {lab_pin.sym} -180 0 0 0 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l56 lab=PBIAS}
C {lab_pin.sym} 20 470 0 0 {name=l57 lab=VDDA}
C {lab_pin.sym} -20 500 0 0 {name=l58 lab=PDB}
C {lab_pin.sym} 20 500 0 0 {name=l59 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 500 0 0 {name=MD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l60 lab=NBIAS}
C {lab_pin.sym} 220 530 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 180 500 0 0 {name=l62 lab=PD}
C {lab_pin.sym} 220 500 0 0 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 500 0 0 {name=MD3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l64 lab=KICK}
C {lab_pin.sym} 420 530 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 380 500 0 0 {name=l66 lab=PD}
C {lab_pin.sym} 420 500 0 0 {name=l67 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MV1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l68 lab=VTOP}
C {lab_pin.sym} 20 770 0 0 {name=l69 lab=VDDA}
C {lab_pin.sym} -20 800 0 0 {name=l70 lab=PD}
C {lab_pin.sym} 20 800 0 0 {name=l71 lab=VDDA}
C {sg13g2_pr/rhigh.sym} 200 800 0 0 {name=RV1 w=0.5u l=422u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 0 {name=l72 lab=VTOP}
C {lab_pin.sym} 200 830 0 0 {name=l73 lab=VT1}
C {sg13g2_pr/rhigh.sym} 350 800 0 0 {name=RV2 w=0.5u l=422u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 770 0 0 {name=l74 lab=VT1}
C {lab_pin.sym} 350 830 0 0 {name=l75 lab=VT2}
C {sg13g2_pr/rhigh.sym} 500 800 0 0 {name=RV3 w=0.5u l=422u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 770 0 0 {name=l76 lab=VT2}
C {lab_pin.sym} 500 830 0 0 {name=l77 lab=VCM}
C {sg13g2_pr/rhigh.sym} 650 800 0 0 {name=RV4 w=0.5u l=422u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 650 770 0 0 {name=l78 lab=VCM}
C {lab_pin.sym} 650 830 0 0 {name=l79 lab=VB1}
C {sg13g2_pr/rhigh.sym} 800 800 0 0 {name=RV5 w=0.5u l=422u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 770 0 0 {name=l80 lab=VB1}
C {lab_pin.sym} 800 830 0 0 {name=l81 lab=VB2}
C {sg13g2_pr/rhigh.sym} 950 800 0 0 {name=RV6 w=0.5u l=422u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 770 0 0 {name=l82 lab=VB2}
C {lab_pin.sym} 950 830 0 0 {name=l83 lab=VBOT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MV2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l84 lab=VBOT}
C {lab_pin.sym} 1220 830 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1180 800 0 0 {name=l86 lab=PDB}
C {lab_pin.sym} 1220 800 0 0 {name=l87 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 800 0 0 {name=CV model=cap_cmim w=57u l=57u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l88 lab=VCM}
C {lab_pin.sym} 1400 830 0 0 {name=l89 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 200 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l90 lab=NBIAS}
C {lab_pin.sym} 600 230 0 0 {name=l91 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 200 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 170 0 0 {name=l92 lab=PBIAS}
C {lab_pin.sym} 700 230 0 0 {name=l93 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 200 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l94 lab=SRC}
C {lab_pin.sym} 800 230 0 0 {name=l95 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 200 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l96 lab=KICK}
C {lab_pin.sym} 900 230 0 0 {name=l97 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 200 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l98 lab=VCM}
C {lab_pin.sym} 1000 230 0 0 {name=l99 lab=VSS}
