v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 -140 0 0 {name=p1 lab=an}
C {opin.sym} 3020 -220 0 1 {name=p2 lab=c1}
C {opin.sym} 3040 -240 0 1 {name=p3 lab=c1_b}
C {opin.sym} 3060 -300 0 1 {name=p4 lab=c2}
C {opin.sym} 3080 -320 0 1 {name=p5 lab=c2_b}
C {iopin.sym} -500 60 0 0 {name=p6 lab=vdd}
C {iopin.sym} -500 100 0 0 {name=p7 lab=vss}
C {xschem/dipsha_clkgen_inv.sym} 300 0 0 0 {name=xap wn=0.65 wp=1.3}
C {lab_pin.sym} 300 -40 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 300 40 0 0 {name=l2 lab=vss}
T {ap = a1 buffered} 240 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_nand.sym} 600 0 0 0 {name=xc1p wn=1 wp=1}
C {lab_pin.sym} 600 -50 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 600 50 0 0 {name=l4 lab=vss}
T {break before make:} 540 90 0 0 0.16 0.16 {}
T {c1 = an and not c2} 540 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 900 0 0 0 {name=xc1 wn=1.5 wp=3}
C {lab_pin.sym} 900 -40 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 900 40 0 0 {name=l6 lab=vss}
T {drivers: 20 fF CMFB} 840 90 0 0 0.16 0.16 {}
T {switch} 840 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 1200 0 0 0 {name=xc1b wn=1.5 wp=3}
C {lab_pin.sym} 1200 -40 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1200 40 0 0 {name=l8 lab=vss}
C {xschem/dipsha_clkgen_rc.sym} 1500 0 0 0 {name=xc1d rl=7 cw=3}
C {lab_pin.sym} 1500 40 0 0 {name=l9 lab=vss}
T {8 kohm, 3x3 um: gap} 1440 90 0 0 0.16 0.16 {}
T {0.35 ns tt, 0.24-0.55 ns} 1440 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_nand.sym} 1800 0 0 0 {name=xc2p wn=1 wp=1}
C {lab_pin.sym} 1800 -50 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 1800 50 0 0 {name=l11 lab=vss}
T {c2 = a1 and not c1} 1740 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 2100 0 0 0 {name=xc2 wn=1.5 wp=3}
C {lab_pin.sym} 2100 -40 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 2100 40 0 0 {name=l13 lab=vss}
C {xschem/dipsha_clkgen_inv.sym} 2400 0 0 0 {name=xc2b wn=1.5 wp=3}
C {lab_pin.sym} 2400 -40 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 2400 40 0 0 {name=l15 lab=vss}
C {xschem/dipsha_clkgen_rc.sym} 2700 0 0 0 {name=xc2d rl=7 cw=3}
C {lab_pin.sym} 2700 40 0 0 {name=l16 lab=vss}
T {same as c1d} 2640 90 0 0 0.16 0.16 {}
T {CMFB refresh sets, break before make, swapped at every ck rise} 100 -400 0 0 0.3 0.3 {}
N 230 0 240 0 {}
N 360 0 370 0 {}
N 530 -10 540 -10 {}
N 520 10 540 10 {}
N 660 -10 670 -10 {}
N 830 0 840 0 {}
N 960 0 970 0 {}
N 1130 0 1140 0 {}
N 1260 0 1270 0 {}
N 1430 0 1440 0 {}
N 1560 0 1570 0 {}
N 1730 -10 1740 -10 {}
N 1720 10 1740 10 {}
N 1860 -10 1870 -10 {}
N 2030 0 2040 0 {}
N 2160 0 2170 0 {}
N 2330 0 2340 0 {}
N 2460 0 2470 0 {}
N 2630 0 2640 0 {}
N 2760 0 2770 0 {}
N 230 -140 230 0 {}
N 530 -140 530 -10 {}
N 100 -140 230 -140 {}
N 230 -140 530 -140 {}
N 370 -160 370 0 {}
N 1730 -160 1730 -10 {}
N 370 -160 1730 -160 {}
N 520 -180 520 10 {}
N 2770 -180 2770 0 {}
N 520 -180 2770 -180 {}
N 670 -200 670 -10 {}
N 830 -200 830 0 {}
N 1430 -200 1430 0 {}
N 670 -200 830 -200 {}
N 830 -200 1430 -200 {}
N 970 -220 970 0 {}
N 1130 -220 1130 0 {}
N 970 -220 1130 -220 {}
N 1130 -220 3020 -220 {}
N 1270 -240 1270 0 {}
N 1270 -240 3040 -240 {}
N 1570 -260 1570 0 {}
N 1720 -260 1720 10 {}
N 1570 -260 1720 -260 {}
N 1870 -280 1870 -10 {}
N 2030 -280 2030 0 {}
N 2630 -280 2630 0 {}
N 1870 -280 2030 -280 {}
N 2030 -280 2630 -280 {}
N 2170 -300 2170 0 {}
N 2330 -300 2330 0 {}
N 2170 -300 2330 -300 {}
N 2330 -300 3060 -300 {}
N 2470 -320 2470 0 {}
N 2470 -320 3080 -320 {}
