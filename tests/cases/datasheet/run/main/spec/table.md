| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential gain, pins to outputs | at least 30 | 35.364 | dB | slow | 35.364 | 38.129 | met on the schematic |
| group delay variation, peak to peak | at most 25 | 17.578 | ps | slow | 8.0197 | 17.578 | met on the schematic |
| vertical eye as a share of the swing | at least 70 | 96.5 | % | slow | 96.5 | 98.184 | met on the schematic |
| comparator input offset, standard deviation | at most 3 | 1.9253 | mV | tt, sigma of 20 samples | 1.9253 | 1.9253 | met on the schematic |
| magnitude of the input offset after the trim | at most 1 | 0.61104 | mV | tt sample 2 | 0.15706 | 0.61104 | met on the schematic |
| input offset before the trim, reported | no limit | -2.1611 | mV | tt sample 1 | -2.1611 | -0.74531 | measured on the schematic (stretch) |
| worst setup slack of the routed logic | at least 0 |  | ns |  |  |  | not measured |
| trim step at 105 C over the trim step at -20 C | at least 0.98, at most 1.02 | 0.9889 |  | slow sample 1 | 0.9889 | 1.0091 | met on the schematic |
