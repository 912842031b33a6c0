v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 -140 0 0 {name=p1 lab=ck}
C {ipin.sym} 80 -200 0 0 {name=p2 lab=rst_n}
C {opin.sym} 8440 -360 0 1 {name=p3 lab=f}
C {opin.sym} 8460 -500 0 1 {name=p4 lab=f_b}
C {opin.sym} 8480 -560 0 1 {name=p5 lab=enx}
C {opin.sym} 8500 -540 0 1 {name=p6 lab=enxb}
C {opin.sym} 8520 -600 0 1 {name=p7 lab=eny}
C {opin.sym} 8540 -580 0 1 {name=p8 lab=enyb}
C {opin.sym} 8560 -400 0 1 {name=p9 lab=an}
C {opin.sym} 8580 -520 0 1 {name=p10 lab=chy}
C {iopin.sym} -500 60 0 0 {name=p11 lab=vdd}
C {iopin.sym} -500 100 0 0 {name=p12 lab=vss}
C {xschem/dipsha_clkgen_inv.sym} 300 0 0 0 {name=xlckb wn=2 wp=4}
C {lab_pin.sym} 300 -40 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 300 40 0 0 {name=l2 lab=vss}
T {latch clock: 10 latch} 240 90 0 0 0.16 0.16 {}
T {gates} 240 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 600 0 0 0 {name=xlck wn=2 wp=4}
C {lab_pin.sym} 600 -40 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 600 40 0 0 {name=l4 lab=vss}
T {same as lckb} 540 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 900 0 0 0 {name=xrst wn=0.65 wp=1.3}
C {lab_pin.sym} 900 -40 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 900 40 0 0 {name=l6 lab=vss}
T {logic minimum} 840 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_pass.sym} 1200 0 0 0 {name=xrm wn=0.65 wp=0.65}
C {lab_pin.sym} 1200 -60 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1200 60 0 0 {name=l8 lab=vss}
T {release flop, master:} 1140 90 0 0 0.16 0.16 {}
T {takes rst_n while ck low} 1140 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 1500 0 0 0 {name=xrmi wn=0.65 wp=1.3}
C {lab_pin.sym} 1500 -40 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1500 40 0 0 {name=l10 lab=vss}
C {xschem/dipsha_clkgen_cinv.sym} 1800 0 0 0 {name=xrmk wn=0.65 wp=1}
C {lab_pin.sym} 1800 -60 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1800 60 0 0 {name=l12 lab=vss}
C {xschem/dipsha_clkgen_pass.sym} 2100 0 0 0 {name=xrs wn=0.65 wp=0.65}
C {lab_pin.sym} 2100 -60 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 2100 60 0 0 {name=l14 lab=vss}
T {slave: open while ck high} 2040 90 0 0 0.16 0.16 {}
T {cleared while rst_n low} 2040 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_nor.sym} 2400 0 0 0 {name=xrsn wn=0.65 wp=1.3}
C {lab_pin.sym} 2400 -50 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 2400 50 0 0 {name=l16 lab=vss}
C {xschem/dipsha_clkgen_cinv.sym} 2700 0 0 0 {name=xrsk wn=0.65 wp=1}
C {lab_pin.sym} 2700 -60 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 2700 60 0 0 {name=l18 lab=vss}
C {xschem/dipsha_clkgen_nand.sym} 3000 0 0 0 {name=xldb wn=1 wp=1}
C {lab_pin.sym} 3000 -50 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 3000 50 0 0 {name=l20 lab=vss}
T {load pending from release} 2940 90 0 0 0.16 0.16 {}
T {to the next ck rise} 2940 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 3300 0 0 0 {name=xld wn=1 wp=2}
C {lab_pin.sym} 3300 -40 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 3300 40 0 0 {name=l22 lab=vss}
T {ld forces q low} 3240 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_pass.sym} 3600 0 0 0 {name=xa wn=0.65 wp=0.65}
C {lab_pin.sym} 3600 -60 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 3600 60 0 0 {name=l24 lab=vss}
T {divider latch A, open} 3540 90 0 0 0.16 0.16 {}
T {while ck high} 3540 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 3900 0 0 0 {name=xai wn=0.65 wp=1.3}
C {lab_pin.sym} 3900 -40 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 3900 40 0 0 {name=l26 lab=vss}
C {xschem/dipsha_clkgen_cinv.sym} 4200 0 0 0 {name=xak wn=0.65 wp=1}
C {lab_pin.sym} 4200 -60 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 4200 60 0 0 {name=l28 lab=vss}
C {xschem/dipsha_clkgen_nor.sym} 4500 0 0 0 {name=xq wn=1 wp=2}
C {lab_pin.sym} 4500 -50 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 4500 50 0 0 {name=l30 lab=vss}
T {q = not a1, low while} 4440 90 0 0 0.16 0.16 {}
T {a load is pending} 4440 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 4800 0 0 0 {name=xqb wn=0.65 wp=1.3}
C {lab_pin.sym} 4800 -40 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 4800 40 0 0 {name=l32 lab=vss}
C {xschem/dipsha_clkgen_pass.sym} 5100 0 0 0 {name=xb wn=1 wp=1}
C {lab_pin.sym} 5100 -60 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 5100 60 0 0 {name=l34 lab=vss}
T {latch B, open while} 5040 90 0 0 0.16 0.16 {}
T {ck low: f = q} 5040 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 5400 0 0 0 {name=xf wn=2 wp=4}
C {lab_pin.sym} 5400 -40 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 5400 40 0 0 {name=l36 lab=vss}
T {f: X held, drives} 5340 90 0 0 0.16 0.16 {}
T {hy gate and chy} 5340 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_cinv.sym} 5700 0 0 0 {name=xbk wn=0.65 wp=1}
C {lab_pin.sym} 5700 -60 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 5700 60 0 0 {name=l38 lab=vss}
C {xschem/dipsha_clkgen_pass.sym} 6000 0 0 0 {name=xb2 wn=1 wp=1}
C {lab_pin.sym} 6000 -60 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 6000 60 0 0 {name=l40 lab=vss}
T {latch B', open while} 5940 90 0 0 0.16 0.16 {}
T {ck low: f_b = qb} 5940 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 6300 0 0 0 {name=xfb wn=2 wp=4}
C {lab_pin.sym} 6300 -40 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 6300 40 0 0 {name=l42 lab=vss}
T {f_b drives hx gate at the} 6240 90 0 0 0.16 0.16 {}
T {same depth as f drives hy} 6240 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_cinv.sym} 6600 0 0 0 {name=xb2k wn=0.65 wp=1}
C {lab_pin.sym} 6600 -60 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 6600 60 0 0 {name=l44 lab=vss}
C {xschem/dipsha_clkgen_inv.sym} 6900 0 0 0 {name=xchy wn=1 wp=2}
C {lab_pin.sym} 6900 -40 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 6900 40 0 0 {name=l46 lab=vss}
T {chy driver, timing free} 6840 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_nand.sym} 7200 0 0 0 {name=xenxb wn=1 wp=1}
C {lab_pin.sym} 7200 -50 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 7200 50 0 0 {name=l48 lab=vss}
T {X enable: off while} 7140 90 0 0 0.16 0.16 {}
T {a load is pending} 7140 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 7500 0 0 0 {name=xenx wn=0.65 wp=1.3}
C {lab_pin.sym} 7500 -40 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 7500 40 0 0 {name=l50 lab=vss}
C {xschem/dipsha_clkgen_inv.sym} 7800 0 0 0 {name=xenyb wn=0.65 wp=1.3}
C {lab_pin.sym} 7800 -40 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 7800 40 0 0 {name=l52 lab=vss}
T {Y enable follows qb} 7740 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 8100 0 0 0 {name=xeny wn=0.65 wp=1.3}
C {lab_pin.sym} 8100 -40 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 8100 40 0 0 {name=l54 lab=vss}
T {Latch clocks, release flop, divide-by-2 with its two slave latches, channel enables} 100 -680 0 0 0.3 0.3 {}
N 230 0 240 0 {}
N 360 0 370 0 {}
N 530 0 540 0 {}
N 660 0 670 0 {}
N 830 0 840 0 {}
N 960 0 970 0 {}
N 1130 -20 1140 -20 {}
N 1260 -20 1270 -20 {}
N 1120 0 1140 0 {}
N 1110 20 1140 20 {}
N 1430 0 1440 0 {}
N 1560 0 1570 0 {}
N 1730 -20 1740 -20 {}
N 1860 -20 1870 -20 {}
N 1720 0 1740 0 {}
N 1710 20 1740 20 {}
N 2030 -20 2040 -20 {}
N 2160 -20 2170 -20 {}
N 2020 0 2040 0 {}
N 2010 20 2040 20 {}
N 2330 -10 2340 -10 {}
N 2320 10 2340 10 {}
N 2460 -10 2470 -10 {}
N 2630 -20 2640 -20 {}
N 2760 -20 2770 -20 {}
N 2620 0 2640 0 {}
N 2610 20 2640 20 {}
N 2930 -10 2940 -10 {}
N 2920 10 2940 10 {}
N 3060 -10 3070 -10 {}
N 3230 0 3240 0 {}
N 3360 0 3370 0 {}
N 3530 -20 3540 -20 {}
N 3660 -20 3670 -20 {}
N 3520 0 3540 0 {}
N 3510 20 3540 20 {}
N 3830 0 3840 0 {}
N 3960 0 3970 0 {}
N 4130 -20 4140 -20 {}
N 4260 -20 4270 -20 {}
N 4120 0 4140 0 {}
N 4110 20 4140 20 {}
N 4430 -10 4440 -10 {}
N 4420 10 4440 10 {}
N 4560 -10 4570 -10 {}
N 4730 0 4740 0 {}
N 4860 0 4870 0 {}
N 5030 -20 5040 -20 {}
N 5160 -20 5170 -20 {}
N 5020 0 5040 0 {}
N 5010 20 5040 20 {}
N 5330 0 5340 0 {}
N 5460 0 5470 0 {}
N 5630 -20 5640 -20 {}
N 5760 -20 5770 -20 {}
N 5620 0 5640 0 {}
N 5610 20 5640 20 {}
N 5930 -20 5940 -20 {}
N 6060 -20 6070 -20 {}
N 5920 0 5940 0 {}
N 5910 20 5940 20 {}
N 6230 0 6240 0 {}
N 6360 0 6370 0 {}
N 6530 -20 6540 -20 {}
N 6660 -20 6670 -20 {}
N 6520 0 6540 0 {}
N 6510 20 6540 20 {}
N 6830 0 6840 0 {}
N 6960 0 6970 0 {}
N 7130 -10 7140 -10 {}
N 7120 10 7140 10 {}
N 7260 -10 7270 -10 {}
N 7430 0 7440 0 {}
N 7560 0 7570 0 {}
N 7730 0 7740 0 {}
N 7860 0 7870 0 {}
N 8030 0 8040 0 {}
N 8160 0 8170 0 {}
N 230 -140 230 0 {}
N 100 -140 230 -140 {}
N 370 -160 370 0 {}
N 530 -160 530 0 {}
N 1120 -160 1120 0 {}
N 1710 -160 1710 20 {}
N 2010 -160 2010 20 {}
N 2620 -160 2620 0 {}
N 3510 -160 3510 20 {}
N 4120 -160 4120 0 {}
N 5020 -160 5020 0 {}
N 5610 -160 5610 20 {}
N 5920 -160 5920 0 {}
N 6510 -160 6510 20 {}
N 370 -160 530 -160 {}
N 530 -160 1120 -160 {}
N 1120 -160 1710 -160 {}
N 1710 -160 2010 -160 {}
N 2010 -160 2620 -160 {}
N 2620 -160 3510 -160 {}
N 3510 -160 4120 -160 {}
N 4120 -160 5020 -160 {}
N 5020 -160 5610 -160 {}
N 5610 -160 5920 -160 {}
N 5920 -160 6510 -160 {}
N 670 -180 670 0 {}
N 1110 -180 1110 20 {}
N 1720 -180 1720 0 {}
N 2020 -180 2020 0 {}
N 2610 -180 2610 20 {}
N 3520 -180 3520 0 {}
N 4110 -180 4110 20 {}
N 5010 -180 5010 20 {}
N 5620 -180 5620 0 {}
N 5910 -180 5910 20 {}
N 6520 -180 6520 0 {}
N 670 -180 1110 -180 {}
N 1110 -180 1720 -180 {}
N 1720 -180 2020 -180 {}
N 2020 -180 2610 -180 {}
N 2610 -180 3520 -180 {}
N 3520 -180 4110 -180 {}
N 4110 -180 5010 -180 {}
N 5010 -180 5620 -180 {}
N 5620 -180 5910 -180 {}
N 5910 -180 6520 -180 {}
N 830 -200 830 0 {}
N 1130 -200 1130 -20 {}
N 2930 -200 2930 -10 {}
N 80 -200 830 -200 {}
N 830 -200 1130 -200 {}
N 1130 -200 2930 -200 {}
N 970 -220 970 0 {}
N 2330 -220 2330 -10 {}
N 970 -220 2330 -220 {}
N 1270 -240 1270 -20 {}
N 1430 -240 1430 0 {}
N 1870 -240 1870 -20 {}
N 1270 -240 1430 -240 {}
N 1430 -240 1870 -240 {}
N 1570 -260 1570 0 {}
N 1730 -260 1730 -20 {}
N 2030 -260 2030 -20 {}
N 1570 -260 1730 -260 {}
N 1730 -260 2030 -260 {}
N 2170 -280 2170 -20 {}
N 2320 -280 2320 10 {}
N 2770 -280 2770 -20 {}
N 2920 -280 2920 10 {}
N 2170 -280 2320 -280 {}
N 2320 -280 2770 -280 {}
N 2770 -280 2920 -280 {}
N 2470 -300 2470 -10 {}
N 2630 -300 2630 -20 {}
N 2470 -300 2630 -300 {}
N 3070 -320 3070 -10 {}
N 3230 -320 3230 0 {}
N 7120 -320 7120 10 {}
N 3070 -320 3230 -320 {}
N 3230 -320 7120 -320 {}
N 3370 -340 3370 0 {}
N 4430 -340 4430 -10 {}
N 3370 -340 4430 -340 {}
N 3530 -360 3530 -20 {}
N 5470 -360 5470 0 {}
N 5630 -360 5630 -20 {}
N 6830 -360 6830 0 {}
N 3530 -360 5470 -360 {}
N 5470 -360 5630 -360 {}
N 5630 -360 6830 -360 {}
N 6830 -360 8440 -360 {}
N 3670 -380 3670 -20 {}
N 3830 -380 3830 0 {}
N 4270 -380 4270 -20 {}
N 4420 -380 4420 10 {}
N 3670 -380 3830 -380 {}
N 3830 -380 4270 -380 {}
N 4270 -380 4420 -380 {}
N 3970 -400 3970 0 {}
N 4130 -400 4130 -20 {}
N 3970 -400 4130 -400 {}
N 4130 -400 8560 -400 {}
N 4570 -420 4570 -10 {}
N 4730 -420 4730 0 {}
N 5930 -420 5930 -20 {}
N 7130 -420 7130 -10 {}
N 4570 -420 4730 -420 {}
N 4730 -420 5930 -420 {}
N 5930 -420 7130 -420 {}
N 4870 -440 4870 0 {}
N 5030 -440 5030 -20 {}
N 7730 -440 7730 0 {}
N 4870 -440 5030 -440 {}
N 5030 -440 7730 -440 {}
N 5170 -460 5170 -20 {}
N 5330 -460 5330 0 {}
N 5770 -460 5770 -20 {}
N 5170 -460 5330 -460 {}
N 5330 -460 5770 -460 {}
N 6070 -480 6070 -20 {}
N 6230 -480 6230 0 {}
N 6670 -480 6670 -20 {}
N 6070 -480 6230 -480 {}
N 6230 -480 6670 -480 {}
N 6370 -500 6370 0 {}
N 6530 -500 6530 -20 {}
N 6370 -500 6530 -500 {}
N 6530 -500 8460 -500 {}
N 6970 -520 6970 0 {}
N 6970 -520 8580 -520 {}
N 7270 -540 7270 -10 {}
N 7430 -540 7430 0 {}
N 7270 -540 7430 -540 {}
N 7430 -540 8500 -540 {}
N 7570 -560 7570 0 {}
N 7570 -560 8480 -560 {}
N 7870 -580 7870 0 {}
N 8030 -580 8030 0 {}
N 7870 -580 8030 -580 {}
N 8030 -580 8540 -580 {}
N 8170 -600 8170 0 {}
N 8170 -600 8520 -600 {}
