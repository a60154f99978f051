v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cross-coupled shifter} 0 620 0 0 0.3 0.3 {}
T {W 4u beats MP1 at ss, 3.6 V, -40 C, VDDL 1.08 V} -20 850 0 0 0.15 0.15 {}
T {W 4u beats MP2, source on IN in place of an inverter} 240 850 0 0 0.15 0.15 {}
T {W/L 1/16 limits the pull-up to a few uA} 500 850 0 0 0.15 0.15 {}
T {W/L 1/16 limits the pull-up to a few uA} 760 850 0 0 0.15 0.15 {}
T {output inverters} 0 1420 0 0 0.3 0.3 {}
T {drives 0.3 pF in tens of ns} -20 1650 0 0 0.15 0.15 {}
T {drives 0.3 pF in tens of ns} 240 1650 0 0 0.15 0.15 {}
T {drives 0.3 pF in tens of ns} 500 1650 0 0 0.15 0.15 {}
T {drives 0.3 pF in tens of ns} 760 1650 0 0 0.15 0.15 {}
T {wire load} 0 2220 0 0 0.3 0.3 {}
T {wire load} -20 2450 0 0 0.15 0.15 {}
T {wire load} 240 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l9 lab=NB}
C {lab_pin.sym} -20 800 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 830 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 800 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l13 lab=NA}
C {lab_pin.sym} 240 800 0 0 {name=l14 lab=VDDL}
C {lab_pin.sym} 280 830 0 1 {name=l15 lab=IN}
C {lab_pin.sym} 280 800 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 800 0 0 {name=MP1 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 500 800 0 0 {name=l18 lab=NA}
C {lab_pin.sym} 540 830 0 1 {name=l19 lab=NB}
C {lab_pin.sym} 540 800 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 800 0 0 {name=MP2 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 760 800 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 800 830 0 1 {name=l23 lab=NA}
C {lab_pin.sym} 800 800 0 1 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MNO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} -20 1600 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 20 1630 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1600 0 0 {name=MPO l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 240 1600 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 280 1630 0 1 {name=l31 lab=OUT}
C {lab_pin.sym} 280 1600 0 1 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1600 0 0 {name=MNOB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l33 lab=OUTB}
C {lab_pin.sym} 500 1600 0 0 {name=l34 lab=NA}
C {lab_pin.sym} 540 1630 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 540 1600 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1600 0 0 {name=MPOB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 760 1600 0 0 {name=l38 lab=NA}
C {lab_pin.sym} 800 1630 0 1 {name=l39 lab=OUTB}
C {lab_pin.sym} 800 1600 0 1 {name=l40 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l41 lab=NA}
C {lab_pin.sym} 0 2430 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 2400 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 2370 0 0 {name=l43 lab=NB}
C {lab_pin.sym} 260 2430 0 0 {name=l44 lab=VSS}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=IN}
C {opin.sym} -400 -120 0 0 {name=p5 lab=OUT}
C {opin.sym} -400 -100 0 0 {name=p6 lab=OUTB}
