# Tuning sweep's vi grid at the window's trips

The tuning deck (benches/model_tuning.sp) sweeps each band on a vi grid that lacus/blocks.py builds from the corner's own filter run: both exit trips, equal steps of at most 0.1 V from the bottom trip up to vcm, the search level, two points 0.05 and 0.25 V below the bottom trip and one 0.1 V above the top trip. Every band of a corner and temperature is swept on the same grid. The start-up holds vp at vcm and vi at the search level, which is the band search's count point, so f_count and the search level's point on each vi curve come from the start-up. The vp steps are taken with vi at vcm, and the vi point at vcm gives the vp curve its centre.

## What failed

The first grid had fixed points at 0.3, 0.6, 0.9, 1.2 and 1.5 V. The bottom trip (0.998 V at ss and -40 C) and the integral varactor's turn-on lay inside one 0.3 V step, so the model's monotone cubic guessed the frequency and Ki at the window's bottom, where the calibration and the drift rows read them. Against a staircase of vi in 0.025 V steps on the same deck, run once outside the benches on the working tree of 2026-12-24 on 01cdab1 (bands 0 and 7 at ss and -40 C with vcm taken as 1.2475 V, band 3 at tt, band 0 at ss, band 7 at ff), the cubic on the first grid was 0.4 to 2.0 MHz off at the bottom trip and Ki there up to 24% off.

| Grid | f at the bottom trip | Ki at the bottom trip | Largest f error in the window | Largest Ki error in the window |
|---|---|---|---|---|
| 0.3 V points | 0.4 to 2.0 MHz | 0.4 to 23.5% | 1.05 to 1.99 MHz | 11.1 to 25.0% |
| trips, 0.1 V steps, 0.05 and 0.25 V below, 0.1 V above | below 0.01 MHz | 0.1 to 0.9% | 0.12 to 0.34 MHz | 1.7 to 4.5% |

A point 0.1 V below the trip instead of 0.05 V left Ki at the trip 5 to 13% low, because the cubic's slope at a point is a harmonic mean of its neighbouring secants. Without the deeper point the continuation below the window kept the knee's slope and read up to 36 MHz high 0.4 V down, and without the point above the top trip Ki there was 4.8% high at ss. The 0.3 V point itself is not needed, as Ki is under 1 MHz/V there. tests/test_tuning_grid.py holds the new grid to 0.2 MHz and 5% at the trip on a synthetic knee where the 0.3 V grid misses by more than 1 MHz and 10%.

## Settling and CPU time

The start-up kick is now 1 pC between the tank lines instead of 0.4 pC into one line. With the old kick, band 7 at ss and 125 C was still 1.4 MHz above its settled frequency at the end of the 8 ns start-up. With the new kick the start-up settles within 0.1 MHz by about 4 ns at ss and 125 C, ss and -40 C and ff, so it is 6 ns long. Each later segment is 2.8 ns (0.3 ns ramp, 0.3 ns wait, 2.2 ns read), against 3.6 ns. Against segments of 8 ns on the same grid, the vp and vi points of band 3 at ss and 125 C are within 0.21 MHz. Band 7 there, counted only at that corner, reads 1.3 MHz high at vcm after the 0.35 V step from the top trip, as the first deck did (1.4 MHz).

A band run is 34 ns of simulated time for nine vi points (31.2 ns for eight), against 33.2 ns, and a count run 6 ns against 8 ns. Run side by side on two cores three times, a band run of band 3 took 15.3 s at ss and 15.9 s at tt against 15.2 and 14.9 s before, and a count run 3.3 and 3.8 s against 4.3 and 4.4 s. Summed over a bench's band, count and pilot runs, the time points written fell at every bench and corner measured, and the CPU time fell at all but the drift bench at ss, where it is within the runs' scatter.

| Bench and corner | Bands swept before | Bands swept after | Time points before | Time points after | CPU before (min) | CPU after (min) |
|---|---|---|---|---|---|---|
| model, tt | 1 to 5 | 1 to 5 | 49238 | 46280 | 1.53 | 1.40 and 1.51 |
| model, ss | 0 to 3 | 0 to 3 | 43456 | 41218 | 1.38 | 1.06 |
| model, ff | 2 to 7 | 2 to 7 | 56868 | 55536 | 1.72 | 1.61 |
| drift, tt | 1 to 5, 1 to 5, 0 to 5 | 1 to 5 at each | 155344 | 135610 | 4.80 | 4.20 |
| drift, ss | 0 to 3 at each | 0 to 3 at each | 130368 | 123654 | 4.98 | 5.09 |
| drift, ff | 2 to 7 at each | 2 to 7 at each | 170604 | 162732 | 7.47 | 6.06 |
| jitter, ss | 2 | 2 | 26110 | 21838 | 0.79 | 0.72 |

The drift bench's bands are listed at -40, 27 and 125 C. Before is the committed tree 01cdab1 and after the working tree of 2026-12-24 on 01cdab1, each the block measurement of `python3 benches/model.py --corner X --jobs 2`, `python3 benches/drift.py --corner X --jobs 1` and `python3 benches/jitter.py --corner ss`, with the CPU time of each ngspice process read by `/usr/bin/time`. At 125 C at tt band 0 is no longer swept. Its spans are now taken from the count point, so the 10% margin on its smaller fall no longer reaches 4.10 GHz. Its frequency at the top trip was 4.118 GHz in the run before.
