v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -49.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -92 0 0 0.2 0.2 {}
P 4 5 130 -80 -130 -80 -130 80 130 80 130 -80 {}
B 5 147.5 -72.5 152.5 -67.5 {name=VDDA dir=inout}
L 7 130 -70 150 -70 {}
T {VDDA} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=VSS dir=inout}
L 7 130 -50 150 -50 {}
T {VSS} 125 -54 0 1 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=IB dir=in}
L 4 -150 -70 -130 -70 {}
T {IB} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=VCM dir=in}
L 4 -150 -50 -130 -50 {}
T {VCM} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=INP dir=in}
L 4 -150 -30 -130 -30 {}
T {INP} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=INN dir=in}
L 4 -150 -10 -130 -10 {}
T {INN} -125 -14 0 0 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=OUTP dir=out}
L 4 130 -30 150 -30 {}
T {OUTP} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=OUTN dir=out}
L 4 130 -10 150 -10 {}
T {OUTN} 125 -14 0 1 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=P1 dir=in}
L 4 -150 10 -130 10 {}
T {P1} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=P1B dir=in}
L 4 -150 30 -130 30 {}
T {P1B} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=P2 dir=in}
L 4 -150 50 -130 50 {}
T {P2} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=P2B dir=in}
L 4 -150 70 -130 70 {}
T {P2B} -125 66 0 0 0.2 0.2 {}
