# Model against the transistor loop

The first comparison of lacus.model with the settling run at tt differed by 22% of the step, with the model slower through most of the response (`python3 benches/loop.py loop --corner tt`, cells of 15:00). Two properties of the transistor loop were missing from the model's parameters.

## Capacitance of the control nodes

A single pump pulse of 17.6 fC moved vp by 12.5 mV in the settling run, so vp carried about 1.4 pF and not the 0.40 pF of Cp. The pump's output added about 1 pF to each control node, because the replica op-amp's sensing input sat on `out`. An AC run of one idle pump on its bias gave 0.92 pF at 1 MHz and 1.17 pF at 16 MHz, with a negative real part of about -3 uS near 4 MHz, which put Rp's pole near 6 MHz instead of 20 MHz.

The loop bench therefore measures Rp and the capacitance of vp and of vi with the filter and both idle pumps on them, and gives those values to the model. On the same record the difference fell to 11.1% of the step. The pump's sensing input now sits behind a series resistor and Cp is 0.10 pF, and the node run gives 0.144 pF on vp and 16.0 pF on vi at tt. In the whole loop the varactors add about 0.45 pF to vp, which the node run leaves out.

## Charge of a pulse

With their outputs held, the pfd and pumps deliver 1.12 to 1.51 times the DC current times the skew for skews of 100 to 340 ps of either sign (benches/pulse_gain.sp at tt). The pfd widens a 340 ps skew to 366 ps at its outputs, and a short pulse of the pump carries more than its DC current. The ratio changes little with the size of the skew, so it acts as a gain of the phase detector and pumps, about 1.27 at every corner. A lead and a lag give different ratios, and their difference is a fixed charge a cycle that sets the static phase error.

The bench runs skews of 100, 200 and 340 ps of both signs at the run's own vp and vi and passes the mean ratio of each pump to the model as its pulse gain. On the record of the settling run on the cells of 15:58 this took the difference from 30.6% to 4.6% of the step (recomputed from that run's saved record with gains of 1.28 on each pump, measured at its state with skews of 200 ps of both signs).
