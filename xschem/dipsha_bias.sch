v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=iref}
C {opin.sym} 3500 -250 0 0 {name=p2 lab=vbp}
C {opin.sym} 3500 -150 0 0 {name=p3 lab=vbpc}
C {opin.sym} 3500 -50 0 0 {name=p4 lab=vbnc}
C {opin.sym} 3500 50 0 0 {name=p5 lab=vbn}
C {opin.sym} 3500 150 0 0 {name=p6 lab=vbref}
C {opin.sym} 3500 250 0 0 {name=p7 lab=vsum}
C {iopin.sym} -300 -300 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 300 0 0 {name=p9 lab=vss}
N -300 -300 3200 -300 {}
N -300 300 3200 300 {}
T {Every branch is a mirror of iref, so the cell needs no start-up circuit} -300 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 230 0 0 {name=M0 W=5.33 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 230 0 0 {name=l10 lab=vss}
N 20 230 40 230 {}
N 20 260 20 300 {}
N -20 230 -20 170 {}
N -20 170 20 170 {}
N -300 -100 20 -100 {}
N 20 -100 20 170 {}
N 20 170 20 200 {}
T {input diode 20 uA,
tail density} 110 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -230 0 0 {name=MP0 W=5.8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=l11 lab=vdd}
N 380 -230 400 -230 {}
N 380 -260 380 -300 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 230 0 0 {name=M1 W=5.33 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 230 0 0 {name=l12 lab=vss}
N 380 230 400 230 {}
N 380 260 380 300 {}
N 340 -230 340 -170 {}
N 340 -170 380 -170 {}
N 380 -200 380 -170 {}
N 380 -170 380 200 {}
T {vbp diode, one finger of the
folding source (1/27.6, 0.48 mA
there after the Vsd difference)} 470 -290 0 0 0.25 0.25 {}
T {20 uA into the
vbp diode} 470 250 0 0 0.25 0.25 {}
N -20 230 -20 280 {}
N -20 280 340 280 {}
N 340 280 340 230 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -230 0 0 {name=MP1 W=5.8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -230 0 0 {name=l13 lab=vdd}
N 740 -230 760 -230 {}
N 740 -260 740 -300 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 230 0 0 {name=MN1 W=5.33 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 230 0 0 {name=l14 lab=vss}
N 740 230 760 230 {}
N 740 260 740 300 {}
N 700 230 700 170 {}
N 700 170 740 170 {}
N 740 -200 740 170 {}
N 740 170 740 200 {}
T {20 uA into the
vbn diode} 830 -290 0 0 0.25 0.25 {}
T {vbn diode,
1/15 of the tail} 830 120 0 0 0.25 0.25 {}
N 380 -150 660 -150 {}
N 660 -150 660 -230 {}
N 660 -230 700 -230 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -230 0 0 {name=MPCa W=0.8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 0 {name=l15 lab=vdd}
N 1100 -230 1120 -230 {}
N 1100 -260 1100 -300 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -130 0 0 {name=MPCb W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 0 {name=l16 lab=vdd}
N 1100 -130 1120 -130 {}
N 1100 -200 1100 -160 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 230 0 0 {name=M2 W=2.67 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 230 0 0 {name=l17 lab=vss}
N 1100 230 1120 230 {}
N 1100 260 1100 300 {}
N 1060 -230 1060 -130 {}
N 1060 -130 1060 -70 {}
N 1060 -70 1100 -70 {}
N 1100 -100 1100 -70 {}
N 1100 -70 1100 200 {}
T {triode top: drops 0.35 V,
the Vsd left to the folding source} 1190 -300 0 0 0.2 0.2 {}
T {PMOS cascode
replica, 10 uA} 1190 -120 0 0 0.25 0.25 {}
T {10 uA} 1190 250 0 0 0.25 0.25 {}
C {lab_pin.sym} 1060 230 0 0 {name=l18 lab=iref}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -230 0 0 {name=MP3 W=2.9 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -230 0 0 {name=l19 lab=vdd}
N 1460 -230 1480 -230 {}
N 1460 -260 1460 -300 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 130 0 0 {name=MNCb W=1.2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 130 0 0 {name=l20 lab=vss}
N 1460 130 1480 130 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 230 0 0 {name=MNCa W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 230 0 0 {name=l21 lab=vss}
N 1460 230 1480 230 {}
N 1460 260 1460 300 {}
N 1460 160 1460 200 {}
N 1420 130 1420 230 {}
N 1420 130 1420 70 {}
N 1420 70 1460 70 {}
N 1460 -200 1460 70 {}
N 1460 70 1460 100 {}
T {10 uA} 1550 -290 0 0 0.25 0.25 {}
T {NMOS cascode
replica, 10 uA} 1550 110 0 0 0.25 0.25 {}
T {triode bottom: 0.27 V
for the sinks} 1550 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -230 0 0 {name=l22 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -230 0 0 {name=MPR W=6.8 L=0.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 -230 0 0 {name=l23 lab=vdd}
N 1820 -230 1840 -230 {}
N 1820 -260 1820 -300 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 230 0 0 {name=M3 W=10.68 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 230 0 0 {name=l24 lab=vss}
N 1820 230 1840 230 {}
N 1820 260 1820 300 {}
N 1780 -230 1780 -170 {}
N 1780 -170 1820 -170 {}
N 1820 -200 1820 -170 {}
N 1820 -170 1820 0 {}
N 1820 0 1820 200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 60 0 0 {name=CR model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 1820 0 2000 0 {}
N 2000 0 2000 30 {}
N 2000 90 2000 300 {}
T {replica of the amplifier load Mlp:
width set so that cmc equals vbref
with the outputs at vcm} 1910 -300 0 0 0.2 0.2 {}
T {1 pF: a refresh
moves vbref by
a few mV only} 2090 20 0 0 0.2 0.2 {}
T {40 uA: each refresh
dumps charge on vbref} 1910 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 230 0 0 {name=l25 lab=iref}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -230 0 0 {name=MP4 W=8.7 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 -230 0 0 {name=l26 lab=vdd}
N 2180 -230 2200 -230 {}
N 2180 -260 2180 -300 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 100 0 0 {name=MNR W=6.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 100 0 0 {name=l27 lab=vss}
N 2180 100 2200 100 {}
C {sky130_fd_pr/res_high_po.sym} 2180 200 0 0 {name=RH W=0.35 L=16.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2160 200 0 0 {name=l28 lab=vss}
N 2180 130 2180 170 {}
N 2180 230 2180 300 {}
N 2140 100 2140 40 {}
N 2140 40 2180 40 {}
N 2180 -200 2180 -150 {}
N 2180 -150 2180 40 {}
N 2180 40 2180 70 {}
T {30 uA: 20 uA for MNR,
10 uA for MPD} 2270 -290 0 0 0.2 0.2 {}
T {input-pair replica at the
same current density and
the same source level} 2270 10 0 0 0.2 0.2 {}
T {17.9 kohm: 0.36 V for
tail and switch} 2270 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 -230 0 0 {name=l29 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 -50 0 0 {name=MPD W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2560 -50 0 0 {name=l30 lab=vdd}
N 2540 -50 2560 -50 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 230 0 0 {name=MN4 W=2.67 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 230 0 0 {name=l31 lab=vss}
N 2540 230 2560 230 {}
N 2540 260 2540 300 {}
N 2540 -80 2540 -150 {}
N 2540 -150 2180 -150 {}
N 2500 -50 2500 10 {}
N 2500 10 2540 10 {}
N 2540 -20 2540 10 {}
N 2540 10 2540 60 {}
N 2540 60 2540 200 {}
C {lab_pin.sym} 2500 230 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 820 170 2 0 {name=l33 lab=vbn}
N 740 170 820 170 {}
T {level shift down by one
follower Vgs, 10 uA,
same density as MF} 2630 -130 0 0 0.2 0.2 {}
T {10 uA} 2630 250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 -230 0 0 {name=MP5 W=35 L=0.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -230 0 0 {name=l34 lab=vdd}
N 2900 -230 2920 -230 {}
N 2900 -260 2900 -300 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 230 0 0 {name=MF W=12 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 230 0 0 {name=l35 lab=vdd}
N 2900 230 2920 230 {}
N 2900 260 2900 300 {}
N 2860 230 2860 60 {}
N 2860 60 2540 60 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3130 60 0 0 {name=CD model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
N 2900 -200 2900 0 {}
N 2900 0 2900 200 {}
N 2900 0 3130 0 {}
N 3130 0 3130 30 {}
N 3130 90 3130 300 {}
T {follower bias
120 uA} 2990 -290 0 0 0.25 0.25 {}
T {PMOS follower: sinks the
summing-node charge hard,
low Vt leaves vg1 above
0.3 V at ss_cold} 2990 130 0 0 0.2 0.2 {}
T {4 pF: a 2 pF reset
dips vsum by tens
of mV only} 3220 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 2860 -230 0 0 {name=l36 lab=vbp}
N 3130 0 3400 0 {}
N 3400 0 3400 250 {}
N 3400 250 3500 250 {}
N 380 -170 440 -170 {}
C {lab_pin.sym} 440 -170 2 0 {name=l37 lab=vbp}
N 1100 -70 1160 -70 {}
C {lab_pin.sym} 1160 -70 2 0 {name=l38 lab=vbpc}
N 1460 70 1520 70 {}
C {lab_pin.sym} 1520 70 2 0 {name=l39 lab=vbnc}
N 1820 -170 1880 -170 {}
C {lab_pin.sym} 1880 -170 2 0 {name=l40 lab=vbref}
C {lab_wire.sym} 1100 -180 0 0 {name=l41 lab=pcs}
C {lab_wire.sym} 1460 180 0 0 {name=l42 lab=ncs}
C {lab_wire.sym} 2180 -100 0 0 {name=l43 lab=vsr}
C {lab_wire.sym} 2180 150 0 0 {name=l44 lab=hs}
C {lab_wire.sym} 2540 130 0 0 {name=l45 lab=vg1}
