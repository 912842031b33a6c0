v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -250 -400 0 0 {name=p1 lab=outp}
C {ipin.sym} -250 400 0 0 {name=p2 lab=outn}
C {ipin.sym} -250 -480 0 0 {name=p3 lab=vcm}
C {ipin.sym} -250 60 0 0 {name=p4 lab=vbref}
C {opin.sym} 2500 -60 0 0 {name=p5 lab=cmc}
C {ipin.sym} -250 620 0 0 {name=p6 lab=c1}
C {ipin.sym} -250 660 0 0 {name=p7 lab=c1_b}
C {ipin.sym} -250 700 0 0 {name=p8 lab=c2}
C {ipin.sym} -250 740 0 0 {name=p9 lab=c2_b}
C {iopin.sym} -250 800 0 0 {name=p10 lab=vdd}
C {iopin.sym} -250 840 0 0 {name=p11 lab=vss}
T {Every switch is a low-Vt transmission gate of two 2/0.35 devices:
about 5 kohm at ss_cold around 0.7 to 1.2 V, 0.75 ns with 150 fF} -250 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 2 0 {name=Csp model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=Csn model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
N 200 -230 200 -400 {}
N 200 -170 200 -60 {}
N 200 170 200 40 {}
N 200 40 200 -60 {}
N 200 230 200 400 {}
T {sense 150 fF: small
load on the output
but well above the
switch charge} 230 -260 0 0 0.2 0.2 {}
T {sense, as Csp} 230 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -330 2 1 {name=M1a W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -330 0 1 {name=M1b W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -330 2 1 {name=M1g W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -330 0 1 {name=M1h W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 330 0 0 {name=M1c W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 330 2 0 {name=M1d W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 330 0 0 {name=M1i W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 330 2 0 {name=M1j W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 520 -330 540 -330 {}
C {lab_pin.sym} 540 -330 2 0 {name=l12 lab=vss}
N 820 -330 840 -330 {}
C {lab_pin.sym} 840 -330 2 0 {name=l13 lab=vss}
N 520 330 540 330 {}
C {lab_pin.sym} 540 330 2 0 {name=l14 lab=vss}
N 820 330 840 330 {}
C {lab_pin.sym} 840 330 2 0 {name=l15 lab=vss}
N 640 -330 620 -330 {}
C {lab_pin.sym} 620 -330 0 0 {name=l16 lab=vdd}
N 940 -330 920 -330 {}
C {lab_pin.sym} 920 -330 0 0 {name=l17 lab=vdd}
N 640 330 620 330 {}
C {lab_pin.sym} 620 330 0 0 {name=l18 lab=vdd}
N 940 330 920 330 {}
C {lab_pin.sym} 920 330 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 480 -330 0 0 {name=l20 lab=c1}
C {lab_pin.sym} 680 -330 2 0 {name=l21 lab=c1_b}
C {lab_pin.sym} 780 -330 0 0 {name=l22 lab=c1_b}
C {lab_pin.sym} 980 -330 2 0 {name=l23 lab=c1}
C {lab_pin.sym} 480 330 0 0 {name=l24 lab=c1}
C {lab_pin.sym} 680 330 2 0 {name=l25 lab=c1_b}
C {lab_pin.sym} 780 330 0 0 {name=l26 lab=c1_b}
C {lab_pin.sym} 980 330 2 0 {name=l27 lab=c1}
N 520 -360 520 -400 {}
N 640 -360 640 -400 {}
N 820 -360 820 -480 {}
N 940 -360 940 -480 {}
N 520 360 520 400 {}
N 640 360 640 400 {}
N 820 360 820 480 {}
N 940 360 940 480 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -200 2 0 {name=C1p model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 200 0 0 {name=C1n model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
N 520 -300 520 -260 {}
N 640 -300 640 -260 {}
N 820 -300 820 -260 {}
N 940 -300 940 -260 {}
N 520 -260 640 -260 {}
N 640 -260 820 -260 {}
N 820 -260 940 -260 {}
N 940 -260 1080 -260 {}
N 1080 -260 1080 -230 {}
N 520 300 520 260 {}
N 640 300 640 260 {}
N 820 300 820 260 {}
N 940 300 940 260 {}
N 520 260 640 260 {}
N 640 260 820 260 {}
N 820 260 940 260 {}
N 940 260 1080 260 {}
N 1080 260 1080 230 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 -100 0 0 {name=M1e W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -100 2 1 {name=M1f W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 100 2 1 {name=M1k W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 100 0 0 {name=M1l W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1180 -100 1200 -100 {}
C {lab_pin.sym} 1200 -100 2 0 {name=l28 lab=vss}
N 1180 100 1200 100 {}
C {lab_pin.sym} 1200 100 2 0 {name=l29 lab=vss}
N 1320 -100 1340 -100 {}
C {lab_pin.sym} 1340 -100 2 0 {name=l30 lab=vdd}
N 1320 100 1340 100 {}
C {lab_pin.sym} 1340 100 2 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1140 -100 0 0 {name=l32 lab=c1}
C {lab_pin.sym} 1280 -100 0 0 {name=l33 lab=c1_b}
C {lab_pin.sym} 1140 100 0 0 {name=l34 lab=c1_b}
C {lab_pin.sym} 1280 100 0 0 {name=l35 lab=c1}
N 1180 -70 1180 -60 {}
N 1320 -70 1320 -60 {}
N 1180 70 1180 60 {}
N 1320 70 1320 60 {}
N 1080 -170 1080 -140 {}
N 1080 -140 1080 140 {}
N 1080 140 1080 170 {}
N 1180 -130 1180 -140 {}
N 1180 -140 1320 -140 {}
N 1320 -140 1320 -130 {}
N 1180 -140 1080 -140 {}
N 1180 130 1180 140 {}
N 1180 140 1320 140 {}
N 1320 140 1320 130 {}
N 1180 140 1080 140 {}
T {refresh 150 fF, as the sense:
each swap removes half of
a common-mode error} 1110 -260 0 0 0.2 0.2 {}
T {refresh, as C1p} 1110 220 0 0 0.2 0.2 {}
C {lab_wire.sym} 590 -260 0 0 {name=l36 lab=rop1}
C {lab_wire.sym} 590 260 0 0 {name=l37 lab=ron1}
C {lab_wire.sym} 1080 -100 0 0 {name=l38 lab=rc1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -330 2 1 {name=M2a W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 -330 0 1 {name=M2b W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -330 2 1 {name=M2g W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 -330 0 1 {name=M2h W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 330 0 0 {name=M2c W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 330 2 0 {name=M2d W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 330 0 0 {name=M2i W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 330 2 0 {name=M2j W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1520 -330 1540 -330 {}
C {lab_pin.sym} 1540 -330 2 0 {name=l39 lab=vss}
N 1820 -330 1840 -330 {}
C {lab_pin.sym} 1840 -330 2 0 {name=l40 lab=vss}
N 1520 330 1540 330 {}
C {lab_pin.sym} 1540 330 2 0 {name=l41 lab=vss}
N 1820 330 1840 330 {}
C {lab_pin.sym} 1840 330 2 0 {name=l42 lab=vss}
N 1640 -330 1620 -330 {}
C {lab_pin.sym} 1620 -330 0 0 {name=l43 lab=vdd}
N 1940 -330 1920 -330 {}
C {lab_pin.sym} 1920 -330 0 0 {name=l44 lab=vdd}
N 1640 330 1620 330 {}
C {lab_pin.sym} 1620 330 0 0 {name=l45 lab=vdd}
N 1940 330 1920 330 {}
C {lab_pin.sym} 1920 330 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1480 -330 0 0 {name=l47 lab=c2}
C {lab_pin.sym} 1680 -330 2 0 {name=l48 lab=c2_b}
C {lab_pin.sym} 1780 -330 0 0 {name=l49 lab=c2_b}
C {lab_pin.sym} 1980 -330 2 0 {name=l50 lab=c2}
C {lab_pin.sym} 1480 330 0 0 {name=l51 lab=c2}
C {lab_pin.sym} 1680 330 2 0 {name=l52 lab=c2_b}
C {lab_pin.sym} 1780 330 0 0 {name=l53 lab=c2_b}
C {lab_pin.sym} 1980 330 2 0 {name=l54 lab=c2}
N 1520 -360 1520 -400 {}
N 1640 -360 1640 -400 {}
N 1820 -360 1820 -480 {}
N 1940 -360 1940 -480 {}
N 1520 360 1520 400 {}
N 1640 360 1640 400 {}
N 1820 360 1820 480 {}
N 1940 360 1940 480 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 -200 2 0 {name=C2p model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 200 0 0 {name=C2n model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
N 1520 -300 1520 -260 {}
N 1640 -300 1640 -260 {}
N 1820 -300 1820 -260 {}
N 1940 -300 1940 -260 {}
N 1520 -260 1640 -260 {}
N 1640 -260 1820 -260 {}
N 1820 -260 1940 -260 {}
N 1940 -260 2080 -260 {}
N 2080 -260 2080 -230 {}
N 1520 300 1520 260 {}
N 1640 300 1640 260 {}
N 1820 300 1820 260 {}
N 1940 300 1940 260 {}
N 1520 260 1640 260 {}
N 1640 260 1820 260 {}
N 1820 260 1940 260 {}
N 1940 260 2080 260 {}
N 2080 260 2080 230 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 -100 0 0 {name=M2e W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -100 2 1 {name=M2f W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 100 2 1 {name=M2k W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 100 0 0 {name=M2l W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2180 -100 2200 -100 {}
C {lab_pin.sym} 2200 -100 2 0 {name=l55 lab=vss}
N 2180 100 2200 100 {}
C {lab_pin.sym} 2200 100 2 0 {name=l56 lab=vss}
N 2320 -100 2340 -100 {}
C {lab_pin.sym} 2340 -100 2 0 {name=l57 lab=vdd}
N 2320 100 2340 100 {}
C {lab_pin.sym} 2340 100 2 0 {name=l58 lab=vdd}
C {lab_pin.sym} 2140 -100 0 0 {name=l59 lab=c2}
C {lab_pin.sym} 2280 -100 0 0 {name=l60 lab=c2_b}
C {lab_pin.sym} 2140 100 0 0 {name=l61 lab=c2_b}
C {lab_pin.sym} 2280 100 0 0 {name=l62 lab=c2}
N 2180 -70 2180 -60 {}
N 2320 -70 2320 -60 {}
N 2180 70 2180 60 {}
N 2320 70 2320 60 {}
N 2080 -170 2080 -140 {}
N 2080 -140 2080 140 {}
N 2080 140 2080 170 {}
N 2180 -130 2180 -140 {}
N 2180 -140 2320 -140 {}
N 2320 -140 2320 -130 {}
N 2180 -140 2080 -140 {}
N 2180 130 2180 140 {}
N 2180 140 2320 140 {}
N 2320 140 2320 130 {}
N 2180 140 2080 140 {}
T {refresh, as C1p} 2110 -260 0 0 0.2 0.2 {}
T {refresh, as C1p} 2110 220 0 0 0.2 0.2 {}
C {lab_wire.sym} 1590 -260 0 0 {name=l63 lab=rop2}
C {lab_wire.sym} 1590 260 0 0 {name=l64 lab=ron2}
C {lab_wire.sym} 2080 -100 0 0 {name=l65 lab=rc2}
T {set 1: on the outputs while c1 is high,
refreshed to vcm and vbref while c1 is low} 500 560 0 0 0.25 0.25 {}
T {set 2: as set 1 on c2} 1500 560 0 0 0.25 0.25 {}
N -250 -400 200 -400 {}
N 200 -400 520 -400 {}
N 520 -400 640 -400 {}
N 640 -400 1520 -400 {}
N 1520 -400 1640 -400 {}
N -250 400 200 400 {}
N 200 400 520 400 {}
N 520 400 640 400 {}
N 640 400 1520 400 {}
N 1520 400 1640 400 {}
N -250 -480 820 -480 {}
N 820 -480 940 -480 {}
N 940 -480 1820 -480 {}
N 1820 -480 1940 -480 {}
N -250 60 1180 60 {}
N 1180 60 1320 60 {}
N 1320 60 2180 60 {}
N 2180 60 2320 60 {}
C {lab_pin.sym} 700 480 0 0 {name=l66 lab=vcm}
N 700 480 820 480 {}
N 820 480 940 480 {}
N 940 480 1820 480 {}
N 1820 480 1940 480 {}
N 200 -60 1180 -60 {}
N 1180 -60 1320 -60 {}
N 1320 -60 2180 -60 {}
N 2180 -60 2320 -60 {}
N 2320 -60 2500 -60 {}
