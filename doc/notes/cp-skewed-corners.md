# Pump bench at the skewed corners

The pump's up half is built of pfets and its dn half of nfets, so the bench is also run at the
skewed process corners sf and fs, at 1.8 V and 27 C, outside CI. You run them as
`python3 benches/pump.py --corner sf` for the pump without mismatch and add `--seed N` for mismatch
sample N. Each sample runs the offset deck alone. The earlier bench, with its secant search of two
rounds, failed there in two ways: its forced-point deck read -7.2 V at sf and the bench exited, and
two of its ten samples at sf had not finished after 60 minutes. Both were reproduced with the bench
and cells of 71df9cb at sf.

## Results

Every run finished, and none had a failed measure or a refused record. The static error is the
zero of the integral pump's charge line, in ps of div after ref (negative is div ahead).

| Run | vi 0.8 V | vi 1.2 V | vi 1.5 V | Static error | CPU minutes |
|---|---|---|---|---|---|
| sf, no mismatch | -3.0 | -16.3 | -6.0 | 16.3 | 1.87 |
| sf sample 1 | -21.6 | -8.1 | +2.7 | 21.6 | 1.45 |
| sf sample 2 | -27.7 | -22.2 | -18.0 | 27.7 | 1.29 |
| sf sample 3 | +1.0 | -51.5 | -8.5 | 51.5 | 1.31 |
| sf sample 4 | +60.3 | +10.6 | -16.5 | 60.3 | 2.49, a second deck at +20, +60, +100 ps |
| sf sample 5 | +8.7 | -17.7 | -30.4 | 30.4 | 1.14 |
| sf sample 6 | -17.6 | +1.9 | +19.0 | 19.0 | 1.16 |
| sf sample 7 | -6.2 | -15.0 | -31.8 | 31.8 | 1.23 |
| sf sample 8 | +3.9 | -6.5 | +27.3 | 27.3 | 1.19 |
| sf sample 9 | +2.1 | -11.9 | +20.6 | 20.6 | 1.28 |
| sf sample 10 | +18.4 | -4.5 | -8.5 | 18.4 | 1.20 |
| fs, no mismatch | -11.9 | +3.4 | -3.1 | 11.9 | 2.19 |
| fs sample 1 | -41.7 | +1.7 | +16.6 | 41.7 | 1.48 |
| fs sample 2 | -34.7 | -4.4 | -16.6 | 34.7 | 1.20 |
| fs sample 3 | -16.9 | -38.4 | -4.6 | 38.4 | 1.41 |
| fs sample 4 | +40.0 | +31.7 | -19.2 | 40.0 | 2.82, a second deck at +2, +42, +82 ps |
| fs sample 5 | -11.2 | +13.9 | -19.7 | 19.7 | 1.23 |
| fs sample 6 | -18.6 | +20.2 | +31.5 | 31.5 | 1.34 |
| fs sample 7 | -16.4 | +8.9 | -14.2 | 16.4 | 1.29 |
| fs sample 8 | -5.0 | +18.7 | +33.9 | 33.9 | 1.09 |
| fs sample 9 | -1.3 | +1.6 | +29.7 | 29.7 | 1.15 |
| fs sample 10 | +1.7 | +14.9 | -5.2 | 14.9 | 1.06 |

Each corner took about 16 CPU minutes in all, 15.6 at sf and 16.3 at fs.

Without mismatch the skew of the opposite halves costs little: 16.3 ps at sf and 11.9 ps at fs
against 8.3 ps at tt. With mismatch three samples lie over the specification's 40 ps, samples 3 and
4 at sf and sample 1 at fs, and sample 4 at fs reaches 39.99 ps. At tt the same sample 4 is the worst
(43.3 ps in the CI run of 85938ce), so the skewed corners widen the spread that the pfd's output
paths are taken to set. The sign-off judges this row at tt only.

At 1.71 V the forced points lie at 1.525, 1.431 and 1.294 V at sf (-40, 27 and 125 C) against a
balanced top of 1.563 V, a margin of 39 mV, and at fs the margin is 293 mV.

The runs are the pump bench on the working tree of 2026-12-24 on 22a7417, with the pfd of that
revision, one thread for each ngspice run and three runs side by side. The same 22 runs made before
the forced deck's source stepping and the offset deck's early stop (below) gave the same zeros within
0.001 ps.

## Forced point at -7.2 V

The forced-point deck drives the proportional pump's forcing current into a filter and reads vp by
an operating point at -40, 27 and 125 C. At sf and 27 C the earlier bench found vp at -7.198 V and
vcm at 3.354 V, above the supply, and the bench stopped because -7.2 V lies outside its sweep. In
that solution Rp's body nodes sit at -20.6 and +16.7 V. The kit writes the xhigh_po body as
rbody (1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2)) with bp2 = -0.1228, so its value falls towards zero
and turns negative at tens of volts across it, and the circuit gains a second DC solution far outside
the rails. Gmin stepping reached it whether or not a direct Newton solve was tried first. With the
cells of 22a7417 the same deck lands on 1.431 V, and nothing in it keeps it there.
A .nodeset on the filter nodes had no effect, since the gmin steps take over, and a DC sweep of the
forcing input found the false solution again, because every sweep point of these pumps falls back to
gmin stepping (note on the DC sweeps of the pump).

