v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 -140 0 0 {name=p1 lab=ck}
C {ipin.sym} 80 -180 0 0 {name=p2 lab=rst_n}
C {ipin.sym} 60 -360 0 0 {name=p3 lab=trim_x}
C {ipin.sym} 40 -500 0 0 {name=p4 lab=trim_y}
C {opin.sym} 2180 -380 0 1 {name=p5 lab=sx}
C {opin.sym} 2200 -400 0 1 {name=p6 lab=sx_b}
C {opin.sym} 2220 -420 0 1 {name=p7 lab=sxe}
C {opin.sym} 2240 -440 0 1 {name=p8 lab=sxe_b}
C {opin.sym} 2260 -460 0 1 {name=p9 lab=hx}
C {opin.sym} 2280 -480 0 1 {name=p10 lab=hx_b}
C {opin.sym} 2300 -640 0 1 {name=p11 lab=ex}
C {opin.sym} 2320 -660 0 1 {name=p12 lab=ex_b}
C {opin.sym} 2340 -520 0 1 {name=p13 lab=sy}
C {opin.sym} 2360 -540 0 1 {name=p14 lab=sy_b}
C {opin.sym} 2380 -560 0 1 {name=p15 lab=sye}
C {opin.sym} 2400 -580 0 1 {name=p16 lab=sye_b}
C {opin.sym} 2420 -600 0 1 {name=p17 lab=hy}
C {opin.sym} 2440 -620 0 1 {name=p18 lab=hy_b}
C {opin.sym} 2460 -680 0 1 {name=p19 lab=ey}
C {opin.sym} 2480 -700 0 1 {name=p20 lab=ey_b}
C {opin.sym} 2500 -720 0 1 {name=p21 lab=c1}
C {opin.sym} 2520 -740 0 1 {name=p22 lab=c1_b}
C {opin.sym} 2540 -760 0 1 {name=p23 lab=c2}
C {opin.sym} 2560 -780 0 1 {name=p24 lab=c2_b}
C {opin.sym} 2580 -340 0 1 {name=p25 lab=chy}
C {iopin.sym} -500 60 0 0 {name=p26 lab=vdd}
C {iopin.sym} -500 100 0 0 {name=p27 lab=vss}
C {xschem/dipsha_clkgen_drv.sym} 300 0 0 0 {name=xckb wn=6 wp=12}
C {lab_pin.sym} 300 -40 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 300 40 0 0 {name=l2 lab=vss}
T {shared ck_b of both} 240 90 0 0 0.16 0.16 {}
T {se_b gates, lvt pull-up} 240 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_divider.sym} 600 0 0 0 {name=xdiv }
C {lab_pin.sym} 600 -110 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 600 110 0 0 {name=l4 lab=vss}
T {ck fall toggles f; a pending load} 540 90 0 0 0.16 0.16 {}
T {from release makes f low} 540 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_channel.sym} 900 0 0 0 {name=xchanx }
C {lab_pin.sym} 900 -90 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 900 90 0 0 {name=l6 lab=vss}
T {channel X} 840 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_channel.sym} 1200 0 0 0 {name=xchany }
C {lab_pin.sym} 1200 -90 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1200 90 0 0 {name=l8 lab=vss}
T {channel Y, same cell} 1140 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_steer.sym} 1500 0 0 0 {name=xsteer }
C {lab_pin.sym} 1500 -70 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1500 70 0 0 {name=l10 lab=vss}
T {ex and ey overlap} 1440 90 0 0 0.16 0.16 {}
T {0.12-0.26 ns} 1440 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_sets.sym} 1800 0 0 0 {name=xsets }
C {lab_pin.sym} 1800 -70 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1800 70 0 0 {name=l12 lab=vss}
T {c1 and c2 apart} 1740 90 0 0 0.16 0.16 {}
T {0.24-0.55 ns} 1740 108 0 0 0.16 0.16 {}
T {Clock generator: shared ck_b, divider, channels X and Y, tail steering, CMFB sets} 100 -860 0 0 0.3 0.3 {}
N 230 0 240 0 {}
N 360 0 370 0 {}
N 530 -70 540 -70 {}
N 520 -50 540 -50 {}
N 660 -70 670 -70 {}
N 660 -50 680 -50 {}
N 660 -30 690 -30 {}
N 660 -10 700 -10 {}
N 660 10 710 10 {}
N 660 30 720 30 {}
N 660 50 730 50 {}
N 660 70 740 70 {}
N 830 -50 840 -50 {}
N 820 -30 840 -30 {}
N 810 -10 840 -10 {}
N 800 10 840 10 {}
N 790 30 840 30 {}
N 780 50 840 50 {}
N 960 -50 970 -50 {}
N 960 -30 980 -30 {}
N 960 -10 990 -10 {}
N 960 10 1000 10 {}
N 960 30 1010 30 {}
N 960 50 1020 50 {}
N 1130 -50 1140 -50 {}
N 1120 -30 1140 -30 {}
N 1110 -10 1140 -10 {}
N 1100 10 1140 10 {}
N 1090 30 1140 30 {}
N 1080 50 1140 50 {}
N 1260 -50 1270 -50 {}
N 1260 -30 1280 -30 {}
N 1260 -10 1290 -10 {}
N 1260 10 1300 10 {}
N 1260 30 1310 30 {}
N 1260 50 1320 50 {}
N 1430 -30 1440 -30 {}
N 1420 -10 1440 -10 {}
N 1560 -30 1570 -30 {}
N 1560 -10 1580 -10 {}
N 1560 10 1590 10 {}
N 1560 30 1600 30 {}
N 1730 -30 1740 -30 {}
N 1860 -30 1870 -30 {}
N 1860 -10 1880 -10 {}
N 1860 10 1890 10 {}
N 1860 30 1900 30 {}
N 230 -140 230 0 {}
N 530 -140 530 -70 {}
N 830 -140 830 -50 {}
N 1130 -140 1130 -50 {}
N 100 -140 230 -140 {}
N 230 -140 530 -140 {}
N 530 -140 830 -140 {}
N 830 -140 1130 -140 {}
N 370 -160 370 0 {}
N 820 -160 820 -30 {}
N 1120 -160 1120 -30 {}
N 370 -160 820 -160 {}
N 820 -160 1120 -160 {}
N 520 -180 520 -50 {}
N 80 -180 520 -180 {}
N 670 -200 670 -70 {}
N 1090 -200 1090 30 {}
N 670 -200 1090 -200 {}
N 680 -220 680 -50 {}
N 790 -220 790 30 {}
N 680 -220 790 -220 {}
N 690 -240 690 -30 {}
N 810 -240 810 -10 {}
N 690 -240 810 -240 {}
N 700 -260 700 -10 {}
N 800 -260 800 10 {}
N 700 -260 800 -260 {}
N 710 -280 710 10 {}
N 1110 -280 1110 -10 {}
N 710 -280 1110 -280 {}
N 720 -300 720 30 {}
N 1100 -300 1100 10 {}
N 720 -300 1100 -300 {}
N 730 -320 730 50 {}
N 1730 -320 1730 -30 {}
N 730 -320 1730 -320 {}
N 740 -340 740 70 {}
N 740 -340 2580 -340 {}
N 780 -360 780 50 {}
N 60 -360 780 -360 {}
N 970 -380 970 -50 {}
N 970 -380 2180 -380 {}
N 980 -400 980 -30 {}
N 980 -400 2200 -400 {}
N 990 -420 990 -10 {}
N 990 -420 2220 -420 {}
N 1000 -440 1000 10 {}
N 1000 -440 2240 -440 {}
N 1010 -460 1010 30 {}
N 1430 -460 1430 -30 {}
N 1010 -460 1430 -460 {}
N 1430 -460 2260 -460 {}
N 1020 -480 1020 50 {}
N 1020 -480 2280 -480 {}
N 1080 -500 1080 50 {}
N 40 -500 1080 -500 {}
N 1270 -520 1270 -50 {}
N 1270 -520 2340 -520 {}
N 1280 -540 1280 -30 {}
N 1280 -540 2360 -540 {}
N 1290 -560 1290 -10 {}
N 1290 -560 2380 -560 {}
N 1300 -580 1300 10 {}
N 1300 -580 2400 -580 {}
N 1310 -600 1310 30 {}
N 1420 -600 1420 -10 {}
N 1310 -600 1420 -600 {}
N 1420 -600 2420 -600 {}
N 1320 -620 1320 50 {}
N 1320 -620 2440 -620 {}
N 1570 -640 1570 -30 {}
N 1570 -640 2300 -640 {}
N 1580 -660 1580 -10 {}
N 1580 -660 2320 -660 {}
N 1590 -680 1590 10 {}
N 1590 -680 2460 -680 {}
N 1600 -700 1600 30 {}
N 1600 -700 2480 -700 {}
N 1870 -720 1870 -30 {}
N 1870 -720 2500 -720 {}
N 1880 -740 1880 -10 {}
N 1880 -740 2520 -740 {}
N 1890 -760 1890 10 {}
N 1890 -760 2540 -760 {}
N 1900 -780 1900 30 {}
N 1900 -780 2560 -780 {}
