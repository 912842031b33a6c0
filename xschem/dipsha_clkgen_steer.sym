v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1 "
}
V {}
S {}
E {}
P 4 5 -40 -50 40 -50 40 50 -40 50 -40 -50 {}
L 4 -60 -30 -40 -30 {}
T {hx} -35 -36 0 0 0.15 0.15 {}
L 4 -60 -10 -40 -10 {}
T {hy} -35 -16 0 0 0.15 0.15 {}
L 4 40 -30 60 -30 {}
T {ex} 35 -36 0 1 0.15 0.15 {}
L 4 40 -10 60 -10 {}
T {ex_b} 35 -16 0 1 0.15 0.15 {}
L 4 40 10 60 10 {}
T {ey} 35 4 0 1 0.15 0.15 {}
L 4 40 30 60 30 {}
T {ey_b} 35 24 0 1 0.15 0.15 {}
L 4 0 -70 0 -50 {}
L 4 0 70 0 50 {}
T {@symname} 0 52 0 0 0.15 0.15 {hcenter=true}
T {@name} 45 -75 0 0 0.2 0.2 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=hx dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=hy dir=in}
B 5 57.5 -32.5 62.5 -27.5 {name=ex dir=out}
B 5 57.5 -12.5 62.5 -7.5 {name=ex_b dir=out}
B 5 57.5 7.5 62.5 12.5 {name=ey dir=out}
B 5 57.5 27.5 62.5 32.5 {name=ey_b dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