The deck now finds each operating point by source stepping (`gminsteps=0` with `noopiter`), which
ramps every source from zero as at power-up. On the cells of 71df9cb at sf it gives 1.426 V at 27 C
and the same 1.509 and 1.288 V at -40 and 125 C. On the cells of 22a7417 at tt, ss, ff, sf and fs it
agrees with gmin stepping within 40 uV and 5 nA (worst at sf and -40 C), and the deck takes about 3 s
in place of 2 s.

Every operating point that the bench reads (currents, trim and forcing, forced points) is also
written out, and a node more than 0.3 V outside the rails fails the bench, naming the deck and the
node.

## Stalled samples

With the bench of 71df9cb at sf, ten samples run two at a time, samples 3 and 9 did not finish
their first offset deck: they were stopped after 25.0 and 7.9 CPU minutes, where that deck takes
about 1.5. The other eight finished in 2.6 to 3.9 CPU minutes.

The crawl starts at time zero, before any clock edge, with the pfd held in reset. In its first 1.2 ns
the deck of sample 9 took 110 time points, 22 of them rejected, and 2494 Newton iterations. Every
healthy deck takes 63 time points there, none rejected, and about 165 iterations. Each 25 ps step
fails Newton, is cut to 3.1 ps and grows back. In both samples the deck's fourth instance, vi 1.5 V, sets it
off, because the same deck cut after its third instance runs normally. The following made no difference:

| Change to the stalled deck | Result |
|---|---|
| Operating point from gmin stepping alone (`noopiter`) | same operating point, no node outside the rails, same crawl |
| vi of that instance at 1.45 or 1.55 V | same crawl |
| Newton limit of 40 iterations a step, gmin 1e-11, rshunt 1e12 | same crawl |
| 2 fF on every node inside that instance's bias cell, either pump or pfd, at the cell's own level | same crawl |
| That instance's pump sense resistor as a plain 870 kohm resistor | same crawl |

The node that fails to converge has not been found. The crawl depends on the draws of one instance,
not on the skews or the operating point, so the present deck, whose instances sit at 0.8, 1.2 and
1.5 V and draw differently, does not show it in the twenty samples above. Nothing in it rules the
crawl out, though, so the offset deck now stops at 1.2 ns, before the earliest divider edge, counts
its time points and ends itself above 96, twice the 48 that the window holds at the 25 ps step
limit. The bench then fails, naming the sample and the deck. Most decks take 63 points there.
Sample 2 at tt takes 74, with 4 steps rejected and about 8 Newton iterations a point against 2.6, and
its whole deck still finishes in about 2 CPU minutes, so a first limit of 72 failed it and was
raised. The stop leaves every figure as it was to the printed digit. The stalled deck of sample 9
with that check ended after 32 s of CPU time with 110 points.

## With the resized pfd, taken out

The same runs on revision 496e6e6, whose pfd had its output paths sized for matching and whose
offset deck reruns a crawling deck with plain trapezoidal steps, finished every sample without a
failed measure, a refused record or a rerun, and every sample lay within 40 ps. That pfd was taken
out again, because the loop bench's pilot at ff found no operating point with it (note on the pfd's
output paths), so the figures above, with the first-cut pfd, are those of the cell as it stands.

| Run | sf zeros at vi 0.8 / 1.2 / 1.5 V | sf static error | fs zeros at vi 0.8 / 1.2 / 1.5 V | fs static error |
|---|---|---|---|---|
| no mismatch | -9.5 / -16.0 / -1.5 | 16.0 | -4.6 / -0.6 / -7.8 | 7.8 |
| sample 1 | -3.5 / -13.6 / +17.3 | 17.3 | +1.9 / -6.5 / +1.4 | 6.5 |
| sample 2 | -12.4 / -19.4 / -5.3 | 19.4 | -3.6 / -0.2 / -15.9 | 15.9 |
| sample 3 | -16.3 / -10.4 / -21.6 | 21.6 | -8.5 / +2.0 / -16.9 | 16.9 |
| sample 4 | +7.2 / -2.4 / +3.0 | 7.2 | +13.6 / +6.4 / -2.3 | 13.6 |
| sample 5 | +6.4 / -22.2 / +15.0 | 22.2 | +12.3 / -4.4 / +8.4 | 12.3 |
| sample 6 | +4.3 / +13.9 / +8.5 | 13.9 | -0.7 / +26.3 / -1.5 | 26.3 |
| sample 7 | -7.0 / -7.9 / -1.5 | 7.9 | -3.6 / +2.1 / -12.1 | 12.1 |
| sample 8 | -18.6 / -8.4 / -12.4 | 18.6 | -8.3 / +16.2 / -30.5 | 30.5 |
| sample 9 | -11.1 / -21.7 / -17.2 | 21.7 | -10.1 / -2.5 / -25.4 | 25.4 |
| sample 10 | +1.5 / -16.2 / -4.0 | 16.2 | +11.8 / -5.5 / -13.8 | 13.8 |

The ten samples took 19.6 CPU minutes at sf and 16.8 at fs, with two runs side by side while the
sign-off ran on the same machine.
