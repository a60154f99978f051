v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -54 -6 0 0 0.3 0.3 {}
T {@name} 135 -82 0 0 0.2 0.2 {}
P 4 5 130 -70 -130 -70 -130 70 130 70 130 -70 {}
B 5 147.5 -62.5 152.5 -57.5 {name=VDDA dir=inout}
L 7 130 -60 150 -60 {}
T {VDDA} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=VSS dir=inout}
L 7 130 -40 150 -40 {}
T {VSS} 125 -44 0 1 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=PD dir=in}
L 4 -150 -60 -130 -60 {}
T {PD} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=PDB dir=in}
L 4 -150 -40 -130 -40 {}
T {PDB} -125 -44 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=VCM dir=out}
L 4 130 -20 150 -20 {}
T {VCM} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=IB1 dir=out}
L 4 130 0 150 0 {}
T {IB1} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=IB2 dir=out}
L 4 130 20 150 20 {}
T {IB2} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=IB3 dir=out}
L 4 130 40 150 40 {}
T {IB3} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=IB4 dir=out}
L 4 130 60 150 60 {}
T {IB4} 125 56 0 1 0.2 0.2 {}
