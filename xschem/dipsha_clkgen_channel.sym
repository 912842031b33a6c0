v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1 "
}
V {}
S {}
E {}
P 4 5 -40 -70 40 -70 40 70 -40 70 -40 -70 {}
L 4 -60 -50 -40 -50 {}
T {ck} -35 -56 0 0 0.15 0.15 {}
L 4 -60 -30 -40 -30 {}
T {ckb} -35 -36 0 0 0.15 0.15 {}
L 4 -60 -10 -40 -10 {}
T {en} -35 -16 0 0 0.15 0.15 {}
L 4 -60 10 -40 10 {}
T {en_b} -35 4 0 0 0.15 0.15 {}
L 4 -60 30 -40 30 {}
T {hn} -35 24 0 0 0.15 0.15 {}
L 4 -60 50 -40 50 {}
T {trim} -35 44 0 0 0.15 0.15 {}
L 4 40 -50 60 -50 {}
T {s} 35 -56 0 1 0.15 0.15 {}
L 4 40 -30 60 -30 {}
T {s_b} 35 -36 0 1 0.15 0.15 {}
L 4 40 -10 60 -10 {}
T {se} 35 -16 0 1 0.15 0.15 {}
L 4 40 10 60 10 {}
T {se_b} 35 4 0 1 0.15 0.15 {}
L 4 40 30 60 30 {}
T {h} 35 24 0 1 0.15 0.15 {}
L 4 40 50 60 50 {}
T {h_b} 35 44 0 1 0.15 0.15 {}
L 4 0 -90 0 -70 {}
L 4 0 90 0 70 {}
T {@symname} 0 72 0 0 0.15 0.15 {hcenter=true}
T {@name} 45 -95 0 0 0.2 0.2 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=ck dir=in}
B 5 -62.5 -32.5 -57.5 -27.5 {name=ckb dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=en dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=en_b dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=hn dir=in}
B 5 -62.5 47.5 -57.5 52.5 {name=trim dir=in}
B 5 57.5 -52.5 62.5 -47.5 {name=s dir=out}
B 5 57.5 -32.5 62.5 -27.5 {name=s_b dir=out}
B 5 57.5 -12.5 62.5 -7.5 {name=se dir=out}
B 5 57.5 7.5 62.5 12.5 {name=se_b dir=out}
B 5 57.5 27.5 62.5 32.5 {name=h dir=out}
B 5 57.5 47.5 62.5 52.5 {name=h_b dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
