# Preset band and the integral pump near vi = 1.2 V

After the oscillator core was resized, band 3 reached 4.0 GHz only at vi = 1.21 V. The whole loop then held a phase error of +140 to +165 ps, with div lagging, while vi kept rising from 1.199 V to 1.225 V in 240 ns (benches/loop.py whole, corner tt, band 3). A lagging divider must lower vi, so the integral path delivered a net source of about 0.3 uA against its own error at that vi, and the loop could not settle.

The whole bench now picks its preset band from open-loop pilots at vi = 0.9 V and takes the band whose frequency there is nearest 4.0 GHz, as the band search would, so that vi locks near the middle of its range. The integral pump's net current at vi above 1.1 V is left to the pump bench.
