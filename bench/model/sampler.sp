* DIPSHA model: the samplers' transfer
* Both samplers with the clock generator and the bias generator, closed in hold by an amplifier
* stand-in, so that what the banks hold is the samplers' own transfer. After the record each trim
* pin is raised for one edge of its channel, as in the match bench. The script that includes this
* deck ends it.

.param tck='1/60meg' nwarm=2 rampon=0 tramp=200n tmax=50p
.param ain=0.6 fin='31/(64*tck)' phin=0 asq=0 vdc=0
.param trimx=0 trimy=0 tstep=1 prelx=0 prely=0 pz=0 nsync=0
.param first=2 count=64

.include ../../spice/dipsha_sha.sp
.include ../include/stimulus.sp
.include ../include/record.sp

* samplers, clock generator with its phases' wire loads, and bias as in the analog level
xsx vinp vinn voutp voutn sxp sxn vsum sx sx_b sxe sxe_b hx hx_b vdd 0 dipsha_sampler
xsy vinp vinn voutp voutn syp syn vsum sy sy_b sye sye_b hy hy_b vdd 0 dipsha_sampler
xtiming ck rst_n trim_x trim_y sx sx_b sxe sxe_b hx hx_b ex ex_b sy sy_b sye sye_b hy hy_b ey ey_b
+ c1 c1_b c2 c2_b chy vdd 0 dipsha_timing
xbias iref vbp vbpc vbnc vbn vbref vsum vdd 0 dipsha_bias

* wire loads of the signal path, as in dipsha_signal
cw_sxp sxp 0 5f
cw_sxn sxn 0 5f
cw_syp syp 0 5f
cw_syn syn 0 5f
cw_voutp voutp 0 40f
cw_voutn voutn 0 40f
cw_vinp vinp 0 30f
cw_vinn vinn 0 30f
cw_vsum vsum 0 30f

* loads of the amplifier's and the CMFB's phases and bias lines
cl_ex ex 0 25f
cl_ex_b ex_b 0 45f
cl_ey ey 0 25f
cl_ey_b ey_b 0 45f
cl_c1 c1 0 35f
cl_c1_b c1_b 0 35f
cl_c2 c2 0 35f
cl_c2_b c2_b 0 35f
cl_vbp vbp 0 1p
cl_vbpc vbpc 0 1p
cl_vbnc vbnc 0 1p
cl_vbn vbn 0 1p
cl_vbref vbref 0 1p

* amplifier stand-in
* The amplifier's own input stage on the summing nodes, kit devices sized and drawn as in
* dipsha_amp: both pairs on shared drains, a steered tail from vbn. The summing nodes' load while
* S2 opens sets the sampling instant (a plain 0.26 pF in place of the idle pair moved it by 9 ps
* at tt), so it must be the pair itself. The drains sit at the folding level through ammeters, and
* the difference of their currents drives an ideal integrator of 1 pF, for a unity-gain frequency
* of 500 MHz or more and a gain of about 1e5, whose output drives the banks stiffly.
xpxp fp sxp csx 0 sky130_fd_pr__nfet_01v8 L=1 W=46 nf=8 ad=6.67 as=13.34 pd=48.32 ps=96.64
xpxn fn sxn csx 0 sky130_fd_pr__nfet_01v8 L=1 W=46 nf=8 ad=6.67 as=13.34 pd=48.32 ps=96.64
xpyp fp syp csy 0 sky130_fd_pr__nfet_01v8 L=1 W=46 nf=8 ad=6.67 as=13.34 pd=48.32 ps=96.64
xpyn fn syn csy 0 sky130_fd_pr__nfet_01v8 L=1 W=46 nf=8 ad=6.67 as=13.34 pd=48.32 ps=96.64
xstx tail ex csx 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24
xsty tail ey csy 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24
xtail tail vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
bfold fold 0 v = v(vdd) - 0.33
vfp fold fp 0
vfn fold fn 0
.param rsa = '1e5/(2*3.14159265*500meg*1p)'
bsa 0 sa i = i(vfn) - i(vfp)
rsa sa 0 {rsa}
csa sa 0 1p
bsap sap 0 v = v(vcm) + v(sa)/2
bsan san 0 v = v(vcm) - v(sa)/2
rsap sap voutp 10
rsan san voutn 10

.tran {tmax} {ts0 + (first + count + 1)*tck + 2n} 0 {tmax}

.control
set num_threads=1
save v(heldx) v(heldy) v(tw) v(xsx.s2gp) v(xsy.s2gp) v(vsum)
+ v(infots0) v(infotck) v(infofirst) v(infocount) v(infofin) v(infoain)
run
wrdata held.txt v(heldx) v(heldy) v(tw)
wrdata timing.txt v(infots0) v(infotck) v(infofirst) v(infocount) v(infofin)
wrdata amplitude.txt v(infoain)

* S2's gate above vsum, for the trim steps
let gatex = v(xsx.s2gp) - v(vsum)
let gatey = v(xsy.s2gp) - v(vsum)
wrdata gates.txt gatex gatey
.endc
