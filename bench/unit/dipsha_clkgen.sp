dipsha_clkgen unit testbench

* Corner is tt 1.8 V 27 C. For another corner set the FET, res and cap names of the includes
* below, .temp and vdd as signoff writes them (ss_cold: fet_ss, res_high, cap_high, corners/ss,
* res_high__cap_high, -40 C, 1.62 V; ss_hot: the same at 105 C; ff_cold: fet_ff, res_low,
* cap_low, corners/ff, res_low__cap_low, -40 C, 1.98 V).
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.temp 27
.param vdd=1.8

* wrap the xschem netlist, whose top subckt lines come out commented
.subckt dipsha_clkgen ck rst_n trim_x trim_y sx sx_b sxe sxe_b hx hx_b ex ex_b sy sy_b sye sye_b hy hy_b ey ey_b
+ c1 c1_b c2 c2_b chy vdd vss
.include ../../build/dipsha_clkgen.spice
.ends dipsha_clkgen

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* master clock through 50 ohm
* Its falling edges cross mid-rail at tf(k) = 8.383 ns + k*16.667 ns.
vck ckg 0 pulse(0 {vdd} 0 100p 100p {1/120meg - 100p} {1/60meg})
rck ckg ck 50

* reset: divider free-running until the first release 4.17 ns before tf(4); then a reset while X
* tracks, released 2 ns before tf(13), and one while X holds (load at tf(15))
vrst rstg 0 pwl(0 0 70.83n 0 70.93n {vdd} 194.7n {vdd} 194.8n 0 222.95n 0 223.05n {vdd}
+ 243.7n {vdd} 243.8n 0 254.17n 0 254.27n {vdd})
rrst rstg rst_n 50

* trim pins: X trimmed at tf(9), Y at tf(10)
vtrx trxg 0 pwl(0 0 143.7n 0 143.8n {vdd} 160.4n {vdd} 160.5n 0)
vtry tryg 0 pwl(0 0 160.4n 0 160.5n {vdd} 177.0n {vdd} 177.1n 0)
rtrx trxg trim_x 50
rtry tryg trim_y 50

xdut ck rst_n trim_x trim_y sx sx_b sxe sxe_b hx hx_b ex ex_b sy sy_b sye sye_b hy hy_b ey ey_b
+ c1 c1_b c2 c2_b chy vdd vss dipsha_clkgen

* sampler loads, 30 fF of gate and 10 fF of wire
csx sx 0 40f
csxb sx_b 0 40f
csxe sxe 0 40f
csxeb sxe_b 0 40f
chx hx 0 40f
chxb hx_b 0 40f
csy sy 0 40f
csyb sy_b 0 40f
csye sye 0 40f
csyeb sye_b 0 40f
chy hy 0 40f
chyb hy_b 0 40f

* steering switches of the amplifier, CMFB switches, chy
cex ex 0 30f
cexb ex_b 0 30f
cey ey 0 30f
ceyb ey_b 0 30f
cc1 c1 0 20f
cc1b c1_b 0 20f
cc2 c2 0 20f
cc2b c2_b 0 20f
cchy chy 0 20f

.control
set num_threads=1
save ck rst_n vdd sx sx_b sxe sxe_b hx hx_b ex sy sy_b sye sye_b hy hy_b ey c1 c2 i(vdd)
echo "clkgen: transient of 17 periods"
tran 20p 293.7n
let vh = v(vdd)[0]/2
let vlo = 0.1*v(vdd)[0]
let vhi = 0.9*v(vdd)[0]

* sampling edges, trim pins low: X at tf(7), Y at tf(8)
echo "clkgen: sampling edges and trim"
meas tran dse_x trig v(ck) val=vh fall=1 td=124.5n targ v(sxe) val=vh fall=1 td=124.5n
meas tran dseb_x trig v(ck) val=vh fall=1 td=124.5n targ v(sxe_b) val=vh rise=1 td=124.5n
meas tran dse_y trig v(ck) val=vh fall=1 td=141.2n targ v(sye) val=vh fall=1 td=141.2n
meas tran dseb_y trig v(ck) val=vh fall=1 td=141.2n targ v(sye_b) val=vh rise=1 td=141.2n

* same edges trimmed: X at tf(9), Y at tf(10)
meas tran tseb_x trig v(ck) val=vh fall=1 td=157.9n targ v(sxe_b) val=vh rise=1 td=157.9n
meas tran tseb_y trig v(ck) val=vh fall=1 td=174.5n targ v(sye_b) val=vh rise=1 td=174.5n
let skew_ps = 1e12*(dseb_x - dseb_y)
let trim_x_ps = 1e12*(tseb_x - dseb_x)
let trim_y_ps = 1e12*(tseb_y - dseb_y)

* S2 (se_b) to S1 (s_b) to S3 (h) at each sampling edge
echo "clkgen: windows"
meas tran tsebx when v(sxe_b)=vh rise=1 td=124.5n
meas tran tsbx when v(sx_b)=vh rise=1 td=124.5n
meas tran thx when v(hx)=vh rise=1 td=124.5n
meas tran tseby when v(sye_b)=vh rise=1 td=141.2n
meas tran tsby when v(sy_b)=vh rise=1 td=141.2n
meas tran thy when v(hy)=vh rise=1 td=141.2n
let s2_s1_x = tsbx - tsebx
let s1_s3_x = thx - tsbx
let s2_s1_y = tsby - tseby
let s1_s3_y = thy - tsby

