v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -49.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -272 0 0 0.2 0.2 {}
P 4 5 130 -260 -130 -260 -130 260 130 260 130 -260 {}
B 5 147.5 -252.5 152.5 -247.5 {name=VDDA dir=inout}
L 7 130 -250 150 -250 {}
T {VDDA} 125 -254 0 1 0.2 0.2 {}
B 5 147.5 -232.5 152.5 -227.5 {name=VSS dir=inout}
L 7 130 -230 150 -230 {}
T {VSS} 125 -234 0 1 0.2 0.2 {}
B 5 -152.5 -252.5 -147.5 -247.5 {name=VCM dir=in}
L 4 -150 -250 -130 -250 {}
T {VCM} -125 -254 0 0 0.2 0.2 {}
B 5 -152.5 -232.5 -147.5 -227.5 {name=V1P dir=in}
L 4 -150 -230 -130 -230 {}
T {V1P} -125 -234 0 0 0.2 0.2 {}
B 5 -152.5 -212.5 -147.5 -207.5 {name=V1N dir=in}
L 4 -150 -210 -130 -210 {}
T {V1N} -125 -214 0 0 0.2 0.2 {}
B 5 -152.5 -192.5 -147.5 -187.5 {name=REFP dir=in}
L 4 -150 -190 -130 -190 {}
T {REFP} -125 -194 0 0 0.2 0.2 {}
B 5 -152.5 -172.5 -147.5 -167.5 {name=REFN dir=in}
L 4 -150 -170 -130 -170 {}
T {REFN} -125 -174 0 0 0.2 0.2 {}
B 5 -152.5 -152.5 -147.5 -147.5 {name=P2 dir=in}
L 4 -150 -150 -130 -150 {}
T {P2} -125 -154 0 0 0.2 0.2 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=P2B dir=in}
L 4 -150 -130 -130 -130 {}
T {P2B} -125 -134 0 0 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=I2P1 dir=in}
L 4 -150 -110 -130 -110 {}
T {I2P1} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=I2P1B dir=in}
L 4 -150 -90 -130 -90 {}
T {I2P1B} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=I2P1D dir=in}
L 4 -150 -70 -130 -70 {}
T {I2P1D} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=I2P1DB dir=in}
L 4 -150 -50 -130 -50 {}
T {I2P1DB} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=P2D dir=in}
L 4 -150 -30 -130 -30 {}
T {P2D} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=P2DB dir=in}
L 4 -150 -10 -130 -10 {}
T {P2DB} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=REVI dir=in}
L 4 -150 10 -130 10 {}
T {REVI} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=REVIB dir=in}
L 4 -150 30 -130 30 {}
T {REVIB} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=R2 dir=in}
L 4 -150 50 -130 50 {}
T {R2} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=R2B dir=in}
L 4 -150 70 -130 70 {}
T {R2B} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=D2 dir=in}
L 4 -150 90 -130 90 {}
T {D2} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=D2B dir=in}
L 4 -150 110 -130 110 {}
T {D2B} -125 106 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=G24 dir=in}
L 4 -150 130 -130 130 {}
T {G24} -125 126 0 0 0.2 0.2 {}
B 5 -152.5 147.5 -147.5 152.5 {name=G24B dir=in}
L 4 -150 150 -130 150 {}
T {G24B} -125 146 0 0 0.2 0.2 {}
B 5 -152.5 167.5 -147.5 172.5 {name=SETTLE dir=in}
L 4 -150 170 -130 170 {}
T {SETTLE} -125 166 0 0 0.2 0.2 {}
B 5 -152.5 187.5 -147.5 192.5 {name=SETTLEB dir=in}
L 4 -150 190 -130 190 {}
T {SETTLEB} -125 186 0 0 0.2 0.2 {}
B 5 147.5 -212.5 152.5 -207.5 {name=TOPP dir=inout}
L 7 130 -210 150 -210 {}
T {TOPP} 125 -214 0 1 0.2 0.2 {}
B 5 147.5 -192.5 152.5 -187.5 {name=TOPN dir=inout}
L 7 130 -190 150 -190 {}
T {TOPN} 125 -194 0 1 0.2 0.2 {}
B 5 147.5 -172.5 152.5 -167.5 {name=CSBP dir=inout}
L 7 130 -170 150 -170 {}
T {CSBP} 125 -174 0 1 0.2 0.2 {}
B 5 147.5 -152.5 152.5 -147.5 {name=CSBN dir=inout}
L 7 130 -150 150 -150 {}
T {CSBN} 125 -154 0 1 0.2 0.2 {}
B 5 147.5 -132.5 152.5 -127.5 {name=CRBP dir=inout}
L 7 130 -130 150 -130 {}
T {CRBP} 125 -134 0 1 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=CRBN dir=inout}
L 7 130 -110 150 -110 {}
T {CRBN} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=CXBP dir=inout}
L 7 130 -90 150 -90 {}
T {CXBP} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=CXBN dir=inout}
L 7 130 -70 150 -70 {}
T {CXBN} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=SUMP dir=inout}
L 7 130 -50 150 -50 {}
T {SUMP} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=SUMN dir=inout}
L 7 130 -30 150 -30 {}
T {SUMN} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=V2P dir=out}
L 4 130 -10 150 -10 {}
T {V2P} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=V2N dir=out}
L 4 130 10 150 10 {}
T {V2N} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=OIP dir=out}
L 4 130 30 150 30 {}
T {OIP} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=OIN dir=out}
L 4 130 50 150 50 {}
T {OIN} 125 46 0 1 0.2 0.2 {}
B 5 -152.5 207.5 -147.5 212.5 {name=OOP dir=in}
L 4 -150 210 -130 210 {}
T {OOP} -125 206 0 0 0.2 0.2 {}
B 5 -152.5 227.5 -147.5 232.5 {name=OON dir=in}
L 4 -150 230 -130 230 {}
T {OON} -125 226 0 0 0.2 0.2 {}
