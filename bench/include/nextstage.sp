* DIPSHA next-stage load bank

* One bank a channel: a low-threshold transmission gate and 1.5 pF of MIM a side, connected
* during its channel's hold phase and precharged to pre_p/pre_n in the half period before. The
* bank samples on its bottom plates: samp opens the bottom switches to vbot first, so the top
* switches' charge cannot reach the held difference. The bottom switches are transmission gates
* as strong as the top ones; 20 um NMOS alone left a 1.9 ns time constant at ss_cold.
* Switch size: 80 um low-threshold devices measure 120 ohm passing 0.81 V at ss, 1.62 V, -40 C,
* inside the 150 ohm that keeps the bank settled behind the amplifier.
.subckt dipsha_nextstage out_p out_n cap_p cap_n bot_p bot_n conn conn_b samp samp_b pre pre_b pre_p pre_n vbot
+ vdd vss

* load switches
xsnp out_p conn cap_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xspp out_p conn_b cap_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xsnn out_n conn cap_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xspn out_n conn_b cap_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* next-stage capacitors, 1.5 pF a side
xcp cap_p bot_p sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2 MF=1 m=1
xcn cap_n bot_n sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2 MF=1 m=1

* bottom-plate switches
xsbnp bot_p samp vbot vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xsbpp bot_p samp_b vbot vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xsbnn bot_n samp vbot vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xsbpn bot_n samp_b vbot vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* precharge switches
xpnp pre_p pre cap_p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xppp pre_p pre_b cap_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xpnn pre_n pre cap_n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xppn pre_n pre_b cap_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends
