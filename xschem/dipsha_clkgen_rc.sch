v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -120 -60 0 0 {name=p1 lab=a}
C {opin.sym} 220 60 0 1 {name=p2 lab=y}
C {iopin.sym} -120 200 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R W=0.35 L=rl model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -40 0 0 1 {name=l1 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 120 0 0 {name=C model=cap_mim_m3_1 W=cw L=cw MF=1 spiceprefix=X}
T {res_high_po into a MIM capacitor, sizes from the instance} -120 230 0 0 0.2 0.2 {}
N -40 0 -20 0 {}
N -120 -60 0 -60 {}
N 0 -60 0 -30 {}
N 0 30 0 60 {}
N 0 60 120 60 {}
N 120 60 120 90 {}
N 120 60 220 60 {}
N -120 200 120 200 {}
N 120 150 120 200 {}
