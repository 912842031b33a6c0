v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1 "
}
V {}
S {}
E {}
P 4 5 -40 -90 40 -90 40 90 -40 90 -40 -90 {}
L 4 -60 -70 -40 -70 {}
T {ck} -35 -76 0 0 0.15 0.15 {}
L 4 -60 -50 -40 -50 {}
T {rst_n} -35 -56 0 0 0.15 0.15 {}
L 4 40 -70 60 -70 {}
T {f} 35 -76 0 1 0.15 0.15 {}
L 4 40 -50 60 -50 {}
T {f_b} 35 -56 0 1 0.15 0.15 {}
L 4 40 -30 60 -30 {}
T {enx} 35 -36 0 1 0.15 0.15 {}
L 4 40 -10 60 -10 {}
T {enxb} 35 -16 0 1 0.15 0.15 {}
L 4 40 10 60 10 {}
T {eny} 35 4 0 1 0.15 0.15 {}
L 4 40 30 60 30 {}
T {enyb} 35 24 0 1 0.15 0.15 {}
L 4 40 50 60 50 {}
T {an} 35 44 0 1 0.15 0.15 {}
L 4 40 70 60 70 {}
T {chy} 35 64 0 1 0.15 0.15 {}
L 4 0 -110 0 -90 {}
L 4 0 110 0 90 {}
T {@symname} 0 92 0 0 0.15 0.15 {hcenter=true}
T {@name} 45 -115 0 0 0.2 0.2 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=ck dir=in}
B 5 -62.5 -52.5 -57.5 -47.5 {name=rst_n dir=in}
B 5 57.5 -72.5 62.5 -67.5 {name=f dir=out}
B 5 57.5 -52.5 62.5 -47.5 {name=f_b dir=out}
B 5 57.5 -32.5 62.5 -27.5 {name=enx dir=out}
B 5 57.5 -12.5 62.5 -7.5 {name=enxb dir=out}
B 5 57.5 7.5 62.5 12.5 {name=eny dir=out}
B 5 57.5 27.5 62.5 32.5 {name=enyb dir=out}
B 5 57.5 47.5 62.5 52.5 {name=an dir=out}
B 5 57.5 67.5 62.5 72.5 {name=chy dir=out}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
