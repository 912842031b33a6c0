v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1700 -100 0 0 {name=p1 lab=sxp}
C {ipin.sym} -1700 -60 0 0 {name=p2 lab=sxn}
C {ipin.sym} -1700 -20 0 0 {name=p3 lab=syp}
C {ipin.sym} -1700 20 0 0 {name=p4 lab=syn}
C {opin.sym} -1500 -390 0 1 {name=p5 lab=outp}
C {opin.sym} 1500 -390 0 0 {name=p6 lab=outn}
C {ipin.sym} -1700 100 0 0 {name=p7 lab=ex}
C {ipin.sym} -1700 140 0 0 {name=p8 lab=ex_b}
C {ipin.sym} -1700 180 0 0 {name=p9 lab=ey}
C {ipin.sym} -1700 220 0 0 {name=p10 lab=ey_b}
C {ipin.sym} -1700 260 0 0 {name=p11 lab=cmc}
C {ipin.sym} -1700 300 0 0 {name=p12 lab=vbp}
C {ipin.sym} -1700 340 0 0 {name=p13 lab=vbpc}
C {ipin.sym} -1700 380 0 0 {name=p14 lab=vbnc}
C {ipin.sym} -1700 420 0 0 {name=p15 lab=vbn}
C {iopin.sym} -1700 -500 0 0 {name=p16 lab=vdd}
C {iopin.sym} -1700 500 0 0 {name=p17 lab=vss}
T {ex_b and ey_b are not used inside the cell} -1700 560 0 0 0.25 0.25 {}
N -1700 -500 1500 -500 {}
N -1700 500 1500 500 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 420 0 0 {name=Mt W=80 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 0 420 20 420 {}
C {lab_pin.sym} 20 420 2 0 {name=l18 lab=vss}
N 0 450 0 500 {}
C {lab_pin.sym} -40 420 0 0 {name=l19 lab=vbn}
T {tail 0.28 mA, 15x the bias diode
Vdsat 0.11 V leaves room at ss_cold} 80 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -370 290 0 0 {name=Msx W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -350 290 -330 290 {}
C {lab_pin.sym} -330 290 2 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 370 290 0 1 {name=Msy W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 350 290 330 290 {}
C {lab_pin.sym} 330 290 0 0 {name=l21 lab=vss}
C {lab_pin.sym} -390 290 0 0 {name=l22 lab=ex}
C {lab_pin.sym} 390 290 2 0 {name=l23 lab=ey}
T {steering switch X
30 mV drop at
full tail current} -680 270 0 0 0.2 0.2 {}
T {steering switch Y,
same as X} 410 270 0 0 0.2 0.2 {}
N -350 320 -350 360 {}
N -350 360 0 360 {}
N 0 360 350 360 {}
N 350 360 350 320 {}
N 0 360 0 390 {}
C {lab_wire.sym} -200 360 0 0 {name=l24 lab=t}
C {sky130_fd_pr/nfet_01v8.sym} -500 150 0 0 {name=Mxn W=46 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -480 150 -460 150 {}
C {lab_pin.sym} -460 150 2 0 {name=l25 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 150 0 1 {name=Mxp W=46 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -220 150 -240 150 {}
C {lab_pin.sym} -240 150 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=Myp W=46 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 150 240 150 {}
C {lab_pin.sym} 240 150 2 0 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 1 {name=Myn W=46 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 480 150 460 150 {}
C {lab_pin.sym} 460 150 0 0 {name=l28 lab=vss}
C {lab_pin.sym} -520 150 0 0 {name=l29 lab=sxn}
C {lab_pin.sym} -180 150 2 0 {name=l30 lab=sxp}
C {lab_pin.sym} 180 150 0 0 {name=l31 lab=syp}
C {lab_pin.sym} 520 150 2 0 {name=l32 lab=syn}
N -480 180 -480 210 {}
N -480 210 -350 210 {}
N -350 210 -220 210 {}
N -220 210 -220 180 {}
N -350 210 -350 260 {}
C {lab_wire.sym} -420 210 0 0 {name=l33 lab=csx}
N 220 180 220 210 {}
N 220 210 350 210 {}
N 350 210 480 210 {}
N 480 210 480 180 {}
N 350 210 350 260 {}
C {lab_wire.sym} 420 210 0 0 {name=l34 lab=csy}
T {46 um2 each: offset budget. L=1 keeps gm/Id
near 10 so the loop UGF stays below the buffer pole} -640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 -420 0 0 {name=Mpfp W=160 L=0.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -880 -420 -860 -420 {}
C {lab_pin.sym} -860 -420 2 0 {name=l35 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -420 0 1 {name=Mpfn W=160 L=0.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 880 -420 860 -420 {}
C {lab_pin.sym} 860 -420 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -900 -300 0 0 {name=Mpcp W=100 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -880 -300 -860 -300 {}
C {lab_pin.sym} -860 -300 2 0 {name=l37 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 1 {name=Mpcn W=100 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 880 -300 860 -300 {}
C {lab_pin.sym} 860 -300 0 0 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -900 -100 0 0 {name=Mncp W=40 L=0.35 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -880 -100 -860 -100 {}
C {lab_pin.sym} -860 -100 2 0 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 1 {name=Mncn W=40 L=0.35 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 880 -100 860 -100 {}
C {lab_pin.sym} 860 -100 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -900 100 0 0 {name=Mkpa W=14 L=0.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -880 100 -860 100 {}
C {lab_pin.sym} -860 100 2 0 {name=l41 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -740 100 0 1 {name=Mkpb W=14 L=0.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -760 100 -780 100 {}
C {lab_pin.sym} -780 100 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 1 {name=Mkna W=14 L=0.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 880 100 860 100 {}
C {lab_pin.sym} 860 100 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 100 0 0 {name=Mknb W=14 L=0.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 760 100 780 100 {}
C {lab_pin.sym} 780 100 2 0 {name=l44 lab=vss}
N -880 -450 -880 -500 {}
C {lab_pin.sym} -920 -420 0 0 {name=l45 lab=vbp}
N 880 -450 880 -500 {}
C {lab_pin.sym} 920 -420 2 0 {name=l46 lab=vbp}
C {lab_pin.sym} -920 -300 0 0 {name=l47 lab=vbpc}
C {lab_pin.sym} 920 -300 2 0 {name=l48 lab=vbpc}
C {lab_pin.sym} -920 -100 0 0 {name=l49 lab=vbnc}
C {lab_pin.sym} 920 -100 2 0 {name=l50 lab=vbnc}
N -880 130 -880 500 {}
N -760 130 -760 500 {}
N 880 130 880 500 {}
N 760 130 760 500 {}
T {folding source 0.48 mA
tail plus cascode current
Vdsat 0.2 V at 0.33 V Vsd} -820 -480 0 0 0.2 0.2 {}
T {PMOS cascode 0.33 mA
wide for a fast folding node} -820 -320 0 0 0.2 0.2 {}
T {NMOS cascode, 4 mS: its gm/Cc pole
must sit well above the loop UGF} -820 -120 0 0 0.2 0.2 {}
T {sink halves, gates crossed
to o1p and o1n: set the first
stage output common mode and
mirror into M2p (ratio 2.6)} -720 140 0 0 0.2 0.2 {}
N -880 -390 -880 -360 {}
N -880 -360 -880 -330 {}
N 880 -390 880 -360 {}
N 880 -360 880 -330 {}
N -880 -360 -480 -360 {}
N -480 -360 480 -360 {}
N -480 120 -480 -360 {}
N 480 120 480 -360 {}
N -220 120 -220 -330 {}
N 220 120 220 -330 {}
N -220 -330 220 -330 {}
N 220 -330 880 -330 {}
N -880 -270 -880 -200 {}
N -880 -200 -880 -130 {}
N 880 -270 880 -170 {}
N 880 -170 880 -130 {}
N -880 -70 -880 0 {}
N -880 0 -880 70 {}
N -760 70 -760 0 {}
N -760 0 -880 0 {}
N 880 -70 880 0 {}
N 880 0 880 70 {}
N 760 70 760 0 {}
N 760 0 880 0 {}
N -880 -200 700 -200 {}
N 700 -200 700 100 {}
N 700 100 720 100 {}
N 880 -170 -700 -170 {}
N -700 -170 -700 100 {}
N -700 100 -720 100 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 300 0 0 {name=M2p W=58 L=0.4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1280 300 -1260 300 {}
C {lab_pin.sym} -1260 300 2 0 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 1 {name=M2n W=58 L=0.4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1280 300 1260 300 {}
C {lab_pin.sym} 1260 300 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1300 -420 0 0 {name=Mlp W=160 L=0.6 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -1280 -420 -1260 -420 {}
C {lab_pin.sym} -1260 -420 2 0 {name=l53 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -420 0 1 {name=Mln W=160 L=0.6 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1280 -420 1260 -420 {}
C {lab_pin.sym} 1260 -420 0 0 {name=l54 lab=vdd}
N -1280 330 -1280 500 {}
N 1280 330 1280 500 {}
N -1280 -450 -1280 -500 {}
C {lab_pin.sym} -1320 -420 0 0 {name=l55 lab=cmc}
N 1280 -450 1280 -500 {}
C {lab_pin.sym} 1320 -420 2 0 {name=l56 lab=cmc}
T {second stage 0.79 mA, 7 mS
same L as the sinks it mirrors} -1570 360 0 0 0.2 0.2 {}
T {load driven by cmc: raising cmc
lowers the output common mode,
low Vt keeps cmc near 0.7 to 1.2 V} -1220 -480 0 0 0.2 0.2 {}
N -1280 -390 -1280 150 {}
N -1280 150 -1280 270 {}
N 1280 -390 1280 150 {}
N 1280 150 1280 270 {}
N -1280 -390 -1500 -390 {}
N 1280 -390 1500 -390 {}
N -880 -200 -960 -200 {}
N -960 -200 -1340 -200 {}
N -1340 -200 -1340 300 {}
N -1340 300 -1320 300 {}
N -960 -200 -960 100 {}
N -960 100 -920 100 {}
N 880 -170 960 -170 {}
N 960 -170 1340 -170 {}
N 1340 -170 1340 300 {}
N 1340 300 1320 300 {}
N 960 -170 960 100 {}
N 960 100 920 100 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 60 0 0 {name=Ccp model=cap_mim_m3_1 W=19.8 L=19.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 60 0 0 {name=Ccn model=cap_mim_m3_1 W=19.8 L=19.8 MF=1 spiceprefix=X}
N -880 0 -1000 0 {}
N -1000 0 -1100 0 {}
N -1100 0 -1100 30 {}
N -1100 90 -1100 150 {}
N -1100 150 -1280 150 {}
N 880 0 1000 0 {}
N 1000 0 1100 0 {}
N 1100 0 1100 30 {}
N 1100 90 1100 150 {}
N 1100 150 1280 150 {}
T {Cc 0.80 pF into the cascode source:
0.5 pF minimum for noise, tail/Cc
slews 1.2 V in under 3 ns} -1240 190 0 0 0.2 0.2 {}
C {lab_wire.sym} -700 -360 0 0 {name=l57 lab=fp}
C {lab_wire.sym} 600 -330 0 0 {name=l58 lab=fn}
C {lab_wire.sym} 300 -200 0 0 {name=l59 lab=o1p}
C {lab_wire.sym} -400 -170 0 0 {name=l60 lab=o1n}
C {lab_wire.sym} -1050 0 0 0 {name=l61 lab=np}
C {lab_wire.sym} 1050 0 0 0 {name=l62 lab=nn}
