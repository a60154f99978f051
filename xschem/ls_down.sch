v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inverters on VDDL} 0 -180 0 0 0.3 0.3 {}
T {gate takes VDDA, PMOS off while IN is high} -20 50 0 0 0.15 0.15 {}
T {gate takes VDDA, PMOS off while IN is high} 240 50 0 0 0.15 0.15 {}
T {restores polarity for a standard-cell input} 500 50 0 0 0.15 0.15 {}
T {restores polarity for a standard-cell input} 760 50 0 0 0.15 0.15 {}
T {wire load} 0 620 0 0 0.3 0.3 {}
T {wire load} -20 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=INB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=VDDL}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=INB}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=INB}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=MP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=VDDL}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=OUT}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=VDDL}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l17 lab=INB}
C {lab_pin.sym} 0 830 0 0 {name=l18 lab=VSS}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=IN}
C {opin.sym} -400 -120 0 0 {name=p5 lab=OUT}
