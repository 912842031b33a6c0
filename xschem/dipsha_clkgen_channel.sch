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
C {opin.sym} 4920 -420 0 1 {name=p7 lab=s}
C {opin.sym} 4940 -440 0 1 {name=p8 lab=s_b}
C {opin.sym} 4960 -300 0 1 {name=p9 lab=se}
C {opin.sym} 4980 -380 0 1 {name=p10 lab=se_b}
C {opin.sym} 5000 -520 0 1 {name=p11 lab=h}
C {opin.sym} 5020 -540 0 1 {name=p12 lab=h_b}
C {iopin.sym} -500 60 0 0 {name=p13 lab=vdd}
C {iopin.sym} -500 100 0 0 {name=p14 lab=vss}
C {xschem/dipsha_clkgen_oai.sym} 300 0 0 0 {name=xgs }
C {lab_pin.sym} 300 -60 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 300 60 0 0 {name=l2 lab=vss}
T {se gate: rises at ck fall} 240 90 0 0 0.16 0.16 {}
T {while en is high} 240 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_aoi.sym} 600 0 0 0 {name=xgn }
C {lab_pin.sym} 600 -60 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 600 60 0 0 {name=l4 lab=vss}
T {se_b gate: falls at ck fall} 540 90 0 0 0.16 0.16 {}
T {while en is high} 540 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_drvn.sym} 900 0 0 0 {name=xse wn=12 wp=3}
C {lab_pin.sym} 900 -40 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 900 40 0 0 {name=l6 lab=vss}
T {se driver, lvt 12 um:} 840 90 0 0 0.16 0.16 {}
T {1.8 um2, 26 ps fall} 840 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_trim.sym} 1200 0 0 0 {name=xtr }
C {lab_pin.sym} 1200 -50 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1200 50 0 0 {name=l8 lab=vss}
T {trim RC stage} 1140 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_drv.sym} 1500 0 0 0 {name=xseb wn=1.5 wp=12}
C {lab_pin.sym} 1500 -40 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1500 40 0 0 {name=l10 lab=vss}
T {S2 edge driver, lvt 12/0.35:} 1440 90 0 0 0.16 0.16 {}
T {4.2 um2, 0.26 ps sigma at ss_cold} 1440 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_rc.sym} 1800 0 0 0 {name=xsr rl=4.8 cw=3}
C {lab_pin.sym} 1800 40 0 0 {name=l11 lab=vss}
T {4.8 um, 3x3 um: se_b to s_b} 1740 90 0 0 0.16 0.16 {}
T {0.29 ns tt, 0.21-0.41 ns} 1740 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_drvn.sym} 2100 0 0 0 {name=xs wn=4 wp=6}
C {lab_pin.sym} 2100 -40 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 2100 40 0 0 {name=l13 lab=vss}
T {lvt pull-down: s follows} 2040 90 0 0 0.16 0.16 {}
T {the RC at every corner} 2040 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_drv.sym} 2400 0 0 0 {name=xsb wn=3 wp=8}
C {lab_pin.sym} 2400 -40 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 2400 40 0 0 {name=l15 lab=vss}
T {lvt pull-up, 40 fF load} 2340 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_rc.sym} 2700 0 0 0 {name=xhr rl=20.5 cw=3}
C {lab_pin.sym} 2700 40 0 0 {name=l16 lab=vss}
T {20.5 um, 3x3 um: s_b to h} 2640 90 0 0 0.16 0.16 {}
T {0.31 ns tt, 0.21-0.46 ns} 2640 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_drvn.sym} 3000 0 0 0 {name=xhi wn=2 wp=4}
C {lab_pin.sym} 3000 -40 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 3000 40 0 0 {name=l18 lab=vss}
T {lvt pull-down on the} 2940 90 0 0 0.16 0.16 {}
T {slow RC node} 2940 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_norh.sym} 3300 0 0 0 {name=xh wn=3 wp=16}
C {lab_pin.sym} 3300 -50 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 3300 50 0 0 {name=l20 lab=vss}
T {16/0.35 lvt stack:} 3240 90 0 0 0.16 0.16 {}
T {h released by hn} 3240 108 0 0 0.16 0.16 {}
T {without the RC} 3240 126 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 3600 0 0 0 {name=xhb wn=2 wp=4}
C {lab_pin.sym} 3600 -40 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 3600 40 0 0 {name=l22 lab=vss}
T {h_b driver, 40 fF} 3540 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_rc.sym} 3900 0 0 0 {name=xhd rl=2 cw=2}
C {lab_pin.sym} 3900 40 0 0 {name=l23 lab=vss}
T {release delay: S1 and S2} 3840 90 0 0 0.16 0.16 {}
T {close after S3 opens} 3840 108 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 4200 0 0 0 {name=xhdi wn=1 wp=2}
C {lab_pin.sym} 4200 -40 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 4200 40 0 0 {name=l25 lab=vss}
T {logic} 4140 90 0 0 0.16 0.16 {}
C {xschem/dipsha_clkgen_inv.sym} 4500 0 0 0 {name=xrel wn=1 wp=2}
C {lab_pin.sym} 4500 -40 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 4500 40 0 0 {name=l27 lab=vss}
T {logic, squares up} 4440 90 0 0 0.16 0.16 {}
T {the release edge} 4440 108 0 0 0.16 0.16 {}
T {Sampling edge of one channel: ck fall through its own gate, trim stage and driver, then S1 and S3 from se_b} 100 -640 0 0 0.3 0.3 {}
N 230 -20 240 -20 {}
N 220 0 240 0 {}
N 210 20 240 20 {}
N 360 -20 370 -20 {}
N 530 -20 540 -20 {}
N 520 0 540 0 {}
N 510 20 540 20 {}
N 660 -20 670 -20 {}
N 830 0 840 0 {}
N 960 0 970 0 {}
N 1130 -10 1140 -10 {}
N 1120 10 1140 10 {}
N 1260 -10 1270 -10 {}
N 1260 10 1280 10 {}
N 1430 0 1440 0 {}
N 1560 0 1570 0 {}
N 1730 0 1740 0 {}
N 1860 0 1870 0 {}
N 2030 0 2040 0 {}
N 2160 0 2170 0 {}
N 2330 0 2340 0 {}
N 2460 0 2470 0 {}
N 2630 0 2640 0 {}
N 2760 0 2770 0 {}
N 2930 0 2940 0 {}
N 3060 0 3070 0 {}
N 3230 -10 3240 -10 {}
N 3220 10 3240 10 {}
N 3360 -10 3370 -10 {}
N 3530 0 3540 0 {}
N 3660 0 3670 0 {}
N 3830 0 3840 0 {}
N 3960 0 3970 0 {}
N 4130 0 4140 0 {}
N 4260 0 4270 0 {}
N 4430 0 4440 0 {}
N 4560 0 4570 0 {}
N 210 -140 210 20 {}
N 4570 -140 4570 0 {}
N 210 -140 4570 -140 {}
N 220 -160 220 0 {}
N 40 -160 220 -160 {}
N 230 -180 230 -20 {}
N 100 -180 230 -180 {}
N 370 -200 370 -20 {}
N 830 -200 830 0 {}
N 370 -200 830 -200 {}
N 510 -220 510 20 {}
N 4270 -220 4270 0 {}
N 4430 -220 4430 0 {}
N 510 -220 4270 -220 {}
N 4270 -220 4430 -220 {}
N 520 -240 520 0 {}
N 60 -240 520 -240 {}
N 530 -260 530 -20 {}
N 80 -260 530 -260 {}
N 670 -280 670 -20 {}
N 1130 -280 1130 -10 {}
N 670 -280 1130 -280 {}
N 970 -300 970 0 {}
N 970 -300 4960 -300 {}
N 1120 -320 1120 10 {}
N 0 -320 1120 -320 {}
N 1270 -340 1270 -10 {}
N 1280 -360 1280 10 {}
N 1430 -360 1430 0 {}
N 1280 -360 1430 -360 {}
N 1570 -380 1570 0 {}
N 1730 -380 1730 0 {}
N 2630 -380 2630 0 {}
N 1570 -380 1730 -380 {}
N 1730 -380 2630 -380 {}
N 2630 -380 4980 -380 {}
N 1870 -400 1870 0 {}
N 2030 -400 2030 0 {}
N 1870 -400 2030 -400 {}
N 2170 -420 2170 0 {}
N 2330 -420 2330 0 {}
N 2170 -420 2330 -420 {}
N 2330 -420 4920 -420 {}
N 2470 -440 2470 0 {}
N 2470 -440 4940 -440 {}
N 2770 -460 2770 0 {}
N 2930 -460 2930 0 {}
N 2770 -460 2930 -460 {}
N 3070 -480 3070 0 {}
N 3220 -480 3220 10 {}
N 3070 -480 3220 -480 {}
N 3230 -500 3230 -10 {}
N 20 -500 3230 -500 {}
N 3370 -520 3370 -10 {}
N 3530 -520 3530 0 {}
N 3370 -520 3530 -520 {}
N 3530 -520 5000 -520 {}
N 3670 -540 3670 0 {}
N 3830 -540 3830 0 {}
N 3670 -540 3830 -540 {}
N 3830 -540 5020 -540 {}
N 3970 -560 3970 0 {}
N 4130 -560 4130 0 {}
N 3970 -560 4130 -560 {}
