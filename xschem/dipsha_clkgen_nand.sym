v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp"
template="name=x1 wn=1 wp=1"
}
V {}
S {}
E {}
P 4 5 -40 -30 40 -30 40 30 -40 30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
T {a} -35 -16 0 0 0.15 0.15 {}
L 4 -60 10 -40 10 {}
T {b} -35 4 0 0 0.15 0.15 {}
L 4 40 -10 60 -10 {}
T {y} 35 -16 0 1 0.15 0.15 {}
L 4 0 -50 0 -30 {}
L 4 0 50 0 30 {}
T {@symname} 0 32 0 0 0.15 0.15 {hcenter=true}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {wn=@wn wp=@wp} -40 -55 0 0 0.13 0.13 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=a dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=b dir=in}
B 5 57.5 -12.5 62.5 -7.5 {name=y dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
