* DIPSHA loop bench body

* 50 ps step: with the boost capacitors' DC equivalents every figure at tt and ss_cold agrees with
* the 20 ps run within a tenth of its margin (pm 73.594 against 73.614 deg, load switch 136.40
* against 136.52 ohm at ss_cold), at three quarters of the CPU time.
.param tck='1/60meg' nwarm=2 rampon=0 tramp=200n tmax=50p
.param ain=0 fin=1meg phin=0 asq=0 vdc=0
.param trimx=0 trimy=0 tstep=0 prelx=0 prely=0 pz=0 nsync=0
.param first=0 count=8

* static hold phases of the loop instance: holdy selects the channel, c1on the refresh set
.param holdy=0 c1on=1
.param vm=0 im=0 cm=0 iprobe=0 vstep=0

* hold levels of the nodes that float in hold, from the transient
.param pinon=0 vcsp=0 vcsn=0 vcms=0 nsoutp=0.9 nsoutn=0.9 nscmc=0.9 nssump=1 nssumn=1
.param cb3=1.8 cb1=1.8 cb2=1.8 lg3=2.7 lg1=2.7 lg2=2.7
.param db3=0 db1=0 db2=0 dg3=0 dg1=0 dg2=0

.include ../../spice/dipsha_sha.sp
.include stimulus.sp
.include record.sp

* clocked circuit: its transient gives the hold levels
xdut vinp vinn voutp voutn vcm iref ck rst_n trim_x trim_y chy vdd 0 dipsha_sha

* loop instance with its own bias current and a grounded differential input
irefac vdd irefac 20u
rirefacout vdd irefac 10meg
bacin acin 0 v = v(vdd)/2
racinp acin acinp 50
racinn acin acinn 50
xac acinp acinn lvoutp lvoutn laoutp laoutn vcm irefac
+ psx psx_b psxe psxe_b phx phx_b pex pex_b psy psy_b psye psye_b phy phy_b pey pey_b
+ pc1 pc1_b pc2 pc2_b vdd 0 dipsha_signal

* static phases
bphx phx 0 v = v(vdd)*(1 - holdy)
bphx_b phx_b 0 v = v(vdd)*holdy
bpex pex 0 v = v(vdd)*(1 - holdy)
bpex_b pex_b 0 v = v(vdd)*holdy
bpsx psx 0 v = v(vdd)*holdy
bpsx_b psx_b 0 v = v(vdd)*(1 - holdy)
bpsxe psxe 0 v = v(vdd)*holdy
bpsxe_b psxe_b 0 v = v(vdd)*(1 - holdy)
bphy phy 0 v = v(vdd)*holdy
bphy_b phy_b 0 v = v(vdd)*(1 - holdy)
bpey pey 0 v = v(vdd)*holdy
bpey_b pey_b 0 v = v(vdd)*(1 - holdy)
bpsy psy 0 v = v(vdd)*(1 - holdy)
bpsy_b psy_b 0 v = v(vdd)*holdy
bpsye psye 0 v = v(vdd)*(1 - holdy)
bpsye_b psye_b 0 v = v(vdd)*holdy
bpc1 pc1 0 v = v(vdd)*c1on
bpc1_b pc1_b 0 v = v(vdd)*(1 - c1on)
bpc2 pc2 0 v = v(vdd)*(1 - c1on)
bpc2_b pc2_b 0 v = v(vdd)*c1on

* break: voltage and current injection between the amplifier outputs and the rest
* vstep puts a differential step in series with the outputs, which the amplifier must take out
* in hold as it takes out a new sample.
vinjp lvoutp laoutp dc 0 ac {vm/2} pulse(0 {vstep/2} 1n 100p 100p 1 2)
vinjn lvoutn laoutn dc 0 ac {vm*(cm - 0.5)} pulse(0 {-vstep/2} 1n 100p 100p 1 2)
iinjp 0 lvoutp dc 0 ac {im/2}
iinjn 0 lvoutn dc 0 ac {im*(cm - 0.5)}

