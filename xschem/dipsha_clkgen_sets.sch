v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 -140 0 0 {name=p1 lab=an}
C {opin.sym} 2420 -220 0 1 {name=p2 lab=c1}
C {opin.sym} 2440 -240 0 1 {name=p3 lab=c1_b}
C {opin.sym} 2460 -300 0 1 {name=p4 lab=c2}
C {opin.sym} 2480 -320 0 1 {name=p5 lab=c2_b}
C {iopin.sym} 100 60 0 0 {name=p6 lab=vdd}
C {iopin.sym} 100 100 0 0 {name=p7 lab=vss}
C {xschem/dipsha_clkgen_inv.sym} 370 0 0 0 {name=xap wn=0.65 wp=1.3}
C {lab_pin.sym} 370 -40 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 370 40 0 0 {name=l2 lab=vss}
T {ap = a1 buffered} 310 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_nand.sym} 600 0 0 0 {name=xc1p wn=1 wp=1}
C {lab_pin.sym} 600 -50 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 600 50 0 0 {name=l4 lab=vss}
T {break before make:} 540 90 0 0 0.16 0.16 {}
T {c1 = an and not c2} 540 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 820 0 0 0 {name=xc1 wn=1.5 wp=3}
C {lab_pin.sym} 820 -40 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 820 40 0 0 {name=l6 lab=vss}
T {drivers: 20 fF CMFB} 760 90 0 0 0.16 0.16 {}
T {switch} 760 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 1040 0 0 0 {name=xc1b wn=1.5 wp=3}
C {lab_pin.sym} 1040 -40 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1040 40 0 0 {name=l8 lab=vss}
C {xschem/dipsha_clkgen_rc.sym} 1260 0 0 0 {name=xc1d rl=7 cw=3}
C {lab_pin.sym} 1260 40 0 0 {name=l9 lab=vss}
T {8 kohm, 3x3 um: gap} 1200 90 0 0 0.16 0.16 {}
T {0.35 ns tt, 0.24-0.55 ns} 1200 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_nand.sym} 1490 0 0 0 {name=xc2p wn=1 wp=1}
C {lab_pin.sym} 1490 -50 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 1490 50 0 0 {name=l11 lab=vss}
T {c2 = a1 and not c1} 1430 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 1710 0 0 0 {name=xc2 wn=1.5 wp=3}
C {lab_pin.sym} 1710 -40 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 1710 40 0 0 {name=l13 lab=vss}
C {xschem/dipsha_clkgen_inv.sym} 1930 0 0 0 {name=xc2b wn=1.5 wp=3}
C {lab_pin.sym} 1930 -40 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1930 40 0 0 {name=l15 lab=vss}
C {xschem/dipsha_clkgen_rc.sym} 2150 0 0 0 {name=xc2d rl=7 cw=3}
C {lab_pin.sym} 2150 40 0 0 {name=l16 lab=vss}
T {same as c1d} 2090 90 0 0 0.16 0.16 {}
T {CMFB refresh sets, break before make, swapped at every ck rise} 100 -400 0 0 0.3 0.3 {}
N 300 0 310 0 {}
N 430 0 440 0 {}
N 530 -10 540 -10 {}
N 520 10 540 10 {}
N 660 -10 670 -10 {}
N 750 0 760 0 {}
N 880 0 890 0 {}
N 970 0 980 0 {}
N 1100 0 1110 0 {}
N 1190 0 1200 0 {}
N 1320 0 1330 0 {}
N 1420 -10 1430 -10 {}
N 1410 10 1430 10 {}
N 1550 -10 1560 -10 {}
N 1640 0 1650 0 {}
N 1770 0 1780 0 {}
N 1860 0 1870 0 {}
N 1990 0 2000 0 {}
N 2080 0 2090 0 {}
N 2210 0 2220 0 {}
N 300 -140 300 0 {}
N 530 -140 530 -10 {}
N 100 -140 300 -140 {}
N 300 -140 530 -140 {}
N 440 -160 440 0 {}
N 1420 -160 1420 -10 {}
N 440 -160 1420 -160 {}
N 520 -180 520 10 {}
N 2220 -180 2220 0 {}
N 520 -180 2220 -180 {}
N 670 -200 670 -10 {}
N 750 -200 750 0 {}
N 1190 -200 1190 0 {}
N 670 -200 750 -200 {}
N 750 -200 1190 -200 {}
N 890 -220 890 0 {}
N 970 -220 970 0 {}
N 890 -220 970 -220 {}
N 970 -220 2420 -220 {}
N 1110 -240 1110 0 {}
N 1110 -240 2440 -240 {}
N 1330 -260 1330 0 {}
N 1410 -260 1410 10 {}
N 1330 -260 1410 -260 {}
N 1560 -280 1560 -10 {}
N 1640 -280 1640 0 {}
N 2080 -280 2080 0 {}
N 1560 -280 1640 -280 {}
N 1640 -280 2080 -280 {}
N 1780 -300 1780 0 {}
N 1860 -300 1860 0 {}
N 1780 -300 1860 -300 {}
N 1860 -300 2460 -300 {}
N 2000 -320 2000 0 {}
N 2000 -320 2480 -320 {}
