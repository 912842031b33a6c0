# DIPSHA

DIPSHA is the sample-and-hold front end of the 10-bit pipeline ADC of an industrial line-scan
camera, on SKY130 1.8 V devices. Two channels, X and Y, sample the differential input on
alternate falling edges of a 60 MHz master clock, each at 30 MS/s, and one shared amplifier holds
X while Y samples and Y while X samples, so the held output runs at 60 MS/s. The amplifier's load,
second stage, compensation and common-mode feedback are common to both channels, so their gain
and bandwidth cannot differ. Only the two input pairs, the two sampling networks and the two
sampling edges can. The design moves the double-channel SHA of the published 10-bit 200 MS/s
0.18 um CMOS pipeline ADC for HDTV video, based on double-channel time-interleaving and op-amp
sharing (Sections II and III, Fig. 4, 7 and 9 of that paper), to SKY130.

```
            +------------------------------ dipsha ------------------------------------+
 vinp,vinn -+-> sampler X: S1 bootstrapped, Cs 1 pF MIM, S2 bottom plate, S3 flip --sx-+ |
            |                                                                      amp -+-> voutp,voutn -> next stage
            +-> sampler Y: the same ------------------------------------------ sy--+  ^ |    (1.5 pF a side)
 vcm -------------------------------------------------------------------> cmfb ----cmc |
 iref -> bias: vbp vbpc vbnc vbn vbref vsum -> amp, cmfb, samplers                       |
 ck, rst_n, trim_x, trim_y -> ctl: 2-flop sync, trim latch, ready counter -------> ready |
      ck, rst_sync_n, trim_x_q, trim_y_q -> clkgen -> phases of X and Y, cmfb phases, chy |
            +--------------------------------------------------------------------------+

 model: dipsha_model.sv, v[k] = (1 + g_c) s_c(x(kT + tau_c)) + o_c + e_settle + n[k], with its
        parameters from the samplers, the hold and .noise at each corner (model bench)
```

## Results

Every figure below is from the `signoff run signoff/dipsha.toml` that `.ci/run` made on a fresh
clone of commit e677d12 on 2026-12-22 (wall time 2920 s), unless its row names another run; its
table and figures are kept in `runs/signoff/`, and `doc/datasheet.md` is written from them. The
amplifier and the CMFB are simulated from their extracted layout (flat Magic extraction, every
capacitance, fingers merged), the samplers, bias generator and clock generator from their
schematics with estimated wire loads, and the control logic as its synthesised netlist of kit
cells. Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 105 C), ff_cold
(1.98 V, -40 C). The transistor figures include no noise (devices are silent in transient); the
model's noise is an estimate from `.noise`.

| row | limit | tt | ss_cold | ss_hot | ff_cold | from | status |
|---|---|---|---|---|---|---|---|
| SNDR, 64-sample sine at 29.0625 MHz, fs/2 tone excluded | at least 57 dB | 80.9 | 67.2 | 75.2 | 82.8 | extracted core | met |
| supply power | at most 14 mW at tt | 5.53 | | | | extracted core | met |
| settling error, alternating 1.2 V steps | at most 0.59 mV | 0.085 | 0.425 | 0.247 | 0.170 | extracted core | met |
| phase margin in hold, worst of X and Y | at least 60 deg | 67.5 | 73.6 | 71.7 | 63.4 | extracted core | met |
| common-mode phase margin in hold | at least 60 deg | 91.4 | 90.1 | 90.2 | 93.6 | extracted core | met |
| start-up from the end of a 200 ns ramp, through the synchroniser | at most 1000 ns | 91.7 | 108.4 | 91.7 | 91.7 | extracted core | met |
| model against the 64-sample transistor record, rms | at most 1 LSB | 0.45 | 0.71 | 0.81 | 0.28 | model | met |
| model SNDR, 8192 samples, gain difference and trimmed skew at their limits | at least 57 dB | | | 56.88 | | model | open |
| model SFDR, the worst recorded mismatch run | at least 64 dBc (stretch) | | | 66.72 | | model | met |
| control logic's bench (self-checking with the model, reset test) | 0 failures | 0 | | | | logic | met |
| control logic's worst slack, slow and fast corners, 5 % derate | at least 0 ns | 0.157 | | | | routed logic | met |
| control logic's routing and DRC violations | 0 | 0 | | | | routed logic | met |
| loop bench operating point from the transient's outputs | at most 5 mV | 0.59 | 0.30 | 3.87 | 0.28 | extracted core | met |
| tail and steering switch headroom in hold | at least 0.25 V | 0.290 | 0.284 | 0.334 | 0.264 | extracted core | met |
| next-stage load switch in hold | at most 150 ohm | 33 | 136 | 108 | 14 | extracted core | met |
| vdd less the largest device voltage of the bootstrapped switches | at least 0 V | -0.55 | -0.17 | -0.56 | -0.46 | extracted core | open |

