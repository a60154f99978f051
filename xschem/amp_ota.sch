v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diode sinks IB 1 uA, L 4u for matching} 40 250 0 0 0.2 0.2 {}
T {tail 2 uA, 2x unit} 240 250 0 0 0.2 0.2 {}
T {weak inversion at 1 uA, 80 um2 against flicker noise} 140 50 0 0 0.2 0.2 {}
T {matches M1} 340 50 0 0 0.2 0.2 {}
T {load 1 uA, diode in common mode, 16 um2 against flicker noise} 140 -150 0 0 0.2 0.2 {}
T {matches M3} 340 -150 0 0 0.2 0.2 {}
T {senses stage 1 common mode, 0.9 MOhm sets stage 1 gain} 530 -150 0 0 0.2 0.2 {}
T {matches R1} 630 -150 0 0 0.2 0.2 {}
T {3 uA, 3x M3 mirror in common mode} 840 -150 0 0 0.2 0.2 {}
T {matches M6} 1040 -150 0 0 0.2 0.2 {}
T {sink 3 uA, gate from CMFB} 840 50 0 0 0.2 0.2 {}
T {matches M8} 1040 50 0 0 0.2 0.2 {}
T {nulls RHP zero, above 1/gm of M6} 1230 -150 0 0 0.2 0.2 {}
T {Miller cap sets GBW 1.4 MHz} 1230 50 0 0 0.2 0.2 {}
T {matches R3} 1430 -150 0 0 0.2 0.2 {}
T {matches C1} 1430 50 0 0 0.2 0.2 {}
T {holds CM error, 2x switched cap} 1630 -150 0 0 0.2 0.2 {}
T {matches C3} 1830 -150 0 0 0.2 0.2 {}
T {switched cap refreshes CM level} 1630 250 0 0 0.2 0.2 {}
T {matches C5} 1830 250 0 0 0.2 0.2 {}
T {switch, min L, small charge} 1640 550 0 0 0.2 0.2 {}
T {complements the NMOS switch} 1790 550 0 0 0.2 0.2 {}
T {switch, min L, small charge} 1640 750 0 0 0.2 0.2 {}
T {complements the NMOS switch} 1790 750 0 0 0.2 0.2 {}
T {switch, min L, small charge} 1640 950 0 0 0.2 0.2 {}
T {complements the NMOS switch} 1790 950 0 0 0.2 0.2 {}
T {switch, min L, small charge} 1640 1150 0 0 0.2 0.2 {}
T {complements the NMOS switch} 1790 1150 0 0 0.2 0.2 {}
T {switch, min L, small charge} 2040 550 0 0 0.2 0.2 {}
T {complements the NMOS switch} 2190 550 0 0 0.2 0.2 {}
T {switch, min L, small charge} 2040 750 0 0 0.2 0.2 {}
T {complements the NMOS switch} 2190 750 0 0 0.2 0.2 {}
T {switch, min L, small charge} 2040 950 0 0 0.2 0.2 {}
T {complements the NMOS switch} 2190 950 0 0 0.2 0.2 {}
T {switch, min L, small charge} 2040 1150 0 0 0.2 0.2 {}
T {complements the NMOS switch} 2190 1150 0 0 0.2 0.2 {}
T {stage 1 output wiring} 130 550 0 0 0.2 0.2 {}
T {stage 1 output wiring} 330 550 0 0 0.2 0.2 {}
T {output routing} 530 550 0 0 0.2 0.2 {}
T {output routing} 730 550 0 0 0.2 0.2 {}
T {CMFB control wiring} 930 550 0 0 0.2 0.2 {}
T {tail wiring} 1130 550 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=IB}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=VCM}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=INP}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=INN}
C {opin.sym} -400 -180 0 0 {name=p7 lab=OUTP}
C {opin.sym} -400 -160 0 0 {name=p8 lab=OUTN}
C {ipin.sym} -400 -140 0 0 {name=p9 lab=P1}
C {ipin.sym} -400 -120 0 0 {name=p10 lab=P1B}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=P2}
C {ipin.sym} -400 -80 0 0 {name=p12 lab=P2B}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M0 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p13 lab=IB}
C {lab_pin.sym} 20 330 0 1 {name=p14 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=p15 lab=IB}
C {lab_pin.sym} 20 300 0 1 {name=p16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=M5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=p17 lab=TAIL}
C {lab_pin.sym} 220 330 0 1 {name=p18 lab=VSS}
C {lab_pin.sym} 180 300 0 0 {name=p19 lab=IB}
C {lab_pin.sym} 220 300 0 1 {name=p20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=M1 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=p21 lab=X1}
C {lab_pin.sym} 120 130 0 1 {name=p22 lab=TAIL}
C {lab_pin.sym} 80 100 0 0 {name=p23 lab=INP}
C {lab_pin.sym} 120 100 0 1 {name=p24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=M2 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=p25 lab=X2}
C {lab_pin.sym} 320 130 0 1 {name=p26 lab=TAIL}
C {lab_pin.sym} 280 100 0 0 {name=p27 lab=INN}
C {lab_pin.sym} 320 100 0 1 {name=p28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -70 0 1 {name=p29 lab=X1}
C {lab_pin.sym} 120 -130 0 1 {name=p30 lab=VDDA}
C {lab_pin.sym} 80 -100 0 0 {name=p31 lab=CMD}
C {lab_pin.sym} 120 -100 0 1 {name=p32 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=p33 lab=X2}
C {lab_pin.sym} 320 -130 0 1 {name=p34 lab=VDDA}
C {lab_pin.sym} 280 -100 0 0 {name=p35 lab=CMD}
C {lab_pin.sym} 320 -100 0 1 {name=p36 lab=VDDA}
C {sg13g2_pr/rhigh.sym} 500 -100 0 0 {name=R1 w=0.5u l=300u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -130 0 0 {name=p37 lab=X1}
C {lab_pin.sym} 500 -70 0 0 {name=p38 lab=CMD}
C {sg13g2_pr/rhigh.sym} 600 -100 0 0 {name=R2 w=0.5u l=300u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 0 {name=p39 lab=X2}
C {lab_pin.sym} 600 -70 0 0 {name=p40 lab=CMD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=M6 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=p41 lab=OUTP}
C {lab_pin.sym} 820 -130 0 1 {name=p42 lab=VDDA}
C {lab_pin.sym} 780 -100 0 0 {name=p43 lab=X1}
C {lab_pin.sym} 820 -100 0 1 {name=p44 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=M7 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 1 {name=p45 lab=OUTN}
C {lab_pin.sym} 1020 -130 0 1 {name=p46 lab=VDDA}
C {lab_pin.sym} 980 -100 0 0 {name=p47 lab=X2}
C {lab_pin.sym} 1020 -100 0 1 {name=p48 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=M8 l=4u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=p49 lab=OUTP}
C {lab_pin.sym} 820 130 0 1 {name=p50 lab=VSS}
C {lab_pin.sym} 780 100 0 0 {name=p51 lab=CTRL}
C {lab_pin.sym} 820 100 0 1 {name=p52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=M9 l=4u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=p53 lab=OUTN}
C {lab_pin.sym} 1020 130 0 1 {name=p54 lab=VSS}
C {lab_pin.sym} 980 100 0 0 {name=p55 lab=CTRL}
C {lab_pin.sym} 1020 100 0 1 {name=p56 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 -100 0 0 {name=R3 w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -130 0 0 {name=p57 lab=X1}
C {lab_pin.sym} 1200 -70 0 0 {name=p58 lab=Z1}
C {sg13g2_pr/cap_cmim.sym} 1200 100 0 0 {name=C1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 70 0 0 {name=p59 lab=Z1}
C {lab_pin.sym} 1200 130 0 0 {name=p60 lab=OUTP}
C {sg13g2_pr/rppd.sym} 1400 -100 0 0 {name=R4 w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -130 0 0 {name=p61 lab=X2}
C {lab_pin.sym} 1400 -70 0 0 {name=p62 lab=Z2}
C {sg13g2_pr/cap_cmim.sym} 1400 100 0 0 {name=C2 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=p63 lab=Z2}
C {lab_pin.sym} 1400 130 0 0 {name=p64 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1600 -100 0 0 {name=C3 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -130 0 0 {name=p65 lab=OUTP}
C {lab_pin.sym} 1600 -70 0 0 {name=p66 lab=CTRL}
C {sg13g2_pr/cap_cmim.sym} 1800 -100 0 0 {name=C4 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -130 0 0 {name=p67 lab=OUTN}
C {lab_pin.sym} 1800 -70 0 0 {name=p68 lab=CTRL}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=C5 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=p69 lab=SP}
C {lab_pin.sym} 1600 330 0 0 {name=p70 lab=SC}
C {sg13g2_pr/cap_cmim.sym} 1800 300 0 0 {name=C6 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=p71 lab=SN}
C {lab_pin.sym} 1800 330 0 0 {name=p72 lab=SCN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=M20n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=p73 lab=SP}
C {lab_pin.sym} 1620 630 0 1 {name=p74 lab=VCM}
C {lab_pin.sym} 1580 600 0 0 {name=p75 lab=P1}
C {lab_pin.sym} 1620 600 0 1 {name=p76 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 600 0 0 {name=M20p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 630 0 1 {name=p77 lab=VCM}
C {lab_pin.sym} 1770 570 0 1 {name=p78 lab=SP}
C {lab_pin.sym} 1730 600 0 0 {name=p79 lab=P1B}
C {lab_pin.sym} 1770 600 0 1 {name=p80 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 800 0 0 {name=M21n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=p81 lab=SC}
C {lab_pin.sym} 1620 830 0 1 {name=p82 lab=IB}
C {lab_pin.sym} 1580 800 0 0 {name=p83 lab=P1}
C {lab_pin.sym} 1620 800 0 1 {name=p84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 800 0 0 {name=M21p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 830 0 1 {name=p85 lab=IB}
C {lab_pin.sym} 1770 770 0 1 {name=p86 lab=SC}
C {lab_pin.sym} 1730 800 0 0 {name=p87 lab=P1B}
C {lab_pin.sym} 1770 800 0 1 {name=p88 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1000 0 0 {name=M22n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=p89 lab=SP}
C {lab_pin.sym} 1620 1030 0 1 {name=p90 lab=OUTP}
C {lab_pin.sym} 1580 1000 0 0 {name=p91 lab=P2}
C {lab_pin.sym} 1620 1000 0 1 {name=p92 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 1000 0 0 {name=M22p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 1030 0 1 {name=p93 lab=OUTP}
C {lab_pin.sym} 1770 970 0 1 {name=p94 lab=SP}
C {lab_pin.sym} 1730 1000 0 0 {name=p95 lab=P2B}
C {lab_pin.sym} 1770 1000 0 1 {name=p96 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=M23n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=p97 lab=SC}
C {lab_pin.sym} 1620 1230 0 1 {name=p98 lab=CTRL}
C {lab_pin.sym} 1580 1200 0 0 {name=p99 lab=P2}
C {lab_pin.sym} 1620 1200 0 1 {name=p100 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 1200 0 0 {name=M23p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 1230 0 1 {name=p101 lab=CTRL}
C {lab_pin.sym} 1770 1170 0 1 {name=p102 lab=SC}
C {lab_pin.sym} 1730 1200 0 0 {name=p103 lab=P2B}
C {lab_pin.sym} 1770 1200 0 1 {name=p104 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=M24n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=p105 lab=SN}
C {lab_pin.sym} 2020 630 0 1 {name=p106 lab=VCM}
C {lab_pin.sym} 1980 600 0 0 {name=p107 lab=P1}
C {lab_pin.sym} 2020 600 0 1 {name=p108 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2150 600 0 0 {name=M24p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 630 0 1 {name=p109 lab=VCM}
C {lab_pin.sym} 2170 570 0 1 {name=p110 lab=SN}
C {lab_pin.sym} 2130 600 0 0 {name=p111 lab=P1B}
C {lab_pin.sym} 2170 600 0 1 {name=p112 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 800 0 0 {name=M25n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=p113 lab=SCN}
C {lab_pin.sym} 2020 830 0 1 {name=p114 lab=IB}
C {lab_pin.sym} 1980 800 0 0 {name=p115 lab=P1}
C {lab_pin.sym} 2020 800 0 1 {name=p116 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2150 800 0 0 {name=M25p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 830 0 1 {name=p117 lab=IB}
C {lab_pin.sym} 2170 770 0 1 {name=p118 lab=SCN}
C {lab_pin.sym} 2130 800 0 0 {name=p119 lab=P1B}
C {lab_pin.sym} 2170 800 0 1 {name=p120 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1000 0 0 {name=M26n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=p121 lab=SN}
C {lab_pin.sym} 2020 1030 0 1 {name=p122 lab=OUTN}
C {lab_pin.sym} 1980 1000 0 0 {name=p123 lab=P2}
C {lab_pin.sym} 2020 1000 0 1 {name=p124 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2150 1000 0 0 {name=M26p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 1030 0 1 {name=p125 lab=OUTN}
C {lab_pin.sym} 2170 970 0 1 {name=p126 lab=SN}
C {lab_pin.sym} 2130 1000 0 0 {name=p127 lab=P2B}
C {lab_pin.sym} 2170 1000 0 1 {name=p128 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=M27n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=p129 lab=SCN}
C {lab_pin.sym} 2020 1230 0 1 {name=p130 lab=CTRL}
C {lab_pin.sym} 1980 1200 0 0 {name=p131 lab=P2}
C {lab_pin.sym} 2020 1200 0 1 {name=p132 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2150 1200 0 0 {name=M27p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 1230 0 1 {name=p133 lab=CTRL}
C {lab_pin.sym} 2170 1170 0 1 {name=p134 lab=SCN}
C {lab_pin.sym} 2130 1200 0 0 {name=p135 lab=P2B}
C {lab_pin.sym} 2170 1200 0 1 {name=p136 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 100 600 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=p137 lab=X1}
C {lab_pin.sym} 100 630 0 0 {name=p138 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=p139 lab=X2}
C {lab_pin.sym} 300 630 0 0 {name=p140 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 600 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=p141 lab=OUTP}
C {lab_pin.sym} 500 630 0 0 {name=p142 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 600 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=p143 lab=OUTN}
C {lab_pin.sym} 700 630 0 0 {name=p144 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=p145 lab=CTRL}
C {lab_pin.sym} 900 630 0 0 {name=p146 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 600 0 0 {name=C12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=p147 lab=TAIL}
C {lab_pin.sym} 1100 630 0 0 {name=p148 lab=VSS}
