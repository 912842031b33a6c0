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
cl_ex ex 0 45f
cl_ex_b ex_b 0 45f
cl_ey ey 0 45f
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
* Gain 1e5 and 500 MHz unity-gain frequency, closed on the channel in hold (hx or hy), with the
* input pair's gate capacitance on each summing node and an output that drives the banks stiffly.
* Its only job is to keep the summing nodes at their level so that the held values are the
* charge that the samplers took.
.param gmsa = '2*3.14159265*500meg*1p' rsa = '1e5/gmsa'
cpair_sxp sxp 0 0.26p
cpair_sxn sxn 0 0.26p
cpair_syp syp 0 0.26p
cpair_syn syn 0 0.26p
bsa 0 sa i = gmsa*((v(sxn) - v(sxp))*v(hx) + (v(syn) - v(syp))*v(hy))/v(vdd)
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