* next stage: the held channel's bank connected, the other open
bon lon 0 v = v(vdd)
boff loff 0 v = 0
blbot lbot 0 v = v(vdd)/2
xlbank lvoutp lvoutn lcapp lcapn lbotp lbotn lon loff lon loff loff lon lbot lbot lbot vdd 0 dipsha_nextstage
xlidle lvoutp lvoutn licapp licapn libotp libotn loff lon lon loff lon loff lbot lbot lbot vdd 0 dipsha_nextstage

* start the operating point at the transient's levels
.nodeset v(lvoutp)={nsoutp} v(lvoutn)={nsoutn} v(laoutp)={nsoutp} v(laoutn)={nsoutn} v(xac.cmc)={nscmc}
.nodeset v(nlsumpl)={nssump} v(nlsumnl)={nssumn}

* summing nodes and cmc at the DC equivalent of their capacitors
* The held channel's summing nodes and cmc sit on capacitors, so each gets the transient's
* voltage across its capacitor (Cs, or the CMFB sense capacitors) in series with 1 GH, which is
* open at the sweep. The DC loop is then closed as in hold. Pinning the summing nodes to their
* levels instead put the outputs off by the transient's own tolerance times the open-loop gain.
* During the clocked transient (pinon = 0) they rest at fixed levels.
bsumdcp nlsump 0 v = pinon ? v(lvoutp) - vcsp : nssump
bsumdcn nlsumn 0 v = pinon ? v(lvoutn) - vcsn : nssumn
bcmcdc nlcmc 0 v = pinon ? (v(lvoutp) + v(lvoutn))/2 - vcms : nscmc

* gates of the on switches at their hold levels through 1 Gohm
* Each gate also reaches its boost capacitor's top plate through the on top device, so the pin
* only starts the operating point. A 1 Tohm pin loses up to half a volt to junction leakage
* (about 0.5 pA), and pins of 10 Mohm moved the outputs' operating point four times further from
* the transient at tt. The pins of the switches of the other phase are 1e18 ohm. Each pair is
* passed as its mean and its difference, since alterparam carries 6 digits.
vlg3p nlg3p 0 {lg3 + dg3/2}
vlg3n nlg3n 0 {lg3 - dg3/2}
vlg1p nlg1p 0 {lg1 + dg1/2}
vlg1n nlg1n 0 {lg1 - dg1/2}
vlg2p nlg2p 0 {lg2 + dg2/2}
vlg2n nlg2n 0 {lg2 - dg2/2}
lpinsump nlsump nlsumpl 1e9
lpinsumn nlsumn nlsumnl 1e9
rpinsxp nlsumpl xac.sxp {holdy ? 1e18 : 1}
rpinsxn nlsumnl xac.sxn {holdy ? 1e18 : 1}
rpinsyp nlsumpl xac.syp {holdy ? 1 : 1e18}
rpinsyn nlsumnl xac.syn {holdy ? 1 : 1e18}
lpinlcmc nlcmc xac.cmc 1e9
rpinlg3xp nlg3p xac.xsx.s3gp {holdy ? 1e18 : 1e9}
rpinlg1yp nlg1p xac.xsy.s1gp {holdy ? 1e18 : 1e9}
rpinlg2yp nlg2p xac.xsy.s2gp {holdy ? 1e18 : 1e9}
rpinlg3xn nlg3n xac.xsx.s3gn {holdy ? 1e18 : 1e9}
rpinlg1yn nlg1n xac.xsy.s1gn {holdy ? 1e18 : 1e9}
rpinlg2yn nlg2n xac.xsy.s2gn {holdy ? 1e18 : 1e9}
rpinlg3yp nlg3p xac.xsy.s3gp {holdy ? 1e9 : 1e18}
rpinlg1xp nlg1p xac.xsx.s1gp {holdy ? 1e9 : 1e18}
rpinlg2xp nlg2p xac.xsx.s2gp {holdy ? 1e9 : 1e18}
rpinlg3yn nlg3n xac.xsy.s3gn {holdy ? 1e9 : 1e18}
rpinlg1xn nlg1n xac.xsx.s1gn {holdy ? 1e9 : 1e18}
rpinlg2xn nlg2n xac.xsx.s2gn {holdy ? 1e9 : 1e18}

