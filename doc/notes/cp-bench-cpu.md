# CPU time of the pump bench

The pump bench took 23.9 CPU minutes at tt, ss and ff in the CI run of 85938ce, 16.5 of them in the
ten mismatch samples at tt. A sample runs the offset deck alone, and a run without mismatch adds the
currents, trim, loop, filter, compliance and forced-point decks. The offset deck is most of both.

| Deck, tt without mismatch | Before (s) | After (s) |
|---|---|---|
| currents at five held outputs | 17.6 | 2.4 |
| trim codes and forcing | 8.7 | 6.7 |
| replica loop gain and loop filter | 3.4 | 3.4 |
| offset deck | 73.7 | 72.8 |
| compliance sweeps at 1.71 V | 33.2 | 34.5 |
| forced points at 1.71 V | 2.1 | 3.3 |
| Whole run, CPU minutes | 2.31 | 2.05 |

The times are wall seconds of each deck in two runs side by side, and every figure of the two runs
agrees to its printed digits except the forced points at 125 C (10 uV and 0.3 nA). The currents deck
now steps one pump pair through the held outputs (note on the DC sweeps of the pump), and the forced
points are found by source stepping, which costs about a second (note on the pump bench at the
skewed corners). Over three corners that saves about 0.8 CPU minutes. A mismatch sample is unchanged
apart from the offset deck's stop before the first clock edge, which costs nothing measurable: the
ten samples at tt took 15.1 CPU minutes with the pfd of 22a7417, two at a time, against 16.5 in the
CI run, and gave the same zeros (8.3 to 43.3 ps, sample 4 over 40 ps at vi 0.8 V).

The offset deck's time goes into its transient, 88.6 ns at a step of at most 25 ps, about 2 s into
parsing the models and 5 to 7 s into its operating point. The following were tried on it and not
taken:

| Change | Result |
|---|---|
| Step of at most 50 ps | zeros move by up to 6.6 ps and some lines are refused (note on the sign-off's CPU time) |
| Device bypass (`bypass=1`) | transient about a third faster, but a cycle's charge moves by 0.05 to 0.12 fC |
| Saving only the six ammeter currents | the same record to the byte and no gain in time, memory 0.85 against 0.98 GB |
| Operating point by source stepping | 23 s against 5 to 7 s |
| Dynamic gmin stepping by factors of 100 | about 10% of an operating point, within the run-to-run spread |
| One warm cycle fewer | refuses a sample whose first skew moves by 0.13 fC a cycle (note on the static error read over the window) |

The runs are the pump bench at tt on 22a7417 and on the working tree of 2026-12-24 on 22a7417, with
the same pfd, and one-off copies of the offset deck at sf.
