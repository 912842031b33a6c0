* DIPSHA match bench
* 16-sample coherent record of 7 cycles for the per-channel sine fit, then one trimmed edge of
* each channel. The script that includes this deck sets trimx, trimy and tstep, and ends it.

.param tck='1/60meg' nwarm=2 rampon=0 tramp=200n tmax=50p
.param ain=0.6 fin='7/(16*tck)' phin=0 asq=0 vdc=0
.param prelx=0 prely=0 pz=0 nsync=0
.param first=16 count=16

.include ../spice/dipsha_sha.sp
.include include/stimulus.sp
.include include/record.sp

xdut vinp vinn voutp voutn vcm iref ck rst_n trim_x trim_y chy vdd 0 dipsha_sha

.tran {tmax} {ts0 + (first + count + 1)*tck + 2n} 0 {tmax}

.control
set num_threads=1
save v(heldx) v(heldy) v(tw) v(xdut.xsignal.xsx.s2gp) v(xdut.xsignal.xsy.s2gp) v(xdut.xsignal.vsum)
+ v(infots0) v(infotck) v(infofirst) v(infocount) v(infofin)
run
wrdata held.txt v(heldx) v(heldy) v(tw)
wrdata timing.txt v(infots0) v(infotck) v(infofirst) v(infocount) v(infofin)

* S2's gate above vsum, where the trim step is measured
* S2 opens as its boosted gate falls through about vsum + 0.8 V, after the trim network has
* shaped the edge. The script finds the crossings; meas would round them to 0.1 ps.
let gatex = v(xdut.xsignal.xsx.s2gp) - v(xdut.xsignal.vsum)
let gatey = v(xdut.xsignal.xsy.s2gp) - v(xdut.xsignal.vsum)
wrdata gates.txt gatex gatey
.endc
