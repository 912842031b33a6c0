v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -140 60 0 0 {name=p1 lab=a}
C {opin.sym} 260 -60 0 1 {name=p2 lab=y}
C {ipin.sym} -140 0 0 0 {name=p3 lab=clk}
C {ipin.sym} -140 100 0 0 {name=p4 lab=clk_b}
C {iopin.sym} -140 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -140 -160 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN W=wn L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 0 0 0 {name=l1 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 140 0 0 0 {name=MP W=wp L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=vdd}
T {transmission gate, on while clk is high} -140 140 0 0 0.2 0.2 {}
N 20 0 40 0 {}
N 160 0 180 0 {}
N -140 60 -100 60 {}
N -100 50 -100 60 {}
N -100 50 20 50 {}
N 20 30 20 50 {}
N 20 50 160 50 {}
N 160 30 160 50 {}
N 20 -60 20 -30 {}
N 20 -60 160 -60 {}
N 160 -60 160 -30 {}
N 160 -60 260 -60 {}
N -140 0 -20 0 {}
N -140 100 100 100 {}
N 100 0 100 100 {}
N 100 0 120 0 {}
