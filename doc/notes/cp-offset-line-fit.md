# Static phase error from one offset deck and a line fit

The pump bench finds the static phase error behind the pfd in one transient, the plain deck `benches/pump_offset.sp`. Each held vi has its own bias cell, pfd and pump pair, and one divider clock lags the reference by -60, 0 and +30 ps for a few cycles each. When this fit was made the deck held vi at 0.6, 0.9, 1.2 and 1.5 V for four cycles a skew, and the bench took the settled charge of the three after the first; it now holds 0.8, 1.2 and 1.5 V for three cycles a skew, with two warm cycles before the first (note on the static error read over the window). The bench fits a least-squares line of the integral pump's charge against skew at each vi. The zero of that line is the static error at that vi, and the proportional pump's charge is read from its own line at the same skew. The deck replaces two rounds of a secant search (skews 0 and +30 ps, then a refine round around each zero), which took about 1.5 CPU minutes a round. A mismatch sample, which runs the offset deck alone, now takes 1.5 to 1.9 CPU minutes.

A fit is refused, and the bench exits non-zero with the vi named, when the line rises as div lags further, when its zero lies more than 5 ps outside -60 to +30 ps, or when its worst residual exceeds 5% of the charge span that the line covers over the skews. A missing, short or garbled record of the deck fails in the same way.

## Linearity of the charge

The net charge a cycle was swept over -90, -60, -30, 0, +15, +30 and +60 ps in one-off decks of the earlier generator, four cycles a skew, at tt on the nominal pump and on mismatch sample 1 (seed 1 and the sign-off header of that sample), and at ff on the nominal pump. The table gives the slope and zero of the line through -60, 0 and +30 ps, the charge at 0 ps off the chord of the outer two skews, and the worst departure from the line at -30 or +15 ps, all in ps of skew.

| Run, vi | Slope (uA) | Zero (ps) | 0 ps off the chord (ps) | Worst departure (ps) |
|---|---|---|---|---|
| tt nominal, 0.6 V | 90.6 | +3.8 | +2.6 | -1.9 at -30 ps |
| tt nominal, 0.9 V | 90.3 | -13.2 | 0.0 | +1.8 at +15 ps |
| tt nominal, 1.2 V | 90.5 | -3.3 | +0.6 | +0.6 at +15 ps |
| tt nominal, 1.5 V | 89.1 | -7.1 | -0.2 | +2.5 at +15 ps |
| tt sample 1, 0.6 V | 87.1 | -7.5 | -0.8 | +3.1 at +15 ps |
| tt sample 1, 0.9 V | 91.4 | -30.9 | +0.3 | +1.0 at -30 ps |
| tt sample 1, 1.2 V | 87.5 | -3.0 | +0.1 | -0.6 at -30 ps |
| tt sample 1, 1.5 V | 87.4 | -60.5 | +0.5 | +2.7 at -30 ps |
| ff nominal, 0.6 V | 109.3 | +2.9 | +0.1 | +3.2 at -30 ps |
| ff nominal, 0.9 V | 115.1 | -11.3 | +2.1 | +5.3 at +15 ps |
| ff nominal, 1.2 V | 113.4 | -16.0 | +5.2 | +5.1 at -30 ps |
| ff nominal, 1.5 V | 118.3 | -3.6 | +0.5 | +5.0 at +15 ps |

At tt the charge stays within 3.1 ps of the line inside -60 to +30 ps. An earlier tt sweep at -37.5, -15 and +7.5 ps on the same two pumps puts it up to 4.0 ps off the same line (nominal, 1.5 V, at -37.5 ps). At ff the departure reaches 5.3 ps, because the charge near zero skew bends as in the note on the rising crossing at ff. Points inside the span lie above the line more often than below, and neighbouring points do not follow one smooth bend. Their size is that of the 2.5 ps by which the integration settings alone move a zero (note on the offset deck stall at ss). The cycles after the first at each skew held within 0.012 fC of each other, so none of this is settling.

## Skews and residual limit

The skews span the zeros seen before, -60.3 to +27 ps, and the 5 ps reach takes a zero just outside them, such as sample 1 at -60.7 ps. The middle skew is 0 ps rather than -15 ps because the deck stalled at ss with div 15 ps ahead of ref (note on the offset deck stall at ss). Of a departure at the middle skew, 0.64 remains as its residual when the skews are -60, 0 and +30 ps. The worst middle point swept, 5.2 ps off the chord at ff, therefore leaves 3.7% of the 90 ps span. The limit of 5% passes that and fails a middle point more than 7 ps off the chord. The bench runs below reached 3.8% (ff, 1.2 V) and 3.5% (sample 7, 1.2 V).

## Results

| Run | Static error (ps) | Zeros at vi 0.6, 0.9, 1.2, 1.5 V (ps) | Worst residual (% of span) | CPU minutes | Wall time (s) |
|---|---|---|---|---|---|
| tt nominal | 13.1 | +3.8, -13.1, -3.3, -7.1 | 1.9 | 2.14 | 128 |
| ss nominal | 10.2 | +10.2, -3.4, +4.0, -10.2 | 0.8 | 2.28 | 137 |
| ff nominal | 16.0 | +2.8, -11.3, -16.0, -3.6 | 3.8 | 2.39 | 143 |
| tt sample 1 | 60.7 | -7.7, -30.9, -3.0, -60.7 | 0.4 | 1.61 | 96 |
| tt sample 2 | 18.1 | +10.3, -14.3, +12.4, -18.1 | 1.3 | 1.93 | 115 |
| tt sample 3 | 32.0 | +13.2, -1.4, +4.3, -32.0 | 1.6 | 1.55 | 92 |
| tt sample 4 | 37.6 | +19.4, -11.3, -13.5, -37.6 | 1.5 | 1.60 | 96 |
| tt sample 5 | 18.4 | -2.5, -3.4, -12.5, +18.4 | 0.6 | 1.58 | 94 |
| tt sample 6 | 27.0 | +13.8, -17.5, +27.0, -6.9 | 0.6 | 1.60 | 96 |
| tt sample 7 | 14.7 | +1.7, -14.7, -6.4, -0.9 | 3.5 | 1.72 | 103 |
| tt sample 8 | 15.8 | -7.0, -15.8, +0.5, -8.3 | 1.5 | 1.59 | 95 |
| tt sample 9 | 27.9 | -0.3, -27.9, -16.4, -16.2 | 1.2 | 1.64 | 98 |
| tt sample 10 | 16.6 | -0.4, -16.6, +3.5, -7.6 | 1.3 | 1.49 | 89 |

The nominal runs are `signoff sim signoff/lacus.toml pump --corner tt,ss,ff --samples 0 -j 3`, and the samples are `signoff sim signoff/lacus.toml pump --corner tt --samples 10 -j 3`, each on three cores. A nominal run also holds the currents, trim, loop, filter and compliance decks, and a sample holds the offset deck alone.

The sign-off run of b8f3ae2 gave 13.9, 11.6 and 16.7 ps at tt, ss and ff, sample 1 at 60.3 ps and the other nine samples from 12.5 to 34.8 ps. The secant search of b8f3ae2, run again on the sign-off headers, gives +3.2, -9.2, -16.7 and -2.7 ps at ff, 34.8 ps for sample 4 (-34.8 ps at 1.5 V) and 12.5 ps for sample 7 (-12.5 ps at 0.9 V). The line's zeros differ from the secant's by up to 2.8 ps (sample 4 at 1.5 V), the size of the departures in the sweeps above.
