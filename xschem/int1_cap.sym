v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -49.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -152 0 0 0.2 0.2 {}
P 4 5 130 -140 -130 -140 -130 140 130 140 130 -140 {}
B 5 147.5 -132.5 152.5 -127.5 {name=TOPP dir=inout}
L 7 130 -130 150 -130 {}
T {TOPP} 125 -134 0 1 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=TOPN dir=inout}
L 7 130 -110 150 -110 {}
T {TOPN} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=CSBP dir=inout}
L 7 130 -90 150 -90 {}
T {CSBP} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=CSBN dir=inout}
L 7 130 -70 150 -70 {}
T {CSBN} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=CRBP dir=inout}
L 7 130 -50 150 -50 {}
T {CRBP} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=CRBN dir=inout}
L 7 130 -30 150 -30 {}
T {CRBN} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=CXBP dir=inout}
L 7 130 -10 150 -10 {}
T {CXBP} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=CXBN dir=inout}
L 7 130 10 150 10 {}
T {CXBN} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=SUMP dir=inout}
L 7 130 30 150 30 {}
T {SUMP} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=SUMN dir=inout}
L 7 130 50 150 50 {}
T {SUMN} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=V1P dir=inout}
L 7 130 70 150 70 {}
T {V1P} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=V1N dir=inout}
L 7 130 90 150 90 {}
T {V1N} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=VSS dir=inout}
L 7 130 110 150 110 {}
T {VSS} 125 106 0 1 0.2 0.2 {}
