DIPSHA startup bench
* supply ramp of 200 ns with the clock running and a DC input, reset released after the ramp

.param tck='1/60meg' nwarm=15 rampon=1 tramp=200n tmax=50p
.param ain=0 fin=1meg phin=0 asq=0 vdc=0.3
.param trimx=0 trimy=0 tstep=0 prelx=0 prely=0 pz=0 nsync=2
.param first=0 count=40

.include ../spice/dipsha_sha.sp
.include ../spice/dipsha.sp
.include include/stimulus.sp
.include include/record.sp

xdut vinp vinn voutp voutn vcm iref ck rst_n trim_x trim_y chy ready vdd 0 dipsha

.tran {tmax} {ts0 + (first + count + 0.5)*tck} 0 {tmax}

.control
set num_threads=1
save v(heldx) v(heldy) v(tw)
+ v(infots0) v(infotck) v(infofirst) v(infocount) v(infofin) v(inforamp)
run
wrdata held.txt v(heldx) v(heldy) v(tw)
wrdata timing.txt v(infots0) v(infotck) v(infofirst) v(infocount) v(infofin)
wrdata ramp.txt v(inforamp)
.endc
.end
