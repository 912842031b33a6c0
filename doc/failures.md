# Design failures

Each entry is a failure met while designing, with its cause and the fix that was made.

## Sampler

| failure | cause | fix |
|---|---|---|
| Boost-capacitor bottom plate dipped to -0.45 V at turn-on, 2.27 V across the start device | The plate floated while the capacitor fed the gate | Plate-hold NMOS gated by an inverter of the cascode midpoint, released once the gate is up; weaker top PMOS (1 um), stronger charge PMOS (8 um) |
| Top PMOS saw 1.95 V of Vds at 1.8 V | A precharge NMOS from plate to input raised the plate before the gate | Precharge device removed |
| Key node overshot vdd by 70 mV | Its PMOS pull-up, gated by s, coupled the edge | NMOS pull-up gated by s_b, which parks the node at vdd - Vth |
| Cascode Vds reached 2.14 V at turn-off | Pull-down as strong as the cascode | Cascode made eight times the pull-down width |
| S2 cascode Vgs reached 2.05 V | A larger S2 pull-down (for mismatch) pushed charge onto its cascode midpoint | Half-size dummy device driven by se |
| S1 51 ohm and S3 164 ohm at ss_cold | Switches too narrow | S1 from 24 to 28 um, S3 from 8 to 10 um |
| Unit bench ran with default switch settings | Several parameters given to one `alterparam` call were silently dropped | One `alterparam` per line |
| S3's cascode saw 2.13 V at tt in the first hold after release, with the outputs near vdd | The pull-down dropped the cascode midpoint while the gate was still at the output plus the boost, and even the resting midpoint at vdd - Vth left more than vdd across the cascode | The plate path from the output is a low-threshold transmission gate on h and h_b, so the plate drops first and the gate follows it; the pull-down waits for two inverters of h_b; a PMOS keeper holds the midpoint at vdd while S3 is on |
| S3's key device saw 2.2 V once the plate dropped first | The 1 um top PMOS let the gate lag the falling top plate | Top PMOS 3 um and plate reset 0.6 um, so the gate keeps up with the plate |
| The upper pull-down device saw 2.0 V with the delayed device at the bottom of the stack | The stack midpoint was coupled 0.2 V below ground while the phase device turned off | Delayed device placed at the cascode midpoint, phase device below it |
| The same sequencing on S1 cut the whole-circuit SNDR at tt from 80.1 to 72.9 dB (third harmonic) | Not isolated: the one-channel unit bench read the same HD3 with and without it (-89.8 and -90.4 dBc at tt) | S1 kept in its first form |

| S3's gate-to-drain voltage reaches 2.35 V at tt, 2.16 V at ss_hot and 2.44 V at ff_cold in the whole-circuit sine once its cascode was mended | S3's gate is bootstrapped from the output side, so as S3 closes the gate sits near the output plus vdd while the Cs plate still holds the sampled input, up to 0.6 V away | Open: the boost must come from the lower of S3's two terminals, or the plate must be set to the output level before S3 closes |

## Amplifier, CMFB and bias

| failure | cause | fix |
|---|---|---|
| Common-mode loop unstable when cmc drove the first-stage sinks | Inverting second stage turns that into positive feedback | cmc drives the second-stage PMOS loads; cross-coupled sinks gated by o1p/o1n set the first stage's common mode |
| Differential phase margin 16 degrees | Ahuja buffer pole (NMOS cascode gm over Cc) below the crossing with an L = 0.5 um input pair at gm/Id of 15 | Input pair L = 1 um (gm/Id about 10) and 0.3 mA cascodes; margin 67 degrees or more |
| DC gain 63 dB | Sinks and folding PMOS in triode with the first cascode bias guesses | Cascode node set to 0.27 V and folding node to vdd - 0.33 V from triode-stack replicas; gain 79 dB |
| Output common mode 51 mV off | vbref replica widened, which raised vbref | Replica narrowed to W = 1.7 um; within 5 mV at every corner tried |
| Unit bench AC loop open | ngspice's `sw` switch is open in AC analysis | AC-only resistors beside the switches closed at t = 0 |
| Phase margin in hold 59.1 deg at ff_cold on the extracted core (63.4 deg on the schematic of the first cut) | The drawn core's wiring adds capacitance at the first-stage outputs and the cascode sources, about 3 deg at every corner | Cc from 0.74 to 0.80 pF (19.8 um square): 63.4 deg at ff_cold; the settling error at ss_cold went from 0.433 to 0.425 mV |
| Tail and steering switch 0.169 V at ss_cold, under 0.25 V | vsum from a pair replica on 13 kohm left the tail in triode with the common mode settled | Replica resistor 16 kohm: 0.249 V; then 17.9 kohm: 0.271 V at ss_cold (loop, schematic) |
| Unit bench outputs at 1.6 V with cmc held through 1 Tohm | CMFB switch leakage beat the 1 Tohm | cmc gets its switched-capacitor steady state at DC through a 1 GH inductor in that unit bench |

