v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 -140 0 0 {name=p1 lab=ck}
C {ipin.sym} 80 -220 0 0 {name=p2 lab=rst_n}
C {ipin.sym} 60 -640 0 0 {name=p3 lab=trim_x}
C {ipin.sym} 40 -780 0 0 {name=p4 lab=trim_y}
C {opin.sym} 14480 -660 0 1 {name=p5 lab=sx}
C {opin.sym} 14500 -680 0 1 {name=p6 lab=sx_b}
C {opin.sym} 14520 -700 0 1 {name=p7 lab=sxe}
C {opin.sym} 14540 -720 0 1 {name=p8 lab=sxe_b}
C {opin.sym} 14560 -740 0 1 {name=p9 lab=hx}
C {opin.sym} 14580 -760 0 1 {name=p10 lab=hx_b}
C {opin.sym} 14600 -960 0 1 {name=p11 lab=ex}
C {opin.sym} 14620 -980 0 1 {name=p12 lab=ex_b}
C {opin.sym} 14640 -800 0 1 {name=p13 lab=sy}
C {opin.sym} 14660 -820 0 1 {name=p14 lab=sy_b}
C {opin.sym} 14680 -840 0 1 {name=p15 lab=sye}
C {opin.sym} 14700 -860 0 1 {name=p16 lab=sye_b}
C {opin.sym} 14720 -880 0 1 {name=p17 lab=hy}
C {opin.sym} 14740 -900 0 1 {name=p18 lab=hy_b}
C {opin.sym} 14760 -1040 0 1 {name=p19 lab=ey}
C {opin.sym} 14780 -1060 0 1 {name=p20 lab=ey_b}
C {opin.sym} 14800 -1140 0 1 {name=p21 lab=c1}
C {opin.sym} 14820 -1160 0 1 {name=p22 lab=c1_b}
C {opin.sym} 14840 -1220 0 1 {name=p23 lab=c2}
C {opin.sym} 14860 -1240 0 1 {name=p24 lab=c2_b}
C {opin.sym} 14880 -540 0 1 {name=p25 lab=chy}
C {iopin.sym} -500 60 0 0 {name=p26 lab=vdd}
C {iopin.sym} -500 100 0 0 {name=p27 lab=vss}
C {xschem/dipsha_clkgen_drv.sym} 300 0 0 0 {name=xckb wn=6 wp=12}
C {lab_pin.sym} 300 -40 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 300 40 0 0 {name=l2 lab=vss}
T {shared ck_b of both} 240 90 0 0 0.16 0.16 {}
T {se_b gates, lvt pull-up} 240 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 600 0 0 0 {name=xlckb wn=2 wp=4}
C {lab_pin.sym} 600 -40 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 600 40 0 0 {name=l4 lab=vss}
T {latch clock: 10 latch} 540 90 0 0 0.16 0.16 {}
T {gates} 540 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 900 0 0 0 {name=xlck wn=2 wp=4}
C {lab_pin.sym} 900 -40 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 900 40 0 0 {name=l6 lab=vss}
T {same as lckb} 840 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 1200 0 0 0 {name=xrst wn=0.65 wp=1.3}
C {lab_pin.sym} 1200 -40 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1200 40 0 0 {name=l8 lab=vss}
T {logic minimum} 1140 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_pass.sym} 1500 0 0 0 {name=xrm wn=0.65 wp=0.65}
C {lab_pin.sym} 1500 -60 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1500 60 0 0 {name=l10 lab=vss}
T {release flop, master:} 1440 90 0 0 0.16 0.16 {}
T {takes rst_n while ck low} 1440 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 1800 0 0 0 {name=xrmi wn=0.65 wp=1.3}
C {lab_pin.sym} 1800 -40 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1800 40 0 0 {name=l12 lab=vss}
C {xschem/dipsha_clkgen_cinv.sym} 2100 0 0 0 {name=xrmk wn=0.65 wp=1}
C {lab_pin.sym} 2100 -60 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 2100 60 0 0 {name=l14 lab=vss}
C {xschem/dipsha_clkgen_pass.sym} 2400 0 0 0 {name=xrs wn=0.65 wp=0.65}
C {lab_pin.sym} 2400 -60 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 2400 60 0 0 {name=l16 lab=vss}
T {slave: open while ck high} 2340 90 0 0 0.16 0.16 {}
T {cleared while rst_n low} 2340 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_nor.sym} 2700 0 0 0 {name=xrsn wn=0.65 wp=1.3}
C {lab_pin.sym} 2700 -50 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 2700 50 0 0 {name=l18 lab=vss}
C {xschem/dipsha_clkgen_cinv.sym} 3000 0 0 0 {name=xrsk wn=0.65 wp=1}
C {lab_pin.sym} 3000 -60 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 3000 60 0 0 {name=l20 lab=vss}
C {xschem/dipsha_clkgen_nand.sym} 3300 0 0 0 {name=xldb wn=1 wp=1}
C {lab_pin.sym} 3300 -50 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 3300 50 0 0 {name=l22 lab=vss}
T {load pending from release} 3240 90 0 0 0.16 0.16 {}
T {to the next ck rise} 3240 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 3600 0 0 0 {name=xld wn=1 wp=2}
C {lab_pin.sym} 3600 -40 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 3600 40 0 0 {name=l24 lab=vss}
T {ld forces q low} 3540 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_pass.sym} 3900 0 0 0 {name=xa wn=0.65 wp=0.65}
C {lab_pin.sym} 3900 -60 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 3900 60 0 0 {name=l26 lab=vss}
T {divider latch A, open} 3840 90 0 0 0.16 0.16 {}
T {while ck high} 3840 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 4200 0 0 0 {name=xai wn=0.65 wp=1.3}
C {lab_pin.sym} 4200 -40 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 4200 40 0 0 {name=l28 lab=vss}
C {xschem/dipsha_clkgen_cinv.sym} 4500 0 0 0 {name=xak wn=0.65 wp=1}
C {lab_pin.sym} 4500 -60 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 4500 60 0 0 {name=l30 lab=vss}
C {xschem/dipsha_clkgen_nor.sym} 4800 0 0 0 {name=xq wn=1 wp=2}
C {lab_pin.sym} 4800 -50 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 4800 50 0 0 {name=l32 lab=vss}
T {q = not a1, low while} 4740 90 0 0 0.16 0.16 {}
T {a load is pending} 4740 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 5100 0 0 0 {name=xqb wn=0.65 wp=1.3}
C {lab_pin.sym} 5100 -40 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 5100 40 0 0 {name=l34 lab=vss}
C {xschem/dipsha_clkgen_pass.sym} 5400 0 0 0 {name=xb wn=1 wp=1}
C {lab_pin.sym} 5400 -60 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 5400 60 0 0 {name=l36 lab=vss}
T {latch B, open while} 5340 90 0 0 0.16 0.16 {}
T {ck low: f = q} 5340 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 5700 0 0 0 {name=xf wn=2 wp=4}
C {lab_pin.sym} 5700 -40 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 5700 40 0 0 {name=l38 lab=vss}
T {f: X held, drives} 5640 90 0 0 0.16 0.16 {}
T {hy gate and chy} 5640 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_cinv.sym} 6000 0 0 0 {name=xbk wn=0.65 wp=1}
C {lab_pin.sym} 6000 -60 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 6000 60 0 0 {name=l40 lab=vss}
C {xschem/dipsha_clkgen_pass.sym} 6300 0 0 0 {name=xb2 wn=1 wp=1}
C {lab_pin.sym} 6300 -60 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 6300 60 0 0 {name=l42 lab=vss}
T {latch B', open while} 6240 90 0 0 0.16 0.16 {}
T {ck low: f_b = qb} 6240 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 6600 0 0 0 {name=xfb wn=2 wp=4}
C {lab_pin.sym} 6600 -40 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 6600 40 0 0 {name=l44 lab=vss}
T {f_b drives hx gate at the} 6540 90 0 0 0.16 0.16 {}
T {same depth as f drives hy} 6540 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_cinv.sym} 6900 0 0 0 {name=xb2k wn=0.65 wp=1}
C {lab_pin.sym} 6900 -60 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 6900 60 0 0 {name=l46 lab=vss}
C {xschem/dipsha_clkgen_inv.sym} 7200 0 0 0 {name=xchy wn=1 wp=2}
C {lab_pin.sym} 7200 -40 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 7200 40 0 0 {name=l48 lab=vss}
T {chy driver, timing free} 7140 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_nand.sym} 7500 0 0 0 {name=xenxb wn=1 wp=1}
C {lab_pin.sym} 7500 -50 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 7500 50 0 0 {name=l50 lab=vss}
T {X enable: off while} 7440 90 0 0 0.16 0.16 {}
T {a load is pending} 7440 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 7800 0 0 0 {name=xenx wn=0.65 wp=1.3}
C {lab_pin.sym} 7800 -40 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 7800 40 0 0 {name=l52 lab=vss}
C {xschem/dipsha_clkgen_inv.sym} 8100 0 0 0 {name=xenyb wn=0.65 wp=1.3}
C {lab_pin.sym} 8100 -40 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 8100 40 0 0 {name=l54 lab=vss}
T {Y enable follows qb} 8040 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 8400 0 0 0 {name=xeny wn=0.65 wp=1.3}
C {lab_pin.sym} 8400 -40 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 8400 40 0 0 {name=l56 lab=vss}
C {xschem/dipsha_clkgen_channel.sym} 8700 0 0 0 {name=xchanx }
C {lab_pin.sym} 8700 -90 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 8700 90 0 0 {name=l58 lab=vss}
T {channel X} 8640 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_channel.sym} 9000 0 0 0 {name=xchany }
C {lab_pin.sym} 9000 -90 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 9000 90 0 0 {name=l60 lab=vss}
T {channel Y, same cell} 8940 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_nor.sym} 9300 0 0 0 {name=xax wn=1 wp=4}
C {lab_pin.sym} 9300 -50 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 9300 50 0 0 {name=l62 lab=vss}
T {make before break:} 9240 90 0 0 0.16 0.16 {}
T {ex = hx or ey_b} 9240 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 9600 0 0 0 {name=xex wn=2 wp=4}
C {lab_pin.sym} 9600 -40 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 9600 40 0 0 {name=l64 lab=vss}
T {drivers: 30 fF steering} 9540 90 0 0 0.16 0.16 {}
T {switch, 60 ps edges} 9540 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 9900 0 0 0 {name=xexb wn=2 wp=4}
C {lab_pin.sym} 9900 -40 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 9900 40 0 0 {name=l66 lab=vss}
C {xschem/dipsha_clkgen_rc.sym} 10200 0 0 0 {name=xaxd rl=3 cw=2}
C {lab_pin.sym} 10200 40 0 0 {name=l67 lab=vss}
T {4 kohm, 2x2 um: overlap} 10140 90 0 0 0.16 0.16 {}
T {0.17 ns tt, 0.12-0.26 ns} 10140 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_nor.sym} 10500 0 0 0 {name=xay wn=1 wp=4}
C {lab_pin.sym} 10500 -50 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 10500 50 0 0 {name=l69 lab=vss}
T {same as ax NOR} 10440 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 10800 0 0 0 {name=xey wn=2 wp=4}
C {lab_pin.sym} 10800 -40 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 10800 40 0 0 {name=l71 lab=vss}
C {xschem/dipsha_clkgen_inv.sym} 11100 0 0 0 {name=xeyb wn=2 wp=4}
C {lab_pin.sym} 11100 -40 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 11100 40 0 0 {name=l73 lab=vss}
C {xschem/dipsha_clkgen_rc.sym} 11400 0 0 0 {name=xayd rl=3 cw=2}
C {lab_pin.sym} 11400 40 0 0 {name=l74 lab=vss}
T {same as axd} 11340 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 11700 0 0 0 {name=xap wn=0.65 wp=1.3}
C {lab_pin.sym} 11700 -40 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 11700 40 0 0 {name=l76 lab=vss}
T {ap = a1 buffered} 11640 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_nand.sym} 12000 0 0 0 {name=xc1p wn=1 wp=1}
C {lab_pin.sym} 12000 -50 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 12000 50 0 0 {name=l78 lab=vss}
T {break before make:} 11940 90 0 0 0.16 0.16 {}
T {c1 = an and not c2} 11940 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 12300 0 0 0 {name=xc1 wn=1.5 wp=3}
C {lab_pin.sym} 12300 -40 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 12300 40 0 0 {name=l80 lab=vss}
T {drivers: 20 fF CMFB} 12240 90 0 0 0.16 0.16 {}
T {switch} 12240 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 12600 0 0 0 {name=xc1b wn=1.5 wp=3}
C {lab_pin.sym} 12600 -40 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 12600 40 0 0 {name=l82 lab=vss}
C {xschem/dipsha_clkgen_rc.sym} 12900 0 0 0 {name=xc1d rl=7 cw=3}
C {lab_pin.sym} 12900 40 0 0 {name=l83 lab=vss}
T {8 kohm, 3x3 um: gap} 12840 90 0 0 0.16 0.16 {}
T {0.35 ns tt, 0.24-0.55 ns} 12840 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_nand.sym} 13200 0 0 0 {name=xc2p wn=1 wp=1}
C {lab_pin.sym} 13200 -50 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 13200 50 0 0 {name=l85 lab=vss}
T {c2 = a1 and not c1} 13140 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 13500 0 0 0 {name=xc2 wn=1.5 wp=3}
C {lab_pin.sym} 13500 -40 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 13500 40 0 0 {name=l87 lab=vss}
C {xschem/dipsha_clkgen_inv.sym} 13800 0 0 0 {name=xc2b wn=1.5 wp=3}
C {lab_pin.sym} 13800 -40 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 13800 40 0 0 {name=l89 lab=vss}
C {xschem/dipsha_clkgen_rc.sym} 14100 0 0 0 {name=xc2d rl=7 cw=3}
C {lab_pin.sym} 14100 40 0 0 {name=l90 lab=vss}
T {same as c1d} 14040 90 0 0 0.16 0.16 {}
T {Clock buffers, release flop, divide-by-2, enables, channels X and Y, tail steering, CMFB sets} 100 -1320 0 0 0.3 0.3 {}
N 230 0 240 0 {}
N 360 0 370 0 {}
N 530 0 540 0 {}
N 660 0 670 0 {}
N 830 0 840 0 {}
N 960 0 970 0 {}
N 1130 0 1140 0 {}
N 1260 0 1270 0 {}
N 1430 -20 1440 -20 {}
N 1560 -20 1570 -20 {}
N 1420 0 1440 0 {}
N 1410 20 1440 20 {}
N 1730 0 1740 0 {}
N 1860 0 1870 0 {}
N 2030 -20 2040 -20 {}
N 2160 -20 2170 -20 {}
N 2020 0 2040 0 {}
N 2010 20 2040 20 {}
N 2330 -20 2340 -20 {}
N 2460 -20 2470 -20 {}
N 2320 0 2340 0 {}
N 2310 20 2340 20 {}
N 2630 -10 2640 -10 {}
N 2620 10 2640 10 {}
N 2760 -10 2770 -10 {}
N 2930 -20 2940 -20 {}
N 3060 -20 3070 -20 {}
N 2920 0 2940 0 {}
N 2910 20 2940 20 {}
N 3230 -10 3240 -10 {}
N 3220 10 3240 10 {}
N 3360 -10 3370 -10 {}
N 3530 0 3540 0 {}
N 3660 0 3670 0 {}
N 3830 -20 3840 -20 {}
N 3960 -20 3970 -20 {}
N 3820 0 3840 0 {}
N 3810 20 3840 20 {}
N 4130 0 4140 0 {}
N 4260 0 4270 0 {}
N 4430 -20 4440 -20 {}
N 4560 -20 4570 -20 {}
N 4420 0 4440 0 {}
N 4410 20 4440 20 {}
N 4730 -10 4740 -10 {}
N 4720 10 4740 10 {}
N 4860 -10 4870 -10 {}
N 5030 0 5040 0 {}
N 5160 0 5170 0 {}
N 5330 -20 5340 -20 {}
N 5460 -20 5470 -20 {}
N 5320 0 5340 0 {}
N 5310 20 5340 20 {}
N 5630 0 5640 0 {}
N 5760 0 5770 0 {}
N 5930 -20 5940 -20 {}
N 6060 -20 6070 -20 {}
N 5920 0 5940 0 {}
N 5910 20 5940 20 {}
N 6230 -20 6240 -20 {}
N 6360 -20 6370 -20 {}
N 6220 0 6240 0 {}
N 6210 20 6240 20 {}
N 6530 0 6540 0 {}
N 6660 0 6670 0 {}
N 6830 -20 6840 -20 {}
N 6960 -20 6970 -20 {}
N 6820 0 6840 0 {}
N 6810 20 6840 20 {}
N 7130 0 7140 0 {}
N 7260 0 7270 0 {}
N 7430 -10 7440 -10 {}
N 7420 10 7440 10 {}
N 7560 -10 7570 -10 {}
N 7730 0 7740 0 {}
N 7860 0 7870 0 {}
N 8030 0 8040 0 {}
N 8160 0 8170 0 {}
N 8330 0 8340 0 {}
N 8460 0 8470 0 {}
N 8630 -50 8640 -50 {}
N 8620 -30 8640 -30 {}
N 8610 -10 8640 -10 {}
N 8600 10 8640 10 {}
N 8590 30 8640 30 {}
N 8580 50 8640 50 {}
N 8760 -50 8770 -50 {}
N 8760 -30 8780 -30 {}
N 8760 -10 8790 -10 {}
N 8760 10 8800 10 {}
N 8760 30 8810 30 {}
N 8760 50 8820 50 {}
N 8930 -50 8940 -50 {}
N 8920 -30 8940 -30 {}
N 8910 -10 8940 -10 {}
N 8900 10 8940 10 {}
N 8890 30 8940 30 {}
N 8880 50 8940 50 {}
N 9060 -50 9070 -50 {}
N 9060 -30 9080 -30 {}
N 9060 -10 9090 -10 {}
N 9060 10 9100 10 {}
N 9060 30 9110 30 {}
N 9060 50 9120 50 {}
N 9230 -10 9240 -10 {}
N 9220 10 9240 10 {}
N 9360 -10 9370 -10 {}
N 9530 0 9540 0 {}
N 9660 0 9670 0 {}
N 9830 0 9840 0 {}
N 9960 0 9970 0 {}
N 10130 0 10140 0 {}
N 10260 0 10270 0 {}
N 10430 -10 10440 -10 {}
N 10420 10 10440 10 {}
N 10560 -10 10570 -10 {}
N 10730 0 10740 0 {}
N 10860 0 10870 0 {}
N 11030 0 11040 0 {}
N 11160 0 11170 0 {}
N 11330 0 11340 0 {}
N 11460 0 11470 0 {}
N 11630 0 11640 0 {}
N 11760 0 11770 0 {}
N 11930 -10 11940 -10 {}
N 11920 10 11940 10 {}
N 12060 -10 12070 -10 {}
N 12230 0 12240 0 {}
N 12360 0 12370 0 {}
N 12530 0 12540 0 {}
N 12660 0 12670 0 {}
N 12830 0 12840 0 {}
N 12960 0 12970 0 {}
N 13130 -10 13140 -10 {}
N 13120 10 13140 10 {}
N 13260 -10 13270 -10 {}
N 13430 0 13440 0 {}
N 13560 0 13570 0 {}
N 13730 0 13740 0 {}
N 13860 0 13870 0 {}
N 14030 0 14040 0 {}
N 14160 0 14170 0 {}
N 230 -140 230 0 {}
N 530 -140 530 0 {}
N 8630 -140 8630 -50 {}
N 8930 -140 8930 -50 {}
N 100 -140 230 -140 {}
N 230 -140 530 -140 {}
N 530 -140 8630 -140 {}
N 8630 -140 8930 -140 {}
N 370 -160 370 0 {}
N 8620 -160 8620 -30 {}
N 8920 -160 8920 -30 {}
N 370 -160 8620 -160 {}
N 8620 -160 8920 -160 {}
N 670 -180 670 0 {}
N 830 -180 830 0 {}
N 1420 -180 1420 0 {}
N 2010 -180 2010 20 {}
N 2310 -180 2310 20 {}
N 2920 -180 2920 0 {}
N 3810 -180 3810 20 {}
N 4420 -180 4420 0 {}
N 5320 -180 5320 0 {}
N 5910 -180 5910 20 {}
N 6220 -180 6220 0 {}
N 6810 -180 6810 20 {}
N 670 -180 830 -180 {}
N 830 -180 1420 -180 {}
N 1420 -180 2010 -180 {}
N 2010 -180 2310 -180 {}
N 2310 -180 2920 -180 {}
N 2920 -180 3810 -180 {}
N 3810 -180 4420 -180 {}
N 4420 -180 5320 -180 {}
N 5320 -180 5910 -180 {}
N 5910 -180 6220 -180 {}
N 6220 -180 6810 -180 {}
N 970 -200 970 0 {}
N 1410 -200 1410 20 {}
N 2020 -200 2020 0 {}
N 2320 -200 2320 0 {}
N 2910 -200 2910 20 {}
N 3820 -200 3820 0 {}
N 4410 -200 4410 20 {}
N 5310 -200 5310 20 {}
N 5920 -200 5920 0 {}
N 6210 -200 6210 20 {}
N 6820 -200 6820 0 {}
N 970 -200 1410 -200 {}
N 1410 -200 2020 -200 {}
N 2020 -200 2320 -200 {}
N 2320 -200 2910 -200 {}
N 2910 -200 3820 -200 {}
N 3820 -200 4410 -200 {}
N 4410 -200 5310 -200 {}
N 5310 -200 5920 -200 {}
N 5920 -200 6210 -200 {}
N 6210 -200 6820 -200 {}
N 1130 -220 1130 0 {}
N 1430 -220 1430 -20 {}
N 3230 -220 3230 -10 {}
N 80 -220 1130 -220 {}
N 1130 -220 1430 -220 {}
N 1430 -220 3230 -220 {}
N 1270 -240 1270 0 {}
N 2630 -240 2630 -10 {}
N 1270 -240 2630 -240 {}
N 1570 -260 1570 -20 {}
N 1730 -260 1730 0 {}
N 2170 -260 2170 -20 {}
N 1570 -260 1730 -260 {}
N 1730 -260 2170 -260 {}
N 1870 -280 1870 0 {}
N 2030 -280 2030 -20 {}
N 2330 -280 2330 -20 {}
N 1870 -280 2030 -280 {}
N 2030 -280 2330 -280 {}
N 2470 -300 2470 -20 {}
N 2620 -300 2620 10 {}
N 3070 -300 3070 -20 {}
N 3220 -300 3220 10 {}
N 2470 -300 2620 -300 {}
N 2620 -300 3070 -300 {}
N 3070 -300 3220 -300 {}
N 2770 -320 2770 -10 {}
N 2930 -320 2930 -20 {}
N 2770 -320 2930 -320 {}
N 3370 -340 3370 -10 {}
N 3530 -340 3530 0 {}
N 7420 -340 7420 10 {}
N 3370 -340 3530 -340 {}
N 3530 -340 7420 -340 {}
N 3670 -360 3670 0 {}
N 4730 -360 4730 -10 {}
N 3670 -360 4730 -360 {}
N 3830 -380 3830 -20 {}
N 5770 -380 5770 0 {}
N 5930 -380 5930 -20 {}
N 7130 -380 7130 0 {}
N 8890 -380 8890 30 {}
N 3830 -380 5770 -380 {}
N 5770 -380 5930 -380 {}
N 5930 -380 7130 -380 {}
N 7130 -380 8890 -380 {}
N 3970 -400 3970 -20 {}
N 4130 -400 4130 0 {}
N 4570 -400 4570 -20 {}
N 4720 -400 4720 10 {}
N 3970 -400 4130 -400 {}
N 4130 -400 4570 -400 {}
N 4570 -400 4720 -400 {}
N 4270 -420 4270 0 {}
N 4430 -420 4430 -20 {}
N 11630 -420 11630 0 {}
N 11930 -420 11930 -10 {}
N 4270 -420 4430 -420 {}
N 4430 -420 11630 -420 {}
N 11630 -420 11930 -420 {}
N 4870 -440 4870 -10 {}
N 5030 -440 5030 0 {}
N 6230 -440 6230 -20 {}
N 7430 -440 7430 -10 {}
N 4870 -440 5030 -440 {}
N 5030 -440 6230 -440 {}
N 6230 -440 7430 -440 {}
N 5170 -460 5170 0 {}
N 5330 -460 5330 -20 {}
N 8030 -460 8030 0 {}
N 5170 -460 5330 -460 {}
N 5330 -460 8030 -460 {}
N 5470 -480 5470 -20 {}
N 5630 -480 5630 0 {}
N 6070 -480 6070 -20 {}
N 5470 -480 5630 -480 {}
N 5630 -480 6070 -480 {}
N 6370 -500 6370 -20 {}
N 6530 -500 6530 0 {}
N 6970 -500 6970 -20 {}
N 6370 -500 6530 -500 {}
N 6530 -500 6970 -500 {}
N 6670 -520 6670 0 {}
N 6830 -520 6830 -20 {}
N 8590 -520 8590 30 {}
N 6670 -520 6830 -520 {}
N 6830 -520 8590 -520 {}
N 7270 -540 7270 0 {}
N 7270 -540 14880 -540 {}
N 7570 -560 7570 -10 {}
N 7730 -560 7730 0 {}
N 8600 -560 8600 10 {}
N 7570 -560 7730 -560 {}
N 7730 -560 8600 -560 {}
N 7870 -580 7870 0 {}
N 8610 -580 8610 -10 {}
N 7870 -580 8610 -580 {}
N 8170 -600 8170 0 {}
N 8330 -600 8330 0 {}
N 8900 -600 8900 10 {}
N 8170 -600 8330 -600 {}
N 8330 -600 8900 -600 {}
N 8470 -620 8470 0 {}
N 8910 -620 8910 -10 {}
N 8470 -620 8910 -620 {}
N 8580 -640 8580 50 {}
N 60 -640 8580 -640 {}
N 8770 -660 8770 -50 {}
N 8770 -660 14480 -660 {}
N 8780 -680 8780 -30 {}
N 8780 -680 14500 -680 {}
N 8790 -700 8790 -10 {}
N 8790 -700 14520 -700 {}
N 8800 -720 8800 10 {}
N 8800 -720 14540 -720 {}
N 8810 -740 8810 30 {}
N 9220 -740 9220 10 {}
N 8810 -740 9220 -740 {}
N 9220 -740 14560 -740 {}
N 8820 -760 8820 50 {}
N 8820 -760 14580 -760 {}
N 8880 -780 8880 50 {}
N 40 -780 8880 -780 {}
N 9070 -800 9070 -50 {}
N 9070 -800 14640 -800 {}
N 9080 -820 9080 -30 {}
N 9080 -820 14660 -820 {}
N 9090 -840 9090 -10 {}
N 9090 -840 14680 -840 {}
N 9100 -860 9100 10 {}
N 9100 -860 14700 -860 {}
N 9110 -880 9110 30 {}
N 10420 -880 10420 10 {}
N 9110 -880 10420 -880 {}
N 10420 -880 14720 -880 {}
N 9120 -900 9120 50 {}
N 9120 -900 14740 -900 {}
N 9230 -920 9230 -10 {}
N 11470 -920 11470 0 {}
N 9230 -920 11470 -920 {}
N 9370 -940 9370 -10 {}
N 9530 -940 9530 0 {}
N 10130 -940 10130 0 {}
N 9370 -940 9530 -940 {}
N 9530 -940 10130 -940 {}
N 9670 -960 9670 0 {}
N 9830 -960 9830 0 {}
N 9670 -960 9830 -960 {}
N 9830 -960 14600 -960 {}
N 9970 -980 9970 0 {}
N 9970 -980 14620 -980 {}
N 10270 -1000 10270 0 {}
N 10430 -1000 10430 -10 {}
N 10270 -1000 10430 -1000 {}
N 10570 -1020 10570 -10 {}
N 10730 -1020 10730 0 {}
N 11330 -1020 11330 0 {}
N 10570 -1020 10730 -1020 {}
N 10730 -1020 11330 -1020 {}
N 10870 -1040 10870 0 {}
N 11030 -1040 11030 0 {}
N 10870 -1040 11030 -1040 {}
N 11030 -1040 14760 -1040 {}
N 11170 -1060 11170 0 {}
N 11170 -1060 14780 -1060 {}
N 11770 -1080 11770 0 {}
N 13130 -1080 13130 -10 {}
N 11770 -1080 13130 -1080 {}
N 11920 -1100 11920 10 {}
N 14170 -1100 14170 0 {}
N 11920 -1100 14170 -1100 {}
N 12070 -1120 12070 -10 {}
N 12230 -1120 12230 0 {}
N 12830 -1120 12830 0 {}
N 12070 -1120 12230 -1120 {}
N 12230 -1120 12830 -1120 {}
N 12370 -1140 12370 0 {}
N 12530 -1140 12530 0 {}
N 12370 -1140 12530 -1140 {}
N 12530 -1140 14800 -1140 {}
N 12670 -1160 12670 0 {}
N 12670 -1160 14820 -1160 {}
N 12970 -1180 12970 0 {}
N 13120 -1180 13120 10 {}
N 12970 -1180 13120 -1180 {}
N 13270 -1200 13270 -10 {}
N 13430 -1200 13430 0 {}
N 14030 -1200 14030 0 {}
N 13270 -1200 13430 -1200 {}
N 13430 -1200 14030 -1200 {}
N 13570 -1220 13570 0 {}
N 13730 -1220 13730 0 {}
N 13570 -1220 13730 -1220 {}
N 13730 -1220 14840 -1220 {}
N 13870 -1240 13870 0 {}
N 13870 -1240 14860 -1240 {}
