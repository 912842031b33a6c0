* DIPSHA sine record
* 64-sample coherent sine of 31 cycles at 60 MS/s through the whole circuit

.param tck='1/60meg' nwarm=4 rampon=0 tramp=200n tmax=50p
.param ain=0.6 fin='31/(64*tck)' phin=0 asq=0 vdc=0
.param trimx=0 trimy=0 tstep=0 prelx=0 prely=0 pz=0 nsync=2
.param first=16 count=64

.include ../../spice/dipsha_sha.sp
.include ../../spice/dipsha.sp
.include stimulus.sp
.include record.sp

xdut vinp vinn voutp voutn vcm iref ck rst_n trim_x trim_y chy ready vdd 0 dipsha

.tran {tmax} {ts0 + (first + count + 0.5)*tck} 0 {tmax}

.save v(vdd) v(vcmsrc) i(vsup) i(bvcm) v(heldx) v(heldy) v(tw)
.save v(infots0) v(infotck) v(infofirst) v(infocount) v(infofin) v(infoain)

.control
set num_threads=1
run

* power over the record, from the supply and the common-mode reference
let start = v(infots0)[0] + v(infofirst)[0]*v(infotck)[0]
let stop = start + v(infocount)[0]*v(infotck)[0]
let psupply = -v(vdd)*i(vsup)
let preference = -v(vcmsrc)*i(bvcm)
meas tran psup avg psupply from=$&start to=$&stop
meas tran pref avg preference from=$&start to=$&stop
let power_mw = 1e3*(psup + pref)
print power_mw

* held records for the post-processing
wrdata held.txt v(heldx) v(heldy) v(tw)
wrdata timing.txt v(infots0) v(infotck) v(infofirst) v(infocount) v(infofin)
wrdata amplitude.txt v(infoain)
.endc
