dipsha_sampler unit testbench

* Corner is tt 1.8 V 27 C. For ss_cold use ss, vdd=1.62 and .temp -40.
* For the stress case use ff, vdd=1.98, .temp -40 and amp=0.375 (1.5 Vpp differential).
* ocm=1.5 puts the held outputs near the rail, as in the first hold after a reset.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 amp=0.3 ocm={vdd/2}

* wrap the xschem netlists, whose subckt lines come out commented
.subckt dipsha_sampler inp inn outp outn sump sumn vsum s s_b se se_b h h_b vdd vss
.include ../../build/dipsha_sampler.spice
.ends dipsha_sampler
.subckt dipsha_clkgen ck rst_n trim_x trim_y sx sx_b sxe sxe_b hx hx_b ex ex_b sy sy_b sye sye_b hy hy_b ey ey_b
+ c1 c1_b c2 c2_b chy vdd vss
.include ../../build/dipsha_clkgen.spice
.ends dipsha_clkgen

.param vcm={vdd/2} tck={1/60meg} fin={31/(64*tck)} ts0={1.5*tck + 50p} first=4 count=32
.param dlevp=0 dlevn=0 del=0

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vsum vsum 0 0.95

* Switch resistance: xr has its phases from ideal sources, with S1, S2 and S3 closed together,
* and its outputs forced, so that 20 mV pushes a current along inp, ap, outp.
vrs rs 0 pwl(0 0 0.1n {vdd})
vrsb rs_b 0 pwl(0 {vdd} 0.1n 0)
vrh rh 0 pwl(0 0 0.5n 0 0.6n {vdd})
vrhb rh_b 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
vrip rsrcp 0 {vcm + dlevp + del}
vrin rsrcn 0 {vcm + dlevn + del}
rrip rsrcp rinp 50
rrin rsrcn rinn 50
vrop routp 0 {vcm + dlevp - del}
vron routn 0 {vcm + dlevn - del}
xr rinp rinn routp routn rsump rsumn vsum rs rs_b rs rs_b rh rh_b vdd vss dipsha_sampler

* Record: x1 has its phases from the clock generator, ck through 50 ohm with 100 ps edges and
* reset released a quarter period before the first sampling edge, as in the whole-circuit benches.
vck ckg 0 pulse(0 {vdd} 0 100p 100p {tck/2 - 100p} {tck})
rck ckg ck 50
vrst rst_n 0 pwl(0 0 {ts0 - tck/4} 0 {ts0 - tck/4 + 100p} {vdd})
xclk ck rst_n 0 0 sx sx_b sxe sxe_b hx hx_b ex ex_b sy sy_b sye sye_b hy hy_b ey ey_b
+ c1 c1_b c2 c2_b chy vdd vss dipsha_clkgen

* other loads of the clock generator: channel Y's sampler, steering, CMFB
csy sy 0 40f
csyb sy_b 0 40f
csye sye 0 40f
csyeb sye_b 0 40f
chy hy 0 40f
chyb hy_b 0 40f
cex ex 0 30f
cexb ex_b 0 30f
cey ey 0 30f
ceyb ey_b 0 30f
cc1 c1 0 20f
cc1b c1_b 0 20f
cc2 c2 0 20f
cc2b c2_b 0 20f
cchy chy 0 20f

* phase wires of channel X
cwsx sx 0 20f
cwsxb sx_b 0 20f
cwsxe sxe 0 20f
cwsxeb sxe_b 0 20f
cwhx hx 0 20f
cwhxb hx_b 0 20f

* input, 1.2 Vpp differential at 29.0625 MHz through 50 ohm a side
bsp srcp 0 v={vcm + amp*sin(2*pi*fin*time)}
bsn srcn 0 v={vcm - amp*sin(2*pi*fin*time)}
rsp srcp inp 50
rsn srcn inn 50
cwinp inp 0 30f
cwinn inn 0 30f

