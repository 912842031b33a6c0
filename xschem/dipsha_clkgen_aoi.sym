v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1 "
}
V {}
S {}
E {}
P 4 5 -40 -40 40 -40 40 40 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
T {ckb} -35 -26 0 0 0.15 0.15 {}
L 4 -60 0 -40 0 {}
T {en} -35 -6 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
T {hd} -35 14 0 0 0.15 0.15 {}
L 4 40 -20 60 -20 {}
T {y} 35 -26 0 1 0.15 0.15 {}
L 4 0 -60 0 -40 {}
L 4 0 60 0 40 {}
T {@symname} 0 42 0 0 0.15 0.15 {hcenter=true}
T {@name} 45 -65 0 0 0.2 0.2 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=ckb dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=en dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=hd dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
