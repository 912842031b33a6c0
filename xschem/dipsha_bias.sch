v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=iref}
C {opin.sym} 0 40 0 0 {name=p2 lab=vbp}
C {opin.sym} 0 80 0 0 {name=p3 lab=vbpc}
C {opin.sym} 0 120 0 0 {name=p4 lab=vbnc}
C {opin.sym} 0 160 0 0 {name=p5 lab=vbn}
C {opin.sym} 0 200 0 0 {name=p6 lab=vbref}
C {opin.sym} 0 240 0 0 {name=p7 lab=vsum}
C {iopin.sym} 0 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} 0 320 0 0 {name=p9 lab=vss}
T {Every branch is a mirror of iref, so the cell needs no start-up circuit} 0 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M0 W=5.33 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 420 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l4 lab=vss}
T {input diode 20 uA, tail density} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M1 W=5.33 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 820 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l8 lab=vss}
T {20 uA into the vbp diode} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP0 W=5.8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vdd}
T {vbp diode, one finger of the folding source
(1/27.6, 0.48 mA there after the Vsd difference)} 1240 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP1 W=5.8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 1620 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l16 lab=vdd}
T {20 uA into the vbn diode} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MN1 W=5.33 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vss}
T {vbn diode, 1/15 of the tail} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPCa W=0.8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l21 lab=pcs}
C {lab_pin.sym} 380 400 0 0 {name=l22 lab=vbpc}
C {lab_pin.sym} 420 370 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 420 400 0 0 {name=l24 lab=vdd}
T {triode top: drops 0.35 V, the Vsd
left to the folding source} 440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPCb W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l25 lab=vbpc}
C {lab_pin.sym} 780 400 0 0 {name=l26 lab=vbpc}
C {lab_pin.sym} 820 370 0 0 {name=l27 lab=pcs}
C {lab_pin.sym} 820 400 0 0 {name=l28 lab=vdd}
T {PMOS cascode replica, 10 uA} 840 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M2 W=2.67 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l29 lab=vbpc}
C {lab_pin.sym} 1180 400 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 1220 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l32 lab=vss}
T {10 uA} 1240 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MP3 W=2.9 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 430 0 0 {name=l33 lab=vbnc}
C {lab_pin.sym} 1580 400 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 1620 370 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1620 400 0 0 {name=l36 lab=vdd}
T {10 uA} 1640 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MNCb W=1.2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l37 lab=vbnc}
C {lab_pin.sym} 1980 400 0 0 {name=l38 lab=vbnc}
C {lab_pin.sym} 2020 430 0 0 {name=l39 lab=ncs}
C {lab_pin.sym} 2020 400 0 0 {name=l40 lab=vss}
T {NMOS cascode replica, 10 uA} 2040 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MNCa W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l41 lab=ncs}
C {lab_pin.sym} 2380 400 0 0 {name=l42 lab=vbnc}
C {lab_pin.sym} 2420 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 2420 400 0 0 {name=l44 lab=vss}
T {triode bottom: 0.27 V for the sinks} 2440 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M3 W=10.68 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l45 lab=vbref}
C {lab_pin.sym} 380 800 0 0 {name=l46 lab=iref}
C {lab_pin.sym} 420 830 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l48 lab=vss}
T {40 uA: each refresh dumps charge on vbref} 440 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=MPR W=6.8 L=0.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l49 lab=vbref}
C {lab_pin.sym} 780 800 0 0 {name=l50 lab=vbref}
C {lab_pin.sym} 820 770 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 820 800 0 0 {name=l52 lab=vdd}
T {replica of the amplifier load Mlp:
width trimmed so that cmc equals vbref
with the outputs at vcm (within 5 mV at tt)} 840 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MP4 W=8.7 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l53 lab=vsr}
C {lab_pin.sym} 1180 800 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} 1220 770 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=l56 lab=vdd}
T {30 uA: 20 uA for MNR, 10 uA for MPD} 1240 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MNR W=6.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l57 lab=vsr}
C {lab_pin.sym} 1580 800 0 0 {name=l58 lab=vsr}
C {lab_pin.sym} 1620 830 0 0 {name=l59 lab=hs}
C {lab_pin.sym} 1620 800 0 0 {name=l60 lab=vss}
T {input-pair replica at the same current
density and the same source level} 1640 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 800 0 0 {name=RH W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 770 0 0 {name=l61 lab=hs}
C {lab_pin.sym} 2000 830 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1980 800 0 0 {name=l63 lab=vss}
T {16 kohm: 0.33 V for tail and switch} 2040 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 0 {name=MPD W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l64 lab=vg1}
C {lab_pin.sym} 380 1200 0 0 {name=l65 lab=vg1}
C {lab_pin.sym} 420 1170 0 0 {name=l66 lab=vsr}
C {lab_pin.sym} 420 1200 0 0 {name=l67 lab=vdd}
T {level shift down by one follower Vgs,
10 uA, same density as MF} 440 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MN4 W=2.67 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l68 lab=vg1}
C {lab_pin.sym} 780 1200 0 0 {name=l69 lab=vbn}
C {lab_pin.sym} 820 1230 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l71 lab=vss}
T {10 uA} 840 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MP5 W=35 L=0.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l72 lab=vsum}
C {lab_pin.sym} 1180 1200 0 0 {name=l73 lab=vbp}
C {lab_pin.sym} 1220 1170 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1220 1200 0 0 {name=l75 lab=vdd}
T {follower bias 120 uA} 1240 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1200 0 0 {name=MF W=12 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 1580 1200 0 0 {name=l77 lab=vg1}
C {lab_pin.sym} 1620 1170 0 0 {name=l78 lab=vsum}
C {lab_pin.sym} 1620 1200 0 0 {name=l79 lab=vdd}
T {PMOS follower: sinks the summing-node
charge hard, low Vt leaves vg1 above 0.3 V
at ss_cold} 1640 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1200 0 0 {name=CD model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l80 lab=vsum}
C {lab_pin.sym} 2000 1230 0 0 {name=l81 lab=vss}
T {4 pF decoupling: a 2 pF reset dips vsum by
tens of mV only} 2040 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=CR model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l90 lab=vbref}
C {lab_pin.sym} 800 1230 0 0 {name=l91 lab=vss}
T {1 pF on vbref: a refresh moves it
by a few mV only} 840 1100 0 0 0.2 0.2 {}
