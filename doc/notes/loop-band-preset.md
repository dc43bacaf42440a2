# Preset band and the flat end of the integral varactor

The integral varactors hardly tune below vi = 0.6 V (pfet_01v8_lvt with the n-well on vdd stays depleted there), so Ki falls towards zero at the low end of the vi range. With the oscillator core of 23:41, band 4 gives 3.978 GHz at vi = 0.9 V and at most 4.000 GHz at vi = 0.6 V. The loop in band 4 therefore parked vi near 0.6 V, where the integral path can no longer move the frequency, and the proportional path held the last few MHz with a static phase error. The error was +63 to +69 ps in every combination of transistor and behavioural pfd, pumps, lf and bias, including the fully behavioural loop with the fitted oscillator (benches/loop.py behavioural and settle, corner tt, band 4), and +58 ps and rising in the whole transistor loop (benches/loop.py whole, corner tt, band 4).

The whole bench now picks its preset band from open-loop pilots at vi = 0.9 V as the lowest-frequency band that still reaches 4.0 GHz there, so that the loop locks with vi above the middle, where Ki is 150 to 260 MHz/V. At tt this is band 3, which locks near vi = 1.2 V. Band 3 earlier drifted the wrong way at that vi, with the error held at +140 to +165 ps while vi rose from 1.199 V to 1.225 V (benches/loop.py whole, corner tt, pump netlist of 23:05), which the pump netlists since 23:41 no longer show.
