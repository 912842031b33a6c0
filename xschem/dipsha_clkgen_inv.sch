v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=a}
C {opin.sym} 120 0 0 1 {name=p2 lab=y}
C {iopin.sym} -120 -120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -120 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP W=wp L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -60 0 0 {name=l1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN W=wn L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 60 0 0 {name=l2 lab=vss}
T {inverter, sizes from the instance} -120 150 0 0 0.2 0.2 {}
N 20 -60 40 -60 {}
N 20 60 40 60 {}
N -120 0 -60 0 {}
N -60 -60 -60 0 {}
N -60 0 -60 60 {}
N -60 -60 -20 -60 {}
N -60 60 -20 60 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 20 0 120 0 {}
N -120 -120 20 -120 {}
N -120 120 20 120 {}
N 20 -120 20 -90 {}
N 20 90 20 120 {}
