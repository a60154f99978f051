v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -49.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -232 0 0 0.2 0.2 {}
P 4 5 130 -220 -130 -220 -130 220 130 220 130 -220 {}
B 5 147.5 -202.5 152.5 -197.5 {name=VDDA dir=inout}
L 7 130 -200 150 -200 {}
T {VDDA} 125 -204 0 1 0.2 0.2 {}
B 5 147.5 -182.5 152.5 -177.5 {name=VSS dir=inout}
L 7 130 -180 150 -180 {}
T {VSS} 125 -184 0 1 0.2 0.2 {}
B 5 -152.5 -202.5 -147.5 -197.5 {name=VCM dir=in}
L 4 -150 -200 -130 -200 {}
T {VCM} -125 -204 0 0 0.2 0.2 {}
B 5 -152.5 -182.5 -147.5 -177.5 {name=INP dir=in}
L 4 -150 -180 -130 -180 {}
T {INP} -125 -184 0 0 0.2 0.2 {}
B 5 -152.5 -162.5 -147.5 -157.5 {name=INN dir=in}
L 4 -150 -160 -130 -160 {}
T {INN} -125 -164 0 0 0.2 0.2 {}
B 5 147.5 -162.5 152.5 -157.5 {name=AOP dir=out}
L 4 130 -160 150 -160 {}
T {AOP} 125 -164 0 1 0.2 0.2 {}
B 5 147.5 -142.5 152.5 -137.5 {name=AON dir=out}
L 4 130 -140 150 -140 {}
T {AON} 125 -144 0 1 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=SUMP dir=inout}
L 4 130 -120 150 -120 {}
T {SUMP} 125 -124 0 1 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=SUMN dir=inout}
L 4 130 -100 150 -100 {}
T {SUMN} 125 -104 0 1 0.2 0.2 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=OUTP dir=in}
L 4 -150 -140 -130 -140 {}
T {OUTP} -125 -144 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=OUTN dir=in}
L 4 -150 -120 -130 -120 {}
T {OUTN} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=P1 dir=in}
L 4 -150 -100 -130 -100 {}
T {P1} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=P1B dir=in}
L 4 -150 -80 -130 -80 {}
T {P1B} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=P1D dir=in}
L 4 -150 -60 -130 -60 {}
T {P1D} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=P1DB dir=in}
L 4 -150 -40 -130 -40 {}
T {P1DB} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=P2D dir=in}
L 4 -150 -20 -130 -20 {}
T {P2D} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=P2DB dir=in}
L 4 -150 0 -130 0 {}
T {P2DB} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=REVA dir=in}
L 4 -150 20 -130 20 {}
T {REVA} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=REVAB dir=in}
L 4 -150 40 -130 40 {}
T {REVAB} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=ZERO dir=in}
L 4 -150 60 -130 60 {}
T {ZERO} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=ZEROB dir=in}
L 4 -150 80 -130 80 {}
T {ZEROB} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=G20 dir=in}
L 4 -150 100 -130 100 {}
T {G20} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=G20B dir=in}
L 4 -150 120 -130 120 {}
T {G20B} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=G24 dir=in}
L 4 -150 140 -130 140 {}
T {G24} -125 136 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=G24B dir=in}
L 4 -150 160 -130 160 {}
T {G24B} -125 156 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=SETTLE dir=in}
L 4 -150 180 -130 180 {}
T {SETTLE} -125 176 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=SETTLEB dir=in}
L 4 -150 200 -130 200 {}
T {SETTLEB} -125 196 0 0 0.2 0.2 {}
