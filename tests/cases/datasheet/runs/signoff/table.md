| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SNDR of the 64-sample transistor record at 29.0625 MHz, fs/2 tone excluded, typical | at least 57 | 80.8 | dB | tt | 80.8 | 80.8 | met on the schematic |
| SNDR of the 64-sample transistor record at 29.0625 MHz, fs/2 tone excluded, every corner | at least 57 | 67.4 | dB | ss_cold | 67.4 | 82.4 | met on the schematic |
| differential settling error at the end of every hold phase, alternating 1.2 V steps at 60 MS/s | at most 0.59 | 0.4249 | mV | ss_cold | 0.0845 | 0.4249 | met on the schematic |
| phase margin of the differential loop in hold, worst of channel X and Y | at least 60 | 63.4 | deg | ff_cold | 63.4 | 73.6 | met on the schematic |
| phase margin of the common-mode loop in hold, worst of channel X and Y | at least 60 | 90.1 | deg | ss_cold | 90.1 | 93.6 | met on the schematic |
| from the end of the supply ramp until every held output is within 1 LSB of its final value | at most 1000 | 108.4 | ns | ss_cold | 58.38 | 108.4 | met on the schematic |
| channel offset difference, output-referred, before the black clamp | at most 6 | 2.4881 | mV | ss_cold sample 22 | 0.0225 | 2.4881 | met on the schematic |
| channel offset difference, stretch | at most 3 | 2.4881 | mV | ss_cold sample 22 | 0.0225 | 2.4881 | met (stretch) |
| channel gain difference | at most 0.1 | 0.02022 | % | ss_cold sample 23 | 7e-05 | 0.02022 | met on the schematic |
| sampling-instant skew, both trim pins low | at most 15 | 5.816 | ps | ss_cold sample 19 | 0.183 | 5.816 | met on the schematic |
| sampling-instant skew at the best trim setting | at most 6 | 5.119 | ps | ss_cold sample 15 | 0.183 | 5.119 | met on the schematic |
| model SNDR at 29.06 MHz, fs/2 tone excluded, noise from .noise, gain difference and trimmed skew at their limits | at least 57 | 59.3 | dB | ss_hot | 59.3 | 59.3 | met |
| model SFDR at 29.06 MHz | at least 64 | 63.1 | dBc | ss_hot | 63.1 | 63.1 | missed (stretch) |
| rms difference between the model's and the transistors' held outputs over the 64-sample record | at most 1 | 0.34 | LSB | ss_cold | 0.18 | 0.34 | met |
| mean power from vdd and the reference inputs over the 64-sample record | at most 14 | 5.52 | mW | tt | 5.52 | 5.52 | met on the schematic |
| failed checks of the control logic's bench around the model, with the Icarus reset test | at most 0 |  | count |  |  |  | not measured |
| worst setup or hold slack of the routed control logic at slow and fast corners with a 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| routing and DRC violations of the routed control logic | at most 0 |  | count |  |  |  | not measured |
| bounding box of the shared amplifier's layout | no limit | 8605.5 | um2 | the bounding box of dipsha_amp | 8605.5 | 8605.5 | measured (stretch) |
| bounding box of the common-mode feedback's layout | no limit | 2501.3 | um2 | the bounding box of dipsha_cmfb | 2501.3 | 2501.3 | measured (stretch) |
| distance of the loop bench's operating point (outputs) from the transient's hold levels | at most 5 | 3.87 | mV | ss_hot | 0.3 | 3.87 | met on the schematic |
| tail and steering switch together, with the input pair's gates at their hold level | at least 0.25 | 0.266 | V | ff_cold | 0.266 | 0.334 | met on the schematic |
| next-stage load switch at the hold level, so that the held value on its capacitors settles | at most 150 | 136.2 | ohm | ss_cold | 14.0 | 136.2 | met on the schematic |
| vdd less the largest Vgs, Vgd or Vds of the devices on the samplers' bootstrapped nodes over the sine record | at least 0 | -0.55 | V | tt | -0.55 | -0.17 | missed on the schematic |