## Clock generator

| failure | cause | fix |
|---|---|---|
| Fast edge of 260 ps and 1.36 ps sigma at ss_cold | The long-channel low-threshold PMOS of the trim bypass loaded the gate output | Low-threshold NMOS bypass (24 um, shared drain) with a 1 um standard PMOS; 99 ps and 0.39 ps |
| Trim step of -30 ps | The bypass's channel charge loads the gate only while trim is low | A dummy channel of the same type on the gate output, switched on while trim is high |
| Trim step at ss_cold only 0.35 times the tt value | The bypass resistance rises 3.7 times at mid-rail at ss_cold | A small resistor balanced against the dummy channel, whose effect grows at ss |
| sx to hx window of 0.46 ns at ss_cold on X only | The hold gate came from a weak latch NOR and an inverter, 0.68 ns after ck | Stronger latch output, delays taken from the driver input through a mid-threshold inverter, low-threshold NOR pull-up |
| Windows varied too much across corners | The RC nodes fed gates with corner-dependent thresholds | Mid-threshold inverters, a 4:1 NOR, smaller RC delays and fewer gates on the delay paths |
| sxe and sxe_b both high for 0.76 ns when tracking restarts | The sxe_b gate's release pull-up was 1 um | 8 and 4 um pull-ups; sxe_b now falls 0.33 ns before sxe rises |
| Reset stopped every phase: no hold, no CMFB refresh, S2's boost capacitors uncharged | rst_n set the divider and gated off both channel enables | Reset leaves the divider running. A release flop (master open while ck is low, slave while ck is high, cleared by rst_n) holds a load pending from the release to the next ck rise. The load forces q low, so f loads 0 at the first ck fall, and it gates off X's enable before that edge |
| hx fell only 22 to 40 ps before hy rose | hx was released by f_b, an inverter after f, while hy was released by f itself | A second slave latch takes q while ck is low and drives f_b, so f and f_b switch at the same depth; one channel's h_b now rises 0.27 ns (tt) to 0.17 ns (ff_cold) before the other's h |
| Trim step 1.5 times larger at ss_cold than at tt | The trim resistor sat in series with the driver input, whose threshold near vdd turned the slowed edge into extra delay | Inverter, res_high_po and a switched bank (1x1 um MIM with a 1/0.9 um NMOS capacitor) on the node before a mid-threshold inverter, so the driver sees the same edge with trim high or low |
| Trim stage step 27 ps at tt and 1.41 times larger at ss_cold | The 4 um PMOS of the inverter ahead of the resistor added its own corner-dependent resistance | 16 um PMOS, a smaller bank and more of it in the NMOS capacitor, which is depleted during most of the edge at ss_cold; 10.06 ps at tt and 10.47 ps at ss_cold at S2's gate |
| Trim step 14.7 ps at ss_cold | The S1 and S3 delay RCs were tapped from the inverter that drives the trim resistor and loaded it | The RCs are tapped from se_b, after the driver |
| S2 to S1 window of 0.44 ns at ss_cold and 0.22 ns at ff_cold | The S1 RC was tapped from the se gate, so the three extra gates of the se_b path subtracted from it differently at each corner, and the inverters on the RC nodes had standard thresholds | RCs tapped from se_b, low-threshold devices in the inverters that read the RC nodes; the windows still run from 0.21 ns at ff_cold to 0.41 ns (S2 to S1) and 0.46 ns (S1 to S3) at ss_hot |
| xschem exited with code 10 on the pass-gate cell | Its symbol listed the output pin among the inputs | Output pin renamed y and drawn on the output side |
| Largest bootstrapped-switch voltage at tt rose from 2.13 V (S3 cascode Vds) to 2.28 V (S3 Vgd, channel X) with this clock generator | Not found: a release delay 0.4 ns longer gave 2.27 V and an S3 gap 50 ps narrower gave 2.28 V | Open |

