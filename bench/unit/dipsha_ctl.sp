dipsha_ctl unit testbench

* Corner is tt, 1.8 V, 27 C. For another corner set the .lib section, .temp and vdd (ss_cold:
* ss, -40, 1.62; ff_cold: ff, -40, 1.98). Run from bench/unit after make netlist.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param tck={1/60meg}
.include ../../build/dipsha_ctl.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* master clock through 50 ohm, edge midpoints at n*tck + 50 ps (rise) and (n + 0.5)*tck + 50 ps
vck ckg 0 pulse(0 {vdd} 0 100p 100p {tck/2 - 100p} {tck})
rck ckg ck 50

* reset: released 4 ns after the fourth ck rise, while ck is high, and asserted again at 1250 ns
vrst rstg 0 pwl(0 0 {3*tck + 4n} 0 {3*tck + 4.1n} {vdd} 1250n {vdd} 1250.1n 0)
rrst rstg rst_n 50

* trim pins: X high and Y low in reset, swapped 10 periods after release
vtrx trxg 0 pwl(0 {vdd} {13*tck + 2n} {vdd} {13*tck + 2.1n} 0)
vtry tryg 0 pwl(0 0 {13*tck + 2n} 0 {13*tck + 2.1n} {vdd})
rtrx trxg trim_x 50
rtry tryg trim_y 50

xdut ck rst_n trim_x trim_y rst_sync_n trim_x_q trim_y_q ready vdd vss dipsha_ctl

* loads: the clock generator's release input and a few logic inputs, with wire
csync rst_sync_n 0 20f
ctrx trim_x_q 0 20f
ctry trim_y_q 0 20f
cready ready 0 20f

.control
set num_threads=1
save vdd ck rst_n rst_sync_n trim_x_q trim_y_q ready
echo "ctl: transient of 78 periods"
tran 20p 1300n 0 50p
let vh = v(vdd)[0]/2
let period = 1/60e6

* release and the edges that follow it, counted in ck rises
meas tran t_release when v(rst_n)=vh rise=1
meas tran t_sync when v(rst_sync_n)=vh rise=1
meas tran t_ready when v(ready)=vh rise=1
let sync_periods = (t_sync - t_release)/period
let ready_periods = (t_ready - t_release)/period
let rise_release = floor((t_release - 50p)/period)
let rise_sync = floor((t_sync - 50p)/period)
let rise_ready = floor((t_ready - 50p)/period)
let sync_rises_after_release = rise_sync - rise_release
let ready_rises_after_sync = rise_ready - rise_sync

* rst_sync_n against the ck rise before it and the ck fall after it
let sync_after_rise_ns = 1e9*(t_sync - rise_sync*period - 50p)
let sync_before_fall_ns = 1e9*(rise_sync*period + period/2 + 50p - t_sync)

* trim outputs taken in reset and held after the pins swapped
meas tran trim_x_q_v find v(trim_x_q) at=1200n
meas tran trim_y_q_v find v(trim_y_q) at=1200n

* reset again: rst_sync_n and ready fall at once
meas tran sync_fall_ns trig v(rst_n) val=vh fall=1 targ v(rst_sync_n) val=vh fall=1
meas tran ready_fall_ns trig v(rst_n) val=vh fall=1 targ v(ready) val=vh fall=1
let sync_fall_ns = 1e9*sync_fall_ns
let ready_fall_ns = 1e9*ready_fall_ns

echo "ctl: results (periods of ck after release, ns, V)"
print sync_periods ready_periods sync_rises_after_release ready_rises_after_sync
print sync_after_rise_ns sync_before_fall_ns trim_x_q_v trim_y_q_v sync_fall_ns ready_fall_ns
let ok = (sync_rises_after_release eq 2) and (ready_rises_after_sync eq 64) and (sync_before_fall_ns ge 2) and (trim_x_q_v gt 1.8*vh) and (trim_y_q_v lt 0.2*vh)
print ok
.endc

.end
