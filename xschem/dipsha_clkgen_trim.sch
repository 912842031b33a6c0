v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -140 0 0 0 {name=p1 lab=a}
C {ipin.sym} -140 300 0 0 {name=p2 lab=trim}
C {opin.sym} 100 260 0 1 {name=p3 lab=e}
C {opin.sym} 760 0 0 1 {name=p4 lab=y}
C {iopin.sym} -140 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -140 340 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1 W=16 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -60 0 0 {name=l1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 60 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -60 0 0 {name=R W=1.41 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 -60 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 60 0 0 {name=MS W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 60 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 190 0 0 {name=CB model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 190 0 0 {name=MC W=1 L=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 190 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 -60 0 0 {name=MP2 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -60 0 0 {name=l6 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 60 0 0 {name=MN2 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 60 0 0 {name=l7 lab=vss}
T {MP1 16 um, MN1 4 um: strong, so R sets the edge at every corner; MP1 0.33 ps sigma at ss_cold} -140 380 0 0 0.2 0.2 {}
T {R 1.41/2.5 res_high_po, 830 ohm, into the input of MP2/MN2 (node t)} -140 400 0 0 0.2 0.2 {}
T {MS 2 um lvt: puts the bank on t while trim is high} -140 420 0 0 0.2 0.2 {}
T {CB 1x1 MIM and MC 1/0.9 NMOS capacitor: step at S2 gate 10.06 ps at tt, 10.47 ps at ss_cold} -140 440 0 0 0.2 0.2 {}
T {MC stays depleted over most of the edge at ss_cold, which holds the step there near the tt value} -140 460 0 0 0.2 0.2 {}
T {MP2 6 um, MN2 3 um: mid-threshold inverter, sharpens the RC edge; MN2 0.38 ps sigma at ss_cold} -140 480 0 0 0.2 0.2 {}
N 20 -60 40 -60 {}
N 20 60 40 60 {}
N 160 -60 180 -60 {}
N 380 60 400 60 {}
N 500 190 520 190 {}
N 660 -60 680 -60 {}
N 660 60 680 60 {}
N -140 0 -60 0 {}
N -60 -60 -60 0 {}
N -60 0 -60 60 {}
N -60 -60 -20 -60 {}
N -60 60 -20 60 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 20 0 100 0 {}
N 100 -100 100 0 {}
N 100 -100 200 -100 {}
N 200 -100 200 -90 {}
N 100 0 100 260 {}
N 200 -30 200 0 {}
N 200 0 380 0 {}
N 380 0 380 30 {}
N 380 0 560 0 {}
N 560 -60 560 0 {}
N 560 0 560 60 {}
N 560 -60 620 -60 {}
N 560 60 620 60 {}
N 380 90 380 130 {}
N 380 130 380 160 {}
N 380 130 440 130 {}
N 440 130 440 190 {}
N 440 190 460 190 {}
N -140 300 300 300 {}
N 300 60 300 300 {}
N 300 60 340 60 {}
N 660 -30 660 0 {}
N 660 0 660 30 {}
N 660 0 760 0 {}
N -140 -120 20 -120 {}
N 20 -120 660 -120 {}
N -140 340 20 340 {}
N 20 340 380 340 {}
N 380 340 500 340 {}
N 500 340 660 340 {}
N 20 -120 20 -90 {}
N 20 90 20 340 {}
N 660 -120 660 -90 {}
N 660 90 660 340 {}
N 380 220 380 340 {}
N 500 140 500 160 {}
N 500 140 540 140 {}
N 540 140 540 240 {}
N 500 240 540 240 {}
N 500 220 500 240 {}
N 500 240 500 340 {}
