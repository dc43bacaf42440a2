# Static phase error exceeds 40 ps in some mismatch samples

In the sign-off run, 1 of the 10 mismatch samples at tt missed the specification's 40 ps. Sample 6 gave 44.8 ps, and the ten lay between 10.7 and 44.8 ps (`signoff sim pump --samples 10`, tt). Each sample holds four integral pumps, one for each held vi, and its figure is the worst of the four. The source and sink drains of those pumps swing between vrep and the output at every pulse, so the replica op-amp's offset moves their charge into vi, and a smaller switched node was the next attempt.

A cascode now sits between each current source and its switches, a 24/0.15 um pfet below the source and a 4/0.15 um nfet above the sink, with the same pair in the replica branch. The switched nodes then carry the cascode drains, about 0.4 of the source's drain capacitance and a tenth of the sink's. Two diodes fed with an eighth of the reference current set the cascode gates, which leaves the source about 0.2 V and the sink about 0.3 V at mid-range. The sinks were widened from 49.6 to 52 um, because code 9 lost 5% of its current once the cascode held their drains near 0.3 V.

The cascode did not clear the row. Ten samples at tt were run twice, first on the earlier bias cell with its xhigh_po core resistor and then on the present cells (`benches/pump.py --corner tt --seed N`). The two sets are different draws, because a changed bias cell changes the order of the mismatch draws, and neither set is paired with the old pump's samples.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Earlier bias, ps | 34.7 | 13.2 | 18.5 | 28.0 | 33.7 | 25.2 | 26.5 | 23.3 | 28.0 | 19.5 |
| Present cells, ps | 29.7 | 29.7 | 33.7 | 25.9 | 41.9 | 18.1 | 41.6 | 22.4 | 23.3 | 41.7 |

The first set passes and the second misses in samples 5, 7 and 10, by less than 2 ps each (run folders build/runs/pump_cascode2/pump/tt_seedN and build/runs/pump/tt_seedN). The 80 signed pump figures behind both sets have a mean of -7.0 ps and a spread of 16.9 ps rms. Three of the 20 samples exceed 40 ps, against 1 of 10 with the old pump, so the cascode has not measurably narrowed the spread.

The source of the spread is not yet found. With up and dn both on, the DC mismatch between the main and replica branches is 2.1% rms over 20 pumps (the currents deck of the pump bench with mismatch, seeds 1 and 2 at tt, run folders build/runs/pump_cascode2/dcmis_*), which gives about 7 ps rms over the 340 ps reset overlap. Four times the area in the source and its replica (128/1 um) took that mismatch to 1.3% rms on the same draws, but it has not been run through the pfd. The rest of the spread has not been traced to a device.

The cascode costs headroom at the top of the range. On a 1.71 V supply at ss and 125 C, the top of the balanced range fell from 1.591 to 1.557 V on the earlier bias, and a 16 um cascode gave only 1.522 V, so the cascode is 24 um wide (pump compliance deck at ss, run folder build/runs/pump_cascode/comp).

The cell was changed after both sets, with forcing at one quarter and a resistor in front of the op-amp's sensing input. Neither changes the held-output offset deck at DC, but the added resistor changes the order of the mismatch draws, and the ten samples have not been run on that cell.

## Sign-off run of the final pump

With the forcing at one quarter and the op-amp sensing through its series resistor, the ten samples
of the sign-off run at tt (revision 847fc76) gave 56.9 ps in sample 1 and 15.5 to 32.8 ps in eight
others. Sample 2 did not finish. The first deck of its offset search took 112 s, and the second ran for
the rest of the bench's 20 minutes without writing its log, so the search was cut by the time-out.
Neither the 56.9 ps nor the stall has been traced yet.
