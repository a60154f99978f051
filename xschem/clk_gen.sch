v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase 1 enable and timing element} 0 -180 0 0 0.3 0.3 {}
T {drives the NAND, waits for P2D} -20 50 0 0 0.15 0.15 {}
T {drives the NAND, waits for P2D} 240 50 0 0 0.15 0.15 {}
T {drives the NAND, waits for P2D} 500 50 0 0 0.15 0.15 {}
T {drives the NAND, waits for P2D} 760 50 0 0 0.15 0.15 {}
T {L 10u sets the non-overlap, 68 ns at ss, 3.6 V, -40 C} 1020 50 0 0 0.15 0.15 {}
T {L 2.5u sets the bottom-plate delay, 41 ns there} 1280 50 0 0 0.15 0.15 {}
T {600 fF ramp for both delays} 1540 50 0 0 0.15 0.15 {}
T {L 1u limits crowbar on the ramp} 1800 50 0 0 0.15 0.15 {}
T {L 1u limits crowbar on the ramp} 2060 50 0 0 0.15 0.15 {}
T {wire load} 2320 50 0 0 0.15 0.15 {}
T {wire load} 2580 50 0 0 0.15 0.15 {}
T {phase 1 drivers} 0 820 0 0 0.3 0.3 {}
T {1 pF, opens at once, closes after the ramp} -20 1050 0 0 0.15 0.15 {}
T {1 pF, opens at once, closes after the ramp} 240 1050 0 0 0.15 0.15 {}
T {1 pF, opens at once, closes after the ramp} 500 1050 0 0 0.15 0.15 {}
T {1 pF, opens at once, closes after the ramp} 760 1050 0 0 0.15 0.15 {}
T {1 pF in under 10 ns} 1020 1050 0 0 0.15 0.15 {}
T {1 pF in under 10 ns} 1280 1050 0 0 0.15 0.15 {}
T {1 pF in under 10 ns} 1540 1050 0 0 0.15 0.15 {}
T {1 pF in under 10 ns} 1800 1050 0 0 0.15 0.15 {}
T {1 pF in under 10 ns} 2060 1050 0 0 0.15 0.15 {}
T {1 pF in under 10 ns} 2320 1050 0 0 0.15 0.15 {}
T {integrator 2 phase 1, gated before the delay} 0 1820 0 0 0.3 0.3 {}
T {phase 1 unless RST1, before the ramp} -20 2050 0 0 0.15 0.15 {}
T {phase 1 unless RST1, before the ramp} 240 2050 0 0 0.15 0.15 {}
T {phase 1 unless RST1, before the ramp} 500 2050 0 0 0.15 0.15 {}
T {phase 1 unless RST1, before the ramp} 760 2050 0 0 0.15 0.15 {}
T {phase 1 unless RST1, before the ramp} 1020 2050 0 0 0.15 0.15 {}
T {phase 1 unless RST1, before the ramp} 1280 2050 0 0 0.15 0.15 {}
T {matches MNS1} 1540 2050 0 0 0.15 0.15 {}
T {matches MPS1} 1800 2050 0 0 0.15 0.15 {}
T {matches C1} 2060 2050 0 0 0.15 0.15 {}
T {L 1u limits crowbar on the ramp} 2320 2050 0 0 0.15 0.15 {}
T {L 1u limits crowbar on the ramp} 2580 2050 0 0 0.15 0.15 {}
T {0.3 pF, opens at once, closes after the ramp} 2840 2050 0 0 0.15 0.15 {}
T {0.3 pF, opens at once, closes after the ramp} -20 2450 0 0 0.15 0.15 {}
T {0.3 pF, opens at once, closes after the ramp} 240 2450 0 0 0.15 0.15 {}
T {0.3 pF, opens at once, closes after the ramp} 500 2450 0 0 0.15 0.15 {}
T {0.3 pF in about 10 ns} 760 2450 0 0 0.15 0.15 {}
T {0.3 pF in about 10 ns} 1020 2450 0 0 0.15 0.15 {}
T {0.3 pF in about 10 ns} 1280 2450 0 0 0.15 0.15 {}
T {0.3 pF in about 10 ns} 1540 2450 0 0 0.15 0.15 {}
T {0.3 pF in about 10 ns} 1800 2450 0 0 0.15 0.15 {}
T {0.3 pF in about 10 ns} 2060 2450 0 0 0.15 0.15 {}
T {wire load} 2320 2450 0 0 0.15 0.15 {}
T {wire load} 2580 2450 0 0 0.15 0.15 {}
T {phase 2 enable and timing element} 0 3220 0 0 0.3 0.3 {}
T {waits for P1D and I2P1D} -20 3450 0 0 0.15 0.15 {}
T {waits for P1D and I2P1D} 240 3450 0 0 0.15 0.15 {}
T {waits for P1D and I2P1D} 500 3450 0 0 0.15 0.15 {}
T {waits for P1D and I2P1D} 760 3450 0 0 0.15 0.15 {}
T {waits for P1D and I2P1D} 1020 3450 0 0 0.15 0.15 {}
T {waits for P1D and I2P1D} 1280 3450 0 0 0.15 0.15 {}
T {matches MNS1} 1540 3450 0 0 0.15 0.15 {}
T {matches MPS1} 1800 3450 0 0 0.15 0.15 {}
T {matches C1} 2060 3450 0 0 0.15 0.15 {}
T {L 1u limits crowbar on the ramp} 2320 3450 0 0 0.15 0.15 {}
T {L 1u limits crowbar on the ramp} 2580 3450 0 0 0.15 0.15 {}
T {wire load} 2840 3450 0 0 0.15 0.15 {}
T {wire load} -20 3850 0 0 0.15 0.15 {}
T {phase 2 drivers and strobe} 0 4620 0 0 0.3 0.3 {}
T {1 pF, opens at once, closes after the ramp} -20 4850 0 0 0.15 0.15 {}
T {1 pF, opens at once, closes after the ramp} 240 4850 0 0 0.15 0.15 {}
T {1 pF, opens at once, closes after the ramp} 500 4850 0 0 0.15 0.15 {}
T {1 pF, opens at once, closes after the ramp} 760 4850 0 0 0.15 0.15 {}
T {1 pF in under 10 ns} 1020 4850 0 0 0.15 0.15 {}
T {1 pF in under 10 ns} 1280 4850 0 0 0.15 0.15 {}
T {1 pF in under 10 ns} 1540 4850 0 0 0.15 0.15 {}
T {1 pF in under 10 ns} 1800 4850 0 0 0.15 0.15 {}
T {1 pF in under 10 ns} 2060 4850 0 0 0.15 0.15 {}
T {1 pF in under 10 ns} 2320 4850 0 0 0.15 0.15 {}
T {strobes as P1D opens, before P2 closes} 2580 4850 0 0 0.15 0.15 {}
T {Cs2 loading V1 at P2 flipped decisions} 2580 4880 0 0 0.15 0.15 {}
T {0.3 pF in about 10 ns} 2840 4850 0 0 0.15 0.15 {}
T {RST1 and RST2 taken in phase 2, held through phase 1} 0 5620 0 0 0.3 0.3 {}
T {open in phase 2} -20 5850 0 0 0.15 0.15 {}
T {open in phase 2} 240 5850 0 0 0.15 0.15 {}
T {latch inverter} 500 5850 0 0 0.15 0.15 {}
T {latch inverter} 760 5850 0 0 0.15 0.15 {}
T {L 4u keeper loses to any driver} 1020 5850 0 0 0.15 0.15 {}
T {L 4u keeper loses to any driver} 1280 5850 0 0 0.15 0.15 {}
T {wire load} 1540 5850 0 0 0.15 0.15 {}
T {open in phase 2} 1800 5850 0 0 0.15 0.15 {}
T {open in phase 2} 2060 5850 0 0 0.15 0.15 {}
T {latch inverter} 2320 5850 0 0 0.15 0.15 {}
T {latch inverter} 2580 5850 0 0 0.15 0.15 {}
T {L 4u keeper loses to any driver} 2840 5850 0 0 0.15 0.15 {}
T {L 4u keeper loses to any driver} -20 6250 0 0 0.15 0.15 {}
T {wire load} 240 6250 0 0 0.15 0.15 {}
T {resets in phase 1 only} 0 7020 0 0 0.3 0.3 {}
T {0.3 pF in about 10 ns} -20 7250 0 0 0.15 0.15 {}
T {0.3 pF in about 10 ns} 240 7250 0 0 0.15 0.15 {}
T {0.3 pF in about 10 ns} 500 7250 0 0 0.15 0.15 {}
T {0.3 pF in about 10 ns} 760 7250 0 0 0.15 0.15 {}
T {0.3 pF in about 10 ns} 1020 7250 0 0 0.15 0.15 {}
T {0.3 pF in about 10 ns} 1280 7250 0 0 0.15 0.15 {}
T {0.3 pF in about 10 ns} 1540 7250 0 0 0.15 0.15 {}
T {0.3 pF in about 10 ns} 1800 7250 0 0 0.15 0.15 {}
T {0.3 pF in about 10 ns} 2060 7250 0 0 0.15 0.15 {}
T {0.3 pF in about 10 ns} 2320 7250 0 0 0.15 0.15 {}
T {0.3 pF in about 10 ns} 2580 7250 0 0 0.15 0.15 {}
T {0.3 pF in about 10 ns} 2840 7250 0 0 0.15 0.15 {}
T {REV to the integrators at the start of phase 1} 0 8020 0 0 0.3 0.3 {}
T {master open in phase 2} -20 8250 0 0 0.15 0.15 {}
T {master open in phase 2} 240 8250 0 0 0.15 0.15 {}
T {latch inverter} 500 8250 0 0 0.15 0.15 {}
T {latch inverter} 760 8250 0 0 0.15 0.15 {}
T {L 4u keeper loses to any driver} 1020 8250 0 0 0.15 0.15 {}
T {L 4u keeper loses to any driver} 1280 8250 0 0 0.15 0.15 {}
T {wire load} 1540 8250 0 0 0.15 0.15 {}
T {slave open in phase 1} 1800 8250 0 0 0.15 0.15 {}
T {slave open in phase 1} 2060 8250 0 0 0.15 0.15 {}
T {latch inverter} 2320 8250 0 0 0.15 0.15 {}
T {latch inverter} 2580 8250 0 0 0.15 0.15 {}
T {L 4u keeper loses to any driver} 2840 8250 0 0 0.15 0.15 {}
T {L 4u keeper loses to any driver} -20 8650 0 0 0.15 0.15 {}
T {wire load} 240 8650 0 0 0.15 0.15 {}
T {0.3 pF in about 10 ns} 500 8650 0 0 0.15 0.15 {}
T {0.3 pF in about 10 ns} 760 8650 0 0 0.15 0.15 {}
T {0.3 pF in about 10 ns} 1020 8650 0 0 0.15 0.15 {}
T {0.3 pF in about 10 ns} 1280 8650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNG1A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLKB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MNG1B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=A1}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=P2D}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MPG1A l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=CLKB}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=XG1}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=MPG1B l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=XG1}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=P2D}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=A1}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MNS1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=N1}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=A1}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MPS1 l=2.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=A1}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=N1}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l25 lab=N1}
C {lab_pin.sym} 1560 30 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 0 0 0 {name=MNX1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l27 lab=X1}
C {lab_pin.sym} 1800 0 0 0 {name=l28 lab=N1}
C {lab_pin.sym} 1840 30 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1840 0 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 0 0 0 {name=MPX1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 2060 0 0 0 {name=l32 lab=N1}
C {lab_pin.sym} 2100 30 0 1 {name=l33 lab=X1}
C {lab_pin.sym} 2100 0 0 1 {name=l34 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 2340 0 0 0 {name=CWA1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2340 -30 0 0 {name=l35 lab=A1}
C {lab_pin.sym} 2340 30 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 0 0 0 {name=CWX1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l37 lab=X1}
C {lab_pin.sym} 2600 30 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MND1A l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l39 lab=P1B}
C {lab_pin.sym} -20 1000 0 0 {name=l40 lab=A1}
C {lab_pin.sym} 20 1030 0 1 {name=l41 lab=XD1}
C {lab_pin.sym} 20 1000 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1000 0 0 {name=MND1B l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 1 {name=l43 lab=XD1}
C {lab_pin.sym} 240 1000 0 0 {name=l44 lab=X1}
C {lab_pin.sym} 280 1030 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 280 1000 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1000 0 0 {name=MPD1A l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 500 1000 0 0 {name=l48 lab=A1}
C {lab_pin.sym} 540 1030 0 1 {name=l49 lab=P1B}
C {lab_pin.sym} 540 1000 0 1 {name=l50 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1000 0 0 {name=MPD1B l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 760 1000 0 0 {name=l52 lab=X1}
C {lab_pin.sym} 800 1030 0 1 {name=l53 lab=P1B}
C {lab_pin.sym} 800 1000 0 1 {name=l54 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1000 0 0 {name=MNP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l55 lab=P1}
C {lab_pin.sym} 1020 1000 0 0 {name=l56 lab=P1B}
C {lab_pin.sym} 1060 1030 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1060 1000 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1000 0 0 {name=MPP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 1280 1000 0 0 {name=l60 lab=P1B}
C {lab_pin.sym} 1320 1030 0 1 {name=l61 lab=P1}
C {lab_pin.sym} 1320 1000 0 1 {name=l62 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1000 0 0 {name=MNP1DB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 970 0 1 {name=l63 lab=P1DB}
C {lab_pin.sym} 1540 1000 0 0 {name=l64 lab=X1}
C {lab_pin.sym} 1580 1030 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1580 1000 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1000 0 0 {name=MPP1DB l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 970 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 1800 1000 0 0 {name=l68 lab=X1}
C {lab_pin.sym} 1840 1030 0 1 {name=l69 lab=P1DB}
C {lab_pin.sym} 1840 1000 0 1 {name=l70 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1000 0 0 {name=MNP1D l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 970 0 1 {name=l71 lab=P1D}
C {lab_pin.sym} 2060 1000 0 0 {name=l72 lab=P1DB}
C {lab_pin.sym} 2100 1030 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 2100 1000 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 1000 0 0 {name=MPP1D l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 970 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} 2320 1000 0 0 {name=l76 lab=P1DB}
C {lab_pin.sym} 2360 1030 0 1 {name=l77 lab=P1D}
C {lab_pin.sym} 2360 1000 0 1 {name=l78 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=MNGIA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l79 lab=AI}
C {lab_pin.sym} -20 2000 0 0 {name=l80 lab=RST1L}
C {lab_pin.sym} 20 2030 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 20 2000 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2000 0 0 {name=MNGIB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1970 0 1 {name=l83 lab=AI}
C {lab_pin.sym} 240 2000 0 0 {name=l84 lab=CLKB}
C {lab_pin.sym} 280 2030 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 280 2000 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2000 0 0 {name=MNGIC l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1970 0 1 {name=l87 lab=AI}
C {lab_pin.sym} 500 2000 0 0 {name=l88 lab=P2D}
C {lab_pin.sym} 540 2030 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 540 2000 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2000 0 0 {name=MPGIA l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1970 0 1 {name=l91 lab=VDDA}
C {lab_pin.sym} 760 2000 0 0 {name=l92 lab=RST1L}
C {lab_pin.sym} 800 2030 0 1 {name=l93 lab=XGI}
C {lab_pin.sym} 800 2000 0 1 {name=l94 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2000 0 0 {name=MPGIB l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 1 {name=l95 lab=XGI}
C {lab_pin.sym} 1020 2000 0 0 {name=l96 lab=CLKB}
C {lab_pin.sym} 1060 2030 0 1 {name=l97 lab=YGI}
C {lab_pin.sym} 1060 2000 0 1 {name=l98 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2000 0 0 {name=MPGIC l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1970 0 1 {name=l99 lab=YGI}
C {lab_pin.sym} 1280 2000 0 0 {name=l100 lab=P2D}
C {lab_pin.sym} 1320 2030 0 1 {name=l101 lab=AI}
C {lab_pin.sym} 1320 2000 0 1 {name=l102 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 2000 0 0 {name=MNSI l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1970 0 1 {name=l103 lab=NI}
C {lab_pin.sym} 1540 2000 0 0 {name=l104 lab=AI}
C {lab_pin.sym} 1580 2030 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1580 2000 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 2000 0 0 {name=MPSI l=2.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1970 0 1 {name=l107 lab=VDDA}
C {lab_pin.sym} 1800 2000 0 0 {name=l108 lab=AI}
C {lab_pin.sym} 1840 2030 0 1 {name=l109 lab=NI}
C {lab_pin.sym} 1840 2000 0 1 {name=l110 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 2080 2000 0 0 {name=CI model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 1970 0 0 {name=l111 lab=NI}
C {lab_pin.sym} 2080 2030 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 2000 0 0 {name=MNXI l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1970 0 1 {name=l113 lab=XI}
C {lab_pin.sym} 2320 2000 0 0 {name=l114 lab=NI}
C {lab_pin.sym} 2360 2030 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 2360 2000 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 2000 0 0 {name=MPXI l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1970 0 1 {name=l117 lab=VDDA}
C {lab_pin.sym} 2580 2000 0 0 {name=l118 lab=NI}
C {lab_pin.sym} 2620 2030 0 1 {name=l119 lab=XI}
C {lab_pin.sym} 2620 2000 0 1 {name=l120 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 2000 0 0 {name=MNDIA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 1970 0 1 {name=l121 lab=I2P1B}
C {lab_pin.sym} 2840 2000 0 0 {name=l122 lab=AI}
C {lab_pin.sym} 2880 2030 0 1 {name=l123 lab=XDI}
C {lab_pin.sym} 2880 2000 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=MNDIB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l125 lab=XDI}
C {lab_pin.sym} -20 2400 0 0 {name=l126 lab=XI}
C {lab_pin.sym} 20 2430 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 20 2400 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2400 0 0 {name=MPDIA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2370 0 1 {name=l129 lab=VDDA}
C {lab_pin.sym} 240 2400 0 0 {name=l130 lab=AI}
C {lab_pin.sym} 280 2430 0 1 {name=l131 lab=I2P1B}
C {lab_pin.sym} 280 2400 0 1 {name=l132 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2400 0 0 {name=MPDIB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2370 0 1 {name=l133 lab=VDDA}
C {lab_pin.sym} 500 2400 0 0 {name=l134 lab=XI}
C {lab_pin.sym} 540 2430 0 1 {name=l135 lab=I2P1B}
C {lab_pin.sym} 540 2400 0 1 {name=l136 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2400 0 0 {name=MNI2P1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2370 0 1 {name=l137 lab=I2P1}
C {lab_pin.sym} 760 2400 0 0 {name=l138 lab=I2P1B}
C {lab_pin.sym} 800 2430 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 800 2400 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2400 0 0 {name=MPI2P1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2370 0 1 {name=l141 lab=VDDA}
C {lab_pin.sym} 1020 2400 0 0 {name=l142 lab=I2P1B}
C {lab_pin.sym} 1060 2430 0 1 {name=l143 lab=I2P1}
C {lab_pin.sym} 1060 2400 0 1 {name=l144 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 2400 0 0 {name=MNI2P1DB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2370 0 1 {name=l145 lab=I2P1DB}
C {lab_pin.sym} 1280 2400 0 0 {name=l146 lab=XI}
C {lab_pin.sym} 1320 2430 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1320 2400 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 2400 0 0 {name=MPI2P1DB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2370 0 1 {name=l149 lab=VDDA}
C {lab_pin.sym} 1540 2400 0 0 {name=l150 lab=XI}
C {lab_pin.sym} 1580 2430 0 1 {name=l151 lab=I2P1DB}
C {lab_pin.sym} 1580 2400 0 1 {name=l152 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 2400 0 0 {name=MNI2P1D l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2370 0 1 {name=l153 lab=I2P1D}
C {lab_pin.sym} 1800 2400 0 0 {name=l154 lab=I2P1DB}
C {lab_pin.sym} 1840 2430 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1840 2400 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 2400 0 0 {name=MPI2P1D l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 2370 0 1 {name=l157 lab=VDDA}
C {lab_pin.sym} 2060 2400 0 0 {name=l158 lab=I2P1DB}
C {lab_pin.sym} 2100 2430 0 1 {name=l159 lab=I2P1D}
C {lab_pin.sym} 2100 2400 0 1 {name=l160 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 2340 2400 0 0 {name=CWAI model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2340 2370 0 0 {name=l161 lab=AI}
C {lab_pin.sym} 2340 2430 0 0 {name=l162 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 2400 0 0 {name=CWXI model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2600 2370 0 0 {name=l163 lab=XI}
C {lab_pin.sym} 2600 2430 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3400 0 0 {name=MNG2A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l165 lab=A2}
C {lab_pin.sym} -20 3400 0 0 {name=l166 lab=CLK}
C {lab_pin.sym} 20 3430 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 20 3400 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 3400 0 0 {name=MNG2B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3370 0 1 {name=l169 lab=A2}
C {lab_pin.sym} 240 3400 0 0 {name=l170 lab=P1D}
C {lab_pin.sym} 280 3430 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 280 3400 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3400 0 0 {name=MNG2C l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3370 0 1 {name=l173 lab=A2}
C {lab_pin.sym} 500 3400 0 0 {name=l174 lab=I2P1D}
C {lab_pin.sym} 540 3430 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 540 3400 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 3400 0 0 {name=MPG2A l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 3370 0 1 {name=l177 lab=VDDA}
C {lab_pin.sym} 760 3400 0 0 {name=l178 lab=CLK}
C {lab_pin.sym} 800 3430 0 1 {name=l179 lab=XG2}
C {lab_pin.sym} 800 3400 0 1 {name=l180 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 3400 0 0 {name=MPG2B l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3370 0 1 {name=l181 lab=XG2}
C {lab_pin.sym} 1020 3400 0 0 {name=l182 lab=P1D}
C {lab_pin.sym} 1060 3430 0 1 {name=l183 lab=YG2}
C {lab_pin.sym} 1060 3400 0 1 {name=l184 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 3400 0 0 {name=MPG2C l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 3370 0 1 {name=l185 lab=YG2}
C {lab_pin.sym} 1280 3400 0 0 {name=l186 lab=I2P1D}
C {lab_pin.sym} 1320 3430 0 1 {name=l187 lab=A2}
C {lab_pin.sym} 1320 3400 0 1 {name=l188 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 3400 0 0 {name=MNS2 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3370 0 1 {name=l189 lab=N2}
C {lab_pin.sym} 1540 3400 0 0 {name=l190 lab=A2}
C {lab_pin.sym} 1580 3430 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 1580 3400 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 3400 0 0 {name=MPS2 l=2.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 3370 0 1 {name=l193 lab=VDDA}
C {lab_pin.sym} 1800 3400 0 0 {name=l194 lab=A2}
C {lab_pin.sym} 1840 3430 0 1 {name=l195 lab=N2}
C {lab_pin.sym} 1840 3400 0 1 {name=l196 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 2080 3400 0 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 3370 0 0 {name=l197 lab=N2}
C {lab_pin.sym} 2080 3430 0 0 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 3400 0 0 {name=MNX2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 3370 0 1 {name=l199 lab=X2}
C {lab_pin.sym} 2320 3400 0 0 {name=l200 lab=N2}
C {lab_pin.sym} 2360 3430 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 2360 3400 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 3400 0 0 {name=MPX2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 3370 0 1 {name=l203 lab=VDDA}
C {lab_pin.sym} 2580 3400 0 0 {name=l204 lab=N2}
C {lab_pin.sym} 2620 3430 0 1 {name=l205 lab=X2}
C {lab_pin.sym} 2620 3400 0 1 {name=l206 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 2860 3400 0 0 {name=CWA2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2860 3370 0 0 {name=l207 lab=A2}
C {lab_pin.sym} 2860 3430 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 3800 0 0 {name=CWX2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 3770 0 0 {name=l209 lab=X2}
C {lab_pin.sym} 0 3830 0 0 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4800 0 0 {name=MND2A l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4770 0 1 {name=l211 lab=P2B}
C {lab_pin.sym} -20 4800 0 0 {name=l212 lab=A2}
C {lab_pin.sym} 20 4830 0 1 {name=l213 lab=XD2}
C {lab_pin.sym} 20 4800 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 4800 0 0 {name=MND2B l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 4770 0 1 {name=l215 lab=XD2}
C {lab_pin.sym} 240 4800 0 0 {name=l216 lab=X2}
C {lab_pin.sym} 280 4830 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 280 4800 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 4800 0 0 {name=MPD2A l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 4770 0 1 {name=l219 lab=VDDA}
C {lab_pin.sym} 500 4800 0 0 {name=l220 lab=A2}
C {lab_pin.sym} 540 4830 0 1 {name=l221 lab=P2B}
C {lab_pin.sym} 540 4800 0 1 {name=l222 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 4800 0 0 {name=MPD2B l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 4770 0 1 {name=l223 lab=VDDA}
C {lab_pin.sym} 760 4800 0 0 {name=l224 lab=X2}
C {lab_pin.sym} 800 4830 0 1 {name=l225 lab=P2B}
C {lab_pin.sym} 800 4800 0 1 {name=l226 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 4800 0 0 {name=MNP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 4770 0 1 {name=l227 lab=P2}
C {lab_pin.sym} 1020 4800 0 0 {name=l228 lab=P2B}
C {lab_pin.sym} 1060 4830 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 1060 4800 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 4800 0 0 {name=MPP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 4770 0 1 {name=l231 lab=VDDA}
C {lab_pin.sym} 1280 4800 0 0 {name=l232 lab=P2B}
C {lab_pin.sym} 1320 4830 0 1 {name=l233 lab=P2}
C {lab_pin.sym} 1320 4800 0 1 {name=l234 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 4800 0 0 {name=MNP2DB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 4770 0 1 {name=l235 lab=P2DB}
C {lab_pin.sym} 1540 4800 0 0 {name=l236 lab=X2}
C {lab_pin.sym} 1580 4830 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 1580 4800 0 1 {name=l238 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 4800 0 0 {name=MPP2DB l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 4770 0 1 {name=l239 lab=VDDA}
C {lab_pin.sym} 1800 4800 0 0 {name=l240 lab=X2}
C {lab_pin.sym} 1840 4830 0 1 {name=l241 lab=P2DB}
C {lab_pin.sym} 1840 4800 0 1 {name=l242 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 4800 0 0 {name=MNP2D l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 4770 0 1 {name=l243 lab=P2D}
C {lab_pin.sym} 2060 4800 0 0 {name=l244 lab=P2DB}
C {lab_pin.sym} 2100 4830 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 2100 4800 0 1 {name=l246 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 4800 0 0 {name=MPP2D l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 4770 0 1 {name=l247 lab=VDDA}
C {lab_pin.sym} 2320 4800 0 0 {name=l248 lab=P2DB}
C {lab_pin.sym} 2360 4830 0 1 {name=l249 lab=P2D}
C {lab_pin.sym} 2360 4800 0 1 {name=l250 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 4800 0 0 {name=MNSTB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 4770 0 1 {name=l251 lab=STB}
C {lab_pin.sym} 2580 4800 0 0 {name=l252 lab=P1D}
C {lab_pin.sym} 2620 4830 0 1 {name=l253 lab=VSS}
C {lab_pin.sym} 2620 4800 0 1 {name=l254 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 4800 0 0 {name=MPSTB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 4770 0 1 {name=l255 lab=VDDA}
C {lab_pin.sym} 2840 4800 0 0 {name=l256 lab=P1D}
C {lab_pin.sym} 2880 4830 0 1 {name=l257 lab=STB}
C {lab_pin.sym} 2880 4800 0 1 {name=l258 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5800 0 0 {name=MNTRST1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5770 0 1 {name=l259 lab=RST1L}
C {lab_pin.sym} -20 5800 0 0 {name=l260 lab=A2}
C {lab_pin.sym} 20 5830 0 1 {name=l261 lab=RST1}
C {lab_pin.sym} 20 5800 0 1 {name=l262 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 5800 0 0 {name=MPTRST1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 5770 0 1 {name=l263 lab=RST1}
C {lab_pin.sym} 240 5800 0 0 {name=l264 lab=P2B}
C {lab_pin.sym} 280 5830 0 1 {name=l265 lab=RST1L}
C {lab_pin.sym} 280 5800 0 1 {name=l266 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 5800 0 0 {name=MNRST1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 5770 0 1 {name=l267 lab=RST1LB}
C {lab_pin.sym} 500 5800 0 0 {name=l268 lab=RST1L}
C {lab_pin.sym} 540 5830 0 1 {name=l269 lab=VSS}
C {lab_pin.sym} 540 5800 0 1 {name=l270 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 5800 0 0 {name=MPRST1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 5770 0 1 {name=l271 lab=VDDA}
C {lab_pin.sym} 760 5800 0 0 {name=l272 lab=RST1L}
C {lab_pin.sym} 800 5830 0 1 {name=l273 lab=RST1LB}
C {lab_pin.sym} 800 5800 0 1 {name=l274 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 5800 0 0 {name=MNRST1K l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 5770 0 1 {name=l275 lab=RST1L}
C {lab_pin.sym} 1020 5800 0 0 {name=l276 lab=RST1LB}
C {lab_pin.sym} 1060 5830 0 1 {name=l277 lab=VSS}
C {lab_pin.sym} 1060 5800 0 1 {name=l278 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 5800 0 0 {name=MPRST1K l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 5770 0 1 {name=l279 lab=VDDA}
C {lab_pin.sym} 1280 5800 0 0 {name=l280 lab=RST1LB}
C {lab_pin.sym} 1320 5830 0 1 {name=l281 lab=RST1L}
C {lab_pin.sym} 1320 5800 0 1 {name=l282 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 1560 5800 0 0 {name=CWRST1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1560 5770 0 0 {name=l283 lab=RST1L}
C {lab_pin.sym} 1560 5830 0 0 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 5800 0 0 {name=MNTRST2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 5770 0 1 {name=l285 lab=RST2L}
C {lab_pin.sym} 1800 5800 0 0 {name=l286 lab=A2}
C {lab_pin.sym} 1840 5830 0 1 {name=l287 lab=RST2}
C {lab_pin.sym} 1840 5800 0 1 {name=l288 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 5800 0 0 {name=MPTRST2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 5770 0 1 {name=l289 lab=RST2}
C {lab_pin.sym} 2060 5800 0 0 {name=l290 lab=P2B}
C {lab_pin.sym} 2100 5830 0 1 {name=l291 lab=RST2L}
C {lab_pin.sym} 2100 5800 0 1 {name=l292 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 5800 0 0 {name=MNRST2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 5770 0 1 {name=l293 lab=RST2LB}
C {lab_pin.sym} 2320 5800 0 0 {name=l294 lab=RST2L}
C {lab_pin.sym} 2360 5830 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 2360 5800 0 1 {name=l296 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 5800 0 0 {name=MPRST2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 5770 0 1 {name=l297 lab=VDDA}
C {lab_pin.sym} 2580 5800 0 0 {name=l298 lab=RST2L}
C {lab_pin.sym} 2620 5830 0 1 {name=l299 lab=RST2LB}
C {lab_pin.sym} 2620 5800 0 1 {name=l300 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 5800 0 0 {name=MNRST2K l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 5770 0 1 {name=l301 lab=RST2L}
C {lab_pin.sym} 2840 5800 0 0 {name=l302 lab=RST2LB}
C {lab_pin.sym} 2880 5830 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 2880 5800 0 1 {name=l304 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 6200 0 0 {name=MPRST2K l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6170 0 1 {name=l305 lab=VDDA}
C {lab_pin.sym} -20 6200 0 0 {name=l306 lab=RST2LB}
C {lab_pin.sym} 20 6230 0 1 {name=l307 lab=RST2L}
C {lab_pin.sym} 20 6200 0 1 {name=l308 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 260 6200 0 0 {name=CWRST2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 260 6170 0 0 {name=l309 lab=RST2L}
C {lab_pin.sym} 260 6230 0 0 {name=l310 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 7200 0 0 {name=MNGR1A l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 7170 0 1 {name=l311 lab=R1B}
C {lab_pin.sym} -20 7200 0 0 {name=l312 lab=P1}
C {lab_pin.sym} 20 7230 0 1 {name=l313 lab=XGR1}
C {lab_pin.sym} 20 7200 0 1 {name=l314 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 7200 0 0 {name=MNGR1B l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 7170 0 1 {name=l315 lab=XGR1}
C {lab_pin.sym} 240 7200 0 0 {name=l316 lab=RST1L}
C {lab_pin.sym} 280 7230 0 1 {name=l317 lab=VSS}
C {lab_pin.sym} 280 7200 0 1 {name=l318 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 7200 0 0 {name=MPGR1A l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 7170 0 1 {name=l319 lab=VDDA}
C {lab_pin.sym} 500 7200 0 0 {name=l320 lab=P1}
C {lab_pin.sym} 540 7230 0 1 {name=l321 lab=R1B}
C {lab_pin.sym} 540 7200 0 1 {name=l322 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 7200 0 0 {name=MPGR1B l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 7170 0 1 {name=l323 lab=VDDA}
C {lab_pin.sym} 760 7200 0 0 {name=l324 lab=RST1L}
C {lab_pin.sym} 800 7230 0 1 {name=l325 lab=R1B}
C {lab_pin.sym} 800 7200 0 1 {name=l326 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 7200 0 0 {name=MNR1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 7170 0 1 {name=l327 lab=R1}
C {lab_pin.sym} 1020 7200 0 0 {name=l328 lab=R1B}
C {lab_pin.sym} 1060 7230 0 1 {name=l329 lab=VSS}
C {lab_pin.sym} 1060 7200 0 1 {name=l330 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 7200 0 0 {name=MPR1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 7170 0 1 {name=l331 lab=VDDA}
C {lab_pin.sym} 1280 7200 0 0 {name=l332 lab=R1B}
C {lab_pin.sym} 1320 7230 0 1 {name=l333 lab=R1}
C {lab_pin.sym} 1320 7200 0 1 {name=l334 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 7200 0 0 {name=MNGR2A l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 7170 0 1 {name=l335 lab=R2B}
C {lab_pin.sym} 1540 7200 0 0 {name=l336 lab=P1}
C {lab_pin.sym} 1580 7230 0 1 {name=l337 lab=XGR2}
C {lab_pin.sym} 1580 7200 0 1 {name=l338 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 7200 0 0 {name=MNGR2B l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 7170 0 1 {name=l339 lab=XGR2}
C {lab_pin.sym} 1800 7200 0 0 {name=l340 lab=RST2L}
C {lab_pin.sym} 1840 7230 0 1 {name=l341 lab=VSS}
C {lab_pin.sym} 1840 7200 0 1 {name=l342 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 7200 0 0 {name=MPGR2A l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 7170 0 1 {name=l343 lab=VDDA}
C {lab_pin.sym} 2060 7200 0 0 {name=l344 lab=P1}
C {lab_pin.sym} 2100 7230 0 1 {name=l345 lab=R2B}
C {lab_pin.sym} 2100 7200 0 1 {name=l346 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 7200 0 0 {name=MPGR2B l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 7170 0 1 {name=l347 lab=VDDA}
C {lab_pin.sym} 2320 7200 0 0 {name=l348 lab=RST2L}
C {lab_pin.sym} 2360 7230 0 1 {name=l349 lab=R2B}
C {lab_pin.sym} 2360 7200 0 1 {name=l350 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 7200 0 0 {name=MNR2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 7170 0 1 {name=l351 lab=R2}
C {lab_pin.sym} 2580 7200 0 0 {name=l352 lab=R2B}
C {lab_pin.sym} 2620 7230 0 1 {name=l353 lab=VSS}
C {lab_pin.sym} 2620 7200 0 1 {name=l354 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 7200 0 0 {name=MPR2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 7170 0 1 {name=l355 lab=VDDA}
C {lab_pin.sym} 2840 7200 0 0 {name=l356 lab=R2B}
C {lab_pin.sym} 2880 7230 0 1 {name=l357 lab=R2}
C {lab_pin.sym} 2880 7200 0 1 {name=l358 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 8200 0 0 {name=MNTREVM l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 8170 0 1 {name=l359 lab=REVM}
C {lab_pin.sym} -20 8200 0 0 {name=l360 lab=A2}
C {lab_pin.sym} 20 8230 0 1 {name=l361 lab=REV}
C {lab_pin.sym} 20 8200 0 1 {name=l362 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 8200 0 0 {name=MPTREVM l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 8170 0 1 {name=l363 lab=REV}
C {lab_pin.sym} 240 8200 0 0 {name=l364 lab=P2B}
C {lab_pin.sym} 280 8230 0 1 {name=l365 lab=REVM}
C {lab_pin.sym} 280 8200 0 1 {name=l366 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 8200 0 0 {name=MNREVM l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 8170 0 1 {name=l367 lab=REVMB}
C {lab_pin.sym} 500 8200 0 0 {name=l368 lab=REVM}
C {lab_pin.sym} 540 8230 0 1 {name=l369 lab=VSS}
C {lab_pin.sym} 540 8200 0 1 {name=l370 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 8200 0 0 {name=MPREVM l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 8170 0 1 {name=l371 lab=VDDA}
C {lab_pin.sym} 760 8200 0 0 {name=l372 lab=REVM}
C {lab_pin.sym} 800 8230 0 1 {name=l373 lab=REVMB}
C {lab_pin.sym} 800 8200 0 1 {name=l374 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 8200 0 0 {name=MNREVMK l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 8170 0 1 {name=l375 lab=REVM}
C {lab_pin.sym} 1020 8200 0 0 {name=l376 lab=REVMB}
C {lab_pin.sym} 1060 8230 0 1 {name=l377 lab=VSS}
C {lab_pin.sym} 1060 8200 0 1 {name=l378 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 8200 0 0 {name=MPREVMK l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 8170 0 1 {name=l379 lab=VDDA}
C {lab_pin.sym} 1280 8200 0 0 {name=l380 lab=REVMB}
C {lab_pin.sym} 1320 8230 0 1 {name=l381 lab=REVM}
C {lab_pin.sym} 1320 8200 0 1 {name=l382 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 1560 8200 0 0 {name=CWREVM model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1560 8170 0 0 {name=l383 lab=REVM}
C {lab_pin.sym} 1560 8230 0 0 {name=l384 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 8200 0 0 {name=MNTREVS l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 8170 0 1 {name=l385 lab=REVS}
C {lab_pin.sym} 1800 8200 0 0 {name=l386 lab=A1}
C {lab_pin.sym} 1840 8230 0 1 {name=l387 lab=REVMB}
C {lab_pin.sym} 1840 8200 0 1 {name=l388 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 8200 0 0 {name=MPTREVS l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 8170 0 1 {name=l389 lab=REVMB}
C {lab_pin.sym} 2060 8200 0 0 {name=l390 lab=P1B}
C {lab_pin.sym} 2100 8230 0 1 {name=l391 lab=REVS}
C {lab_pin.sym} 2100 8200 0 1 {name=l392 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 8200 0 0 {name=MNREVS l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 8170 0 1 {name=l393 lab=REVSB}
C {lab_pin.sym} 2320 8200 0 0 {name=l394 lab=REVS}
C {lab_pin.sym} 2360 8230 0 1 {name=l395 lab=VSS}
C {lab_pin.sym} 2360 8200 0 1 {name=l396 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 8200 0 0 {name=MPREVS l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 8170 0 1 {name=l397 lab=VDDA}
C {lab_pin.sym} 2580 8200 0 0 {name=l398 lab=REVS}
C {lab_pin.sym} 2620 8230 0 1 {name=l399 lab=REVSB}
C {lab_pin.sym} 2620 8200 0 1 {name=l400 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 8200 0 0 {name=MNREVSK l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 8170 0 1 {name=l401 lab=REVS}
C {lab_pin.sym} 2840 8200 0 0 {name=l402 lab=REVSB}
C {lab_pin.sym} 2880 8230 0 1 {name=l403 lab=VSS}
C {lab_pin.sym} 2880 8200 0 1 {name=l404 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 8600 0 0 {name=MPREVSK l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 8570 0 1 {name=l405 lab=VDDA}
C {lab_pin.sym} -20 8600 0 0 {name=l406 lab=REVSB}
C {lab_pin.sym} 20 8630 0 1 {name=l407 lab=REVS}
C {lab_pin.sym} 20 8600 0 1 {name=l408 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 260 8600 0 0 {name=CWREVS model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 260 8570 0 0 {name=l409 lab=REVS}
C {lab_pin.sym} 260 8630 0 0 {name=l410 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 8600 0 0 {name=MNREVI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 8570 0 1 {name=l411 lab=REVI}
C {lab_pin.sym} 500 8600 0 0 {name=l412 lab=REVS}
C {lab_pin.sym} 540 8630 0 1 {name=l413 lab=VSS}
C {lab_pin.sym} 540 8600 0 1 {name=l414 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 8600 0 0 {name=MPREVI l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 8570 0 1 {name=l415 lab=VDDA}
C {lab_pin.sym} 760 8600 0 0 {name=l416 lab=REVS}
C {lab_pin.sym} 800 8630 0 1 {name=l417 lab=REVI}
C {lab_pin.sym} 800 8600 0 1 {name=l418 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 8600 0 0 {name=MNREVIB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 8570 0 1 {name=l419 lab=REVIB}
C {lab_pin.sym} 1020 8600 0 0 {name=l420 lab=REVSB}
C {lab_pin.sym} 1060 8630 0 1 {name=l421 lab=VSS}
C {lab_pin.sym} 1060 8600 0 1 {name=l422 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 8600 0 0 {name=MPREVIB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 8570 0 1 {name=l423 lab=VDDA}
C {lab_pin.sym} 1280 8600 0 0 {name=l424 lab=REVSB}
C {lab_pin.sym} 1320 8630 0 1 {name=l425 lab=REVIB}
C {lab_pin.sym} 1320 8600 0 1 {name=l426 lab=VDDA}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=CLKB}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=REV}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=RST1}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=RST2}
C {opin.sym} -400 -60 0 0 {name=p8 lab=P1}
C {opin.sym} -400 -40 0 0 {name=p9 lab=P1B}
C {opin.sym} -400 -20 0 0 {name=p10 lab=P1D}
C {opin.sym} -400 0 0 0 {name=p11 lab=P1DB}
C {opin.sym} -400 20 0 0 {name=p12 lab=P2}
C {opin.sym} -400 40 0 0 {name=p13 lab=P2B}
C {opin.sym} -400 60 0 0 {name=p14 lab=P2D}
C {opin.sym} -400 80 0 0 {name=p15 lab=P2DB}
C {opin.sym} -400 100 0 0 {name=p16 lab=I2P1}
C {opin.sym} -400 120 0 0 {name=p17 lab=I2P1B}
C {opin.sym} -400 140 0 0 {name=p18 lab=I2P1D}
C {opin.sym} -400 160 0 0 {name=p19 lab=I2P1DB}
C {opin.sym} -400 180 0 0 {name=p20 lab=STB}
C {opin.sym} -400 200 0 0 {name=p21 lab=REVI}
C {opin.sym} -400 220 0 0 {name=p22 lab=REVIB}
C {opin.sym} -400 240 0 0 {name=p23 lab=R1}
C {opin.sym} -400 260 0 0 {name=p24 lab=R1B}
C {opin.sym} -400 280 0 0 {name=p25 lab=R2}
C {opin.sym} -400 300 0 0 {name=p26 lab=R2B}