## Benches

| failure | cause | fix |
|---|---|---|
| Held output 10 % larger than the input in a first whole-circuit run | The held value was read from grounded next-stage capacitors after their 80 um switches opened, so it carried the switches' channel charge | Banks sample on their bottom plates, and the held value is read across the capacitors as the bottom plates open |
| Output clipped, 2.4 Vpp differential | The sine amplitude was entered as the peak-to-peak value | `ain` is the differential peak, 0.6 V |
| Settle error dominated by the first samples after reset | The first two holds after reset start from the reset state | The compared record starts at the sixth sample |
| Loop bench analysed an open loop | 1 Tohm pins lose up to 0.5 V to junction leakage, so S3's bootstrapped gate sat discharged | 1 Gohm pins, with the bootstrapped gates pinned too |
| `meas` and node names failed inside ngspice loops | Braces are taken by the parameter parser, and a variable name runs on into a following dot | Node names and suffixes kept in whole `set` variables |
| Warped-time stimulus stopped ngspice with "PWL(expr, points...) only literal points are supported" | A B source's `pwl` takes numbers only, and its points named parameters | Each point that is an expression is put in braces, so the parameter parser turns it into a number first |
| The same stimulus then failed ngspice's parse-tree check | `pwl` was given an expression of `v(tw)` as its argument | One B-source node for the phase of each periodic table, and `pwl` of that node |
| Trim step moved by 0.3 ps between runs at 20 ps and 50 ps, and read 0.37 ps lower than the cubic crossing on the same run | `meas ... when` rounds the instant to 7 digits (0.1 ps at 560 ns) and draws a straight line between points | The deck writes S2's gate, and Python finds each crossing with a cubic through the two points on each side; the steps at 20 ps and 50 ps then agree within 0.08 ps |
| Settling error 1.89 mV at ss_cold | The next-stage banks' 20 um NMOS bottom-plate switches passing vdd/2 left a 1.9 ns time constant | Transmission gates of 80 um NMOS and 80 um PMOS, as strong as the top switches: 0.445 mV (settle at ss_cold, schematic) |
| Channel gain difference up to 0.312 % in the mismatch runs | The banks' residue differed between the channels under mismatch | The same stronger bottom switches: 0.0156 % worst of four runs at ss_cold |
| Loop run voided at ss_hot when no crossing was found | A `meas` that fails and that other lines use voids the run under signoff | The crossing is found on the vectors and a missing one prints a margin of -1000 deg |
| Loop bench outputs 7 to 23 mV from the transient's levels (`loop_op`) | The pinned summing-node levels passed through alterparam's 6 digits | Each pinned pair passed as its mean and its difference: still 11 mV at tt, all of it common mode, and up to 146 mV at ss_hot before the reset kept every phase running |
| Loop bench outputs still 14 to 41 mV off after the pairs were passed exactly, worse on the extracted core | The transient holds the summing nodes only to its own tolerance (reltol 1e-4 of about 1.1 V), and the open-loop gain of about 80 dB multiplies that at the outputs | The held channel's summing nodes and cmc get the DC equivalent of their capacitors (the transient's voltage across them, in series with 1 GH) and the DC loop closes as in hold: 0.3 to 3.8 mV |
| Loop bench's transient had no operating point at ff_cold with those capacitor equivalents in place (gmin and source stepping failed, the run went on for 14 CPU minutes) | The loop instance's summing nodes followed its outputs through the equivalents during the clocked transient too | The equivalents rest at fixed levels during the transient and take over for the loop analysis |
| Seven of the 22 crossing runs gave no figure | They ran niced beside a CI run, up to 16 processes on 8 cores, and passed signoff's 30-minute time-out of a run | Rerun with no other work beside them (`make crossings` of 2026-12-21T14:09Z): all 22 ran, the longest in about 40 minutes of wall time with eight at once |
| Loop run voided at ss_cold with a 50 ps step | The hold levels from the coarser transient left the loop instance's operating point for channel Y unconverged (gmin and source stepping failed) | The loop bench kept a 20 ps step until its boost capacitors got DC equivalents (below); since then it runs at 50 ps, within a tenth of every margin of the 20 ps figures at tt and ss_cold (`make step`, `runs/step.txt`) |
| Loop bench at ff, 1.62 V, 105 C (make crossings): 15.5 deg in hold and S3 at 19.3 kohm | The top plates of the on switches' boost capacitors were pinned through 1 Gohm to fixed levels, and the junction leakage of their n-wells (about a nanoampere there) pulled them about a volt low, so S3 was nearly off | Each top plate gets the transient's voltage across its boost capacitor in series with 1 GH from its bottom plate, which the switch's input device drives: 64.7 deg and 184 ohm there, and the same figures as before at tt (67.45 deg, 118 ohm) |
| Loop bench's operating point 6.41 mV (common mode) from the transient's outputs at ff, 1.62 V, 105 C (`loop_op`, make crossings) | Not found. In the clocked transient vbref sits at 1.015 and 1.025 V in X's and Y's holds against 1.039 V at the loop instance's DC operating point (printed by a copy of the loop deck), but giving the loop instance's vbref and vsum the transient's levels through 1 GH did not close the gap (signoff sim, 2026-12-21; no trial deck committed): a fixed source stopped the clocked transient at its first step at tt, ss_cold and ff_cold and left ss_hot at 3.87 mV, and a source that follows its line during the transient read 6.41 mV there and the same figures as before at tt and ss_cold | Not mended; listed in `signoff/pending` |
| The loop transient stopped at its first time point ("timestep too small") with the first form of those equivalents | Each switch of each channel had its own inductor, and for the switches of the other phase the node between the inductor and a 1e18 ohm resistor had no other path | One source and one inductor per switch and side, shared by the two channels through 1 ohm and 1e18 ohm, as for the summing nodes |

