v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strobe buffer} 0 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MS1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=STBB}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=STB}
T {sharpens the 20 ns strobe edge} -20 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MS1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 280 30 0 1 {name=l6 lab=STBB}
C {lab_pin.sym} 280 0 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=STB}
T {sharpens the 20 ns strobe edge} 240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MS2N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=CLK}
C {lab_pin.sym} 540 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=STBB}
T {drives tail and reset gates} 500 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=MS2P l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=CLK}
C {lab_pin.sym} 800 0 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 760 0 0 0 {name=l16 lab=STBB}
T {drives tail and reset gates} 760 50 0 0 0.15 0.15 {}
T {dynamic latched comparator, reset while STB is low} 0 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=MT l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 20 450 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 20 420 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -20 420 0 0 {name=l20 lab=CLK}
T {clocked tail, off in reset, L 1u slows the integration} -20 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 420 0 0 {name=M1 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 390 0 1 {name=l21 lab=XP}
C {lab_pin.sym} 280 450 0 1 {name=l22 lab=TAIL}
C {lab_pin.sym} 280 420 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 240 420 0 0 {name=l24 lab=INP}
T {input pair, 40 um2: 1.1 mV Vt sigma each} 240 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 420 0 0 {name=M2 l=2u w=20.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 390 0 1 {name=l25 lab=XN}
C {lab_pin.sym} 540 450 0 1 {name=l26 lab=TAIL}
C {lab_pin.sym} 540 420 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 500 420 0 0 {name=l28 lab=INN}
T {1% wider: 0.4 mV built-in offset, so a noise-free run never strobes an exact tie} 500 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 420 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 390 0 1 {name=l29 lab=LP}
C {lab_pin.sym} 800 450 0 1 {name=l30 lab=XP}
C {lab_pin.sym} 800 420 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 760 420 0 0 {name=l32 lab=LN}
T {cross-coupled NMOS, 4 um2 for offset} 760 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 420 0 0 {name=MF l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 390 0 1 {name=l200 lab=XP}
C {lab_pin.sym} 2880 450 0 1 {name=l201 lab=TAIL}
C {lab_pin.sym} 2880 420 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 2840 420 0 0 {name=l203 lab=FORCE}
T {2/0.45 um at a VDDA gate outdrives the 20/2 um INP device from any input, so the strobe gives +1; the tail is off in reset, so FORCE moves D only at a strobe and never while the DAC switches are closed} 2840 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 420 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 390 0 1 {name=l33 lab=LN}
C {lab_pin.sym} 1060 450 0 1 {name=l34 lab=XN}
C {lab_pin.sym} 1060 420 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1020 420 0 0 {name=l36 lab=LP}
T {cross-coupled NMOS, 4 um2 for offset} 1020 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 420 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 390 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 1320 450 0 1 {name=l38 lab=LP}
C {lab_pin.sym} 1320 420 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 1280 420 0 0 {name=l40 lab=LN}
T {cross-coupled PMOS, 4 um2 for offset} 1280 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 420 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 390 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 1580 450 0 1 {name=l42 lab=LN}
C {lab_pin.sym} 1580 420 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 1540 420 0 0 {name=l44 lab=LP}
T {cross-coupled PMOS, 4 um2 for offset} 1540 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 420 0 0 {name=MR1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 390 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 1840 450 0 1 {name=l46 lab=LP}
C {lab_pin.sym} 1840 420 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 1800 420 0 0 {name=l48 lab=CLK}
T {reset to VDDA, off before the tail conducts} 1800 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 420 0 0 {name=MR2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 390 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 2100 450 0 1 {name=l50 lab=LN}
C {lab_pin.sym} 2100 420 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 2060 420 0 0 {name=l52 lab=CLK}
T {reset to VDDA, off before the tail conducts} 2060 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 420 0 0 {name=MR3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 390 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 2360 450 0 1 {name=l54 lab=XP}
C {lab_pin.sym} 2360 420 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 2320 420 0 0 {name=l56 lab=CLK}
T {reset removes memory} 2320 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 420 0 0 {name=MR4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 390 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 2620 450 0 1 {name=l58 lab=XN}
C {lab_pin.sym} 2620 420 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 2580 420 0 0 {name=l60 lab=CLK}
T {reset removes memory} 2580 470 0 0 0.15 0.15 {}
T {equal output buffers} 0 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 840 0 0 {name=MBP1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l61 lab=SET}
C {lab_pin.sym} 20 870 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 20 840 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} -20 840 0 0 {name=l64 lab=LP}
T {same load on both latch nodes} -20 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 840 0 0 {name=MBP1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 810 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 280 870 0 1 {name=l66 lab=SET}
C {lab_pin.sym} 280 840 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 240 840 0 0 {name=l68 lab=LP}
T {same load on both latch nodes} 240 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 840 0 0 {name=MBN1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 810 0 1 {name=l69 lab=CLR}
C {lab_pin.sym} 540 870 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 540 840 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 500 840 0 0 {name=l72 lab=LN}
T {same load on both latch nodes} 500 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 840 0 0 {name=MBN1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 810 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 800 870 0 1 {name=l74 lab=CLR}
C {lab_pin.sym} 800 840 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} 760 840 0 0 {name=l76 lab=LN}
T {same load on both latch nodes} 760 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 840 0 0 {name=MBP2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 810 0 1 {name=l77 lab=SETB}
C {lab_pin.sym} 1060 870 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1060 840 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1020 840 0 0 {name=l80 lab=SET}
T {active-low set} 1020 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 840 0 0 {name=MBP2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 810 0 1 {name=l81 lab=VDDA}
C {lab_pin.sym} 1320 870 0 1 {name=l82 lab=SETB}
C {lab_pin.sym} 1320 840 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 1280 840 0 0 {name=l84 lab=SET}
T {active-low set} 1280 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 840 0 0 {name=MBN2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 810 0 1 {name=l85 lab=CLRB}
C {lab_pin.sym} 1580 870 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1580 840 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1540 840 0 0 {name=l88 lab=CLR}
T {active-low clear} 1540 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 840 0 0 {name=MBN2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 810 0 1 {name=l89 lab=VDDA}
C {lab_pin.sym} 1840 870 0 1 {name=l90 lab=CLRB}
C {lab_pin.sym} 1840 840 0 1 {name=l91 lab=VDDA}
C {lab_pin.sym} 1800 840 0 0 {name=l92 lab=CLR}
T {active-low clear} 1800 890 0 0 0.15 0.15 {}
T {SR latch: Q = NAND(SETB, QB), QB = NAND(CLRB, Q)} 0 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1260 0 0 {name=MQN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l101 lab=Q}
C {lab_pin.sym} 20 1290 0 1 {name=l102 lab=QM1}
C {lab_pin.sym} 20 1260 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} -20 1260 0 0 {name=l104 lab=SETB}
T {minimum logic} -20 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1260 0 0 {name=MQN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1230 0 1 {name=l109 lab=QM1}
C {lab_pin.sym} 540 1290 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 540 1260 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 500 1260 0 0 {name=l112 lab=QB}
T {minimum logic} 500 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1260 0 0 {name=MQP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1230 0 1 {name=l113 lab=VDDA}
C {lab_pin.sym} 800 1290 0 1 {name=l114 lab=Q}
C {lab_pin.sym} 800 1260 0 1 {name=l115 lab=VDDA}
C {lab_pin.sym} 760 1260 0 0 {name=l116 lab=SETB}
T {minimum logic} 760 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1260 0 0 {name=MQP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1230 0 1 {name=l121 lab=VDDA}
C {lab_pin.sym} 1320 1290 0 1 {name=l122 lab=Q}
C {lab_pin.sym} 1320 1260 0 1 {name=l123 lab=VDDA}
C {lab_pin.sym} 1280 1260 0 0 {name=l124 lab=QB}
T {minimum logic} 1280 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1260 0 0 {name=MQBN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1230 0 1 {name=l125 lab=QB}
C {lab_pin.sym} 1580 1290 0 1 {name=l126 lab=QBM}
C {lab_pin.sym} 1580 1260 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1540 1260 0 0 {name=l128 lab=CLRB}
T {minimum logic} 1540 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1260 0 0 {name=MQBN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1230 0 1 {name=l129 lab=QBM}
C {lab_pin.sym} 1840 1290 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 1840 1260 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1800 1260 0 0 {name=l132 lab=Q}
T {minimum logic} 1800 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1260 0 0 {name=MQBP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1230 0 1 {name=l133 lab=VDDA}
C {lab_pin.sym} 2100 1290 0 1 {name=l134 lab=QB}
C {lab_pin.sym} 2100 1260 0 1 {name=l135 lab=VDDA}
C {lab_pin.sym} 2060 1260 0 0 {name=l136 lab=CLRB}
T {minimum logic} 2060 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 1260 0 0 {name=MQBP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 1230 0 1 {name=l137 lab=VDDA}
C {lab_pin.sym} 2360 1290 0 1 {name=l138 lab=QB}
C {lab_pin.sym} 2360 1260 0 1 {name=l139 lab=VDDA}
C {lab_pin.sym} 2320 1260 0 0 {name=l140 lab=Q}
T {minimum logic} 2320 1310 0 0 0.15 0.15 {}
T {outputs, complementary while forced} 0 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1680 0 0 {name=MO1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l141 lab=DB}
C {lab_pin.sym} 20 1710 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 20 1680 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} -20 1680 0 0 {name=l144 lab=Q}
T {DB from Q alone} -20 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1680 0 0 {name=MO1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1650 0 1 {name=l145 lab=VDDA}
C {lab_pin.sym} 280 1710 0 1 {name=l146 lab=DB}
C {lab_pin.sym} 280 1680 0 1 {name=l147 lab=VDDA}
C {lab_pin.sym} 240 1680 0 0 {name=l148 lab=Q}
T {DB from Q alone} 240 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1680 0 0 {name=MO2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1650 0 1 {name=l149 lab=D}
C {lab_pin.sym} 540 1710 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 540 1680 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 500 1680 0 0 {name=l152 lab=DB}
T {drives DAC gates} 500 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1680 0 0 {name=MO2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1650 0 1 {name=l153 lab=VDDA}
C {lab_pin.sym} 800 1710 0 1 {name=l154 lab=D}
C {lab_pin.sym} 800 1680 0 1 {name=l155 lab=VDDA}
C {lab_pin.sym} 760 1680 0 0 {name=l156 lab=DB}
T {drives DAC gates} 760 1730 0 0 0.15 0.15 {}
T {estimated wire loads} 0 1920 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l157 lab=LP}
C {lab_pin.sym} 0 2430 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 2400 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 160 2370 0 0 {name=l159 lab=LN}
C {lab_pin.sym} 160 2430 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 2400 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 2370 0 0 {name=l161 lab=XP}
C {lab_pin.sym} 320 2430 0 0 {name=l162 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 2400 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 480 2370 0 0 {name=l163 lab=XN}
C {lab_pin.sym} 480 2430 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 2400 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 2370 0 0 {name=l165 lab=STBB}
C {lab_pin.sym} 640 2430 0 0 {name=l166 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 2400 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 2370 0 0 {name=l167 lab=CLK}
C {lab_pin.sym} 800 2430 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 2400 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 2370 0 0 {name=l169 lab=TAIL}
C {lab_pin.sym} 960 2430 0 0 {name=l170 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1120 2400 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1120 2370 0 0 {name=l171 lab=SET}
C {lab_pin.sym} 1120 2430 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1280 2400 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 2370 0 0 {name=l173 lab=SETB}
C {lab_pin.sym} 1280 2430 0 0 {name=l174 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 2400 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1440 2370 0 0 {name=l175 lab=CLR}
C {lab_pin.sym} 1440 2430 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 2400 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 2370 0 0 {name=l177 lab=CLRB}
C {lab_pin.sym} 1600 2430 0 0 {name=l178 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1920 2400 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1920 2370 0 0 {name=l181 lab=Q}
C {lab_pin.sym} 1920 2430 0 0 {name=l182 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2080 2400 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2080 2370 0 0 {name=l183 lab=QB}
C {lab_pin.sym} 2080 2430 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2240 2400 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2240 2370 0 0 {name=l185 lab=QM1}
C {lab_pin.sym} 2240 2430 0 0 {name=l186 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2560 2400 0 0 {name=CW17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2560 2370 0 0 {name=l189 lab=QBM}
C {lab_pin.sym} 2560 2430 0 0 {name=l190 lab=VSS}
T {latch and logic nets, so that no node between off devices floats on junction capacitance alone} 640 2460 0 0 0.15 0.15 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=STB}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=FORCE}
C {opin.sym} -400 -80 0 0 {name=p7 lab=D}
C {opin.sym} -400 -60 0 0 {name=p8 lab=DB}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 420 0 0 {name=MFD l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 390 0 1 {name=l204 lab=XN}
C {lab_pin.sym} 3140 450 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 3140 420 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 3100 420 0 0 {name=l207 lab=VSS}
T {off dummy, gives XN the drain load that MF gives XP; source on VSS, because a source on TAIL stopped the supply ramp} 3100 470 0 0 0.15 0.15 {}