The model's SNDR misses by 0.12 dB at ss_hot. Its noise estimate there is 0.513 mV (0.477 mV
at tt and 0.410 mV at ss_cold), against the plan's 0.3 mV, and it is almost all the amplifier's
channel noise over its closed-loop band (`doc/failures.md`, Model bench). With the interleaving
image at -62.4 dBc from the mismatch limits, the noise leaves 56.9 dB. At ff_cold the hold's noise
analysis finds no operating point, so that corner has no noise figure and no long record
(`runs/sndr.csv`, `make sndr` of 2026-12-22T01:17Z). The device-voltage row is open as before:
S3's gate is bootstrapped from the output side (`signoff/pending`).

Matching, 30 fixed-seed mismatch runs at ss_cold, in the same CI run:

| row | limit | worst of 30 | status |
|---|---|---|---|
| channel offset difference | at most 6 mV (stretch 3 mV) | 2.85 mV | met, stretch met too |
| channel gain difference | at most 0.1 % | 0.030 % | met |
| sampling skew, trim pins low | at most 15 ps | 10.49 ps | met |
| sampling skew at the best trim setting | at most 6 ps | 4.99 ps | met |
| trim step at S2's gate | 9 to 12 ps | 9.88 to 10.86 ps (`make mc`, `runs/mc.csv`) | met |

