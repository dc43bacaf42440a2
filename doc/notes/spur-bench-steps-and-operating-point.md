# Spur bench: time step and false operating point

The first cut of the `spur` bench ran its lock deck at the pump bench's 25 ps step limit, with four
cycles a run and the operating point from gmin stepping. Two runs failed, and each failure came from
the simulation, not from the circuit.

## Charge that moved from cycle to cycle

At tt, sample 2 with div 35.4 ps ahead of ref, and at ff, sample 2 with div 16.0 ps ahead, the
integral pump's charge in the last cycle differed from the cycle before by 0.27 and 0.32 fC, above the
0.1 fC that the bench takes as settled, and the bench stopped. The earlier cycles of the tt run agreed
to 0.001 fC. The pumps' current spike at each pulse lasts about 50 ps, and at the 25 ps limit it fell
on two or three time points whose phase drifted from cycle to cycle, so the trapezoidal sum of the
charge changed with it. The same tt deck at a 12.5 ps limit gave 0.484, 0.483 and 0.482 fC in its
last three cycles, and took 12.5 s of CPU time against 25.0 s at 25 ps, whose steps at the edges
failed Newton and were cut. On five other runs at tt the 12.5 ps limit took 0.96 to 2.1 times the CPU
time of the 25 ps one, and moved the charges by up to 0.16 fC and the ripple on vp by up to 11%.

Fix: the lock deck is held to 12.5 ps, and a run is three cycles, the first left out, the charges
read on the last two and the harmonics on the last. Its early stop counts 192 time points before the
first clock edge, twice the 96 of the 12.5 ps steps there, and its pace check allows 90 points a
nanosecond and 800 behind.

## False operating point with mismatch at ff

With the 12.5 ps step, sample 2 at ff failed the same check by 0.42 fC. Its record held vp at
-8.2 V, vcm at 3.4 V and 168 mA in the proportional pump's ammeter: gmin stepping had found the second
DC solution that the kit's xhigh_po law gives Rp at tens of volts across it, which the pump bench's
forced deck once found at sf (note on the pump bench at the skewed corners).

Fix: the lock deck finds its operating point by source stepping (`noopiter gminsteps=0`). The same
deck then starts with vp, vi and vcm between 1.168 and 1.174 V, and its charges settle to 0.003 fC.
The bench also fails a lock run whose vp, vi or vcm leaves the rails by more than 0.3 V, and a gain
run whose tap, vcm, vp or vi does, naming the node.

The runs are `python3 benches/spur.py --corner tt` and `--corner ff`, and those decks rerun by hand
in their run folders, on the working tree of 2026-12-24 on fc8ac80.
