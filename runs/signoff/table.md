| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SNDR of the 64-sample transistor record at 29.0625 MHz, fs/2 tone excluded, typical | at least 57 | 80.922 | dB | tt | 80.922 | 80.922 | met on the schematic |
| SNDR of the 64-sample transistor record at 29.0625 MHz, fs/2 tone excluded, every corner | at least 57 | 67.224 | dB | ss_cold | 67.224 | 82.802 | met on the schematic |
| differential settling error at the end of every hold phase, alternating 1.2 V steps at 60 MS/s | at most 0.59 | 0.4249 | mV | ss_cold | 0.0845 | 0.4249 | met on the schematic |
| phase margin of the differential loop in hold, worst of channel X and Y | at least 60 | 63.404 | deg | ff_cold | 63.404 | 73.595 | met on the schematic |
| phase margin of the common-mode loop in hold, worst of channel X and Y | at least 60 | 90.073 | deg | ss_cold | 90.073 | 93.64 | met on the schematic |
| from the end of the supply ramp until every held output is within 1 LSB of its final value | at most 1000 | 108.38 | ns | ss_cold | 91.72 | 108.38 | met on the schematic |
| channel offset difference, output-referred, before the black clamp | at most 6 | 2.8467 | mV | ss_cold sample 7 | 0.0015 | 2.8467 | met on the schematic |
| channel offset difference, stretch | at most 3 | 2.8467 | mV | ss_cold sample 7 | 0.0015 | 2.8467 | met on the schematic (stretch) |
| channel gain difference | at most 0.1 | 0.02988 | % | ss_cold sample 3 | 0.00022 | 0.02988 | met on the schematic |
| sampling-instant skew, both trim pins low | at most 15 | 10.49 | ps | ss_cold sample 7 | 0.222 | 10.49 | met on the schematic |
| sampling-instant skew at the best trim setting | at most 6 | 4.986 | ps | ss_cold sample 11 | 0.222 | 4.986 | met on the schematic |
| model SNDR at 29.06 MHz, fs/2 tone excluded, noise from .noise, gain difference and trimmed skew at their limits | at least 57 | 56.877 | dB | ss_hot | 56.877 | 56.877 | missed on the schematic |
| model SFDR at 29.06 MHz | at least 64 | 66.724 | dBc | ss_hot | 66.724 | 66.724 | met on the schematic (stretch) |
| rms difference between the model's and the transistors' held outputs over the 64-sample record | at most 1 | 0.8115 | LSB | ss_hot | 0.2791 | 0.8115 | met on the schematic |
| mean power from vdd and the reference inputs over the 64-sample record | at most 14 | 5.5327 | mW | tt | 5.5327 | 5.5327 | met on the schematic |
| failed checks of the control logic's bench around the model, with the Icarus reset test | at most 0 | 0 | count | tt | 0 | 0 | met |
| worst setup or hold slack of the routed control logic at slow and fast corners with a 5 % derate | at least 0 | 0.1571 | ns | tt | 0.1571 | 0.1571 | met |
| routing and DRC violations of the routed control logic | at most 0 | 0 | count | tt | 0 | 0 | met |
| bounding box of the shared amplifier's layout | no limit | 8605.5 | um2 | the bounding box of dipsha_amp | 8605.5 | 8605.5 | measured (stretch) |
| bounding box of the common-mode feedback's layout | no limit | 2501.3 | um2 | the bounding box of dipsha_cmfb | 2501.3 | 2501.3 | measured (stretch) |
| distance of the loop bench's operating point (outputs) from the transient's hold levels | at most 5 | 3.8693 | mV | ss_hot | 0.27999 | 3.8693 | met on the schematic |
| tail and steering switch together, with the input pair's gates at their hold level | at least 0.25 | 0.2639 | V | ff_cold | 0.2639 | 0.33368 | met on the schematic |
| next-stage load switch at the hold level, so that the held value on its capacitors settles | at most 150 | 136.41 | ohm | ss_cold | 13.853 | 136.41 | met on the schematic |
| vdd less the largest Vgs, Vgd or Vds of the devices on the samplers' bootstrapped nodes over the sine record | at least 0 | -0.55663 | V | ss_hot | -0.55663 | -0.173 | missed on the schematic |
