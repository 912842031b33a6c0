v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -140 -150 0 0 {name=p1 lab=a}
C {ipin.sym} -140 0 0 0 {name=p2 lab=b}
C {opin.sym} 200 0 0 1 {name=p3 lab=y}
C {iopin.sym} -140 -210 0 0 {name=p4 lab=vdd}
C {iopin.sym} -140 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MPA W=wp L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 40 -150 0 0 {name=l1 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=MPB W=wp L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 40 -60 0 0 {name=l2 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNA W=wn L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 60 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 60 0 0 {name=MNB W=wn L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 60 0 0 {name=l4 lab=vss}
T {hold gate: NOR with a low-threshold PMOS stack, L = 0.35 um} -140 190 0 0 0.2 0.2 {}
N 20 -150 40 -150 {}
N 20 -60 40 -60 {}
N 20 60 40 60 {}
N 140 60 160 60 {}
N -140 -150 -100 -150 {}
N -100 -150 -20 -150 {}
N -100 -150 -100 100 {}
N -100 100 -40 100 {}
N -40 60 -40 100 {}
N -40 60 -20 60 {}
N -140 0 -60 0 {}
N -60 -60 -60 0 {}
N -60 -60 -20 -60 {}
N -60 0 -60 130 {}
N -60 130 80 130 {}
N 80 60 80 130 {}
N 80 60 100 60 {}
N 20 -120 20 -90 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 20 30 140 30 {}
N 20 0 200 0 {}
N -140 -210 20 -210 {}
N 20 -210 140 -210 {}
N -140 160 20 160 {}
N 20 160 140 160 {}
N 20 -210 20 -180 {}
N 20 90 20 160 {}
N 140 90 140 160 {}
