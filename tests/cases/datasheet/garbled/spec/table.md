| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency reached over all bands and control voltages | at most 3.9 | 3.8082 | GHz | ff | 3.54 | 3.8082 | met on the schematic |
| First-harmonic amplitude equations against ngspice, worst point | at most 15 | 11.12 | % | tt | 11.12 | 11.12 | met |
| Lock held, with vp and vi inside the range where the pumps' up and down currents agree within 5% and vi inside the window of the vi monitor, along a temperature ramp from -40 to 125 C and back, at the corner's process and supply (1 = held) | at least 1 | 0 |  | ss | 0 | 1 | missed on the schematic |
| Integrated jitter 10 kHz to 62.5 MHz, estimate from .noise and the impulse sensitivity function | at most 1.5 |  | ps |  |  |  | not measured |
| Integrated jitter, stretch goal | at most 1.2 |  | ps |  |  |  | not measured (stretch) |
| Static phase error before trim with pump mismatch, every sample | at most 40 | 43.325 | ps | tt sample 4 | 30.5949 | 43.325 | missed on the schematic |
| Oscillator cycles per reference cycle, ten cycles on transistors started in lock | at least 32, at most 32 | 32 |  | tt | 32 | 32 |
| Cases run by the logic bench, calibration failure among them | at least 6 | 24 |  | tt | 24 | 24 | met |
