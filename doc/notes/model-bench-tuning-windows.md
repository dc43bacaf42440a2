# Short tuning windows of the model bench

To keep the model bench within its CPU allowance, each oscillator run holds a control point for 3.6 ns (0.3 ns ramp, 0.9 ns settling, 2.4 ns count window) after an 8 ns start-up, against 5 ns windows in the vco bench. A run of bands 0 and 7 at tt with 6 ns segments and 4 ns windows gave the same frequencies within 0.1 MHz at every point (first-cut cells, run folders build/runs/model_dev/tt/short0 to long7). Every window is also split in two halves whose periods must agree within 0.2%, so a point that is still settling fails the run instead of being read.

The start-up was 6 ns at first. At ss and -40 C, band 7 of the repaired oscillator was still speeding up by 0.3% in the last 2.4 ns before the first count, and the settling check stopped the run (frequency still moving at 6.00 ns). The oscillator settles after about 4.5 ns there, so the start-up is now 8 ns, as in the vco bench.

A half window must hold three rising crossings at the lowest band, which is why the window is 2.4 ns and not 2 ns. At 2 ns, band 7 at tt failed with only three crossings in a half window.

The runs keep 50 time steps a cycle. At 35 steps a cycle every frequency came out about 5 MHz low (bands 0 and 7 at tt, run folders build/runs/model_dev/pts), which is most of the 7.8 MHz resolution of a band count.

With the node capacitance and pulse gain decks added, a whole corner (three temperatures with eight bands each) takes 8.1 to 9.8 CPU minutes (`python3 benches/model.py --corner tt`, ss and ff, two ngspice runs at a time), of which the oscillator runs take about half and the pulse deck about 0.8 minutes a temperature.
