v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp"
template="name=x1 wn=12 wp=3"
}
V {}
S {}
E {}
P 4 5 -40 -20 40 -20 40 20 -40 20 -40 -20 {}
L 4 -60 0 -40 0 {}
T {a} -35 -6 0 0 0.15 0.15 {}
L 4 40 0 60 0 {}
T {y} 35 -6 0 1 0.15 0.15 {}
L 4 0 -40 0 -20 {}
L 4 0 40 0 20 {}
T {@symname} 0 22 0 0 0.15 0.15 {hcenter=true}
T {@name} 45 -45 0 0 0.2 0.2 {}
T {wn=@wn wp=@wp} -40 -45 0 0 0.13 0.13 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
