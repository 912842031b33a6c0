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
C {opin.sym} 2150 -380 0 1 {name=p5 lab=sx}
C {opin.sym} 2170 -400 0 1 {name=p6 lab=sx_b}
C {opin.sym} 2190 -420 0 1 {name=p7 lab=sxe}
C {opin.sym} 2210 -440 0 1 {name=p8 lab=sxe_b}
C {opin.sym} 2230 -460 0 1 {name=p9 lab=hx}
C {opin.sym} 2250 -480 0 1 {name=p10 lab=hx_b}
C {opin.sym} 2270 -640 0 1 {name=p11 lab=ex}
C {opin.sym} 2290 -660 0 1 {name=p12 lab=ex_b}
C {opin.sym} 2310 -520 0 1 {name=p13 lab=sy}
C {opin.sym} 2330 -540 0 1 {name=p14 lab=sy_b}
C {opin.sym} 2350 -560 0 1 {name=p15 lab=sye}
C {opin.sym} 2370 -580 0 1 {name=p16 lab=sye_b}
C {opin.sym} 2390 -600 0 1 {name=p17 lab=hy}
C {opin.sym} 2410 -620 0 1 {name=p18 lab=hy_b}
C {opin.sym} 2430 -680 0 1 {name=p19 lab=ey}
C {opin.sym} 2450 -700 0 1 {name=p20 lab=ey_b}
C {opin.sym} 2470 -720 0 1 {name=p21 lab=c1}
C {opin.sym} 2490 -740 0 1 {name=p22 lab=c1_b}
C {opin.sym} 2510 -760 0 1 {name=p23 lab=c2}
C {opin.sym} 2530 -780 0 1 {name=p24 lab=c2_b}
C {opin.sym} 2550 -340 0 1 {name=p25 lab=chy}
C {iopin.sym} 100 60 0 0 {name=p26 lab=vdd}
C {iopin.sym} 100 100 0 0 {name=p27 lab=vss}
C {xschem/dipsha_clkgen_drv.sym} 370 0 0 0 {name=xckb wn=6 wp=12}
C {lab_pin.sym} 370 -40 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 370 40 0 0 {name=l2 lab=vss}
T {shared ck_b of both} 310 90 0 0 0.16 0.16 {}
T {se_b gates, lvt pull-up} 310 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_divider.sym} 600 0 0 0 {name=xdiv }
C {lab_pin.sym} 600 -110 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 600 110 0 0 {name=l4 lab=vss}
T {ck fall toggles f; a pending load} 540 90 0 0 0.16 0.16 {}
T {from release makes f low} 540 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_channel.sym} 940 0 0 0 {name=xchanx }
C {lab_pin.sym} 940 -90 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 940 90 0 0 {name=l6 lab=vss}
T {channel X} 880 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_channel.sym} 1260 0 0 0 {name=xchany }
C {lab_pin.sym} 1260 -90 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1260 90 0 0 {name=l8 lab=vss}
T {channel Y, same cell} 1200 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_steer.sym} 1540 0 0 0 {name=xsteer }
C {lab_pin.sym} 1540 -70 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1540 70 0 0 {name=l10 lab=vss}
T {ex and ey overlap} 1480 90 0 0 0.16 0.16 {}
T {0.12-0.26 ns} 1480 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_sets.sym} 1790 0 0 0 {name=xsets }
C {lab_pin.sym} 1790 -70 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1790 70 0 0 {name=l12 lab=vss}
T {c1 and c2 apart} 1730 90 0 0 0.16 0.16 {}
T {0.24-0.55 ns} 1730 108 0 0 0.16 0.16 {}
T {Clock generator: shared ck_b, divider, channels X and Y, tail steering, CMFB sets} 100 -860 0 0 0.3 0.3 {}
N 300 0 310 0 {}
N 430 0 440 0 {}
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
N 870 -50 880 -50 {}
N 860 -30 880 -30 {}
N 850 -10 880 -10 {}
N 840 10 880 10 {}
N 830 30 880 30 {}
N 820 50 880 50 {}
N 1000 -50 1010 -50 {}
N 1000 -30 1020 -30 {}
N 1000 -10 1030 -10 {}
N 1000 10 1040 10 {}
N 1000 30 1050 30 {}
N 1000 50 1060 50 {}
N 1190 -50 1200 -50 {}
N 1180 -30 1200 -30 {}
N 1170 -10 1200 -10 {}
N 1160 10 1200 10 {}
N 1150 30 1200 30 {}
N 1140 50 1200 50 {}
N 1320 -50 1330 -50 {}
N 1320 -30 1340 -30 {}
N 1320 -10 1350 -10 {}
N 1320 10 1360 10 {}
N 1320 30 1370 30 {}
N 1320 50 1380 50 {}
N 1470 -30 1480 -30 {}
N 1460 -10 1480 -10 {}
N 1600 -30 1610 -30 {}
N 1600 -10 1620 -10 {}
N 1600 10 1630 10 {}
N 1600 30 1640 30 {}
N 1720 -30 1730 -30 {}
N 1850 -30 1860 -30 {}
N 1850 -10 1870 -10 {}
N 1850 10 1880 10 {}
N 1850 30 1890 30 {}
N 300 -140 300 0 {}
N 530 -140 530 -70 {}
N 870 -140 870 -50 {}
N 1190 -140 1190 -50 {}
N 100 -140 300 -140 {}
N 300 -140 530 -140 {}
N 530 -140 870 -140 {}
N 870 -140 1190 -140 {}
N 440 -160 440 0 {}
N 860 -160 860 -30 {}
N 1180 -160 1180 -30 {}
N 440 -160 860 -160 {}
N 860 -160 1180 -160 {}
N 520 -180 520 -50 {}
N 80 -180 520 -180 {}
N 670 -200 670 -70 {}
N 1150 -200 1150 30 {}
N 670 -200 1150 -200 {}
N 680 -220 680 -50 {}
N 830 -220 830 30 {}
N 680 -220 830 -220 {}
N 690 -240 690 -30 {}
N 850 -240 850 -10 {}
N 690 -240 850 -240 {}
N 700 -260 700 -10 {}
N 840 -260 840 10 {}
N 700 -260 840 -260 {}
N 710 -280 710 10 {}
N 1170 -280 1170 -10 {}
N 710 -280 1170 -280 {}
N 720 -300 720 30 {}
N 1160 -300 1160 10 {}
N 720 -300 1160 -300 {}
N 730 -320 730 50 {}
N 1720 -320 1720 -30 {}
N 730 -320 1720 -320 {}
N 740 -340 740 70 {}
N 740 -340 2550 -340 {}
N 820 -360 820 50 {}
N 60 -360 820 -360 {}
N 1010 -380 1010 -50 {}
N 1010 -380 2150 -380 {}
N 1020 -400 1020 -30 {}
N 1020 -400 2170 -400 {}
N 1030 -420 1030 -10 {}
N 1030 -420 2190 -420 {}
N 1040 -440 1040 10 {}
N 1040 -440 2210 -440 {}
N 1050 -460 1050 30 {}
N 1470 -460 1470 -30 {}
N 1050 -460 1470 -460 {}
N 1470 -460 2230 -460 {}
N 1060 -480 1060 50 {}
N 1060 -480 2250 -480 {}
N 1140 -500 1140 50 {}
N 40 -500 1140 -500 {}
N 1330 -520 1330 -50 {}
N 1330 -520 2310 -520 {}
N 1340 -540 1340 -30 {}
N 1340 -540 2330 -540 {}
N 1350 -560 1350 -10 {}
N 1350 -560 2350 -560 {}
N 1360 -580 1360 10 {}
N 1360 -580 2370 -580 {}
N 1370 -600 1370 30 {}
N 1460 -600 1460 -10 {}
N 1370 -600 1460 -600 {}
N 1460 -600 2390 -600 {}
N 1380 -620 1380 50 {}
N 1380 -620 2410 -620 {}
N 1610 -640 1610 -30 {}
N 1610 -640 2270 -640 {}
N 1620 -660 1620 -10 {}
N 1620 -660 2290 -660 {}
N 1630 -680 1630 10 {}
N 1630 -680 2430 -680 {}
N 1640 -700 1640 30 {}
N 1640 -700 2450 -700 {}
N 1860 -720 1860 -30 {}
N 1860 -720 2470 -720 {}
N 1870 -740 1870 -10 {}
N 1870 -740 2490 -740 {}
N 1880 -760 1880 10 {}
N 1880 -760 2510 -760 {}
N 1890 -780 1890 30 {}
N 1890 -780 2530 -780 {}
