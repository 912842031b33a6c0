DIPSHA settle bench
* alternating 1.2 V steps between the channels at 60 MS/s, against the same deck with every
* stimulus paused for 150 ns inside each of the four measured holds, so that those holds settle
* fully with the same loads, edges and charge

.param tck='1/60meg' nwarm=2 rampon=0 tramp=200n tmax=50p
.param ain=0 fin=1meg phin=0 asq=0.6 vdc=0
.param trimx=0 trimy=0 tstep=0 pz=0 nsync=0
.param first=16 count=4

* precharge each bank to the other channel's held level, so that the load takes the whole step
.param prelx='-asq' prely='asq'

.include ../spice/dipsha_sha.sp
.include include/stimulus.sp
.include include/record.sp

xdut vinp vinn voutp voutn vcm iref ck rst_n trim_x trim_y chy vdd 0 dipsha_sha

.tran {tmax} {ts0 + (first + count + 0.5)*tck + 4*pz} 0 {tmax}

.control
set num_threads=1
save v(heldx) v(heldy) v(tw) v(voutp) v(voutn)
+ v(infots0) v(infotck) v(infofirst) v(infocount) v(infofin)

* run at speed
run
wrdata held_fast.txt v(heldx) v(heldy) v(tw)
wrdata out_fast.txt v(voutp)-v(voutn) v(tw)
wrdata timing.txt v(infots0) v(infotck) v(infofirst) v(infocount) v(infofin)

* run the reference, paused for nine periods in each measured hold
* Nine periods keep every edge of the paused run on a breakpoint of the unpaused sources.
alterparam pz=150n
reset
run
wrdata held_slow.txt v(heldx) v(heldy) v(tw)
wrdata out_slow.txt v(voutp)-v(voutn) v(tw)
.endc
.end