* S3 gap: one channel's S3 opens (h_b rises) before the other's closes (h rises)
meas tran thxf when v(hx)=vh fall=1 td=141.2n
meas tran thxbr when v(hx_b)=vh rise=1 td=141.2n
meas tran thyf when v(hy)=vh fall=1 td=157.9n
meas tran thybr when v(hy_b)=vh rise=1 td=157.9n
meas tran thx2 when v(hx)=vh rise=1 td=157.9n
let gap_x = thy - thxbr
let gap_y = thx2 - thybr
let gap_hx = thy - thxf
let gap_hy = thx2 - thyf

* hold time left for settling, to the ck fall that ends the hold, less the 50 ps read-out
meas tran tck8 when v(ck)=vh fall=1 td=141.2n
meas tran tck9 when v(ck)=vh fall=1 td=157.9n
let hold_x = tck8 - thx - 50p
let hold_y = tck9 - thy - 50p

* steering overlap, make before break
meas tran teyr when v(ey)=vh rise=1 td=141.2n
meas tran texf when v(ex)=vh fall=1 td=141.2n
meas tran texr when v(ex)=vh rise=1 td=157.9n
meas tran teyf when v(ey)=vh fall=1 td=157.9n
let ovl_y = texf - teyr
let ovl_x = teyf - texr
let exey_max = (v(ex) + v(ey) + abs(v(ex) - v(ey)))/2
meas tran exey_low min exey_max from=92n to=190n

* CMFB sets at the ck rises after tf(7) and tf(8), break before make
meas tran tc1f when v(c1)=vh fall=1 td=125.5n
meas tran tc2r when v(c2)=vh rise=1 td=125.5n
meas tran tc2f when v(c2)=vh fall=1 td=142.2n
meas tran tc1r when v(c1)=vh rise=1 td=142.2n
let gap_c1_c2 = tc2r - tc1f
let gap_c2_c1 = tc1r - tc2f

* supply power over two periods of conversion, trim pins low
meas tran ivdd avg i(vdd) from=91.72n to=125.05n
let power_mw = -1e3*ivdd*v(vdd)[0]

echo "clkgen: reset and release"
* phases in reset, before the first release at 70.9 ns
meas tran rst_hx1 when v(hx)=vh rise=1 td=5n
meas tran rst_hx2 when v(hx)=vh rise=2 td=5n
meas tran rst_hy1 when v(hy)=vh rise=1 td=5n
meas tran rst_c1 when v(c1)=vh rise=1 td=5n
meas tran rst_c2 when v(c2)=vh rise=1 td=5n
let rst_hx_period_ns = 1e9*(rst_hx2 - rst_hx1)

* release 1: X samples first at tf(5), one period after the load edge tf(4)
meas tran rel1_x trig v(ck) val=vh fall=1 td=91.2n targ v(sxe_b) val=vh rise=1 td=70.9n
meas tran rel1_y when v(sye_b)=vh rise=1 td=70.9n

* release 2, X tracking at the load edge tf(13): X keeps tracking and samples at tf(14), Y holds
meas tran rel2_x trig v(ck) val=vh fall=1 td=241.2n targ v(sxe_b) val=vh rise=1 td=220.9n
meas tran rel2_se_min min v(sxe) from=220.9n to=241.2n
meas tran rel2_seb_max max v(sxe_b) from=220.9n to=241.2n
meas tran rel2_hx_max max v(hx) from=210n to=241.5n
meas tran rel2_hy_min min v(hy) from=210n to=241.5n

* release 3, X holding at the load edge tf(15): Y samples there, X tracks and samples at tf(16)
meas tran rel3_y trig v(ck) val=vh fall=1 td=257.9n targ v(sye_b) val=vh rise=1 td=254.3n
meas tran rel3_x trig v(ck) val=vh fall=1 td=274.5n targ v(sxe_b) val=vh rise=1 td=254.3n
meas tran rel3_hx_min min v(hx) from=243.5n to=258n
meas tran rel3_hx_max max v(hx) from=259.5n to=274.5n

echo "clkgen: results (s, V, W)"
print dse_x dseb_x dse_y dseb_y skew_ps tseb_x tseb_y trim_x_ps trim_y_ps
print s2_s1_x s1_s3_x s2_s1_y s1_s3_y
print gap_x gap_y gap_hx gap_hy hold_x hold_y
print ovl_x ovl_y exey_low gap_c1_c2 gap_c2_c1 power_mw
print rst_hx1 rst_hx2 rst_hy1 rst_c1 rst_c2 rst_hx_period_ns
print rel1_x rel1_y rel2_x rel2_se_min rel2_seb_max rel2_hx_max rel2_hy_min
print rel3_y rel3_x rel3_hx_min rel3_hx_max

* release checks
let ok_reset = (rst_hx2 lt 70.9n) and (rst_hy1 lt 70.9n) and (rst_c1 lt 70.9n) and (rst_c2 lt 70.9n)
let ok_rel1 = (rel1_x gt 0) and (rel1_x lt 1n)
let ok_rel2 = (rel2_x gt 0) and (rel2_x lt 1n) and (rel2_se_min gt vhi) and (rel2_seb_max lt vlo) and (rel2_hx_max lt vlo) and (rel2_hy_min gt vhi)
let ok_rel3 = (rel3_y gt 0) and (rel3_y lt 1n) and (rel3_x gt 0) and (rel3_x lt 1n) and (rel3_hx_min gt vhi) and (rel3_hx_max lt vlo)
print ok_reset ok_rel1 ok_rel2 ok_rel3
.endc

.end