* Amplifier stand-in, closed on channel X while hx is high: gain 1e4, 500 MHz unity gain into
* 2 pF a side, with the input pair's gate on the summing nodes.
bop eop 0 v={ocm + 5e3*(v(sumn)-v(sump))*v(hx)/vdd}
bon eon 0 v={ocm - 5e3*(v(sumn)-v(sump))*v(hx)/vdd}
rop eop outp 1.6meg
ron eon outn 1.6meg
* While channel X tracks, the outputs hold channel Y's last sample, about the input a period back.
byp outp 0 i={(1 - v(hx)/vdd)*10m*(v(outp) - ocm + amp*sin(2*pi*fin*(time - tck)))}
byn outn 0 i={(1 - v(hx)/vdd)*10m*(v(outn) - ocm - amp*sin(2*pi*fin*(time - tck)))}
cop outp 0 2p
con outn 0 2p
cgp sump 0 0.26p
cgn sumn 0 0.26p

* x1 has a supply of its own, so that its current is read alone
vdds vdds 0 {vdd}
x1 inp inn outp outn sump sumn vsum sx sx_b sxe sxe_b hx hx_b vdds vss dipsha_sampler

.control
set num_threads=1
save rinp rinn routp routn rsrcp rsrcn xr.ap xr.an srcp srcn ck vdds#branch

* save the terminals of x1
save hx hx_b inn inp outn outp sumn sump sx sx_b sxe sxe_b
save vdds vss vsum x1.an x1.ap x1.s1bn x1.s1bp x1.s1cn x1.s1cp x1.s1gn x1.s1gp x1.s1kn
save x1.s1kp x1.s1rn x1.s1rp x1.s1tn x1.s1tp x1.s2bn x1.s2bp x1.s2cn x1.s2cp x1.s2gn x1.s2gp x1.s2kn
save x1.s2kp x1.s2rn x1.s2rp x1.s2tn x1.s2tp x1.s3bn x1.s3bp x1.s3cn x1.s3cp x1.s3d x1.s3d_b x1.s3gn
save x1.s3gp x1.s3kn x1.s3kp x1.s3mn x1.s3mp x1.s3rn x1.s3rp x1.s3tn x1.s3tp

* resistance runs: 20 mV pushed each way, with xr's ends at vcm - 0.3 V, vcm + 0.3 V and vcm
alterparam del=0.02
foreach run 1 2
  if $run = 1
    echo on-resistance at vcm - 0.3 V (p side) and vcm + 0.3 V (n side)
    alterparam dlevp=-0.3
    alterparam dlevn=0.3
  else
    echo on-resistance at vcm
    alterparam dlevp=0
    alterparam dlevn=0
  end
  reset
  tran 20p 10n
  let wp1 = v(rinp) - v(xr.ap)
  let wp3 = v(xr.ap) - v(routp)
  let wn1 = v(rinn) - v(xr.an)
  let wn3 = v(xr.an) - v(routn)
  let ip = v(rsrcp) - v(rinp)
  let in = v(rsrcn) - v(rinn)
  meas tran ipm find ip at=9.9n
  meas tran inm find in at=9.9n
  meas tran dp1 find wp1 at=9.9n
  meas tran dp3 find wp3 at=9.9n
  meas tran dn1 find wn1 at=9.9n
  meas tran dn3 find wn3 at=9.9n
  let r1p = 50*dp1/ipm
  let r3p = 50*dp3/ipm
  let r1n = 50*dn1/inm
  let r3n = 50*dn3/inm
  if $run = 1
    echo ron_s1_lo_ohm = $&r1p
    echo ron_s1_hi_ohm = $&r1n
    echo ron_s3_lo_ohm = $&r3p
    echo ron_s3_hi_ohm = $&r3n
  else
    echo ron_s1_mid_ohm = $&r1p
    echo ron_s3_mid_ohm = $&r3p
  end
end
alterparam del=0
alterparam dlevp=0
alterparam dlevn=0
reset

* record: channel X's held values of a coherent sine, 31 cycles in 32 samples
echo sampling a 29.0625 MHz sine, 32 samples of channel X
let tck = 1/60e6
let tstop = 1.5*tck + 50e-12 + 73*tck + 1e-9
tran 50p $&tstop
let tck = 1/60e6
let ts0 = 1.5*tck + 50e-12
let first = 4
let vout = v(outp) - v(outn)
let ain = vecmax(v(srcp) - v(srcn))/2

