v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 -180 0 0 {name=p1 lab=ck}
C {ipin.sym} 80 -260 0 0 {name=p2 lab=ckb}
C {ipin.sym} 60 -240 0 0 {name=p3 lab=en}
C {ipin.sym} 40 -160 0 0 {name=p4 lab=en_b}
C {ipin.sym} 20 -500 0 0 {name=p5 lab=hn}
C {ipin.sym} 0 -320 0 0 {name=p6 lab=trim}
C {opin.sym} 3890 -420 0 1 {name=p7 lab=s}
C {opin.sym} 3910 -440 0 1 {name=p8 lab=s_b}
C {opin.sym} 3930 -300 0 1 {name=p9 lab=se}
C {opin.sym} 3950 -380 0 1 {name=p10 lab=se_b}
C {opin.sym} 3970 -520 0 1 {name=p11 lab=h}
C {opin.sym} 3990 -540 0 1 {name=p12 lab=h_b}
C {iopin.sym} 100 60 0 0 {name=p13 lab=vdd}
C {iopin.sym} 100 100 0 0 {name=p14 lab=vss}
C {xschem/dipsha_clkgen_oai.sym} 390 0 0 0 {name=xgs }
C {lab_pin.sym} 390 -60 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 390 60 0 0 {name=l2 lab=vss}
T {se gate: rises at ck fall} 330 90 0 0 0.16 0.16 {}
T {while en is high} 330 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_aoi.sym} 630 0 0 0 {name=xgn }
C {lab_pin.sym} 630 -60 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 630 60 0 0 {name=l4 lab=vss}
T {se_b gate: falls at ck fall} 570 90 0 0 0.16 0.16 {}
T {while en is high} 570 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_drvn.sym} 850 0 0 0 {name=xse wn=12 wp=3}
C {lab_pin.sym} 850 -40 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 850 40 0 0 {name=l6 lab=vss}
T {se driver, lvt 12 um:} 790 90 0 0 0.16 0.16 {}
T {1.8 um2, 26 ps fall} 790 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_trim.sym} 1080 0 0 0 {name=xtr }
C {lab_pin.sym} 1080 -50 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1080 50 0 0 {name=l8 lab=vss}
T {trim RC stage} 1020 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_drv.sym} 1310 0 0 0 {name=xseb wn=1.5 wp=12}
C {lab_pin.sym} 1310 -40 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1310 40 0 0 {name=l10 lab=vss}
T {S2 edge driver, lvt 12/0.35:} 1250 90 0 0 0.16 0.16 {}
T {4.2 um2, 0.26 ps sigma at ss_cold} 1250 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_rc.sym} 1530 0 0 0 {name=xsr rl=4.8 cw=3}
C {lab_pin.sym} 1530 40 0 0 {name=l11 lab=vss}
T {4.8 um, 3x3 um: se_b to s_b} 1470 90 0 0 0.16 0.16 {}
T {0.29 ns tt, 0.21-0.41 ns} 1470 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_drvn.sym} 1750 0 0 0 {name=xs wn=4 wp=6}
C {lab_pin.sym} 1750 -40 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 1750 40 0 0 {name=l13 lab=vss}
T {lvt pull-down: s follows} 1690 90 0 0 0.16 0.16 {}
T {the RC at every corner} 1690 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_drv.sym} 1970 0 0 0 {name=xsb wn=3 wp=8}
C {lab_pin.sym} 1970 -40 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1970 40 0 0 {name=l15 lab=vss}
T {lvt pull-up, 40 fF load} 1910 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_rc.sym} 2190 0 0 0 {name=xhr rl=20.5 cw=3}
C {lab_pin.sym} 2190 40 0 0 {name=l16 lab=vss}
T {20.5 um, 3x3 um: s_b to h} 2130 90 0 0 0.16 0.16 {}
T {0.31 ns tt, 0.21-0.46 ns} 2130 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_drvn.sym} 2410 0 0 0 {name=xhi wn=2 wp=4}
C {lab_pin.sym} 2410 -40 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 2410 40 0 0 {name=l18 lab=vss}
T {lvt pull-down on the} 2350 90 0 0 0.16 0.16 {}
T {slow RC node} 2350 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_norh.sym} 2640 0 0 0 {name=xh wn=3 wp=16}
C {lab_pin.sym} 2640 -50 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 2640 50 0 0 {name=l20 lab=vss}
T {16/0.35 lvt stack:} 2580 90 0 0 0.16 0.16 {}
T {h released by hn} 2580 108 0 0 0.16 0.16 {}
T {without the RC} 2580 126 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 2860 0 0 0 {name=xhb wn=2 wp=4}
C {lab_pin.sym} 2860 -40 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 2860 40 0 0 {name=l22 lab=vss}
T {h_b driver, 40 fF} 2800 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_rc.sym} 3080 0 0 0 {name=xhd rl=2 cw=2}
C {lab_pin.sym} 3080 40 0 0 {name=l23 lab=vss}
T {release delay: S1 and S2} 3020 90 0 0 0.16 0.16 {}
T {close after S3 opens} 3020 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 3300 0 0 0 {name=xhdi wn=1 wp=2}
C {lab_pin.sym} 3300 -40 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 3300 40 0 0 {name=l25 lab=vss}
T {logic} 3240 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 3520 0 0 0 {name=xrel wn=1 wp=2}
C {lab_pin.sym} 3520 -40 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 3520 40 0 0 {name=l27 lab=vss}
T {logic, squares up} 3460 90 0 0 0.16 0.16 {}
T {the release edge} 3460 108 0 0 0.16 0.16 {}
T {Sampling edge of one channel: ck fall through its own gate, trim stage and driver, then S1 and S3 from se_b} 100 -640 0 0 0.3 0.3 {}
N 320 -20 330 -20 {}
N 310 0 330 0 {}
N 300 20 330 20 {}
N 450 -20 460 -20 {}
N 560 -20 570 -20 {}
N 550 0 570 0 {}
N 540 20 570 20 {}
N 690 -20 700 -20 {}
N 780 0 790 0 {}
N 910 0 920 0 {}
N 1010 -10 1020 -10 {}
N 1000 10 1020 10 {}
N 1140 -10 1150 -10 {}
N 1140 10 1160 10 {}
N 1240 0 1250 0 {}
N 1370 0 1380 0 {}
N 1460 0 1470 0 {}
N 1590 0 1600 0 {}
N 1680 0 1690 0 {}
N 1810 0 1820 0 {}
N 1900 0 1910 0 {}
N 2030 0 2040 0 {}
N 2120 0 2130 0 {}
N 2250 0 2260 0 {}
N 2340 0 2350 0 {}
N 2470 0 2480 0 {}
N 2570 -10 2580 -10 {}
N 2560 10 2580 10 {}
N 2700 -10 2710 -10 {}
N 2790 0 2800 0 {}
N 2920 0 2930 0 {}
N 3010 0 3020 0 {}
N 3140 0 3150 0 {}
N 3230 0 3240 0 {}
N 3360 0 3370 0 {}
N 3450 0 3460 0 {}
N 3580 0 3590 0 {}
N 300 -140 300 20 {}
N 3590 -140 3590 0 {}
N 300 -140 3590 -140 {}
N 310 -160 310 0 {}
N 40 -160 310 -160 {}
N 320 -180 320 -20 {}
N 100 -180 320 -180 {}
N 460 -200 460 -20 {}
N 780 -200 780 0 {}
N 460 -200 780 -200 {}
N 540 -220 540 20 {}
N 3370 -220 3370 0 {}
N 3450 -220 3450 0 {}
N 540 -220 3370 -220 {}
N 3370 -220 3450 -220 {}
N 550 -240 550 0 {}
N 60 -240 550 -240 {}
N 560 -260 560 -20 {}
N 80 -260 560 -260 {}
N 700 -280 700 -20 {}
N 1010 -280 1010 -10 {}
N 700 -280 1010 -280 {}
N 920 -300 920 0 {}
N 920 -300 3930 -300 {}
N 1000 -320 1000 10 {}
N 0 -320 1000 -320 {}
N 1150 -340 1150 -10 {}
N 1160 -360 1160 10 {}
N 1240 -360 1240 0 {}
N 1160 -360 1240 -360 {}
N 1380 -380 1380 0 {}
N 1460 -380 1460 0 {}
N 2120 -380 2120 0 {}
N 1380 -380 1460 -380 {}
N 1460 -380 2120 -380 {}
N 2120 -380 3950 -380 {}
N 1600 -400 1600 0 {}
N 1680 -400 1680 0 {}
N 1600 -400 1680 -400 {}
N 1820 -420 1820 0 {}
N 1900 -420 1900 0 {}
N 1820 -420 1900 -420 {}
N 1900 -420 3890 -420 {}
N 2040 -440 2040 0 {}
N 2040 -440 3910 -440 {}
N 2260 -460 2260 0 {}
N 2340 -460 2340 0 {}
N 2260 -460 2340 -460 {}
N 2480 -480 2480 0 {}
N 2560 -480 2560 10 {}
N 2480 -480 2560 -480 {}
N 2570 -500 2570 -10 {}
N 20 -500 2570 -500 {}
N 2710 -520 2710 -10 {}
N 2790 -520 2790 0 {}
N 2710 -520 2790 -520 {}
N 2790 -520 3970 -520 {}
N 2930 -540 2930 0 {}
N 3010 -540 3010 0 {}
N 2930 -540 3010 -540 {}
N 3010 -540 3990 -540 {}
N 3150 -560 3150 0 {}
N 3230 -560 3230 0 {}
N 3150 -560 3230 -560 {}
