* DIPSHA bench stimulus

* Each deck sets tck, nwarm, rampon, tramp, ain, fin, phin, asq, vdc, trimx, trimy, tstep, prelx,
* prely, pz, first and count before including this file. Sample k is taken at ts0 + k*tck, by
* channel X for even k. ain is the differential sine peak, asq the differential level that X
* samples (Y samples -asq), vdc a differential DC, prelx and prely the differential precharge
* levels of the next-stage banks. tstep = 1 raises trim_x for the X sample just after the record
* and trim_y for the Y sample after it. pz > 0 pauses every stimulus for pz inside each of the
* first four holds of the record. nsync is the number of ck rises by which the control logic's
* synchroniser delays the release, where the deck's top level has it.
.param ts0 = '(nwarm + 0.5)*tck + 50p'
.param trel = 'ts0 - 5*tck/4 - nsync*tck'
.param tckn = '1e9*tck' ts0n = '1e9*ts0' treln = '1e9*trel' pzn = '1e9*pz'
.param tpause = 'ts0n + (first + 0.75)*tckn'
.param ttrim = 'ts0n + (first + count - 0.3)*tckn'

* supply, ramped from zero in the start-up deck alone
vsup vdd 0 pwl(0 {vdd*(1 - rampon)} {tramp} {vdd})
iref vdd iref pwl(0 {20u*(1 - rampon)} {tramp} 20u)
rirefout vdd iref 10meg

* warped time in ns
* Every stimulus below is a table of tw, which follows time except inside the pause windows, where
* it stands still. The windows lie where no stimulus has an edge, 0.75 tck into a hold phase.
btw tw 0 v = 1e9*time
+ - min(max(1e9*time - tpause, 0), pzn)
+ - min(max(1e9*time - tpause - tckn - pzn, 0), pzn)
+ - min(max(1e9*time - tpause - 2*tckn - 2*pzn, 0), pzn)
+ - min(max(1e9*time - tpause - 3*tckn - 3*pzn, 0), pzn)

* breakpoints on every edge
* These sources drive nothing. A pause of a whole number of periods moves each edge of the tables
* onto one of theirs, so the tables' edges are breakpoints in the paused run too.
vbrkck brkck 0 pulse(0 1 0 100p 100p {tck/2 - 100p} {tck})
vbrkrst brkrst 0 pulse(0 1 {trel} 100p 100p 1 2)
vbrksq brksq 0 pulse(0 1 {ts0 - tck + 1n} 100p 100p {tck - 100p} {2*tck})
vbrkcon brkcon 0 pulse(0 1 {ts0 + 200p - 2*tck} 100p 100p {tck - 200p} {tck})
vbrksamp brksamp 0 pulse(0 1 {ts0 + 50p - tck/2 - 2*tck} 100p 100p {1.5*tck - 200p} {tck})
vbrkpre brkpre 0 pulse(0 1 {ts0 + 200p - tck/2 - 2*tck} 100p 100p {tck/2 - 500p} {tck})

* phase of each periodic table, in ns from its own first edge
bphck phck 0 v = v(tw) - tckn*floor(v(tw)/tckn)
bphsq phsq 0 v = v(tw) - (ts0n - tckn + 1) - 2*tckn*floor((v(tw) - (ts0n - tckn + 1))/(2*tckn))
bphconx phconx 0 v = v(tw) - (ts0n + 0.2) - 2*tckn*floor((v(tw) - (ts0n + 0.2))/(2*tckn))
bphcony phcony 0 v = v(tw) - (ts0n + 0.2 + tckn) - 2*tckn*floor((v(tw) - (ts0n + 0.2 + tckn))/(2*tckn))
bphsampx phsampx 0 v = v(tw) - (ts0n + 0.05 - tckn/2) - 2*tckn*floor((v(tw) - (ts0n + 0.05 - tckn/2))/(2*tckn))
bphsampy phsampy 0 v = v(tw) - (ts0n + 0.05 + tckn/2) - 2*tckn*floor((v(tw) - (ts0n + 0.05 + tckn/2))/(2*tckn))
bphprex phprex 0 v = v(tw) - (ts0n + 0.2 - tckn/2) - 2*tckn*floor((v(tw) - (ts0n + 0.2 - tckn/2))/(2*tckn))
bphprey phprey 0 v = v(tw) - (ts0n + 0.2 + tckn/2) - 2*tckn*floor((v(tw) - (ts0n + 0.2 + tckn/2))/(2*tckn))

