v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 -140 0 0 {name=p1 lab=hx}
C {ipin.sym} 80 -260 0 0 {name=p2 lab=hy}
C {opin.sym} 2220 -200 0 1 {name=p3 lab=ex}
C {opin.sym} 2240 -220 0 1 {name=p4 lab=ex_b}
C {opin.sym} 2260 -300 0 1 {name=p5 lab=ey}
C {opin.sym} 2280 -320 0 1 {name=p6 lab=ey_b}
C {iopin.sym} 100 60 0 0 {name=p7 lab=vdd}
C {iopin.sym} 100 100 0 0 {name=p8 lab=vss}
C {xschem/dipsha_clkgen_nor.sym} 380 0 0 0 {name=xax wn=1 wp=4}
C {lab_pin.sym} 380 -50 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 380 50 0 0 {name=l2 lab=vss}
T {make before break:} 320 90 0 0 0.16 0.16 {}
T {ex = hx or ey_b} 320 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 600 0 0 0 {name=xex wn=2 wp=4}
C {lab_pin.sym} 600 -40 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 600 40 0 0 {name=l4 lab=vss}
T {drivers: 30 fF steering} 540 90 0 0 0.16 0.16 {}
T {switch, 60 ps edges} 540 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 820 0 0 0 {name=xexb wn=2 wp=4}
C {lab_pin.sym} 820 -40 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 820 40 0 0 {name=l6 lab=vss}
C {xschem/dipsha_clkgen_rc.sym} 1040 0 0 0 {name=xaxd rl=3 cw=2}
C {lab_pin.sym} 1040 40 0 0 {name=l7 lab=vss}
T {4 kohm, 2x2 um: overlap} 980 90 0 0 0.16 0.16 {}
T {0.17 ns tt, 0.12-0.26 ns} 980 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_nor.sym} 1270 0 0 0 {name=xay wn=1 wp=4}
C {lab_pin.sym} 1270 -50 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 1270 50 0 0 {name=l9 lab=vss}
T {same as ax NOR} 1210 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 1490 0 0 0 {name=xey wn=2 wp=4}
C {lab_pin.sym} 1490 -40 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 1490 40 0 0 {name=l11 lab=vss}
C {xschem/dipsha_clkgen_inv.sym} 1710 0 0 0 {name=xeyb wn=2 wp=4}
C {lab_pin.sym} 1710 -40 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 1710 40 0 0 {name=l13 lab=vss}
C {xschem/dipsha_clkgen_rc.sym} 1930 0 0 0 {name=xayd rl=3 cw=2}
C {lab_pin.sym} 1930 40 0 0 {name=l14 lab=vss}
T {same as axd} 1870 90 0 0 0.16 0.16 {}
T {Tail steering, make before break} 100 -400 0 0 0.3 0.3 {}
N 310 -10 320 -10 {}
N 300 10 320 10 {}
N 440 -10 450 -10 {}
N 530 0 540 0 {}
N 660 0 670 0 {}
N 750 0 760 0 {}
N 880 0 890 0 {}
N 970 0 980 0 {}
N 1100 0 1110 0 {}
N 1200 -10 1210 -10 {}
N 1190 10 1210 10 {}
N 1330 -10 1340 -10 {}
N 1420 0 1430 0 {}
N 1550 0 1560 0 {}
N 1640 0 1650 0 {}
N 1770 0 1780 0 {}
N 1860 0 1870 0 {}
N 1990 0 2000 0 {}
N 300 -140 300 10 {}
N 100 -140 300 -140 {}
N 310 -160 310 -10 {}
N 2000 -160 2000 0 {}
N 310 -160 2000 -160 {}
N 450 -180 450 -10 {}
N 530 -180 530 0 {}
N 970 -180 970 0 {}
N 450 -180 530 -180 {}
N 530 -180 970 -180 {}
N 670 -200 670 0 {}
N 750 -200 750 0 {}
N 670 -200 750 -200 {}
N 750 -200 2220 -200 {}
N 890 -220 890 0 {}
N 890 -220 2240 -220 {}
N 1110 -240 1110 0 {}
N 1200 -240 1200 -10 {}
N 1110 -240 1200 -240 {}
N 1190 -260 1190 10 {}
N 80 -260 1190 -260 {}
N 1340 -280 1340 -10 {}
N 1420 -280 1420 0 {}
N 1860 -280 1860 0 {}
N 1340 -280 1420 -280 {}
N 1420 -280 1860 -280 {}
N 1560 -300 1560 0 {}
N 1640 -300 1640 0 {}
N 1560 -300 1640 -300 {}
N 1640 -300 2260 -300 {}
N 1780 -320 1780 0 {}
N 1780 -320 2280 -320 {}