* boost capacitors of the on switches at the DC equivalent of their capacitors
* Each top plate gets the transient's voltage across its boost capacitor (top plate less bottom
* plate) in series with 1 GH from its bottom plate, which the switch's input device drives, so
* the junction leakage of the top plate's n-well cannot pull it off its level. A 1 Gohm pin to a
* fixed level lost about a volt there at ff, 1.62 V, 105 C. One source and inductor serve the
* two channels' switches, as for the summing nodes, so that no node hangs on the inductor alone;
* the switches of the other phase are left open through 1e18 ohm.
bcb3p ncb3p 0 v = (holdy ? v(xac.xsy.s3bp) : v(xac.xsx.s3bp)) + cb3 + db3/2
lcb3p ncb3p ncb3pl 1e9
rcb3px ncb3pl xac.xsx.s3tp {holdy ? 1e18 : 1}
rcb3py ncb3pl xac.xsy.s3tp {holdy ? 1 : 1e18}
bcb3n ncb3n 0 v = (holdy ? v(xac.xsy.s3bn) : v(xac.xsx.s3bn)) + cb3 - db3/2
lcb3n ncb3n ncb3nl 1e9
rcb3nx ncb3nl xac.xsx.s3tn {holdy ? 1e18 : 1}
rcb3ny ncb3nl xac.xsy.s3tn {holdy ? 1 : 1e18}
bcb1p ncb1p 0 v = (holdy ? v(xac.xsx.s1bp) : v(xac.xsy.s1bp)) + cb1 + db1/2
lcb1p ncb1p ncb1pl 1e9
rcb1px ncb1pl xac.xsx.s1tp {holdy ? 1 : 1e18}
rcb1py ncb1pl xac.xsy.s1tp {holdy ? 1e18 : 1}
bcb1n ncb1n 0 v = (holdy ? v(xac.xsx.s1bn) : v(xac.xsy.s1bn)) + cb1 - db1/2
lcb1n ncb1n ncb1nl 1e9
rcb1nx ncb1nl xac.xsx.s1tn {holdy ? 1 : 1e18}
rcb1ny ncb1nl xac.xsy.s1tn {holdy ? 1e18 : 1}
bcb2p ncb2p 0 v = (holdy ? v(xac.xsx.s2bp) : v(xac.xsy.s2bp)) + cb2 + db2/2
lcb2p ncb2p ncb2pl 1e9
rcb2px ncb2pl xac.xsx.s2tp {holdy ? 1 : 1e18}
rcb2py ncb2pl xac.xsy.s2tp {holdy ? 1e18 : 1}
bcb2n ncb2n 0 v = (holdy ? v(xac.xsx.s2bn) : v(xac.xsy.s2bn)) + cb2 - db2/2
lcb2n ncb2n ncb2nl 1e9
rcb2nx ncb2nl xac.xsx.s2tn {holdy ? 1 : 1e18}
rcb2ny ncb2nl xac.xsy.s2tn {holdy ? 1e18 : 1}

* S3 resistance probe into the held channel's input plate, load switch probe into the bank
iprobx 0 xac.xsx.ap dc 0 ac {iprobe*(1 - holdy)}
iproby 0 xac.xsy.ap dc 0 ac {iprobe*holdy}
iprobl 0 lcapp dc 0 ac {iprobe}

* the model bench sets modelpart = 1 for the feedback factor, the noise and the step in hold
vinfomodel infomodel 0 {modelpart}

