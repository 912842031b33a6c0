v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 -140 0 0 {name=p1 lab=ck}
C {ipin.sym} 80 -200 0 0 {name=p2 lab=rst_n}
C {opin.sym} 6620 -360 0 1 {name=p3 lab=f}
C {opin.sym} 6640 -500 0 1 {name=p4 lab=f_b}
C {opin.sym} 6660 -560 0 1 {name=p5 lab=enx}
C {opin.sym} 6680 -540 0 1 {name=p6 lab=enxb}
C {opin.sym} 6700 -600 0 1 {name=p7 lab=eny}
C {opin.sym} 6720 -580 0 1 {name=p8 lab=enyb}
C {opin.sym} 6740 -400 0 1 {name=p9 lab=an}
C {opin.sym} 6760 -520 0 1 {name=p10 lab=chy}
C {iopin.sym} 100 60 0 0 {name=p11 lab=vdd}
C {iopin.sym} 100 100 0 0 {name=p12 lab=vss}
C {xschem/dipsha_clkgen_inv.sym} 370 0 0 0 {name=xlckb wn=2 wp=4}
C {lab_pin.sym} 370 -40 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 370 40 0 0 {name=l2 lab=vss}
T {latch clock: 10 latch} 310 90 0 0 0.16 0.16 {}
T {gates} 310 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 590 0 0 0 {name=xlck wn=2 wp=4}
C {lab_pin.sym} 590 -40 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 590 40 0 0 {name=l4 lab=vss}
T {same as lckb} 530 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 810 0 0 0 {name=xrst wn=0.65 wp=1.3}
C {lab_pin.sym} 810 -40 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 810 40 0 0 {name=l6 lab=vss}
T {logic minimum} 750 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_pass.sym} 1050 0 0 0 {name=xrm wn=0.65 wp=0.65}
C {lab_pin.sym} 1050 -60 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1050 60 0 0 {name=l8 lab=vss}
T {release flop, master:} 990 90 0 0 0.16 0.16 {}
T {takes rst_n while ck low} 990 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 1270 0 0 0 {name=xrmi wn=0.65 wp=1.3}
C {lab_pin.sym} 1270 -40 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1270 40 0 0 {name=l10 lab=vss}
C {xschem/dipsha_clkgen_cinv.sym} 1510 0 0 0 {name=xrmk wn=0.65 wp=1}
C {lab_pin.sym} 1510 -60 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1510 60 0 0 {name=l12 lab=vss}
C {xschem/dipsha_clkgen_pass.sym} 1750 0 0 0 {name=xrs wn=0.65 wp=0.65}
C {lab_pin.sym} 1750 -60 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1750 60 0 0 {name=l14 lab=vss}
T {slave: open while ck high} 1690 90 0 0 0.16 0.16 {}
T {cleared while rst_n low} 1690 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_nor.sym} 1980 0 0 0 {name=xrsn wn=0.65 wp=1.3}
C {lab_pin.sym} 1980 -50 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1980 50 0 0 {name=l16 lab=vss}
C {xschem/dipsha_clkgen_cinv.sym} 2220 0 0 0 {name=xrsk wn=0.65 wp=1}
C {lab_pin.sym} 2220 -60 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 2220 60 0 0 {name=l18 lab=vss}
C {xschem/dipsha_clkgen_nand.sym} 2450 0 0 0 {name=xldb wn=1 wp=1}
C {lab_pin.sym} 2450 -50 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 2450 50 0 0 {name=l20 lab=vss}
T {load pending from release} 2390 90 0 0 0.16 0.16 {}
T {to the next ck rise} 2390 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 2670 0 0 0 {name=xld wn=1 wp=2}
C {lab_pin.sym} 2670 -40 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 2670 40 0 0 {name=l22 lab=vss}
T {ld forces q low} 2610 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_pass.sym} 2910 0 0 0 {name=xa wn=0.65 wp=0.65}
C {lab_pin.sym} 2910 -60 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2910 60 0 0 {name=l24 lab=vss}
T {divider latch A, open} 2850 90 0 0 0.16 0.16 {}
T {while ck high} 2850 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 3130 0 0 0 {name=xai wn=0.65 wp=1.3}
C {lab_pin.sym} 3130 -40 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 3130 40 0 0 {name=l26 lab=vss}
C {xschem/dipsha_clkgen_cinv.sym} 3370 0 0 0 {name=xak wn=0.65 wp=1}
C {lab_pin.sym} 3370 -60 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 3370 60 0 0 {name=l28 lab=vss}
C {xschem/dipsha_clkgen_nor.sym} 3600 0 0 0 {name=xq wn=1 wp=2}
C {lab_pin.sym} 3600 -50 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 3600 50 0 0 {name=l30 lab=vss}
T {q = not a1, low while} 3540 90 0 0 0.16 0.16 {}
T {a load is pending} 3540 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 3820 0 0 0 {name=xqb wn=0.65 wp=1.3}
C {lab_pin.sym} 3820 -40 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 3820 40 0 0 {name=l32 lab=vss}
C {xschem/dipsha_clkgen_pass.sym} 4060 0 0 0 {name=xb wn=1 wp=1}
C {lab_pin.sym} 4060 -60 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 4060 60 0 0 {name=l34 lab=vss}
T {latch B, open while} 4000 90 0 0 0.16 0.16 {}
T {ck low: f = q} 4000 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 4280 0 0 0 {name=xf wn=2 wp=4}
C {lab_pin.sym} 4280 -40 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 4280 40 0 0 {name=l36 lab=vss}
T {f: X held, drives} 4220 90 0 0 0.16 0.16 {}
T {hy gate and chy} 4220 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_cinv.sym} 4520 0 0 0 {name=xbk wn=0.65 wp=1}
C {lab_pin.sym} 4520 -60 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 4520 60 0 0 {name=l38 lab=vss}
C {xschem/dipsha_clkgen_pass.sym} 4760 0 0 0 {name=xb2 wn=1 wp=1}
C {lab_pin.sym} 4760 -60 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 4760 60 0 0 {name=l40 lab=vss}
T {latch B', open while} 4700 90 0 0 0.16 0.16 {}
T {ck low: f_b = qb} 4700 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 4980 0 0 0 {name=xfb wn=2 wp=4}
C {lab_pin.sym} 4980 -40 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 4980 40 0 0 {name=l42 lab=vss}
T {f_b drives hx gate at the} 4920 90 0 0 0.16 0.16 {}
T {same depth as f drives hy} 4920 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_cinv.sym} 5220 0 0 0 {name=xb2k wn=0.65 wp=1}
C {lab_pin.sym} 5220 -60 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 5220 60 0 0 {name=l44 lab=vss}
C {xschem/dipsha_clkgen_inv.sym} 5440 0 0 0 {name=xchy wn=1 wp=2}
C {lab_pin.sym} 5440 -40 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 5440 40 0 0 {name=l46 lab=vss}
T {chy driver, timing free} 5380 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_nand.sym} 5670 0 0 0 {name=xenxb wn=1 wp=1}
C {lab_pin.sym} 5670 -50 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 5670 50 0 0 {name=l48 lab=vss}
T {X enable: off while} 5610 90 0 0 0.16 0.16 {}
T {a load is pending} 5610 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 5890 0 0 0 {name=xenx wn=0.65 wp=1.3}
C {lab_pin.sym} 5890 -40 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 5890 40 0 0 {name=l50 lab=vss}
C {xschem/dipsha_clkgen_inv.sym} 6110 0 0 0 {name=xenyb wn=0.65 wp=1.3}
C {lab_pin.sym} 6110 -40 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 6110 40 0 0 {name=l52 lab=vss}
T {Y enable follows qb} 6050 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 6330 0 0 0 {name=xeny wn=0.65 wp=1.3}
C {lab_pin.sym} 6330 -40 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 6330 40 0 0 {name=l54 lab=vss}
T {Latch clocks, release flop, divide-by-2 with its two slave latches, channel enables} 100 -680 0 0 0.3 0.3 {}
N 300 0 310 0 {}
N 430 0 440 0 {}
N 520 0 530 0 {}
N 650 0 660 0 {}
N 740 0 750 0 {}
N 870 0 880 0 {}
N 980 -20 990 -20 {}
N 1110 -20 1120 -20 {}
N 970 0 990 0 {}
N 960 20 990 20 {}
N 1200 0 1210 0 {}
N 1330 0 1340 0 {}
N 1440 -20 1450 -20 {}
N 1570 -20 1580 -20 {}
N 1430 0 1450 0 {}
N 1420 20 1450 20 {}
N 1680 -20 1690 -20 {}
N 1810 -20 1820 -20 {}
N 1670 0 1690 0 {}
N 1660 20 1690 20 {}
N 1910 -10 1920 -10 {}
N 1900 10 1920 10 {}
N 2040 -10 2050 -10 {}
N 2150 -20 2160 -20 {}
N 2280 -20 2290 -20 {}
N 2140 0 2160 0 {}
N 2130 20 2160 20 {}
N 2380 -10 2390 -10 {}
N 2370 10 2390 10 {}
N 2510 -10 2520 -10 {}
N 2600 0 2610 0 {}
N 2730 0 2740 0 {}
N 2840 -20 2850 -20 {}
N 2970 -20 2980 -20 {}
N 2830 0 2850 0 {}
N 2820 20 2850 20 {}
N 3060 0 3070 0 {}
N 3190 0 3200 0 {}
N 3300 -20 3310 -20 {}
N 3430 -20 3440 -20 {}
N 3290 0 3310 0 {}
N 3280 20 3310 20 {}
N 3530 -10 3540 -10 {}
N 3520 10 3540 10 {}
N 3660 -10 3670 -10 {}
N 3750 0 3760 0 {}
N 3880 0 3890 0 {}
N 3990 -20 4000 -20 {}
N 4120 -20 4130 -20 {}
N 3980 0 4000 0 {}
N 3970 20 4000 20 {}
N 4210 0 4220 0 {}
N 4340 0 4350 0 {}
N 4450 -20 4460 -20 {}
N 4580 -20 4590 -20 {}
N 4440 0 4460 0 {}
N 4430 20 4460 20 {}
N 4690 -20 4700 -20 {}
N 4820 -20 4830 -20 {}
N 4680 0 4700 0 {}
N 4670 20 4700 20 {}
N 4910 0 4920 0 {}
N 5040 0 5050 0 {}
N 5150 -20 5160 -20 {}
N 5280 -20 5290 -20 {}
N 5140 0 5160 0 {}
N 5130 20 5160 20 {}
N 5370 0 5380 0 {}
N 5500 0 5510 0 {}
N 5600 -10 5610 -10 {}
N 5590 10 5610 10 {}
N 5730 -10 5740 -10 {}
N 5820 0 5830 0 {}
N 5950 0 5960 0 {}
N 6040 0 6050 0 {}
N 6170 0 6180 0 {}
N 6260 0 6270 0 {}
N 6390 0 6400 0 {}
N 300 -140 300 0 {}
N 100 -140 300 -140 {}
N 440 -160 440 0 {}
N 520 -160 520 0 {}
N 970 -160 970 0 {}
N 1420 -160 1420 20 {}
N 1660 -160 1660 20 {}
N 2140 -160 2140 0 {}
N 2820 -160 2820 20 {}
N 3290 -160 3290 0 {}
N 3980 -160 3980 0 {}
N 4430 -160 4430 20 {}
N 4680 -160 4680 0 {}
N 5130 -160 5130 20 {}
N 440 -160 520 -160 {}
N 520 -160 970 -160 {}
N 970 -160 1420 -160 {}
N 1420 -160 1660 -160 {}
N 1660 -160 2140 -160 {}
N 2140 -160 2820 -160 {}
N 2820 -160 3290 -160 {}
N 3290 -160 3980 -160 {}
N 3980 -160 4430 -160 {}
N 4430 -160 4680 -160 {}
N 4680 -160 5130 -160 {}
N 660 -180 660 0 {}
N 960 -180 960 20 {}
N 1430 -180 1430 0 {}
N 1670 -180 1670 0 {}
N 2130 -180 2130 20 {}
N 2830 -180 2830 0 {}
N 3280 -180 3280 20 {}
N 3970 -180 3970 20 {}
N 4440 -180 4440 0 {}
N 4670 -180 4670 20 {}
N 5140 -180 5140 0 {}
N 660 -180 960 -180 {}
N 960 -180 1430 -180 {}
N 1430 -180 1670 -180 {}
N 1670 -180 2130 -180 {}
N 2130 -180 2830 -180 {}
N 2830 -180 3280 -180 {}
N 3280 -180 3970 -180 {}
N 3970 -180 4440 -180 {}
N 4440 -180 4670 -180 {}
N 4670 -180 5140 -180 {}
N 740 -200 740 0 {}
N 980 -200 980 -20 {}
N 2380 -200 2380 -10 {}
N 80 -200 740 -200 {}
N 740 -200 980 -200 {}
N 980 -200 2380 -200 {}
N 880 -220 880 0 {}
N 1910 -220 1910 -10 {}
N 880 -220 1910 -220 {}
N 1120 -240 1120 -20 {}
N 1200 -240 1200 0 {}
N 1580 -240 1580 -20 {}
N 1120 -240 1200 -240 {}
N 1200 -240 1580 -240 {}
N 1340 -260 1340 0 {}
N 1440 -260 1440 -20 {}
N 1680 -260 1680 -20 {}
N 1340 -260 1440 -260 {}
N 1440 -260 1680 -260 {}
N 1820 -280 1820 -20 {}
N 1900 -280 1900 10 {}
N 2290 -280 2290 -20 {}
N 2370 -280 2370 10 {}
N 1820 -280 1900 -280 {}
N 1900 -280 2290 -280 {}
N 2290 -280 2370 -280 {}
N 2050 -300 2050 -10 {}
N 2150 -300 2150 -20 {}
N 2050 -300 2150 -300 {}
N 2520 -320 2520 -10 {}
N 2600 -320 2600 0 {}
N 5590 -320 5590 10 {}
N 2520 -320 2600 -320 {}
N 2600 -320 5590 -320 {}
N 2740 -340 2740 0 {}
N 3530 -340 3530 -10 {}
N 2740 -340 3530 -340 {}
N 2840 -360 2840 -20 {}
N 4350 -360 4350 0 {}
N 4450 -360 4450 -20 {}
N 5370 -360 5370 0 {}
N 2840 -360 4350 -360 {}
N 4350 -360 4450 -360 {}
N 4450 -360 5370 -360 {}
N 5370 -360 6620 -360 {}
N 2980 -380 2980 -20 {}
N 3060 -380 3060 0 {}
N 3440 -380 3440 -20 {}
N 3520 -380 3520 10 {}
N 2980 -380 3060 -380 {}
N 3060 -380 3440 -380 {}
N 3440 -380 3520 -380 {}
N 3200 -400 3200 0 {}
N 3300 -400 3300 -20 {}
N 3200 -400 3300 -400 {}
N 3300 -400 6740 -400 {}
N 3670 -420 3670 -10 {}
N 3750 -420 3750 0 {}
N 4690 -420 4690 -20 {}
N 5600 -420 5600 -10 {}
N 3670 -420 3750 -420 {}
N 3750 -420 4690 -420 {}
N 4690 -420 5600 -420 {}
N 3890 -440 3890 0 {}
N 3990 -440 3990 -20 {}
N 6040 -440 6040 0 {}
N 3890 -440 3990 -440 {}
N 3990 -440 6040 -440 {}
N 4130 -460 4130 -20 {}
N 4210 -460 4210 0 {}
N 4590 -460 4590 -20 {}
N 4130 -460 4210 -460 {}
N 4210 -460 4590 -460 {}
N 4830 -480 4830 -20 {}
N 4910 -480 4910 0 {}
N 5290 -480 5290 -20 {}
N 4830 -480 4910 -480 {}
N 4910 -480 5290 -480 {}
N 5050 -500 5050 0 {}
N 5150 -500 5150 -20 {}
N 5050 -500 5150 -500 {}
N 5150 -500 6640 -500 {}
N 5510 -520 5510 0 {}
N 5510 -520 6760 -520 {}
N 5740 -540 5740 -10 {}
N 5820 -540 5820 0 {}
N 5740 -540 5820 -540 {}
N 5820 -540 6680 -540 {}
N 5960 -560 5960 0 {}
N 5960 -560 6660 -560 {}
N 6180 -580 6180 0 {}
N 6260 -580 6260 0 {}
N 6180 -580 6260 -580 {}
N 6260 -580 6720 -580 {}
N 6400 -600 6400 0 {}
N 6400 -600 6700 -600 {}