* unit phases
buck ckn 0 v = pwl(v(phck), 0, 0, 0.1, 1, {tckn/2}, 1, {tckn/2 + 0.1}, 0, {tckn}, 0)
burst rstnn 0 v = pwl(v(tw), 0, 0, {treln}, 0, {treln + 0.1}, 1, {treln + 1e9}, 1)
busq sq 0 v = pwl(v(phsq), 0, -1, 0.1, 1, {tckn}, 1, {tckn + 0.1}, -1, {2*tckn}, -1)
buconx connx 0 v = pwl(v(phconx), 0, 0, 0.1, 1, {tckn - 0.1}, 1, {tckn}, 0, {2*tckn}, 0)
bucony conny 0 v = pwl(v(phcony), 0, 0, 0.1, 1, {tckn - 0.1}, 1, {tckn}, 0, {2*tckn}, 0)
busampx sampx 0 v = pwl(v(phsampx), 0, 0, 0.1, 1, {1.5*tckn - 0.1}, 1, {1.5*tckn}, 0, {2*tckn}, 0)
busampy sampy 0 v = pwl(v(phsampy), 0, 0, 0.1, 1, {1.5*tckn - 0.1}, 1, {1.5*tckn}, 0, {2*tckn}, 0)
buprex prex 0 v = pwl(v(phprex), 0, 0, 0.1, 1, {tckn/2 - 0.4}, 1, {tckn/2 - 0.3}, 0, {2*tckn}, 0)
buprey prey 0 v = pwl(v(phprey), 0, 0, 0.1, 1, {tckn/2 - 0.4}, 1, {tckn/2 - 0.3}, 0, {2*tckn}, 0)

* trim windows after the record
bwinx winx 0 v = pwl(v(tw), 0, 0, {ttrim}, 0, {ttrim + 0.1}, 1, {ttrim + tckn}, 1, {ttrim + tckn + 0.1}, 0,
+ {ttrim + 1e9}, 0)
bwiny winy 0 v = pwl(v(tw), 0, 0, {ttrim + tckn}, 0, {ttrim + tckn + 0.1}, 1, {ttrim + 1e9}, 1)

* clock, reset and trim through 50 ohm, at the level of the ramping supply
bck cksrc 0 v = v(vdd)*v(ckn)
brst rstsrc 0 v = v(vdd)*v(rstnn)
btrx trxsrc 0 v = v(vdd)*max(trimx, tstep*v(winx))
btry trysrc 0 v = v(vdd)*max(trimy, tstep*v(winy))
rck cksrc ck 50
rrst rstsrc rst_n 50
rtrx trxsrc trim_x 50
rtry trysrc trim_y 50

* common-mode reference
bvcm vcmsrc 0 v = v(vdd)/2
rvcm vcmsrc vcm 50

* differential input: sine, alternating level and DC, 50 ohm a side
bincm incm 0 v = v(vdd)/2
bsinp sinp incm v = ain/2*sin(2*pi*fin*1e-9*v(tw) + phin*pi/180)
bsqp sqp sinp v = asq/2*v(sq)
vdcp dcp sqp {vdc/2}
rinp dcp vinp 50
bsinn sinn incm v = -ain/2*sin(2*pi*fin*1e-9*v(tw) + phin*pi/180)
bsqn sqn sinn v = -asq/2*v(sq)
vdcn dcn sqn {-vdc/2}
rinn dcn vinn 50

* next-stage phases
* Bank X holds channel X: connected from just after the ck fall that starts X's hold until the ck
* fall that ends it, where its bottom plates open 100 ps before its top switches. It is read while
* open and precharged in the half period before it connects again.
bconx conx 0 v = v(vdd)*v(connx)
bconxb conx_b 0 v = v(vdd)*(1 - v(connx))
bcony cony 0 v = v(vdd)*v(conny)
bconyb cony_b 0 v = v(vdd)*(1 - v(conny))
bsampxg sampx_g 0 v = v(vdd)*v(sampx)
bsampyg sampy_g 0 v = v(vdd)*v(sampy)
bsampxb sampx_b 0 v = v(vdd)*(1 - v(sampx))
bsampyb sampy_b 0 v = v(vdd)*(1 - v(sampy))
bprexg prex_g 0 v = v(vdd)*v(prex)
bprexb prex_b 0 v = v(vdd)*(1 - v(prex))
bpreyg prey_g 0 v = v(vdd)*v(prey)
bpreyb prey_b 0 v = v(vdd)*(1 - v(prey))
bprexp prexp 0 v = v(vdd)/2 + prelx/2
bprexn prexn 0 v = v(vdd)/2 - prelx/2
bpreyp preyp 0 v = v(vdd)/2 + prely/2
bpreyn preyn 0 v = v(vdd)/2 - prely/2
bvbot vbot 0 v = v(vdd)/2

* next-stage banks
xbankx voutp voutn capxp capxn botxp botxn conx conx_b sampx_g sampx_b prex_g prex_b prexp prexn vbot vdd 0
+ dipsha_nextstage
xbanky voutp voutn capyp capyn botyp botyn cony cony_b sampy_g sampy_b prey_g prey_b preyp preyn vbot vdd 0
+ dipsha_nextstage
.include nextstage.sp

* held differential voltage across each bank's capacitors
bheldx heldx 0 v = v(capxp) - v(botxp) - v(capxn) + v(botxn)
bheldy heldy 0 v = v(capyp) - v(botyp) - v(capyn) + v(botyn)