.tran {tmax} {ts0 + 8*tck} 0 {tmax}

.control
set num_threads=1
save all
run
set tranplot = $curplot
let modelrun = v(infomodel)[0]
set modelpart = "$&modelrun"
set dottv = ".tv"
set sfx3tp = ".s3tp"
set sfx3tn = ".s3tn"
set sfx3bp = ".s3bp"
set sfx3bn = ".s3bn"
set sfx3gp = ".s3gp"
set sfx3gn = ".s3gn"
set sfx1tp = ".s1tp"
set sfx1tn = ".s1tn"
set sfx1bp = ".s1bp"
set sfx1bn = ".s1bn"
set sfx1gp = ".s1gp"
set sfx1gn = ".s1gn"
set sfx2tp = ".s2tp"
set sfx2tn = ".s2tn"
set sfx2bp = ".s2bp"
set sfx2bn = ".s2bn"
set sfx2gp = ".s2gp"
set sfx2gn = ".s2gn"
let vdd0 = v(vdd)[0]
set worst_pm = 1000
set worst_pm_cm = 1000
set worst_dist = 0
set worst_s3 = 0
set worst_tail = 10
set worst_steer = 10
set worst_stack = 10
set worst_load = 0

* analyse the hold of channel X, then of channel Y
foreach channel 0 1
  setplot $tranplot
  if $channel = 0
    set tsump = xdut.xsignal.sxp
    set tsumn = xdut.xsignal.sxn
    set theld = xdut.xsignal.xsx
    set tother = xdut.xsignal.xsy
    set plate = xac.xsx.ap
    set steer = xac.xamp.csx
  else
    set tsump = xdut.xsignal.syp
    set tsumn = xdut.xsignal.syn
    set theld = xdut.xsignal.xsy
    set tother = xdut.xsignal.xsx
    set plate = xac.xsy.ap
    set steer = xac.xamp.csy
  end
  let tread = v(infots0)[0] + (7 + $channel)*v(infotck)[0] - 200p
  meas tran hsump find v($tsump) at=$&tread
  meas tran hsumn find v($tsumn) at=$&tread
  meas tran ht3p find v($theld$sfx3tp) at=$&tread
  meas tran ht3n find v($theld$sfx3tn) at=$&tread
  meas tran hb3p find v($theld$sfx3bp) at=$&tread
  meas tran hb3n find v($theld$sfx3bn) at=$&tread
  meas tran hg3p find v($theld$sfx3gp) at=$&tread
  meas tran hg3n find v($theld$sfx3gn) at=$&tread
  meas tran ht1p find v($tother$sfx1tp) at=$&tread
  meas tran ht1n find v($tother$sfx1tn) at=$&tread
  meas tran hb1p find v($tother$sfx1bp) at=$&tread
  meas tran hb1n find v($tother$sfx1bn) at=$&tread
  meas tran hg1p find v($tother$sfx1gp) at=$&tread
  meas tran hg1n find v($tother$sfx1gn) at=$&tread
  meas tran ht2p find v($tother$sfx2tp) at=$&tread
  meas tran ht2n find v($tother$sfx2tn) at=$&tread
  meas tran hb2p find v($tother$sfx2bp) at=$&tread
  meas tran hb2n find v($tother$sfx2bn) at=$&tread
  meas tran hg2p find v($tother$sfx2gp) at=$&tread
  meas tran hg2n find v($tother$sfx2gn) at=$&tread
  meas tran hcmc find v(xdut.xsignal.cmc) at=$&tread
  meas tran hc1 find v(xdut.c1) at=$&tread
  meas tran houtp find v(voutp) at=$&tread
  meas tran houtn find v(voutn) at=$&tread
  set leveloutp = "$&houtp"
  set leveloutn = "$&houtn"
  let heldoffset = houtp - houtn
  set offset$channel = "$&heldoffset"
  alterparam holdy=$channel
  if hc1 > vdd0/2
    alterparam c1on=1
  else
    alterparam c1on=0
  end
  alterparam pinon=1
  alterparam nsoutp=$&houtp
  alterparam nsoutn=$&houtn
  alterparam nscmc=$&hcmc
  alterparam nssump=$&hsump
  alterparam nssumn=$&hsumn
  let across = houtp - hsump
  alterparam vcsp=$&across
  let across = houtn - hsumn
  alterparam vcsn=$&across
  let across = (houtp + houtn)/2 - hcmc
  alterparam vcms=$&across
  let pinmean = (ht3p - hb3p + ht3n - hb3n)/2
  let pindiff = (ht3p - hb3p) - (ht3n - hb3n)
  alterparam cb3=$&pinmean
  alterparam db3=$&pindiff
  let pinmean = (hg3p + hg3n)/2
  let pindiff = hg3p - hg3n
  alterparam lg3=$&pinmean
  alterparam dg3=$&pindiff
  let pinmean = (ht1p - hb1p + ht1n - hb1n)/2
  let pindiff = (ht1p - hb1p) - (ht1n - hb1n)
  alterparam cb1=$&pinmean
  alterparam db1=$&pindiff
  let pinmean = (hg1p + hg1n)/2
  let pindiff = hg1p - hg1n
  alterparam lg1=$&pinmean
  alterparam dg1=$&pindiff
  let pinmean = (ht2p - hb2p + ht2n - hb2n)/2
  let pindiff = (ht2p - hb2p) - (ht2n - hb2n)
  alterparam cb2=$&pinmean
  alterparam db2=$&pindiff
  let pinmean = (hg2p + hg2n)/2
  let pindiff = hg2p - hg2n
  alterparam lg2=$&pinmean
  alterparam dg2=$&pindiff
  reset
  op

  * distance of the operating point from the transient's hold levels
  let distance = abs(v(lvoutp) - $leveloutp)
  if distance > $worst_dist
    set worst_dist = "$&distance"
  end
  let distance = abs(v(lvoutn) - $leveloutn)
  if distance > $worst_dist
    set worst_dist = "$&distance"
  end
  let opoutp = v(lvoutp)
  let opoutn = v(lvoutn)
  echo "channel $channel outputs: operating point $&opoutp $&opoutn V, transient $leveloutp $leveloutn V"
  let steer = v($steer) - v(xac.xamp.t)
  let tail = v(xac.xamp.t)
  let stack = tail + steer
  echo "channel $channel hold: tail $&tail V, steering switch $&steer V, together $&stack V"
  if stack < $worst_stack
    set worst_stack = "$&stack"
  end
  if tail < $worst_tail
    set worst_tail = "$&tail"
  end
  if steer < $worst_steer
    set worst_steer = "$&steer"
  end

  * S3 and load switch resistance at the hold level, from 1 A probes at 1 kHz
  alterparam iprobe=1
  reset
  ac lin 1 1k 1k
  let s3 = abs(v($plate) - v(lvoutp))
  let loadswitch = abs(v(lcapp) - v(lvoutp))
  echo "channel $channel S3 resistance $&s3 ohm, load switch $&loadswitch ohm"
  if loadswitch > $worst_load
    set worst_load = "$&loadswitch"
  end
  if s3 > $worst_s3
    set worst_s3 = "$&s3"
  end
  alterparam iprobe=0

  * differential, then common-mode loop gain by voltage and current injection
  foreach mode 0 1
    alterparam cm=$mode
    alterparam vm=1
    alterparam im=0
    reset
    ac dec 20 1k 10g
    if $mode = 0
      let tv = -(v(laoutp) - v(laoutn))/(v(lvoutp) - v(lvoutn))
    else
      let tv = -(v(laoutp) + v(laoutn))/(v(lvoutp) + v(lvoutn))
    end
    set voltplot = $curplot
    alterparam vm=0
    alterparam im=1
    reset
    ac dec 20 1k 10g
    if $mode = 0
      let iy = i(vinjp) - i(vinjn)
    else
      let iy = i(vinjp) + i(vinjn)
    end
    let ti = iy/(1 - iy)
    let loop = ($voltplot$dottv*ti - 1)/($voltplot$dottv + ti + 2)
    let loopdb = db(loop)
    let loopph = 180/pi*cph(loop)
    * Find the crossing on the vectors, so that a missing one prints a margin of -1000 and fails
    * the row rather than voiding the run.
    let freq = real(frequency)
    let ugf = 0
    let phugf = -1180
    let npts = length(loopdb)
    let k = 1
    while k < npts
      let above = loopdb[k-1]
      let below = loopdb[k]
      if above >= 0
        if below < 0
          let frac = above/(above - below)
          let ugf = exp(ln(freq[k-1]) + frac*(ln(freq[k]) - ln(freq[k-1])))
          let phugf = loopph[k-1] + frac*(loopph[k] - loopph[k-1])
          let k = npts
        end
      end
      let k = k + 1
    end
    let pm = 180 + phugf
    let lowgain = loopdb[0]
    echo "channel $channel mode $mode: loop gain $&lowgain dB at 1 kHz, crossing $&ugf Hz, margin $&pm deg"
    if $mode = 0
      set dcgain$channel = "$&lowgain"
      if pm < $worst_pm
        set worst_pm = "$&pm"
      end
    else
      if pm < $worst_pm_cm
        set worst_pm_cm = "$&pm"
      end
    end
  end
  alterparam vm=0
  alterparam im=0
  alterparam cm=0

  * the model's part of the hold: feedback factor, noise and a step
  if $modelpart > 0.5
    * feedback factor at 1 kHz, from the summing nodes against the outputs
    alterparam vm=1
    reset
    ac lin 1 1k 1k
    if $channel = 0
      let beta = abs((v(xac.sxp) - v(xac.sxn))/(v(lvoutp) - v(lvoutn)))
    else
      let beta = abs((v(xac.syp) - v(xac.syn))/(v(lvoutp) - v(lvoutn)))
    end
    echo "channel $channel feedback factor $&beta"
    set beta$channel = "$&beta"
    alterparam vm=0

    * output noise of the hold
    * The noise analysis gives every device its source and drain nodes, with which the clocked
    * part of the deck finds no operating point at the default gmin of 1e-12 S; 1e-10 S, which
    * makes no noise, is used for this analysis alone.
    reset
    option gmin=1e-10
    noise v(lvoutp,lvoutn) vinjp dec 20 1k 10g
    option gmin=1e-12
    let holdnoise = onoise_total
    echo "channel $channel output noise $&holdnoise V rms"

    * 1.2 V step in hold, for the slewing and settling of the model
    alterparam vstep=1.2
    reset
    tran 10p 17n
    let stepout = v(lvoutp) - v(lvoutn)
    let stepamp = v(laoutp) - v(laoutn)
    wrdata step$channel stepout stepamp
    alterparam vstep=0
  end
end

let pm_deg = $worst_pm
let pm_cm_deg = $worst_pm_cm
let op_dist_mv = 1e3*$worst_dist
let s3_ohm = $worst_s3
let tail_vds_v = $worst_tail
let steer_vds_v = $worst_steer
let headroom_v = $worst_stack
let load_switch_ohm = $worst_load
let loop_x_db = $dcgain0
let loop_y_db = $dcgain1
let offset_x_mv = 1e3*$offset0
let offset_y_mv = 1e3*$offset1
print pm_deg pm_cm_deg op_dist_mv s3_ohm tail_vds_v steer_vds_v headroom_v load_switch_ohm
print loop_x_db loop_y_db offset_x_mv offset_y_mv
if $modelpart > 0.5
  let beta_x = $beta0
  let beta_y = $beta1
  print beta_x beta_y
end
.endc
