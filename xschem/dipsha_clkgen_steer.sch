v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 -140 0 0 {name=p1 lab=hx}
C {ipin.sym} 80 -260 0 0 {name=p2 lab=hy}
C {opin.sym} 2740 -200 0 1 {name=p3 lab=ex}
C {opin.sym} 2760 -220 0 1 {name=p4 lab=ex_b}
C {opin.sym} 2780 -300 0 1 {name=p5 lab=ey}
C {opin.sym} 2800 -320 0 1 {name=p6 lab=ey_b}
C {iopin.sym} -500 60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -500 100 0 0 {name=p8 lab=vss}
C {xschem/dipsha_clkgen_nor.sym} 300 0 0 0 {name=xax wn=1 wp=4}
C {lab_pin.sym} 300 -50 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 300 50 0 0 {name=l2 lab=vss}
T {make before break:} 240 90 0 0 0.16 0.16 {}
T {ex = hx or ey_b} 240 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 600 0 0 0 {name=xex wn=2 wp=4}
C {lab_pin.sym} 600 -40 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 600 40 0 0 {name=l4 lab=vss}
T {drivers: 30 fF steering} 540 90 0 0 0.16 0.16 {}
T {switch, 60 ps edges} 540 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 900 0 0 0 {name=xexb wn=2 wp=4}
C {lab_pin.sym} 900 -40 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 900 40 0 0 {name=l6 lab=vss}
C {xschem/dipsha_clkgen_rc.sym} 1200 0 0 0 {name=xaxd rl=3 cw=2}
C {lab_pin.sym} 1200 40 0 0 {name=l7 lab=vss}
T {4 kohm, 2x2 um: overlap} 1140 90 0 0 0.16 0.16 {}
T {0.17 ns tt, 0.12-0.26 ns} 1140 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_nor.sym} 1500 0 0 0 {name=xay wn=1 wp=4}
C {lab_pin.sym} 1500 -50 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 1500 50 0 0 {name=l9 lab=vss}
T {same as ax NOR} 1440 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 1800 0 0 0 {name=xey wn=2 wp=4}
C {lab_pin.sym} 1800 -40 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 1800 40 0 0 {name=l11 lab=vss}
C {xschem/dipsha_clkgen_inv.sym} 2100 0 0 0 {name=xeyb wn=2 wp=4}
C {lab_pin.sym} 2100 -40 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 2100 40 0 0 {name=l13 lab=vss}
C {xschem/dipsha_clkgen_rc.sym} 2400 0 0 0 {name=xayd rl=3 cw=2}
C {lab_pin.sym} 2400 40 0 0 {name=l14 lab=vss}
T {same as axd} 2340 90 0 0 0.16 0.16 {}
T {Tail steering, make before break} 100 -400 0 0 0.3 0.3 {}
N 230 -10 240 -10 {}
N 220 10 240 10 {}
N 360 -10 370 -10 {}
N 530 0 540 0 {}
N 660 0 670 0 {}
N 830 0 840 0 {}
N 960 0 970 0 {}
N 1130 0 1140 0 {}
N 1260 0 1270 0 {}
N 1430 -10 1440 -10 {}
N 1420 10 1440 10 {}
N 1560 -10 1570 -10 {}
N 1730 0 1740 0 {}
N 1860 0 1870 0 {}
N 2030 0 2040 0 {}
N 2160 0 2170 0 {}
N 2330 0 2340 0 {}
N 2460 0 2470 0 {}
N 220 -140 220 10 {}
N 100 -140 220 -140 {}
N 230 -160 230 -10 {}
N 2470 -160 2470 0 {}
N 230 -160 2470 -160 {}
N 370 -180 370 -10 {}
N 530 -180 530 0 {}
N 1130 -180 1130 0 {}
N 370 -180 530 -180 {}
N 530 -180 1130 -180 {}
N 670 -200 670 0 {}
N 830 -200 830 0 {}
N 670 -200 830 -200 {}
N 830 -200 2740 -200 {}
N 970 -220 970 0 {}
N 970 -220 2760 -220 {}
N 1270 -240 1270 0 {}
N 1430 -240 1430 -10 {}
N 1270 -240 1430 -240 {}
N 1420 -260 1420 10 {}
N 80 -260 1420 -260 {}
N 1570 -280 1570 -10 {}
N 1730 -280 1730 0 {}
N 2330 -280 2330 0 {}
N 1570 -280 1730 -280 {}
N 1730 -280 2330 -280 {}
N 1870 -300 1870 0 {}
N 2030 -300 2030 0 {}
N 1870 -300 2030 -300 {}
N 2030 -300 2780 -300 {}
N 2170 -320 2170 0 {}
N 2170 -320 2800 -320 {}
