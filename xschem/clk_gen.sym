v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -31.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -232 0 0 0.2 0.2 {}
P 4 5 130 -220 -130 -220 -130 220 130 220 130 -220 {}
B 5 147.5 -212.5 152.5 -207.5 {name=VDDA dir=inout}
L 7 130 -210 150 -210 {}
T {VDDA} 125 -214 0 1 0.2 0.2 {}
B 5 147.5 -192.5 152.5 -187.5 {name=VSS dir=inout}
L 7 130 -190 150 -190 {}
T {VSS} 125 -194 0 1 0.2 0.2 {}
B 5 -152.5 -212.5 -147.5 -207.5 {name=CLK dir=in}
L 4 -150 -210 -130 -210 {}
T {CLK} -125 -214 0 0 0.2 0.2 {}
B 5 -152.5 -192.5 -147.5 -187.5 {name=CLKB dir=in}
L 4 -150 -190 -130 -190 {}
T {CLKB} -125 -194 0 0 0.2 0.2 {}
B 5 -152.5 -172.5 -147.5 -167.5 {name=REV dir=in}
L 4 -150 -170 -130 -170 {}
T {REV} -125 -174 0 0 0.2 0.2 {}
B 5 -152.5 -152.5 -147.5 -147.5 {name=RST1 dir=in}
L 4 -150 -150 -130 -150 {}
T {RST1} -125 -154 0 0 0.2 0.2 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=RST2 dir=in}
L 4 -150 -130 -130 -130 {}
T {RST2} -125 -134 0 0 0.2 0.2 {}
B 5 147.5 -172.5 152.5 -167.5 {name=P1 dir=out}
L 4 130 -170 150 -170 {}
T {P1} 125 -174 0 1 0.2 0.2 {}
B 5 147.5 -152.5 152.5 -147.5 {name=P1B dir=out}
L 4 130 -150 150 -150 {}
T {P1B} 125 -154 0 1 0.2 0.2 {}
B 5 147.5 -132.5 152.5 -127.5 {name=P1D dir=out}
L 4 130 -130 150 -130 {}
T {P1D} 125 -134 0 1 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=P1DB dir=out}
L 4 130 -110 150 -110 {}
T {P1DB} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=P2 dir=out}
L 4 130 -90 150 -90 {}
T {P2} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=P2B dir=out}
L 4 130 -70 150 -70 {}
T {P2B} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=P2D dir=out}
L 4 130 -50 150 -50 {}
T {P2D} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=P2DB dir=out}
L 4 130 -30 150 -30 {}
T {P2DB} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=I2P1 dir=out}
L 4 130 -10 150 -10 {}
T {I2P1} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=I2P1B dir=out}
L 4 130 10 150 10 {}
T {I2P1B} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=I2P1D dir=out}
L 4 130 30 150 30 {}
T {I2P1D} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=I2P1DB dir=out}
L 4 130 50 150 50 {}
T {I2P1DB} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=STB dir=out}
L 4 130 70 150 70 {}
T {STB} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=REVI dir=out}
L 4 130 90 150 90 {}
T {REVI} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=REVIB dir=out}
L 4 130 110 150 110 {}
T {REVIB} 125 106 0 1 0.2 0.2 {}
B 5 147.5 127.5 152.5 132.5 {name=R1 dir=out}
L 4 130 130 150 130 {}
T {R1} 125 126 0 1 0.2 0.2 {}
B 5 147.5 147.5 152.5 152.5 {name=R1B dir=out}
L 4 130 150 150 150 {}
T {R1B} 125 146 0 1 0.2 0.2 {}
B 5 147.5 167.5 152.5 172.5 {name=R2 dir=out}
L 4 130 170 150 170 {}
T {R2} 125 166 0 1 0.2 0.2 {}
B 5 147.5 187.5 152.5 192.5 {name=R2B dir=out}
L 4 130 190 150 190 {}
T {R2B} 125 186 0 1 0.2 0.2 {}