* read each held value 100 ps before the ck fall that ends its hold
let xs = vector(32)
let k = 0
repeat 32
  let tx = ts0 + (2*(first + k) + 1)*tck - 100e-12
  meas tran xo find vout at=$&tx
  let xs[k] = xo
  let k = k + 1
end

* take the power of each bin; the fundamental falls in bin 1 and harmonic m in bin m
let n = vector(32)
let pw = vector(17)*0
let m = 1
repeat 16
  let pw[m] = mean(xs*cos(2*pi*m*n/32))^2 + mean(xs*sin(2*pi*m*n/32))^2
  let m = m + 1
end
let pw[16] = pw[16]/4
let p1 = pw[1]
let hd2_dbc = 10*log10(pw[2]/p1)
let hd3_dbc = 10*log10(pw[3]/p1)
let thd_dbc = 10*log10((17*mean(pw) - p1)/p1)
let gain_error_pct = 100*(2*sqrt(p1)/(2*ain) - 1)
let offset_mv = 1000*mean(xs)
echo hd2_dbc = $&hd2_dbc
echo hd3_dbc = $&hd3_dbc
echo thd_dbc = $&thd_dbc
echo gain_error_pct = $&gain_error_pct
echo offset_mv = $&offset_mv

* average the sampler's supply current over the record
let tsa = ts0 + 2*first*tck
let tsb = ts0 + 2*(first + 32)*tck
meas tran idd avg vdds#branch from=$&tsa to=$&tsb
let supply_ua = -1e6*idd
echo supply_ua = $&supply_ua

