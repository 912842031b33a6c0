v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=outp}
C {ipin.sym} 0 40 0 0 {name=p2 lab=outn}
C {ipin.sym} 0 80 0 0 {name=p3 lab=vcm}
C {ipin.sym} 0 120 0 0 {name=p4 lab=vbref}
C {opin.sym} 0 160 0 0 {name=p5 lab=cmc}
C {ipin.sym} 0 200 0 0 {name=p6 lab=c1}
C {ipin.sym} 0 240 0 0 {name=p7 lab=c1_b}
C {ipin.sym} 0 280 0 0 {name=p8 lab=c2}
C {ipin.sym} 0 320 0 0 {name=p9 lab=c2_b}
C {iopin.sym} 0 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} 0 400 0 0 {name=p11 lab=vss}
T {Every switch is a low-Vt transmission gate of two 2/0.35 devices:
about 5 kohm at ss_cold around 0.7 to 1.2 V, 0.5 ns with 100 fF} 0 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=Csp model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l1 lab=cmc}
C {lab_pin.sym} 400 30 0 0 {name=l2 lab=outp}
T {sense 150 fF: small load on the output
but well above the switch charge} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=Csn model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l3 lab=cmc}
C {lab_pin.sym} 800 30 0 0 {name=l4 lab=outn}
T {sense, as Csp} 840 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C1p model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l5 lab=rc1}
C {lab_pin.sym} 1200 30 0 0 {name=l6 lab=rop1}
T {refresh 150 fF, as the sense: each swap
removes half of a common-mode error} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C1n model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l7 lab=rc1}
C {lab_pin.sym} 1600 30 0 0 {name=l8 lab=ron1}
T {refresh, as C1p} 1640 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C2p model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l9 lab=rc2}
C {lab_pin.sym} 2000 30 0 0 {name=l10 lab=rop2}
T {refresh, as C1p} 2040 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=C2n model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l11 lab=rc2}
C {lab_pin.sym} 2400 30 0 0 {name=l12 lab=ron2}
T {refresh, as C1p} 2440 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=M1a W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l13 lab=rop1}
C {lab_pin.sym} 380 400 0 0 {name=l14 lab=c1}
C {lab_pin.sym} 420 430 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 420 400 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=M1c W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l17 lab=ron1}
C {lab_pin.sym} 780 400 0 0 {name=l18 lab=c1}
C {lab_pin.sym} 820 430 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 820 400 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=M1e W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l21 lab=rc1}
C {lab_pin.sym} 1180 400 0 0 {name=l22 lab=c1}
C {lab_pin.sym} 1220 430 0 0 {name=l23 lab=cmc}
C {lab_pin.sym} 1220 400 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 400 0 0 {name=M1g W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l25 lab=rop1}
C {lab_pin.sym} 1580 400 0 0 {name=l26 lab=c1_b}
C {lab_pin.sym} 1620 430 0 0 {name=l27 lab=vcm}
C {lab_pin.sym} 1620 400 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 400 0 0 {name=M1i W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l29 lab=ron1}
C {lab_pin.sym} 1980 400 0 0 {name=l30 lab=c1_b}
C {lab_pin.sym} 2020 430 0 0 {name=l31 lab=vcm}
C {lab_pin.sym} 2020 400 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 400 0 0 {name=M1k W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l33 lab=rc1}
C {lab_pin.sym} 2380 400 0 0 {name=l34 lab=c1_b}
C {lab_pin.sym} 2420 430 0 0 {name=l35 lab=vbref}
C {lab_pin.sym} 2420 400 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=M1b W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=l37 lab=rop1}
C {lab_pin.sym} 380 800 0 0 {name=l38 lab=c1_b}
C {lab_pin.sym} 420 770 0 0 {name=l39 lab=outp}
C {lab_pin.sym} 420 800 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=M1d W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l41 lab=ron1}
C {lab_pin.sym} 780 800 0 0 {name=l42 lab=c1_b}
C {lab_pin.sym} 820 770 0 0 {name=l43 lab=outn}
C {lab_pin.sym} 820 800 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=M1f W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l45 lab=rc1}
C {lab_pin.sym} 1180 800 0 0 {name=l46 lab=c1_b}
C {lab_pin.sym} 1220 770 0 0 {name=l47 lab=cmc}
C {lab_pin.sym} 1220 800 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 800 0 0 {name=M1h W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 830 0 0 {name=l49 lab=rop1}
C {lab_pin.sym} 1580 800 0 0 {name=l50 lab=c1}
C {lab_pin.sym} 1620 770 0 0 {name=l51 lab=vcm}
C {lab_pin.sym} 1620 800 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 800 0 0 {name=M1j W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 830 0 0 {name=l53 lab=ron1}
C {lab_pin.sym} 1980 800 0 0 {name=l54 lab=c1}
C {lab_pin.sym} 2020 770 0 0 {name=l55 lab=vcm}
C {lab_pin.sym} 2020 800 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 800 0 0 {name=M1l W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 830 0 0 {name=l57 lab=rc1}
C {lab_pin.sym} 2380 800 0 0 {name=l58 lab=c1}
C {lab_pin.sym} 2420 770 0 0 {name=l59 lab=vbref}
C {lab_pin.sym} 2420 800 0 0 {name=l60 lab=vdd}
T {set 1: on the outputs while c1 is high, refreshed to vcm and vbref while c1 is low} 400 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=M2a W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l61 lab=rop2}
C {lab_pin.sym} 380 1200 0 0 {name=l62 lab=c2}
C {lab_pin.sym} 420 1230 0 0 {name=l63 lab=outp}
C {lab_pin.sym} 420 1200 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1200 0 0 {name=M2c W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l65 lab=ron2}
C {lab_pin.sym} 780 1200 0 0 {name=l66 lab=c2}
C {lab_pin.sym} 820 1230 0 0 {name=l67 lab=outn}
C {lab_pin.sym} 820 1200 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=M2e W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l69 lab=rc2}
C {lab_pin.sym} 1180 1200 0 0 {name=l70 lab=c2}
C {lab_pin.sym} 1220 1230 0 0 {name=l71 lab=cmc}
C {lab_pin.sym} 1220 1200 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1200 0 0 {name=M2g W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l73 lab=rop2}
C {lab_pin.sym} 1580 1200 0 0 {name=l74 lab=c2_b}
C {lab_pin.sym} 1620 1230 0 0 {name=l75 lab=vcm}
C {lab_pin.sym} 1620 1200 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1200 0 0 {name=M2i W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l77 lab=ron2}
C {lab_pin.sym} 1980 1200 0 0 {name=l78 lab=c2_b}
C {lab_pin.sym} 2020 1230 0 0 {name=l79 lab=vcm}
C {lab_pin.sym} 2020 1200 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1200 0 0 {name=M2k W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l81 lab=rc2}
C {lab_pin.sym} 2380 1200 0 0 {name=l82 lab=c2_b}
C {lab_pin.sym} 2420 1230 0 0 {name=l83 lab=vbref}
C {lab_pin.sym} 2420 1200 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1600 0 0 {name=M2b W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1630 0 0 {name=l85 lab=rop2}
C {lab_pin.sym} 380 1600 0 0 {name=l86 lab=c2_b}
C {lab_pin.sym} 420 1570 0 0 {name=l87 lab=outp}
C {lab_pin.sym} 420 1600 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1600 0 0 {name=M2d W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1630 0 0 {name=l89 lab=ron2}
C {lab_pin.sym} 780 1600 0 0 {name=l90 lab=c2_b}
C {lab_pin.sym} 820 1570 0 0 {name=l91 lab=outn}
C {lab_pin.sym} 820 1600 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1600 0 0 {name=M2f W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1630 0 0 {name=l93 lab=rc2}
C {lab_pin.sym} 1180 1600 0 0 {name=l94 lab=c2_b}
C {lab_pin.sym} 1220 1570 0 0 {name=l95 lab=cmc}
C {lab_pin.sym} 1220 1600 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1600 0 0 {name=M2h W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1630 0 0 {name=l97 lab=rop2}
C {lab_pin.sym} 1580 1600 0 0 {name=l98 lab=c2}
C {lab_pin.sym} 1620 1570 0 0 {name=l99 lab=vcm}
C {lab_pin.sym} 1620 1600 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1600 0 0 {name=M2j W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1630 0 0 {name=l101 lab=ron2}
C {lab_pin.sym} 1980 1600 0 0 {name=l102 lab=c2}
C {lab_pin.sym} 2020 1570 0 0 {name=l103 lab=vcm}
C {lab_pin.sym} 2020 1600 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1600 0 0 {name=M2l W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1630 0 0 {name=l105 lab=rc2}
C {lab_pin.sym} 2380 1600 0 0 {name=l106 lab=c2}
C {lab_pin.sym} 2420 1570 0 0 {name=l107 lab=vbref}
C {lab_pin.sym} 2420 1600 0 0 {name=l108 lab=vdd}
T {set 2: as set 1 on c2} 400 1680 0 0 0.2 0.2 {}
