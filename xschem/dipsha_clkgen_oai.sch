v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=ck}
C {ipin.sym} -200 -240 0 0 {name=p2 lab=en_b}
C {ipin.sym} -200 200 0 0 {name=p3 lab=rel}
C {opin.sym} 280 0 0 1 {name=p4 lab=y}
C {iopin.sym} -200 -300 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -240 0 0 {name=MPE W=60 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 40 -240 0 0 {name=l1 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MPC W=30 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 40 -150 0 0 {name=l2 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 -150 0 0 {name=MPR W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -150 0 0 {name=l3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNC W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 60 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 60 0 0 {name=MNE W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 60 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MNR W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 150 0 0 {name=l6 lab=vss}
T {60/0.35 lvt: static enable, 21 um2, 0.02 ps sigma} -200 270 0 0 0.2 0.2 {}
T {30/0.35 lvt: sampling edge of se, 10.5 um2} -200 290 0 0 0.2 0.2 {}
T {MPR 1 um: hold keeper, small load on y} -200 310 0 0 0.2 0.2 {}
T {MNC 2/0.5: turns off at the edge; MNE 1 um: disabled channel} -200 330 0 0 0.2 0.2 {}
T {MNR 3 um: release of se at the end of the hold} -200 350 0 0 0.2 0.2 {}
N 20 -240 40 -240 {}
N 20 -150 40 -150 {}
N 180 -150 200 -150 {}
N 20 60 40 60 {}
N 180 60 200 60 {}
N 20 150 40 150 {}
N -200 -240 -160 -240 {}
N -160 -240 -20 -240 {}
N -160 -240 -160 100 {}
N -160 100 100 100 {}
N 100 60 100 100 {}
N 100 60 140 60 {}
N -200 -60 -60 -60 {}
N -60 -150 -60 -60 {}
N -60 -150 -20 -150 {}
N -60 -60 -60 60 {}
N -60 60 -20 60 {}
N -200 200 -100 200 {}
N -100 150 -100 200 {}
N -100 150 -20 150 {}
N -100 200 120 200 {}
N 120 -190 120 200 {}
N 100 -190 120 -190 {}
N 100 -190 100 -150 {}
N 100 -150 140 -150 {}
N 20 -210 20 -180 {}
N 20 -120 20 0 {}
N 20 0 20 30 {}
N 180 -120 180 0 {}
N 180 0 180 30 {}
N 20 0 180 0 {}
N 180 0 280 0 {}
N 20 90 20 110 {}
N 20 110 180 110 {}
N 180 90 180 110 {}
N 20 110 20 120 {}
N -200 -300 20 -300 {}
N 20 -300 180 -300 {}
N -200 240 20 240 {}
N 20 240 180 240 {}
N 20 -300 20 -270 {}
N 180 -300 180 -180 {}
N 20 180 20 240 {}