The core alone (`signoff run signoff/dipsha_core.toml` in the same CI run) has no DRC error and an
LVS match for both cells, and its own row, the hold-mode phase margin of the drawn amplifier with
kit capacitors as its flip-around network, reads 68.4 deg at worst (ff_cold). The planted layout
fault (a missing via on the cascode drains) fails LVS, the planted sampler fault (S2 of one side
reset to ground) fails the loop bench's tail-headroom row, and the planted logic fault (a
one-flop synchroniser) fails the control logic's bench (3 failed checks in a `signoff sim` of a patched copy). The planted slip that must
move a model figure (channel X's sampling-edge wire load typed as 200f) moved X's sampling instant
from -132.3 to +10.9 ps and the model's SNDR at ss_hot from 56.88 to 38.42 dB in the same run, but
signoff cannot count it as caught while the SNDR row misses without it, so it is listed in
`signoff/pending`; that check failed the run, which is why the entry was added.

A second fresh-clone `.ci/run` on 80d2661 (2026-12-22, records and the loop deck's switch for the
model's part of the hold changed since e677d12) was green in 3023 s, with SIGNOFF PASS for the core
and SIGNOFF OPEN for the whole circuit on the same open rows and fault. Its figures agree with the
table within 0.15 dB of SNDR, 0.03 deg, 0.1 uV of settling and 0.03 LSB of agreement (ff_cold 0.31
LSB), and its 30 mismatch runs read 2.85 mV, 0.029 %, 10.58 ps and 4.92 ps; the extractions list
the same capacitances in another order from run to run, which moves the simulator's path within its
tolerance.

`make settlepoint` (`runs/settlepoint.txt`, extracted core, 2026-12-21) shows the DC record of the
benches' timing within 0.05 LSB from sample 9 (tt, ss_cold), 10 (ff_cold) and 13 (ss_hot) after
release, so every record, which starts at sample 16, starts settled. `make pex` (`runs/pex.txt`)
gives settling figures within 0.1 uV of the CI run's on the same extracted core. `make crossings`
(`runs/crossings.txt`, 2026-12-21T14:09Z, on the bench decks of 8e60b54, before the control logic
and the model bench) ran every bench once at the four crossings of the ranges and the 1.5 Vpp
overdrive at ff_cold, 22 runs in all: SNDR 76.0 to 82.7 dB, settling 0.10 to 0.17 mV (0.166 mV
after 0.75 V steps), start-up 58 to 75 ns, phase margins 64.7 deg and up, trim steps 9.14 to
11.21 ps. Two rows miss there: the device-voltage row, as at the corners, and the loop bench's
operating-point row at ff, 1.62 V, 105 C (6.41 mV against 5 mV), both listed in `signoff/pending`.

## Pins

| pin | direction | function |
|---|---|---|
| vinp, vinn | in | differential input, 1.2 Vpp differential (1 LSB = 1.17 mV), common mode vcm |
| voutp, voutn | out | held output, each side driving 1.5 pF through a next-stage switch |
| vcm | in | common-mode reference, vdd/2 |
| iref | in | 20 uA reference current into the bias generator |
| ck | in | 60 MHz master clock |
| rst_n | in | low re-phases the clock generator without stopping it: every phase keeps running, so the outputs, cmc and the boost capacitors stay refreshed. The control logic synchronises its release in two ck rises, so it may rise at any time; the divider loads at the ck fall after the second rise, and channel X tracks for the period after that edge and takes the first sample at its end |
| trim_x, trim_y | in | high adds that channel's trim step (about 10 ps) to its sampling edge |
| chy | out | high while channel Y is held |
| ready | out | high from the 64th ck rise after the synchronised release (1.07 us), low at once while rst_n is low |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 105 C |

## Design

The circuit is five leaf cells drawn as xschem schematics in `xschem/`, with the reason for
each size written beside its device, and two levels of hand-written SPICE in `spice/`. The core,
`dipsha_amp` with `dipsha_cmfb`, is also drawn in Magic by `layout/dipsha_core.tcl` with the kit's
device generators: the two input pairs interleaved common-centroid with dummies at the row ends
inside a guard ring, and the compensation and CMFB capacitors as MIM arrays. `make layout`
writes it under `build/layout/` and prints the areas (8564.9 um2 for the amplifier and 2501.3 um2
for the CMFB). The whole-circuit benches simulate these two cells from their extracted layout,
the others from their schematics.

![core layout](doc/dipsha_core.png)

| cell | contents |
|---|---|
| `dipsha_sampler` | per side: NMOS input switch S1 with its own bootstrap, 1.0 pF MIM Cs, S2 from the summing node to vsum with its gate boosted to vsum + vdd and turned off through a cascoded pull-down, S3 bootstrapped from the output side |
| `dipsha_amp` | folded cascode with two switched NMOS input pairs of 46 um2 a device and one steered tail, common-source NMOS second stage with low-threshold PMOS loads driven by the CMFB, 0.74 pF cascode (Ahuja) compensation a side |
| `dipsha_cmfb` | switched-capacitor sense with two refresh sets, one swapped onto the outputs at every ck rising edge |
| `dipsha_bias` | cascode bias from iref, vsum from a replica of an input-pair device through a PMOS follower with a 4 pF MIM |
| `dipsha_clkgen` | divide-by-2 that keeps toggling in reset and is loaded on release, one gate and one driver per channel for the sampling edge, resistor-capacitor windows, overlapped steering, two CMFB sets, and per channel a trim stage (an inverter, 830 ohm of `res_high_po` and a MIM and NMOS capacitor bank switched onto its node, then a mid-threshold inverter). It is drawn from sub-cells of its own (`xschem/dipsha_clkgen_*.sch`) |
| `dipsha_sha` (`spice/dipsha_sha.sp`) | the five blocks with an estimated wire load on every net between them, except cmc, which lies wholly inside the drawn core |
| `dipsha_timing` (`spice/dipsha_sha.sp`) | the clock generator with the estimated wire loads of its phases, which the model bench's sampler simulation uses too |
| `dipsha` (`spice/dipsha.sp`) | the pins above: `dipsha_sha` with the control logic `dipsha_ctl` as its synthesised netlist of sky130_fd_sc_hd cells at transistor level, which synchronises rst_n, latches the trim pins in reset and drives ready |

The idle input pair has no tail current and its summing nodes sit at vsum through S2, so it keeps
no memory of the last sample it amplified. The changes against the published 0.18 um design are these:

| item | published SHA | DIPSHA | reason |
|---|---|---|---|
| rate | 100 MS/s a channel, 200 MS/s held | 30 MS/s a channel, 60 MS/s held | the line-scan camera's rate; it leaves 15.2 ns of hold for settling to 0.59 mV on SKY130 1.8 V devices |
| sampling capacitor | not stated in the paper's text | 1.0 pF MIM a side | kT/C and amplifier noise within 0.3 mV rms, feedback factor of at least 0.75 |
| compensation | 1.2 pF cascode capacitor (Section III-A) | 0.74 pF cascode (Ahuja) a side | at least 0.5 pF for the amplifier's noise in hold, phase margin of 60 degrees at every corner |
| input pairs | switched pairs (Fig. 7) | NMOS pairs of 46 um2 a device | 1.5 mV sigma of channel offset difference |
| switches | gate-bootstrapped input switches | S1 bootstrapped, S2 boosted to vsum + vdd, S3 bootstrapped from the output side | a transmission gate passing mid-rail measures kilo-ohms at ss, -40 C, 1.62 V |
| delay trim | four 30 ps steps on two pins (Section III-C) | one 10 ps step a channel | the trim corrects a skew of up to 15 ps to 6 ps; the step must stay between 9 and 12 ps at ss, -40 C |

## Benches

The benches are plain ngspice decks in `bench/`, sharing one stimulus and one next-stage load
(`bench/include/`). Every input comes through 50 ohm with 100 ps clock edges, the clock period is
exactly 1/60 MHz, and the next stage is a bank a channel of 1.5 pF a side behind 120 ohm
low-threshold switches. The banks sample on their bottom plates at the ck falling edge that ends
the hold, through transmission gates as strong as the top switches, and every held value is read
across the bank's capacitors as their bottom plates open. Every bench runs the clock for one
warm-up period before reset is released, and the records of the sine, settle and match benches
start at the sixteenth sample after release. The maximum time step is 50 ps in every bench (see
CPU time below).

Every stimulus is a table of one warped time node, `tw`, which follows time except inside pause
windows. Only the settle reference pauses, and its pauses are a whole number of periods, so every
edge of the paused run still falls on a breakpoint of the plain pulse sources kept beside the
tables. The post-processing reads the banks on `tw`, so a paused and an unpaused run are read at
the same edges.

| bench | what it runs | figures |
|---|---|---|
| `sine` | whole top level, 64-sample coherent sine of 31 cycles at 60 MS/s | `sndr_db`, `sfdr_db` (fs/2 tone excluded), `power_mw`, `vstress_v` (bootstrapped switches only) |
| `settle` | input alternating +/-0.6 V between the channels, each bank precharged to the other channel's level, four holds compared with a reference run of the same deck paused for 150 ns inside each of them. Both runs also write the differential output, which `make settlewave` draws | `err_mv` |
| `loop` | loop gain in hold by voltage and current injection at the amplifier outputs, channel X and Y, differential and common mode; every node that floats in hold takes its level from a transient of the same deck: the summing nodes, cmc and the top plates of the on switches' boost capacitors as the DC equivalent of their capacitors (the transient's voltage across each, in series with 1 GH), the switches' gates through 1 Gohm; each pair is passed as its mean and its difference, and a crossing that is not found prints a margin of -1000 deg | `pm_deg`, `pm_cm_deg`, `s3_ohm`, `op_dist_mv`, `tail_vds_v`, `steer_vds_v`, `headroom_v`, `load_switch_ohm` |
| `startup` | 200 ns supply ramp with the clock running and a DC input; the final value of each channel is the mean of its samples among the last 16, which must lie within 0.1 LSB of each other or the bench fails | `ready_ns` |
| `match` | one transient a sample (`bench/match.sp`, run by `python3 -m dipsha.match`): per-channel sine fit of a 16-sample record of 7 cycles, then one edge of each channel with its trim pin high | `offset_diff_mv`, `gain_diff_pct`, `skew_ps`, `skew_trim_ps`, `trim_step_x_ps`, `trim_step_y_ps` |
| `model` | `python3 -m dipsha.model`, three ngspice runs side by side and the model under Verilator and Icarus (below) | `agree_lsb` at every corner; `sndr_db`, `sfdr_db`, `sndr_worst_db` at ss_hot; the model's parameters |
| `ctl` | `python3 -m dipsha.ctl`: the control logic's self-checking testbench with the model, and the reset test on its RTL and gate netlist, under Icarus | `failures` |
| `ctl_flow` | `flow/ctl_flow.sh`: the control logic through OpenROAD-flow-scripts on sky130hd, slow and fast corners with a 5 % derate | `slack_ns`, `violations` |

The sine and startup benches run the top level, `dipsha`, with the control logic acting, so
their reset is released two periods earlier than in the others: the synchroniser passes it on at
the second ck rise, and channel X still takes sample 0 at the same edge.

The model bench makes the model's parameters at each corner from three ngspice runs, which go
side by side in the corner's folder:

| run | deck | gives |
|---|---|---|
| samplers | `bench/model/sampler.sp`: both samplers, the clock generator with its phase loads (`dipsha_timing`) and the bias generator, with an amplifier stand-in (gain 1e5, 500 MHz) closing each channel in hold, on the sine of the transistor record (64 samples of 31 cycles), then one trimmed edge of each channel | per channel gain, skew, hd2 and hd3 from a fit of o + G·(u + hd2·u² + hd3·u³) with u = ain·sin(ω(t + skew)); the trim steps at S2's gate |
| hold | `bench/include/loop.sp`, the loop bench itself, with `modelpart=1`, which adds the noise analysis and the step after each channel's loop analyses | the loop gain at 1 kHz (gain T/(1+T)), each channel's held offset in the clocked transient with the input at zero, the feedback factor, the output noise of the hold from `.noise` with the floating nodes at their transient levels, and a 1.2 V step in series with the outputs in hold, whose recovery gives the slew rate and the linear time constant |
| record | `bench/include/sine.sp`, the sine bench without its device-voltage monitor | the 64-sample transistor record |

The noise of a held sample is an estimate: the `.noise` output of the hold plus the sampling
2kT/(βCs), because ngspice's devices are silent in a transient. `agree_lsb` is the rms
difference between the model's held values, with its noise off, and the record's, over the same
64 samples. At ss_hot the model then runs two records of 8192 samples at 3967 cycles. The first
sets the channels' gain difference at 0.1 % and their skew at 6 ps (or keeps their own, where a
corner's block simulations give more than that, after the trim) and prints `sndr_db`; the second
carries the mismatch run of `runs/mc.csv` with the largest image and prints `sfdr_db` and
`sndr_worst_db`. `make sndr` runs the block simulations and the long records at every corner,
without the transistor record, and writes `runs/sndr.csv` and the ss_hot spectrum.

The trim step of each channel is measured at S2's gate, where it acts. With k the untrimmed skew
and s the step of the channel that samples early, `skew_trim_ps` is min(|k|, ||k| - s|). `make mc`
also runs the trimmed record of each sample whose skew exceeds half its step and records the
skew it measures beside the computed one in `runs/mc.csv`.

The unit benches of the leaf cells are in `bench/unit/`. The measurements (SNDR, settling, sine
fit, start-up time, trim decision) are Python in `dipsha/`, with known-answer tests in `tests/`.

### CPU time

The table gives each bench's CPU time at one corner on the circuit of this sign-off, from runs
of 2026-12-21 and 2026-12-22 made several at a time, as a sign-off shares the cores; machines
and their load differ, so compare these within the table only (the same sine run took 861 CPU s
on 2026-12-21 and 609 s, with the control logic, on 2026-12-22). The model bench runs its three
simulations side by side, so its wall time is about that of its transistor record.

| bench | maximum step | CPU seconds a run | runs a sign-off | CPU seconds a sign-off |
|---|---|---|---|---|
| `sine` | 50 ps | 609 (tt, signoff sim 2026-12-22) | 4 | 2,440 |
| `settle` | 50 ps | 154 (tt, make settlewave 2026-12-22) | 4 | 620 |
| `loop` | 50 ps | 276 (tt, make step 2026-12-21) | 4 corners, and the planted sampler fault at the same 4 | 2,210 |
| `startup` | 50 ps | 468 (ss_cold, signoff sim 2026-12-22) | 4 | 1,870 |
| `match` | 50 ps | 122 a sample (make mc 2026-12-21T23:40Z, 3,648 s for 30 samples and 3 trimmed records) | 30 | 3,660 |
| `model` | 50 ps | 1,057 (tt), 1,281 (ss_cold), 1,011 (ss_hot), 1,546 (ff_cold); about 200 s of samplers, 300 s of hold and 550 to 650 s of transistor record (signoff sim 2026-12-22) | 4 corners, and the planted model fault at ss_hot | 5,900 |
| `ctl` | | 2 | 1, and the planted logic fault | 4 |
| `ctl_flow` | | 74 (61 user, 12 system, 64 s wall) | 1 | 74 |
| total | | | | 16,800 |

The CI run of e677d12 took 2,920 s of wall time, so it kept about 5.8 cores busy on average.
The model bench is about a third of the sign-off's core-seconds, and its rerun at ss_hot for the
planted fault adds about 13 minutes of wall time at the end.

A 50 ps step is used where every figure at tt and ss_cold stays within a tenth of its margin of
the 20 ps figure. The loop bench kept 20 ps while its operating point for channel Y did not
converge at 50 ps at ss_cold; since its boost capacitors have DC equivalents it converges, and at
50 ps every figure at tt and ss_cold agrees with the 20 ps one within a tenth of its margin
(`runs/step.txt`, loop runs of 2026-12-21T13:53Z). In the match bench every row's figure agrees, and the trim steps
agree within 0.08 ps. That is more than a tenth of the trim step's 0.37 ps margin to the 12 ps
bound of the trim window, but it is also how far the step moves between two runs at nearly the
same step: 0.071 ps between 20 ps and 19.9 ps, and 0.072 ps between 50 ps and 49.9 ps
(`signoff sim signoff/dipsha.toml match --corner ss_cold --samples 0 --at tmax=19.9p`, and
49.9p, on 2026-12-21). The crossings at S2's gate are found in Python on the simulator's own
points, 5 to 8 ps apart at the edge, with a cubic through the two points on each side. ngspice's
`meas` rounds them to 0.1 ps and draws a straight line between points, which together read the
step up to 0.37 ps lower on the same 20 ps run.

## Model

The real-number model, `rtl/dipsha_model.sv`, holds one sample a master period. Channel X takes
the even samples and Y the odd ones, and each held value is

v[k] = gain_c · s_c(x(t_k + skew_c + trim_c · trim_step_c)) + offset_c + e_settle(v[k-1], target_k) + n[k]

with s_c(u) = u + hd2_c·u² + hd3_c·u³, x(t) = vdc + ain·sin(2π·fin·t + phin) and t_k the midpoint
of the ck fall that ends the channel's tracking. target_k is v[k] without e_settle and n[k], and
d = target_k − v[k-1] is the step that the shared amplifier must make, whichever channel held
before. A step of at most vlin settles linearly, so e_settle = −d·exp(−thold/tau). A larger step
slews at `slew` for ts = (|d| − vlin)/slew and then settles linearly from vlin, or is still slewing
at the read-out if ts ≥ thold. n[k] is Gaussian noise of rms `noise`, drawn by a xorshift32
generator and Box-Muller in the model itself, so that Verilator and Icarus give the same bits.

| port | direction | function |
|---|---|---|
| ck | in | master clock |
| rst_n | in | synchronised release (`rst_sync_n` of the control logic); low re-phases the divider without stopping it |
| trim_x, trim_y | in | latched trim bits; high adds `trim_step_x` or `trim_step_y` to that channel's sampling instant |
| chy | out | high while channel Y is held |
| vout | out, real | held value of the sample now held (V), updated at the ck fall that starts the hold |
| tsample | out, real | instant at which that sample was taken (s) |
| sample | out, int | index k of the held sample from release, −1 in reset and until sample 0 |

The divider toggles at every ck fall, in reset too, and the samples taken in reset are held
with index −1. At the first ck fall after rst_n rises the divider is loaded: a Y sample due at that
edge is taken, an X sample is not, and X then tracks for one period and takes sample 0.

The model reads its parameters from the file named by `+dipsha_params=FILE`, one `name value`
a line, with `#` starting a comment. Every key must appear exactly once. A missing file, a
missing, repeated or unknown key, or a value that does not parse stops the run with a non-zero
exit under both simulators.

| keys | unit | meaning |
|---|---|---|
| tck, trelease | s | master period, instant at which the harness releases rst_n |
| first, count | samples | the harness writes samples first to first + count − 1 |
| ain, fin, phin, vdc | V, Hz, rad, V | input x(t) |
| pin_trim_x, pin_trim_y | 0 or 1 | levels of the trim pins in the harness |
| gain_x, gain_y | | channel gain |
| offset_x, offset_y | V | channel offset |
| skew_x, skew_y | s | sampling instant after the ck fall midpoint |
| hd2_x, hd2_y, hd3_x, hd3_y | 1/V, 1/V² | sampler distortion |
| trim_step_x, trim_step_y | s | delay that a high trim bit adds |
| slew, tau, vlin, thold | V/s, s, V, s | shared amplifier in hold |
| noise | V rms | output-referred noise of a held sample |
| seed | | generator seed, 1 to 4294967295 |

The harness `rtl/dipsha_model_run.sv` drives ck with its edges at the midpoints of 100 ps edges
(rising at n·tck + 50 ps), each placed from whole femtoseconds so that rounding does not build up.
It releases rst_n at trelease, holds the trim pins, and writes one line `k tsample vout` a sample
to the file named by `+dipsha_out=FILE`. `make model` builds it under Verilator and Icarus, runs
both on `tests/cases/model/typ.par` and fails unless the two files are identical. From Python,
`dipsha.modelrun.run_both(params, folder)` runs both and returns the samples, and
`dipsha.spectrumplot.plot_spectrum` draws a record's spectrum with SNDR and SFDR from
`dipsha.spectrum`. The Verilator build takes about 17 CPU seconds and the Icarus build 0.01 s;
8192 samples run in 0.01 CPU seconds under Verilator and 0.2 s under Icarus.

## Control logic

`rtl/dipsha_ctl.sv` is the control logic, clocked by the rising edge of ck. It holds a two-flop
reset synchroniser, two trim flops and a start-up counter. rst_n low clears both synchroniser
flops at once, and after rst_n rises, `rst_sync_n` rises just after the second ck rise, while ck is
high. The clock generator's divider then loads at the next ck fall, so channel X samples first.
The trim flops take trim_x and trim_y at every ck rise while `rst_sync_n` is low and hold them
while it is high, so a trim pin that moves during conversion cannot move an edge. `ready` rises
at the 64th ck rise after `rst_sync_n` (1.07 us), stays high, and falls at once when rst_n falls.

| port | direction | function |
|---|---|---|
| ck | in | master clock |
| rst_n | in | asynchronous reset, low active |
| trim_x, trim_y | in | trim pins |
| rst_sync_n | out | synchronised release for the clock generator's divider and the model |
| trim_x_q, trim_y_q | out | trim bits taken in reset |
| ready | out | high from the 64th ck rise after `rst_sync_n` rises |

`make netlist` synthesises it with Yosys to sky130_fd_sc_hd cells at typical
(`build/ctl/dipsha_ctl.v`) and writes its transistor netlist `build/dipsha_ctl.spice` with
`python3 -m dipsha.ctlnet`. That maps each cell instance by pin name against the kit's
`sky130_fd_sc_hd.spice`, ties VPWR and VPB to vdd and VGND and VNB to vss, and copies the
definitions of the cells used. Yosys's own `write_spice` lists pins in the Liberty's order, which
differs from the kit's subcircuits. The netlist has 27 cells, 11 of them flops.

The `ctl` bench (`python3 -m dipsha.ctl`, no corners) runs three Icarus simulations in its own
folder and prints the sum of their failed checks. `tb/dipsha_ctl_tb.sv` wires the control logic
to the model as in the chip, with `tests/cases/ctl_model.par`, and checks the release, the first
sample, the trim flops in and out of reset, the ready count and reset pulses. `tb/dipsha_ctl_reset_tb.sv`
holds rst_n low from time 0 and fails on any unknown output at every ck edge after the first, on
the RTL and on the gate netlist with the kit's functional cell models. Those models run without
delays because the first ck rise comes 50 ps after rst_n falls. With a 1 ns unit delay the trim
flops miss that rise and read unknown until the next one. The planted fault
`tests/faults/ctl_one_flop_sync.patch` leaves one synchroniser flop, and the bench then fails 3
checks.

The `ctl_flow` bench (`flow/ctl_flow.sh`, no corners) takes the RTL through the stock
OpenROAD-flow-scripts at `$FLOW_HOME` on sky130hd in `build/ctl_flow/`, with the slow (ss, -40 C,
1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, timing repair after the clock tree, and a 5 % derate,
early and late. It runs the kit's KLayout DRC on the final GDS, times the routed design with its
extracted parasitics at both corners, and prints `slack_ns` and `violations` (detailed routing,
antenna and DRC). `flow/ctl/dipsha_ctl.sdc` gives the port budgets with their reasons.

| figure | tt, 1.8 V, 27 C | ss, 1.62 V, -40 C | ff, 1.98 V, -40 C |
|---|---|---|---|
| ck rises from release to `rst_sync_n` | 2 | 2 | 2 |
| ck rises from `rst_sync_n` to `ready` | 64 | 64 | 64 |
| `rst_sync_n` after its ck rise (ns) | 0.48 | 0.78 | 0.40 |
| `rst_sync_n` ahead of the next ck fall (ns) | 7.86 | 7.55 | 7.93 |
| rst_n fall to `ready` fall (ns) | 0.59 | 0.87 | 0.42 |

The top level `dipsha` (`spice/dipsha.sp`) places this netlist between the pins and `dipsha_sha`:
`rst_sync_n` drives the clock generator's reset input and `trim_x_q` and `trim_y_q` its trim inputs.
The clock generator keeps its own release flop, which now only turns the synchronised rising edge
into the one-period load window at the next ck fall. The sine, startup and model benches run the
top level with the logic acting; the sine at tt then reads 80.85 dB and 5.533 mW (signoff sim of
2026-12-22), against 80.8 dB and 5.52 mW without it.

These are from `bench/unit/dipsha_ctl.sp` on the transistor netlist (ngspice, 50 ps maximum
step, about 100 CPU seconds a corner). The flow gives a worst slack of 0.157 ns (hold at the fast
corner) and no violation, in about 65 CPU seconds.

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every simulation |
| xschem | netlisting the leaf cells |
| Magic 8.3 | drawing and extracting the core (`layout/`) |
| Netgen and KLayout | LVS and DRC of the core, run by `signoff` |
| sky130A PDK at `$PDK_ROOT` | devices, models and xschem symbols |
| Verilator 5 and Icarus Verilog 13 | the real-number model (`make model`), and the control logic's bench (Icarus) |
| Yosys | synthesis of the control logic to sky130_fd_sc_hd |
| OpenROAD-flow-scripts at `$FLOW_HOME` | place and route of the control logic (`flow/ctl_flow.sh`) |
| Python 3 with NumPy, pytest and Matplotlib | measurements, their tests, the spectrum and the datasheet's plots |
| GNU time (`/usr/bin/time`) | CPU seconds of each run in `make step` |
| `signoff` | the project's sign-off: it runs the benches at every corner and mismatch sample and judges each figure against `signoff/dipsha.limits.toml` |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in `signoff/pending`, with its measured figure and reason.

## Running

On a fresh machine with the tools above:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` runs the tests of the measurements, netlists the leaf cells, draws the core and runs
`signoff run` on `signoff/dipsha_core.toml` (the core's DRC, LVS and its own row) and on
`signoff/dipsha.toml` (the whole circuit). The other targets record their results under `runs/`:

| target | what it does |
|---|---|
| `make model` | the real-number model under Verilator and Icarus, compared on `tests/cases/model/typ.par` (`build/model/`) |
| `make typ FIN=29.0625MHz` | whole SHA at typical on the 64-sample sine, prints SNDR and power (`runs/typ.txt`) |
| `make corners` | every bench at every corner (`runs/corners.txt`), failures too |
| `make mc` | 30 fixed-seed mismatch samples at ss, 1.62 V, -40 C, with the trimmed records (`runs/mc.csv`, with its date and commit in `runs/mc.txt`) |
| `make step` | every bench at tt and ss_cold with 20 ps and 50 ps maximum step, with each run's CPU time (`runs/step.txt`) |
| `make netlist` | xschem netlists of the leaf cells, and the control logic's transistor netlist, in `build/` |
| `make layout` | the drawn core in `build/layout/` (GDS, and the flat extraction with merged fingers that the benches simulate), with the cells' areas |
| `make picture` | `doc/dipsha_core.png` from the core's GDS |
| `make pex` | the settle bench on the extracted core at every corner (`runs/pex.txt`) |
| `make settlepoint` | a DC record of the benches' timing at every corner, and the first sample after release from which it stays within 0.05 LSB (`runs/settlepoint.txt`) |
| `make crossings` | every whole-circuit bench once at the crossings of the ranges (ss at 1.98 V and -40 C, ff at 1.62 V and 105 C, ff with high resistors and capacitors at 1.98 V and -40 C, ss with low ones at 1.62 V and 105 C), and the sine and settle benches with a 1.5 Vpp input at ff_cold (`runs/crossings.txt`) |
| `make settlewave` | one hold of the settle bench at tt on the extracted core with its paused reference, drawn as `doc/settle_wave.png` |
| `make record-signoff RUN="..."` | copies `spec/table.md` and `spec/values.csv` of a whole sign-off (`SIGNOFF_OUT`, by default `build/signoff/dipsha`) into `runs/signoff/`, and writes `runs/signoff/run.txt` with the commit, the date and RUN, which says how the run was made (for example `RUN="fresh-clone .ci/run, 3459 s"`) |
| `make datasheet` | `doc/datasheet.md` and `doc/mc_skew_offset.png` from the records under `runs/` (see below) |

## Datasheet

`make datasheet` (`python3 -m dipsha.datasheet`) writes `doc/datasheet.md` from recorded runs only:
`runs/signoff/` for every row at every corner, `runs/mc.csv` and `runs/mc.txt` for matching,
`runs/sndr.csv` for the model's long spectra and its noise estimate, and `runs/pex.txt`,
`runs/settlepoint.txt` and `runs/crossings.txt`, with the open items of `signoff/pending`. It also
shows `doc/dipsha_core.png`, `doc/settle_wave.png` and `doc/model_spectrum_ss_hot.png`. It judges
every figure against the rows of `signoff/dipsha.toml` and stops, writing nothing, when a record or
picture is missing, a column is missing, a number is garbled, or its judgement of a row disagrees
with the sign-off's own table. The datasheet's text is one template in `dipsha/datasheet.py`.
The datasheet is committed only together with the records it was made from.

