v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit 5u x 5u, 38 fF: Cs1 = Ci1 = 53 units = 2.0 pF per side} 0 -420 0 0 0.3 0.3 {}
T {kT/C of 2.0 pF is 45 uV per side, about 6 uV a sample at the input at gain 16, small beside the amplifier's 27 uV} 0 -370 0 0 0.2 0.2 {}
T {the amplifier drives 2.0 pF in 24 us, and int_ota on 1 uA units settles its loop with a 0.2 us time constant} 0 -340 0 0 0.2 0.2 {}
T {Cref1 of 4 units sets Vr. A smaller unit would raise its mismatch and a larger one would load the amplifier} 0 -310 0 0 0.2 0.2 {}
T {rows and columns as drawn: pairs mirrored through the array center, Cref1 and the G24 unit in the middle} 0 -270 0 0 0.2 0.2 {}
T {CX is the unit added at G24, CD a dummy pair at the outer edge} 0 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CIP_R0C0 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=SUMP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CSN_R0C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=TOPN}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CIP_R0C2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=SUMP}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CIN_R0C3 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=SUMN}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CSP_R0C4 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=TOPP}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CSN_R0C5 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=TOPN}
C {lab_pin.sym} 1000 30 0 0 {name=l12 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CIP_R0C6 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=SUMP}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CIN_R0C7 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l15 lab=SUMN}
C {lab_pin.sym} 1400 30 0 0 {name=l16 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CSP_R0C8 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=TOPP}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CSN_R0C9 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l19 lab=TOPN}
C {lab_pin.sym} 1800 30 0 0 {name=l20 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CIP_R0C10 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l21 lab=SUMP}
C {lab_pin.sym} 2000 30 0 0 {name=l22 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=CIN_R0C11 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l23 lab=SUMN}
C {lab_pin.sym} 2200 30 0 0 {name=l24 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=CSP_R0C12 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l25 lab=TOPP}
C {lab_pin.sym} 2400 30 0 0 {name=l26 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 2600 0 0 0 {name=CSN_R0C13 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l27 lab=TOPN}
C {lab_pin.sym} 2600 30 0 0 {name=l28 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=CIP_R0C14 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l29 lab=SUMP}
C {lab_pin.sym} 2800 30 0 0 {name=l30 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 3000 0 0 0 {name=CDN_R0C15 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 3000 30 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=CIN_R1C0 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l33 lab=SUMN}
C {lab_pin.sym} 0 190 0 0 {name=l34 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 200 160 0 0 {name=CIP_R1C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 130 0 0 {name=l35 lab=SUMP}
C {lab_pin.sym} 200 190 0 0 {name=l36 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 400 160 0 0 {name=CSN_R1C2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 400 130 0 0 {name=l37 lab=TOPN}
C {lab_pin.sym} 400 190 0 0 {name=l38 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 600 160 0 0 {name=CSP_R1C3 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 130 0 0 {name=l39 lab=TOPP}
C {lab_pin.sym} 600 190 0 0 {name=l40 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 800 160 0 0 {name=CIN_R1C4 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 130 0 0 {name=l41 lab=SUMN}
C {lab_pin.sym} 800 190 0 0 {name=l42 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 1000 160 0 0 {name=CIP_R1C5 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 130 0 0 {name=l43 lab=SUMP}
C {lab_pin.sym} 1000 190 0 0 {name=l44 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 1200 160 0 0 {name=CSN_R1C6 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 130 0 0 {name=l45 lab=TOPN}
C {lab_pin.sym} 1200 190 0 0 {name=l46 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 1400 160 0 0 {name=CSP_R1C7 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 130 0 0 {name=l47 lab=TOPP}
C {lab_pin.sym} 1400 190 0 0 {name=l48 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 1600 160 0 0 {name=CIN_R1C8 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 130 0 0 {name=l49 lab=SUMN}
C {lab_pin.sym} 1600 190 0 0 {name=l50 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 1800 160 0 0 {name=CIP_R1C9 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 130 0 0 {name=l51 lab=SUMP}
C {lab_pin.sym} 1800 190 0 0 {name=l52 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 2000 160 0 0 {name=CSN_R1C10 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 130 0 0 {name=l53 lab=TOPN}
C {lab_pin.sym} 2000 190 0 0 {name=l54 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 2200 160 0 0 {name=CSP_R1C11 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 130 0 0 {name=l55 lab=TOPP}
C {lab_pin.sym} 2200 190 0 0 {name=l56 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 2400 160 0 0 {name=CIN_R1C12 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 130 0 0 {name=l57 lab=SUMN}
C {lab_pin.sym} 2400 190 0 0 {name=l58 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 2600 160 0 0 {name=CIP_R1C13 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 130 0 0 {name=l59 lab=SUMP}
C {lab_pin.sym} 2600 190 0 0 {name=l60 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 2800 160 0 0 {name=CSN_R1C14 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 130 0 0 {name=l61 lab=TOPN}
C {lab_pin.sym} 2800 190 0 0 {name=l62 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 3000 160 0 0 {name=CSP_R1C15 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 130 0 0 {name=l63 lab=TOPP}
C {lab_pin.sym} 3000 190 0 0 {name=l64 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=CSP_R2C0 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l65 lab=TOPP}
C {lab_pin.sym} 0 350 0 0 {name=l66 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 200 320 0 0 {name=CSN_R2C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 290 0 0 {name=l67 lab=TOPN}
C {lab_pin.sym} 200 350 0 0 {name=l68 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 400 320 0 0 {name=CIP_R2C2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 400 290 0 0 {name=l69 lab=SUMP}
C {lab_pin.sym} 400 350 0 0 {name=l70 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 600 320 0 0 {name=CIN_R2C3 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 290 0 0 {name=l71 lab=SUMN}
C {lab_pin.sym} 600 350 0 0 {name=l72 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 800 320 0 0 {name=CSP_R2C4 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l73 lab=TOPP}
C {lab_pin.sym} 800 350 0 0 {name=l74 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 1000 320 0 0 {name=CSN_R2C5 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 290 0 0 {name=l75 lab=TOPN}
C {lab_pin.sym} 1000 350 0 0 {name=l76 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 1200 320 0 0 {name=CIP_R2C6 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 290 0 0 {name=l77 lab=SUMP}
C {lab_pin.sym} 1200 350 0 0 {name=l78 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 1400 320 0 0 {name=CIN_R2C7 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 290 0 0 {name=l79 lab=SUMN}
C {lab_pin.sym} 1400 350 0 0 {name=l80 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 1600 320 0 0 {name=CSP_R2C8 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 290 0 0 {name=l81 lab=TOPP}
C {lab_pin.sym} 1600 350 0 0 {name=l82 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 1800 320 0 0 {name=CSN_R2C9 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 290 0 0 {name=l83 lab=TOPN}
C {lab_pin.sym} 1800 350 0 0 {name=l84 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 2000 320 0 0 {name=CIP_R2C10 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 290 0 0 {name=l85 lab=SUMP}
C {lab_pin.sym} 2000 350 0 0 {name=l86 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 2200 320 0 0 {name=CIN_R2C11 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 290 0 0 {name=l87 lab=SUMN}
C {lab_pin.sym} 2200 350 0 0 {name=l88 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 2400 320 0 0 {name=CSP_R2C12 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 290 0 0 {name=l89 lab=TOPP}
C {lab_pin.sym} 2400 350 0 0 {name=l90 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 2600 320 0 0 {name=CSN_R2C13 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 290 0 0 {name=l91 lab=TOPN}
C {lab_pin.sym} 2600 350 0 0 {name=l92 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 2800 320 0 0 {name=CIP_R2C14 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 290 0 0 {name=l93 lab=SUMP}
C {lab_pin.sym} 2800 350 0 0 {name=l94 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 3000 320 0 0 {name=CIN_R2C15 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 290 0 0 {name=l95 lab=SUMN}
C {lab_pin.sym} 3000 350 0 0 {name=l96 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=CIN_R3C0 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l97 lab=SUMN}
C {lab_pin.sym} 0 510 0 0 {name=l98 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 200 480 0 0 {name=CIP_R3C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 450 0 0 {name=l99 lab=SUMP}
C {lab_pin.sym} 200 510 0 0 {name=l100 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 400 480 0 0 {name=CSN_R3C2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 400 450 0 0 {name=l101 lab=TOPN}
C {lab_pin.sym} 400 510 0 0 {name=l102 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 600 480 0 0 {name=CSP_R3C3 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 450 0 0 {name=l103 lab=TOPP}
C {lab_pin.sym} 600 510 0 0 {name=l104 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 800 480 0 0 {name=CIN_R3C4 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 450 0 0 {name=l105 lab=SUMN}
C {lab_pin.sym} 800 510 0 0 {name=l106 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 1000 480 0 0 {name=CIP_R3C5 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 450 0 0 {name=l107 lab=SUMP}
C {lab_pin.sym} 1000 510 0 0 {name=l108 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 1200 480 0 0 {name=CSN_R3C6 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 450 0 0 {name=l109 lab=TOPN}
C {lab_pin.sym} 1200 510 0 0 {name=l110 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 1400 480 0 0 {name=CSP_R3C7 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 450 0 0 {name=l111 lab=TOPP}
C {lab_pin.sym} 1400 510 0 0 {name=l112 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 1600 480 0 0 {name=CIN_R3C8 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 450 0 0 {name=l113 lab=SUMN}
C {lab_pin.sym} 1600 510 0 0 {name=l114 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 1800 480 0 0 {name=CIP_R3C9 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 450 0 0 {name=l115 lab=SUMP}
C {lab_pin.sym} 1800 510 0 0 {name=l116 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 2000 480 0 0 {name=CSN_R3C10 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 450 0 0 {name=l117 lab=TOPN}
C {lab_pin.sym} 2000 510 0 0 {name=l118 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 2200 480 0 0 {name=CSP_R3C11 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 450 0 0 {name=l119 lab=TOPP}
C {lab_pin.sym} 2200 510 0 0 {name=l120 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 2400 480 0 0 {name=CIN_R3C12 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 450 0 0 {name=l121 lab=SUMN}
C {lab_pin.sym} 2400 510 0 0 {name=l122 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 2600 480 0 0 {name=CIP_R3C13 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 450 0 0 {name=l123 lab=SUMP}
C {lab_pin.sym} 2600 510 0 0 {name=l124 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 2800 480 0 0 {name=CSN_R3C14 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 450 0 0 {name=l125 lab=TOPN}
C {lab_pin.sym} 2800 510 0 0 {name=l126 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 3000 480 0 0 {name=CSP_R3C15 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 450 0 0 {name=l127 lab=TOPP}
C {lab_pin.sym} 3000 510 0 0 {name=l128 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 0 640 0 0 {name=CSP_R4C0 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l129 lab=TOPP}
C {lab_pin.sym} 0 670 0 0 {name=l130 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 200 640 0 0 {name=CSN_R4C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 610 0 0 {name=l131 lab=TOPN}
C {lab_pin.sym} 200 670 0 0 {name=l132 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 400 640 0 0 {name=CIP_R4C2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 400 610 0 0 {name=l133 lab=SUMP}
C {lab_pin.sym} 400 670 0 0 {name=l134 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 600 640 0 0 {name=CIN_R4C3 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 610 0 0 {name=l135 lab=SUMN}
C {lab_pin.sym} 600 670 0 0 {name=l136 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 800 640 0 0 {name=CSP_R4C4 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 610 0 0 {name=l137 lab=TOPP}
C {lab_pin.sym} 800 670 0 0 {name=l138 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 1000 640 0 0 {name=CSN_R4C5 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 610 0 0 {name=l139 lab=TOPN}
C {lab_pin.sym} 1000 670 0 0 {name=l140 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 1200 640 0 0 {name=CIP_R4C6 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 610 0 0 {name=l141 lab=SUMP}
C {lab_pin.sym} 1200 670 0 0 {name=l142 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 1400 640 0 0 {name=CIN_R4C7 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 610 0 0 {name=l143 lab=SUMN}
C {lab_pin.sym} 1400 670 0 0 {name=l144 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 1600 640 0 0 {name=CSP_R4C8 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 610 0 0 {name=l145 lab=TOPP}
C {lab_pin.sym} 1600 670 0 0 {name=l146 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 1800 640 0 0 {name=CSN_R4C9 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 610 0 0 {name=l147 lab=TOPN}
C {lab_pin.sym} 1800 670 0 0 {name=l148 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 2000 640 0 0 {name=CIP_R4C10 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 610 0 0 {name=l149 lab=SUMP}
C {lab_pin.sym} 2000 670 0 0 {name=l150 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 2200 640 0 0 {name=CIN_R4C11 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 610 0 0 {name=l151 lab=SUMN}
C {lab_pin.sym} 2200 670 0 0 {name=l152 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 2400 640 0 0 {name=CSP_R4C12 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 610 0 0 {name=l153 lab=TOPP}
C {lab_pin.sym} 2400 670 0 0 {name=l154 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 2600 640 0 0 {name=CSN_R4C13 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 610 0 0 {name=l155 lab=TOPN}
C {lab_pin.sym} 2600 670 0 0 {name=l156 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 2800 640 0 0 {name=CIP_R4C14 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 610 0 0 {name=l157 lab=SUMP}
C {lab_pin.sym} 2800 670 0 0 {name=l158 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 3000 640 0 0 {name=CIN_R4C15 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 610 0 0 {name=l159 lab=SUMN}
C {lab_pin.sym} 3000 670 0 0 {name=l160 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CIN_R5C0 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l161 lab=SUMN}
C {lab_pin.sym} 0 830 0 0 {name=l162 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=CIP_R5C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l163 lab=SUMP}
C {lab_pin.sym} 200 830 0 0 {name=l164 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=CSN_R5C2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l165 lab=TOPN}
C {lab_pin.sym} 400 830 0 0 {name=l166 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=CSP_R5C3 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l167 lab=TOPP}
C {lab_pin.sym} 600 830 0 0 {name=l168 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=CIN_R5C4 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l169 lab=SUMN}
C {lab_pin.sym} 800 830 0 0 {name=l170 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=CIP_R5C5 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l171 lab=SUMP}
C {lab_pin.sym} 1000 830 0 0 {name=l172 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=CSN_R5C6 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l173 lab=TOPN}
C {lab_pin.sym} 1200 830 0 0 {name=l174 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 1400 800 0 0 {name=CRP_R5C7 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l175 lab=TOPP}
C {lab_pin.sym} 1400 830 0 0 {name=l176 lab=CRBP}
C {sg13g2_pr/cap_cmim.sym} 1600 800 0 0 {name=CRN_R5C8 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 770 0 0 {name=l177 lab=TOPN}
C {lab_pin.sym} 1600 830 0 0 {name=l178 lab=CRBN}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=CIP_R5C9 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 770 0 0 {name=l179 lab=SUMP}
C {lab_pin.sym} 1800 830 0 0 {name=l180 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 2000 800 0 0 {name=CSN_R5C10 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 0 {name=l181 lab=TOPN}
C {lab_pin.sym} 2000 830 0 0 {name=l182 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 2200 800 0 0 {name=CSP_R5C11 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 770 0 0 {name=l183 lab=TOPP}
C {lab_pin.sym} 2200 830 0 0 {name=l184 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 2400 800 0 0 {name=CIN_R5C12 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 770 0 0 {name=l185 lab=SUMN}
C {lab_pin.sym} 2400 830 0 0 {name=l186 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 2600 800 0 0 {name=CIP_R5C13 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 770 0 0 {name=l187 lab=SUMP}
C {lab_pin.sym} 2600 830 0 0 {name=l188 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 2800 800 0 0 {name=CSN_R5C14 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 770 0 0 {name=l189 lab=TOPN}
C {lab_pin.sym} 2800 830 0 0 {name=l190 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 3000 800 0 0 {name=CSP_R5C15 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 770 0 0 {name=l191 lab=TOPP}
C {lab_pin.sym} 3000 830 0 0 {name=l192 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=CSP_R6C0 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l193 lab=TOPP}
C {lab_pin.sym} 0 990 0 0 {name=l194 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 200 960 0 0 {name=CSN_R6C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 930 0 0 {name=l195 lab=TOPN}
C {lab_pin.sym} 200 990 0 0 {name=l196 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 400 960 0 0 {name=CIP_R6C2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 400 930 0 0 {name=l197 lab=SUMP}
C {lab_pin.sym} 400 990 0 0 {name=l198 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 600 960 0 0 {name=CIN_R6C3 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 930 0 0 {name=l199 lab=SUMN}
C {lab_pin.sym} 600 990 0 0 {name=l200 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 800 960 0 0 {name=CSP_R6C4 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 930 0 0 {name=l201 lab=TOPP}
C {lab_pin.sym} 800 990 0 0 {name=l202 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 1000 960 0 0 {name=CSN_R6C5 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 930 0 0 {name=l203 lab=TOPN}
C {lab_pin.sym} 1000 990 0 0 {name=l204 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 1200 960 0 0 {name=CRP_R6C6 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 930 0 0 {name=l205 lab=TOPP}
C {lab_pin.sym} 1200 990 0 0 {name=l206 lab=CRBP}
C {sg13g2_pr/cap_cmim.sym} 1400 960 0 0 {name=CXN_R6C7 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 930 0 0 {name=l207 lab=TOPN}
C {lab_pin.sym} 1400 990 0 0 {name=l208 lab=CXBN}
C {sg13g2_pr/cap_cmim.sym} 1600 960 0 0 {name=CRP_R6C8 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 930 0 0 {name=l209 lab=TOPP}
C {lab_pin.sym} 1600 990 0 0 {name=l210 lab=CRBP}
C {sg13g2_pr/cap_cmim.sym} 1800 960 0 0 {name=CSN_R6C9 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 930 0 0 {name=l211 lab=TOPN}
C {lab_pin.sym} 1800 990 0 0 {name=l212 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 2000 960 0 0 {name=CIP_R6C10 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 930 0 0 {name=l213 lab=SUMP}
C {lab_pin.sym} 2000 990 0 0 {name=l214 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 2200 960 0 0 {name=CIN_R6C11 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 930 0 0 {name=l215 lab=SUMN}
C {lab_pin.sym} 2200 990 0 0 {name=l216 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 2400 960 0 0 {name=CSP_R6C12 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 930 0 0 {name=l217 lab=TOPP}
C {lab_pin.sym} 2400 990 0 0 {name=l218 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 2600 960 0 0 {name=CSN_R6C13 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 930 0 0 {name=l219 lab=TOPN}
C {lab_pin.sym} 2600 990 0 0 {name=l220 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 2800 960 0 0 {name=CIP_R6C14 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 930 0 0 {name=l221 lab=SUMP}
C {lab_pin.sym} 2800 990 0 0 {name=l222 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 3000 960 0 0 {name=CIN_R6C15 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 930 0 0 {name=l223 lab=SUMN}
C {lab_pin.sym} 3000 990 0 0 {name=l224 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 0 1120 0 0 {name=CIP_R7C0 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1090 0 0 {name=l225 lab=SUMP}
C {lab_pin.sym} 0 1150 0 0 {name=l226 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 200 1120 0 0 {name=CIN_R7C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1090 0 0 {name=l227 lab=SUMN}
C {lab_pin.sym} 200 1150 0 0 {name=l228 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 400 1120 0 0 {name=CSP_R7C2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1090 0 0 {name=l229 lab=TOPP}
C {lab_pin.sym} 400 1150 0 0 {name=l230 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 600 1120 0 0 {name=CSN_R7C3 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1090 0 0 {name=l231 lab=TOPN}
C {lab_pin.sym} 600 1150 0 0 {name=l232 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 800 1120 0 0 {name=CIP_R7C4 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1090 0 0 {name=l233 lab=SUMP}
C {lab_pin.sym} 800 1150 0 0 {name=l234 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 1000 1120 0 0 {name=CIN_R7C5 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1090 0 0 {name=l235 lab=SUMN}
C {lab_pin.sym} 1000 1150 0 0 {name=l236 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 1200 1120 0 0 {name=CSP_R7C6 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1090 0 0 {name=l237 lab=TOPP}
C {lab_pin.sym} 1200 1150 0 0 {name=l238 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 1400 1120 0 0 {name=CRN_R7C7 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1090 0 0 {name=l239 lab=TOPN}
C {lab_pin.sym} 1400 1150 0 0 {name=l240 lab=CRBN}
C {sg13g2_pr/cap_cmim.sym} 1600 1120 0 0 {name=CXP_R7C8 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1090 0 0 {name=l241 lab=TOPP}
C {lab_pin.sym} 1600 1150 0 0 {name=l242 lab=CXBP}
C {sg13g2_pr/cap_cmim.sym} 1800 1120 0 0 {name=CRN_R7C9 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1090 0 0 {name=l243 lab=TOPN}
C {lab_pin.sym} 1800 1150 0 0 {name=l244 lab=CRBN}
C {sg13g2_pr/cap_cmim.sym} 2000 1120 0 0 {name=CSP_R7C10 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1090 0 0 {name=l245 lab=TOPP}
C {lab_pin.sym} 2000 1150 0 0 {name=l246 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 2200 1120 0 0 {name=CSN_R7C11 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1090 0 0 {name=l247 lab=TOPN}
C {lab_pin.sym} 2200 1150 0 0 {name=l248 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 2400 1120 0 0 {name=CIP_R7C12 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1090 0 0 {name=l249 lab=SUMP}
C {lab_pin.sym} 2400 1150 0 0 {name=l250 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 2600 1120 0 0 {name=CIN_R7C13 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1090 0 0 {name=l251 lab=SUMN}
C {lab_pin.sym} 2600 1150 0 0 {name=l252 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 2800 1120 0 0 {name=CSP_R7C14 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1090 0 0 {name=l253 lab=TOPP}
C {lab_pin.sym} 2800 1150 0 0 {name=l254 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 3000 1120 0 0 {name=CSN_R7C15 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1090 0 0 {name=l255 lab=TOPN}
C {lab_pin.sym} 3000 1150 0 0 {name=l256 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 0 1280 0 0 {name=CSN_R8C0 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1250 0 0 {name=l257 lab=TOPN}
C {lab_pin.sym} 0 1310 0 0 {name=l258 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 200 1280 0 0 {name=CSP_R8C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1250 0 0 {name=l259 lab=TOPP}
C {lab_pin.sym} 200 1310 0 0 {name=l260 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 400 1280 0 0 {name=CIN_R8C2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1250 0 0 {name=l261 lab=SUMN}
C {lab_pin.sym} 400 1310 0 0 {name=l262 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 600 1280 0 0 {name=CIP_R8C3 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1250 0 0 {name=l263 lab=SUMP}
C {lab_pin.sym} 600 1310 0 0 {name=l264 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 800 1280 0 0 {name=CSN_R8C4 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1250 0 0 {name=l265 lab=TOPN}
C {lab_pin.sym} 800 1310 0 0 {name=l266 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 1000 1280 0 0 {name=CSP_R8C5 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1250 0 0 {name=l267 lab=TOPP}
C {lab_pin.sym} 1000 1310 0 0 {name=l268 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 1200 1280 0 0 {name=CIN_R8C6 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1250 0 0 {name=l269 lab=SUMN}
C {lab_pin.sym} 1200 1310 0 0 {name=l270 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 1400 1280 0 0 {name=CRP_R8C7 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1250 0 0 {name=l271 lab=TOPP}
C {lab_pin.sym} 1400 1310 0 0 {name=l272 lab=CRBP}
C {sg13g2_pr/cap_cmim.sym} 1600 1280 0 0 {name=CRN_R8C8 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1250 0 0 {name=l273 lab=TOPN}
C {lab_pin.sym} 1600 1310 0 0 {name=l274 lab=CRBN}
C {sg13g2_pr/cap_cmim.sym} 1800 1280 0 0 {name=CSP_R8C9 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1250 0 0 {name=l275 lab=TOPP}
C {lab_pin.sym} 1800 1310 0 0 {name=l276 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 2000 1280 0 0 {name=CIN_R8C10 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1250 0 0 {name=l277 lab=SUMN}
C {lab_pin.sym} 2000 1310 0 0 {name=l278 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 2200 1280 0 0 {name=CIP_R8C11 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1250 0 0 {name=l279 lab=SUMP}
C {lab_pin.sym} 2200 1310 0 0 {name=l280 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 2400 1280 0 0 {name=CSN_R8C12 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1250 0 0 {name=l281 lab=TOPN}
C {lab_pin.sym} 2400 1310 0 0 {name=l282 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 2600 1280 0 0 {name=CSP_R8C13 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1250 0 0 {name=l283 lab=TOPP}
C {lab_pin.sym} 2600 1310 0 0 {name=l284 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 2800 1280 0 0 {name=CIN_R8C14 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1250 0 0 {name=l285 lab=SUMN}
C {lab_pin.sym} 2800 1310 0 0 {name=l286 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 3000 1280 0 0 {name=CIP_R8C15 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1250 0 0 {name=l287 lab=SUMP}
C {lab_pin.sym} 3000 1310 0 0 {name=l288 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 0 1440 0 0 {name=CIP_R9C0 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1410 0 0 {name=l289 lab=SUMP}
C {lab_pin.sym} 0 1470 0 0 {name=l290 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 200 1440 0 0 {name=CIN_R9C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1410 0 0 {name=l291 lab=SUMN}
C {lab_pin.sym} 200 1470 0 0 {name=l292 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 400 1440 0 0 {name=CSP_R9C2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1410 0 0 {name=l293 lab=TOPP}
C {lab_pin.sym} 400 1470 0 0 {name=l294 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 600 1440 0 0 {name=CSN_R9C3 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1410 0 0 {name=l295 lab=TOPN}
C {lab_pin.sym} 600 1470 0 0 {name=l296 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 800 1440 0 0 {name=CIP_R9C4 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1410 0 0 {name=l297 lab=SUMP}
C {lab_pin.sym} 800 1470 0 0 {name=l298 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 1000 1440 0 0 {name=CIN_R9C5 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1410 0 0 {name=l299 lab=SUMN}
C {lab_pin.sym} 1000 1470 0 0 {name=l300 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 1200 1440 0 0 {name=CSP_R9C6 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1410 0 0 {name=l301 lab=TOPP}
C {lab_pin.sym} 1200 1470 0 0 {name=l302 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 1400 1440 0 0 {name=CSN_R9C7 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1410 0 0 {name=l303 lab=TOPN}
C {lab_pin.sym} 1400 1470 0 0 {name=l304 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 1600 1440 0 0 {name=CIP_R9C8 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1410 0 0 {name=l305 lab=SUMP}
C {lab_pin.sym} 1600 1470 0 0 {name=l306 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 1800 1440 0 0 {name=CIN_R9C9 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1410 0 0 {name=l307 lab=SUMN}
C {lab_pin.sym} 1800 1470 0 0 {name=l308 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 2000 1440 0 0 {name=CSP_R9C10 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1410 0 0 {name=l309 lab=TOPP}
C {lab_pin.sym} 2000 1470 0 0 {name=l310 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 2200 1440 0 0 {name=CSN_R9C11 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1410 0 0 {name=l311 lab=TOPN}
C {lab_pin.sym} 2200 1470 0 0 {name=l312 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 2400 1440 0 0 {name=CIP_R9C12 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1410 0 0 {name=l313 lab=SUMP}
C {lab_pin.sym} 2400 1470 0 0 {name=l314 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 2600 1440 0 0 {name=CIN_R9C13 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1410 0 0 {name=l315 lab=SUMN}
C {lab_pin.sym} 2600 1470 0 0 {name=l316 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 2800 1440 0 0 {name=CSP_R9C14 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1410 0 0 {name=l317 lab=TOPP}
C {lab_pin.sym} 2800 1470 0 0 {name=l318 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 3000 1440 0 0 {name=CSN_R9C15 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1410 0 0 {name=l319 lab=TOPN}
C {lab_pin.sym} 3000 1470 0 0 {name=l320 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CSN_R10C0 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l321 lab=TOPN}
C {lab_pin.sym} 0 1630 0 0 {name=l322 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 200 1600 0 0 {name=CSP_R10C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1570 0 0 {name=l323 lab=TOPP}
C {lab_pin.sym} 200 1630 0 0 {name=l324 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 400 1600 0 0 {name=CIN_R10C2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1570 0 0 {name=l325 lab=SUMN}
C {lab_pin.sym} 400 1630 0 0 {name=l326 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 600 1600 0 0 {name=CIP_R10C3 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1570 0 0 {name=l327 lab=SUMP}
C {lab_pin.sym} 600 1630 0 0 {name=l328 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 800 1600 0 0 {name=CSN_R10C4 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l329 lab=TOPN}
C {lab_pin.sym} 800 1630 0 0 {name=l330 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 1000 1600 0 0 {name=CSP_R10C5 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1570 0 0 {name=l331 lab=TOPP}
C {lab_pin.sym} 1000 1630 0 0 {name=l332 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=CIN_R10C6 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l333 lab=SUMN}
C {lab_pin.sym} 1200 1630 0 0 {name=l334 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 1400 1600 0 0 {name=CIP_R10C7 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1570 0 0 {name=l335 lab=SUMP}
C {lab_pin.sym} 1400 1630 0 0 {name=l336 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 1600 1600 0 0 {name=CSN_R10C8 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1570 0 0 {name=l337 lab=TOPN}
C {lab_pin.sym} 1600 1630 0 0 {name=l338 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 1800 1600 0 0 {name=CSP_R10C9 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1570 0 0 {name=l339 lab=TOPP}
C {lab_pin.sym} 1800 1630 0 0 {name=l340 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 2000 1600 0 0 {name=CIN_R10C10 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1570 0 0 {name=l341 lab=SUMN}
C {lab_pin.sym} 2000 1630 0 0 {name=l342 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 2200 1600 0 0 {name=CIP_R10C11 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1570 0 0 {name=l343 lab=SUMP}
C {lab_pin.sym} 2200 1630 0 0 {name=l344 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 2400 1600 0 0 {name=CSN_R10C12 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1570 0 0 {name=l345 lab=TOPN}
C {lab_pin.sym} 2400 1630 0 0 {name=l346 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 2600 1600 0 0 {name=CSP_R10C13 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1570 0 0 {name=l347 lab=TOPP}
C {lab_pin.sym} 2600 1630 0 0 {name=l348 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 2800 1600 0 0 {name=CIN_R10C14 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1570 0 0 {name=l349 lab=SUMN}
C {lab_pin.sym} 2800 1630 0 0 {name=l350 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 3000 1600 0 0 {name=CIP_R10C15 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1570 0 0 {name=l351 lab=SUMP}
C {lab_pin.sym} 3000 1630 0 0 {name=l352 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 0 1760 0 0 {name=CIP_R11C0 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1730 0 0 {name=l353 lab=SUMP}
C {lab_pin.sym} 0 1790 0 0 {name=l354 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 200 1760 0 0 {name=CIN_R11C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1730 0 0 {name=l355 lab=SUMN}
C {lab_pin.sym} 200 1790 0 0 {name=l356 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 400 1760 0 0 {name=CSP_R11C2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1730 0 0 {name=l357 lab=TOPP}
C {lab_pin.sym} 400 1790 0 0 {name=l358 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 600 1760 0 0 {name=CSN_R11C3 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1730 0 0 {name=l359 lab=TOPN}
C {lab_pin.sym} 600 1790 0 0 {name=l360 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 800 1760 0 0 {name=CIP_R11C4 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1730 0 0 {name=l361 lab=SUMP}
C {lab_pin.sym} 800 1790 0 0 {name=l362 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 1000 1760 0 0 {name=CIN_R11C5 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1730 0 0 {name=l363 lab=SUMN}
C {lab_pin.sym} 1000 1790 0 0 {name=l364 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 1200 1760 0 0 {name=CSP_R11C6 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1730 0 0 {name=l365 lab=TOPP}
C {lab_pin.sym} 1200 1790 0 0 {name=l366 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 1400 1760 0 0 {name=CSN_R11C7 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1730 0 0 {name=l367 lab=TOPN}
C {lab_pin.sym} 1400 1790 0 0 {name=l368 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 1600 1760 0 0 {name=CIP_R11C8 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1730 0 0 {name=l369 lab=SUMP}
C {lab_pin.sym} 1600 1790 0 0 {name=l370 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 1800 1760 0 0 {name=CIN_R11C9 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1730 0 0 {name=l371 lab=SUMN}
C {lab_pin.sym} 1800 1790 0 0 {name=l372 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 2000 1760 0 0 {name=CSP_R11C10 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1730 0 0 {name=l373 lab=TOPP}
C {lab_pin.sym} 2000 1790 0 0 {name=l374 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 2200 1760 0 0 {name=CSN_R11C11 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1730 0 0 {name=l375 lab=TOPN}
C {lab_pin.sym} 2200 1790 0 0 {name=l376 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 2400 1760 0 0 {name=CIP_R11C12 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1730 0 0 {name=l377 lab=SUMP}
C {lab_pin.sym} 2400 1790 0 0 {name=l378 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 2600 1760 0 0 {name=CIN_R11C13 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1730 0 0 {name=l379 lab=SUMN}
C {lab_pin.sym} 2600 1790 0 0 {name=l380 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 2800 1760 0 0 {name=CSP_R11C14 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1730 0 0 {name=l381 lab=TOPP}
C {lab_pin.sym} 2800 1790 0 0 {name=l382 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 3000 1760 0 0 {name=CSN_R11C15 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1730 0 0 {name=l383 lab=TOPN}
C {lab_pin.sym} 3000 1790 0 0 {name=l384 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 0 1920 0 0 {name=CSN_R12C0 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1890 0 0 {name=l385 lab=TOPN}
C {lab_pin.sym} 0 1950 0 0 {name=l386 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 200 1920 0 0 {name=CSP_R12C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1890 0 0 {name=l387 lab=TOPP}
C {lab_pin.sym} 200 1950 0 0 {name=l388 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 400 1920 0 0 {name=CIN_R12C2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1890 0 0 {name=l389 lab=SUMN}
C {lab_pin.sym} 400 1950 0 0 {name=l390 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 600 1920 0 0 {name=CIP_R12C3 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1890 0 0 {name=l391 lab=SUMP}
C {lab_pin.sym} 600 1950 0 0 {name=l392 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 800 1920 0 0 {name=CSN_R12C4 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1890 0 0 {name=l393 lab=TOPN}
C {lab_pin.sym} 800 1950 0 0 {name=l394 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 1000 1920 0 0 {name=CSP_R12C5 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1890 0 0 {name=l395 lab=TOPP}
C {lab_pin.sym} 1000 1950 0 0 {name=l396 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 1200 1920 0 0 {name=CIN_R12C6 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1890 0 0 {name=l397 lab=SUMN}
C {lab_pin.sym} 1200 1950 0 0 {name=l398 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 1400 1920 0 0 {name=CIP_R12C7 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1890 0 0 {name=l399 lab=SUMP}
C {lab_pin.sym} 1400 1950 0 0 {name=l400 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 1600 1920 0 0 {name=CSN_R12C8 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1890 0 0 {name=l401 lab=TOPN}
C {lab_pin.sym} 1600 1950 0 0 {name=l402 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 1800 1920 0 0 {name=CSP_R12C9 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1890 0 0 {name=l403 lab=TOPP}
C {lab_pin.sym} 1800 1950 0 0 {name=l404 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 2000 1920 0 0 {name=CIN_R12C10 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1890 0 0 {name=l405 lab=SUMN}
C {lab_pin.sym} 2000 1950 0 0 {name=l406 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 2200 1920 0 0 {name=CIP_R12C11 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1890 0 0 {name=l407 lab=SUMP}
C {lab_pin.sym} 2200 1950 0 0 {name=l408 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 2400 1920 0 0 {name=CSN_R12C12 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1890 0 0 {name=l409 lab=TOPN}
C {lab_pin.sym} 2400 1950 0 0 {name=l410 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 2600 1920 0 0 {name=CSP_R12C13 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1890 0 0 {name=l411 lab=TOPP}
C {lab_pin.sym} 2600 1950 0 0 {name=l412 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 2800 1920 0 0 {name=CIN_R12C14 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1890 0 0 {name=l413 lab=SUMN}
C {lab_pin.sym} 2800 1950 0 0 {name=l414 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 3000 1920 0 0 {name=CIP_R12C15 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1890 0 0 {name=l415 lab=SUMP}
C {lab_pin.sym} 3000 1950 0 0 {name=l416 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 0 2080 0 0 {name=CDP_R13C0 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2050 0 0 {name=l417 lab=VSS}
C {lab_pin.sym} 0 2110 0 0 {name=l418 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 2080 0 0 {name=CIN_R13C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 2050 0 0 {name=l419 lab=SUMN}
C {lab_pin.sym} 200 2110 0 0 {name=l420 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 400 2080 0 0 {name=CSP_R13C2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 400 2050 0 0 {name=l421 lab=TOPP}
C {lab_pin.sym} 400 2110 0 0 {name=l422 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 600 2080 0 0 {name=CSN_R13C3 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2050 0 0 {name=l423 lab=TOPN}
C {lab_pin.sym} 600 2110 0 0 {name=l424 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 800 2080 0 0 {name=CIP_R13C4 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 2050 0 0 {name=l425 lab=SUMP}
C {lab_pin.sym} 800 2110 0 0 {name=l426 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 1000 2080 0 0 {name=CIN_R13C5 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2050 0 0 {name=l427 lab=SUMN}
C {lab_pin.sym} 1000 2110 0 0 {name=l428 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 1200 2080 0 0 {name=CSP_R13C6 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2050 0 0 {name=l429 lab=TOPP}
C {lab_pin.sym} 1200 2110 0 0 {name=l430 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 1400 2080 0 0 {name=CSN_R13C7 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2050 0 0 {name=l431 lab=TOPN}
C {lab_pin.sym} 1400 2110 0 0 {name=l432 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 1600 2080 0 0 {name=CIP_R13C8 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2050 0 0 {name=l433 lab=SUMP}
C {lab_pin.sym} 1600 2110 0 0 {name=l434 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 1800 2080 0 0 {name=CIN_R13C9 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 2050 0 0 {name=l435 lab=SUMN}
C {lab_pin.sym} 1800 2110 0 0 {name=l436 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 2000 2080 0 0 {name=CSP_R13C10 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2050 0 0 {name=l437 lab=TOPP}
C {lab_pin.sym} 2000 2110 0 0 {name=l438 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 2200 2080 0 0 {name=CSN_R13C11 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 2050 0 0 {name=l439 lab=TOPN}
C {lab_pin.sym} 2200 2110 0 0 {name=l440 lab=CSBN}
C {sg13g2_pr/cap_cmim.sym} 2400 2080 0 0 {name=CIP_R13C12 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 2050 0 0 {name=l441 lab=SUMP}
C {lab_pin.sym} 2400 2110 0 0 {name=l442 lab=V1P}
C {sg13g2_pr/cap_cmim.sym} 2600 2080 0 0 {name=CIN_R13C13 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 2050 0 0 {name=l443 lab=SUMN}
C {lab_pin.sym} 2600 2110 0 0 {name=l444 lab=V1N}
C {sg13g2_pr/cap_cmim.sym} 2800 2080 0 0 {name=CSP_R13C14 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 2050 0 0 {name=l445 lab=TOPP}
C {lab_pin.sym} 2800 2110 0 0 {name=l446 lab=CSBP}
C {sg13g2_pr/cap_cmim.sym} 3000 2080 0 0 {name=CIN_R13C15 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 2050 0 0 {name=l447 lab=SUMN}
C {lab_pin.sym} 3000 2110 0 0 {name=l448 lab=V1N}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=TOPP}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=TOPN}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=CSBP}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=CSBN}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=CRBP}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=CRBN}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=CXBP}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=CXBN}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=SUMP}
C {iopin.sym} -400 -20 0 0 {name=p10 lab=SUMN}
C {iopin.sym} -400 0 0 0 {name=p11 lab=V1P}
C {iopin.sym} -400 20 0 0 {name=p12 lab=V1N}
C {iopin.sym} -400 40 0 0 {name=p13 lab=VSS}