## Model bench

| failure | cause | fix |
|---|---|---|
| The noise analysis of the hold found no operating point (gmin and source stepping failed, then a transient operating point ran for minutes) | A noise analysis makes BSIM4 give every device its own source and drain nodes, and with those the clocked part of the loop deck (the next-stage bank's precharge switch against its gate source) is singular at the default gmin of 1e-12 S. The same failure came with and without a `reset` before the analysis, and with rshunt of 1e12 ohm | gmin of 1e-10 S for the noise analysis alone, which converges in seconds and makes no noise of its own; rshunt also converged at 1e9 ohm but its resistors are noisy |
| The transistor record of the model bench ran for 25 CPU minutes with nothing in its log and its memory growing | Its deck was named record.sp in the run's folder, and the sine deck includes the record's timing as `record.sp`, which ngspice looks for in the run's folder first, so the deck included itself | The model bench's decks are named model_NAME.sp |
| Loop figures differed between a hand run and signoff's run of the same deck (outputs 0.984 V against 0.917 V) | The hand run lacked signoff's start-up file, which sets `ngbehavior=hsa` | Hand runs take signoff's `.spiceinit` through SPICE_USERINIT_DIR |
| Model SNDR 56.88 dB at ss_hot against 57 dB (make sndr 2026-12-22T01:17Z and the CI run of e677d12) | The noise estimate of a held sample is 0.513 mV against the plan's 0.3 mV, almost all of it the amplifier's channel noise over its closed-loop band, so the noise alone is 58.4 dB below the signal and the image at the mismatch limits (-62.6 dBc) takes it under 57 dB. A copy of the loop deck with a per-device noise summary (run by hand at ss_hot, not committed) split the 0.50 mV of the hold: the four cross-coupled folding sinks (14/0.4 um) 0.31 mV, the folding PMOS sources 0.21 mV, the input pair 0.21 mV and the NMOS cascodes, whose sources carry the compensation capacitors, 0.18 mV; the next-stage bank 0.06 mV and the sampler in hold 0.06 mV. 1/f noise is 0.18 mV of it from 1 kHz, and in a run at the loop deck's t = 0 operating point at tt nearly half of the power lay above 300 MHz | Open: the amplifier's noise must come down (longer folding sinks at the same current, a larger Cc), which changes the drawn core |
| Model against the transistor record 1.20 LSB rms at ss_hot (0.70 LSB at tt), with the samplers' transfer from a run with an ideal amplifier stand-in that loaded each summing node with 0.26 pF | The record sampled 15.4 ps later (9.5 ps at tt) with a 0.09 % higher gain. S2's gate crossed its level at the same instant in both runs (235.9 ps after the ck fall at tt), and the samplers' run with the real amplifier in place read the record's skew (-57.4 against -56.8 ps at tt), so the difference lay in the summing nodes' load while S2 opens: the same stand-in with 0.08 pF read -37.7 ps and with 0.02 pF -28.0 ps, against -66.3 ps with 0.26 pF. The idle pair, whose tail is off, loads its summing nodes far less than its gate capacitance in hold. A rerun on the record's own tone moved nothing | The stand-in's input stage is the amplifier's own input pairs, kit devices sized and drawn as in dipsha_amp on a steered tail: 0.45, 0.71, 0.81 and 0.28 LSB at tt, ss_cold, ss_hot and ff_cold (CI run of e677d12) |

## Whole circuit

| failure | cause | fix |
|---|---|---|
| Trim step of 16.7 ps at S2's gate at ss_cold, against 9 to 12 ps, although the clock generator's output moved by 11.9 ps | The trim resistor also slows the edge, and S2 turns off low on that edge (its gate at vsum + Vth) | Trim resistors R6 and R11 from L = 3 to 2 um: 11.7 ps at ss_cold and 8.1 ps at tt at S2's gate; the step still grows 1.4 times from tt to ss_cold, so 10 ps at tt and at most 12 ps at ss_cold cannot both hold |
| First held sample after reset wrong by up to 0.4 V | While rst_n holds channel X in sampling, S2's boost capacitor has seen no edge, so the first sampling phase runs with S2 barely on | Records start after the sixth sample; the start-up row covers the recovery |

## Core layout

| failure | cause | fix |
|---|---|---|
| Generated devices had broken contacts ("Mcon width must be at least 0.17um") | The kit's contact and via helpers read the box in the current units, which the script had set to microns | Devices and vias are drawn with Magic's internal units |
| GDS structures were named after their file paths | `save build/layout/NAME` renames the cell to the path | The script works inside `build/layout` and saves by cell name |
| 72 met1 minimum-area errors in the CMFB | The unused poly contact of each small device is a met1 pad of 0.07 um2 | Both gate rows of every device get a met1 bar |
| Met3 minimum-area errors at the capacitor via stacks | A via2 and a via3 alone leave under 0.24 um2 of met3 | Each intermediate metal of a stack gets a 0.5 um square |
| Latch-up rules LU.2 and LU.3 | The cascode PMOS row was over 15 um from the only n-tap, and the second-stage NMOS over 15 um from the p-tap rail | A second n-tap row at the bottom of the n-well and a p-tap column beside each second-stage device |
| LVS: fn and fp merged, folding PMOS seen as one device | The fn riser started on the fp track of the upper quad row | The fn riser starts on the fn track |
| Local-interconnect width errors at the corners of the quad's substrate ring | The li of each side stopped short of the strip end, leaving a notch where two sides meet | The li of a tap strip runs past both ends of its contacts |
| Contact spacing errors where a p-tap column met the substrate rail | The column's contacts overlapped the rail's | The column starts above the rail and joins it on met1 |
| Extracted core cost 1.7 times the schematic's CPU time in every whole-circuit bench (settle at tt 520 s against 304 s) | The extraction kept each finger as a device of its own: 178 transistors in the amplifier against 21 | A flat extraction whose fingers `layout/fingers.py` merges into one instance a device, with every capacitance kept: 336 s and the same 0.0816 mV at tt |
| Channel offset difference up to 5.0 mV in four mismatch runs with the first merged extraction | Magic's own merge wrote each device as one finger with m, and copies made by m share one mismatch draw, so each pair device had the offset of a 5.75 um2 finger | Merged devices carry the total width with nf: 2.40 mV worst of the same four runs, against 2.49 mV on the schematic |

## CI time

Each attempt below was measured on the match deck of one mismatch run at ss_cold (sample 1 of the
sign-off unless named), the bench that makes up 55 % of a sign-off. Rows marked "outside signoff"
ran the deck by hand without signoff's start-up file, so without its `ngbehavior=hsa` mode; they
compare settings with each other, not with the sign-off. CPU seconds are user time, five to seven
runs sharing the machine, so compare them within a row only.

| attempt | CPU time | figures | kept |
|---|---|---|---|
| Benches reworked as F12 asks (16-sample match record with the trim steps, paused settle reference, monitor of the bootstrapped nodes only, 50 ps step) | sign-off about 20,600 core-seconds, CI 4781 s on a fresh clone of bab5b33 | every row as before | yes; the circuit had grown 30 % a run meanwhile (clock generator of 208 transistors, transmission-gate bank switches, extracted core) |
| `reltol=1e-3` against 1e-4 (outside signoff) | 187 s against 291 s | skew +2.082 ps against -1.160 ps, trim steps 0.3 to 0.4 ps longer | no: skew moves 3.2 ps against a tenth of its margin of 0.46 ps |
| `reltol=3e-4` (outside signoff) | 225 s against 291 s | skew -1.475 ps, 0.32 ps off | no: skew_trim's tenth of margin is 0.11 ps |
| `trtol=14` and `trtol=25` (outside signoff) | 246 s and 224 s against 291 s | skew 0.20 and 0.32 ps off, one trim step 0.52 ps shorter | no |
| Gear integration (outside signoff) | 403 s against 291 s, 31,790 time points against 24,935 | | no: slower |
| KLU solver in place of Sparse, ngspice's default here (a profile of the baseline run puts about a third of its time in Sparse's factorisation) | with signoff's start-up file: stopped after 528 CPU s against 390 s for the whole Sparse run; outside signoff: stopped after 52 CPU minutes | outside signoff its operating point did not converge (gmin and source stepping failed) | no: slower |
| The bench's breakpoint sources of the bank phases and the square wave removed (outside signoff) | 308 s against 309 s | | no: the time points cluster at the sampling edges, not at breakpoints |
| Device bypass (`bypass=1`) | 261 s against 309 s outside signoff; with signoff's start-up file on samples 1, 7, 11 and 14 the skew moved 0.02 to 0.24 ps | settle at ss_cold (signoff sim) 0.654 mV against 0.425 mV | no: settling fails |
| 100 ps maximum step in the match bench (signoff sim, no mismatch, ss_cold) | 404 s against 432 s at 50 ps and 607 s at 20 ps | skew 0.117 ps against 0.337 ps at 50 ps and 0.330 ps at 20 ps | no: 0.22 ps against skew_trim's tenth of margin of 0.11 ps |
| 50 ps maximum step in the loop bench, once its boost capacitors had DC equivalents | 346 s against 463 s at ss_cold | every figure within a tenth of its margin (`runs/step.txt`) | yes |
| The planted sampler fault aimed at the loop bench's tail-headroom row instead of the typical sine | the fault's rerun had been one sine of 1004 s alone at the end of CI | caught with 0.0016 V of headroom at tt (20 ps step, 1 Gohm pins) and 0.0097 V at ss_hot (the bench as it now is), against 0.25 V | yes |

With the two kept changes the fresh-clone CI of 1cb9a35 took 3459 s (spec check 3024 s, the
planted fault's check 364 s) and that of d7efb5f 3093 s (2629 s and 400 s), against 4781 s on
bab5b33.

What is left is the circuit's own cost: about 500 devices (two samplers of 96, the clock
generator's 208, the amplifier, CMFB, bias and the two banks) over about 21,000 accepted time
points in the 36 periods of a match run, most of them in the 2 ns after each falling ck edge. The
clock generator alone, driven by the same stimulus for the same 36 periods, takes 24,105 time
points and 84 CPU s, against 24,905 and 390 s for the whole circuit (both outside signoff with its
start-up file, two runs at a time, 2026-12-21). Its edges set the time points, and it costs about
a fifth of a run, so a smaller clock generator alone would not bring CI within 45 minutes: the 30
mismatch runs are 10,900 of the 20,600 core-seconds, and their length is set by R15 (one warm-up,
16 samples after release, a 16-sample record).