* device terminals of x1, as name drain gate source and whether one is a bootstrapped node
set dev = ( )
set dev = ( $dev s1p_up vdds sx_b x1.s1kp other s1p_start x1.s1kp sx x1.s1bp boot s1p_key x1.s1kp x1.s1gp x1.s1bp boot s1p_chg x1.s1tp x1.s1gp vdds boot s1p_top x1.s1gp x1.s1kp x1.s1tp boot )
set dev = ( $dev s1p_cas x1.s1gp vdds x1.s1cp boot s1p_pd x1.s1cp sx_b vss other s1p_rst x1.s1bp sx_b vss boot s1p_hold x1.s1bp x1.s1rp vss boot s1p_in x1.s1bp x1.s1gp inp boot )
set dev = ( $dev s1p_invp x1.s1rp x1.s1cp vdds other s1p_invn x1.s1rp x1.s1cp vss other s2p_up vdds sxe_b x1.s2kp other s2p_start x1.s2kp sxe x1.s2bp boot s2p_chg x1.s2tp x1.s2gp vdds boot )
set dev = ( $dev s2p_top x1.s2gp x1.s2kp x1.s2tp boot s2p_cas x1.s2gp vdds x1.s2cp boot s2p_pd x1.s2cp sxe_b vss other s2p_dum x1.s2cp sxe x1.s2cp other s2p_rst x1.s2bp sxe_b vss boot )
set dev = ( $dev s2p_hold x1.s2bp x1.s2rp vss boot s2p_in x1.s2bp x1.s2gp vsum boot s2p_invp x1.s2rp x1.s2cp vdds other s2p_invn x1.s2rp x1.s2cp vss other s3p_up vdds hx_b x1.s3kp other )
set dev = ( $dev s3p_start x1.s3kp hx x1.s3bp boot s3p_key x1.s3kp x1.s3gp x1.s3bp boot s3p_chg x1.s3tp x1.s3gp vdds boot s3p_top x1.s3gp x1.s3kp x1.s3tp boot s3p_cas x1.s3gp vdds x1.s3cp boot )
set dev = ( $dev s3p_pd x1.s3cp x1.s3d x1.s3mp other s3p_pdb x1.s3mp hx_b vss other s3p_rst x1.s3bp hx_b vss boot s3p_hold x1.s3bp x1.s3rp vss boot s3p_inn x1.s3bp hx outp boot )
set dev = ( $dev s3p_inp x1.s3bp hx_b outp boot s3p_invp x1.s3rp x1.s3cp vdds other s3p_invn x1.s3rp x1.s3cp vss other s3p_keep x1.s3cp x1.s3rp vdds other s1p inp x1.s1gp x1.ap boot )
set dev = ( $dev s2p sump x1.s2gp vsum boot s3p x1.ap x1.s3gp outp boot s1n_up vdds sx_b x1.s1kn other s1n_start x1.s1kn sx x1.s1bn boot s1n_key x1.s1kn x1.s1gn x1.s1bn boot )
set dev = ( $dev s1n_chg x1.s1tn x1.s1gn vdds boot s1n_top x1.s1gn x1.s1kn x1.s1tn boot s1n_cas x1.s1gn vdds x1.s1cn boot s1n_pd x1.s1cn sx_b vss other s1n_rst x1.s1bn sx_b vss boot )
set dev = ( $dev s1n_hold x1.s1bn x1.s1rn vss boot s1n_in x1.s1bn x1.s1gn inn boot s1n_invp x1.s1rn x1.s1cn vdds other s1n_invn x1.s1rn x1.s1cn vss other s2n_up vdds sxe_b x1.s2kn other )
set dev = ( $dev s2n_start x1.s2kn sxe x1.s2bn boot s2n_chg x1.s2tn x1.s2gn vdds boot s2n_top x1.s2gn x1.s2kn x1.s2tn boot s2n_cas x1.s2gn vdds x1.s2cn boot s2n_pd x1.s2cn sxe_b vss other )
set dev = ( $dev s2n_dum x1.s2cn sxe x1.s2cn other s2n_rst x1.s2bn sxe_b vss boot s2n_hold x1.s2bn x1.s2rn vss boot s2n_in x1.s2bn x1.s2gn vsum boot s2n_invp x1.s2rn x1.s2cn vdds other )
set dev = ( $dev s2n_invn x1.s2rn x1.s2cn vss other s3n_up vdds hx_b x1.s3kn other s3n_start x1.s3kn hx x1.s3bn boot s3n_key x1.s3kn x1.s3gn x1.s3bn boot s3n_chg x1.s3tn x1.s3gn vdds boot )
set dev = ( $dev s3n_top x1.s3gn x1.s3kn x1.s3tn boot s3n_cas x1.s3gn vdds x1.s3cn boot s3n_pd x1.s3cn x1.s3d x1.s3mn other s3n_pdb x1.s3mn hx_b vss other s3n_rst x1.s3bn hx_b vss boot )
set dev = ( $dev s3n_hold x1.s3bn x1.s3rn vss boot s3n_inn x1.s3bn hx outn boot s3n_inp x1.s3bn hx_b outn boot s3n_invp x1.s3rn x1.s3cn vdds other s3n_invn x1.s3rn x1.s3cn vss other )
set dev = ( $dev s3n_keep x1.s3cn x1.s3rn vdds other s1n inn x1.s1gn x1.an boot s2n sumn x1.s2gn vsum boot s3n x1.an x1.s3gn outn boot s3_dlap x1.s3d_b hx_b vdds other )
set dev = ( $dev s3_dla x1.s3d_b hx_b vss other s3_dlbp x1.s3d x1.s3d_b vdds other s3_dlb x1.s3d x1.s3d_b vss other )

* find the largest Vgs, Vgd or Vds over the whole run, on the bootstrapped nodes and anywhere
let vstress = 0
let vstress_all = 0
let j = 0
set worst = none
set worst_all = none
while j < $#dev
  let jn = j + 1
  let jd = j + 2
  let jg = j + 3
  let js = j + 4
  let jb = j + 5
  set nn = $dev[$&jn]
  set nd = $dev[$&jd]
  set ng = $dev[$&jg]
  set ns = $dev[$&js]
  set kind = $dev[$&jb]
  let w = vecmax(abs(v($ng) - v($ns)))
  let w = max(w, vecmax(abs(v($ng) - v($nd))))
  let w = max(w, vecmax(abs(v($nd) - v($ns))))
  if w > vstress_all
    let vstress_all = w
    set worst_all = "$nn d=$nd g=$ng s=$ns"
  end
  strcmp other $kind boot
  if $other = 0
    if w > vstress
      let vstress = w
      set worst = "$nn d=$nd g=$ng s=$ns"
    end
  end
  let j = j + 5
end
echo vstress_v = $&vstress
echo vstress_device = $worst
echo vstress_all_v = $&vstress_all
echo vstress_all_device = $worst_all
.endc
.end
