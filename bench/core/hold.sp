DIPSHA core: loop gain of the drawn amplifier in hold

.param zp=0 zn=0 jp=0 jn=0

* supplies, reference current and common mode
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
iref vdd iref 20u
rref vdd iref 10meg

* static hold phases of channel X and refresh set 1
vex ex 0 {vdd}
vexb ex_b 0 0
vey ey 0 0
veyb ey_b 0 {vdd}
vc1 c1 0 {vdd}
vc1b c1_b 0 0
vc2 c2 0 0
vc2b c2_b 0 {vdd}

* flip-around capacitors and next-stage load, kit capacitors
xcsp sxp outp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
xcsn sxn outn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2 MF=1 m=1
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2 MF=1 m=1

* summing nodes: X floats on its capacitors and takes vsum at DC only, Y is reset to vsum
rsxp sxp vsum 1g
rsxn sxn vsum 1g
rsyp syp vsum 1
rsyn syn vsum 1

* break the loop at the amplifier outputs (voltage and current injection)
vzp outp ap dc 0 ac {zp}
vzn outn an dc 0 ac {zn}
izp 0 outp dc 0 ac {jp}
izn 0 outn dc 0 ac {jn}

xamp sxp sxn syp syn ap an ex ex_b ey ey_b cmc vbp vbpc vbnc vbn vdd 0 dipsha_amp
xcmfb outp outn vcm vbref cmc c1 c1_b c2 c2_b vdd 0 dipsha_cmfb
* bias from the project's bias generator, a schematic fixture of this bench
xbias iref vbp vbpc vbnc vbn vbref vsum vdd 0 dipsha_bias
.include ../../build/bench/dipsha_bias.spice

* cmc floats on capacitors at DC: give it the switched-capacitor steady state through an
* inductor that is open in ac
ecmdc cmcdc 0 vol='v(vbref) + (v(outp) + v(outn))/2 - v(vcm)'
lcmdc cmc cmcdc 1e9

.control
set num_threads=1
save outp outn ap an cmc vcm vzp#branch vzn#branch
op
let out_cm_mv = 1e3*((v(outp) + v(outn))/2 - v(vcm))
let out_diff_mv = 1e3*(v(outp) - v(outn))
print out_cm_mv out_diff_mv
foreach mode -1 1
  alterparam zp=0.5
  alterparam zn=$mode*0.5
  alterparam jp=0
  alterparam jn=0
  reset
  ac dec 20 1e3 1e10
  let tv = -(v(ap) + $mode*v(an))/(v(outp) + $mode*v(outn))
  set tvplot = $curplot
  alterparam zp=0
  alterparam zn=0
  alterparam jp=0.5
  alterparam jn=$mode*0.5
  reset
  ac dec 20 1e3 1e10
  let ia = i(vzp) + $mode*i(vzn)
  let ti = ia/(1 - ia)
  let tvv = {$tvplot}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  let t_db = db(t)
  let t_deg = 180*cph(t)/pi
  meas ac dc_db find t_db at=1e3
  meas ac ugf when t_db=0
  meas ac phase find t_deg when t_db=0
  let pm = 180 + phase
  let ugf_mhz = ugf/1e6
  if $mode < 0
    echo "pm_deg = $&pm"
    echo "ugf_mhz = $&ugf_mhz"
    echo "gain_db = $&dc_db"
  else
    echo "pm_cm_deg = $&pm"
  end
end
.endc
.end
