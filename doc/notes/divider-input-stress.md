# First-stage switch gates above 1.95 V on the real tank

The tail-less oscillator falls to about 0 V and rings up to about 1.2 V above its tap, so at ff in band 0 each tank side reached 2.12 V (vp at vdd) with the tap fed straight from vosc. The first stage coupled that swing onto its switch gates through 60 fF at about 0.86 and biased them at 0.53 vdd, so the gates reached 2.00 V against vss (build/runs/inputs/explore_ff_b0_base/explore.sp, ff, band 0, the cells as they stood).

The coupling capacitor is now 45 fF against switches widened from 4 to 6 um, so the divider passes about 0.75 of the tank swing, and the gates sit at 0.48 vdd. The wider switches keep the tail in saturation at the lower bias. The results are listed below.

| Check | Run | Result |
|---|---|---|
| Gate peak, tap fed straight from vosc | build/runs/inputs/explore_ff_b0_direct_final, ff, band 0 | 1.76 V |
| Worst pair of the first stage, current oscillator | benches/divider.py --stress, ff, band 0 and 7 | 1.79 V (latch output to vss) |
| Input capacitance | benches/divider.py, tt and ss sine runs | 11.5 to 11.9 fF a side |
| Smallest swing that divides | benches/divider.py --margin, ss | 0.3 V peak at 3.5 GHz, 0.4 V at 4.5 GHz |
