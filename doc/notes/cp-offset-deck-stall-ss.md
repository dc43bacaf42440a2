# Offset deck stalls at ss with div 15 ps ahead of ref

With its first skews of -60, -15 and +30 ps, the one-deck offset search of the pump bench did not finish at ss (`signoff sim signoff/lacus.toml pump --corner tt,ss,ff --samples 0 -j 3`). The tt and ff decks finished in 113 and 128 s, and the ss deck was stopped after 10 minutes. A copy of the ss deck advanced steadily to 33.5 ns and then by about 4 ps of simulated time for each progress report. At 33.5 ns the reference edge first meets the divider edge 15 ps ahead of it, inside the 10 to 21 ps lead at which plain trapezoidal steps stalled a mismatch sample at tt (note on the stalled offset deck). Damped trapezoidal steps (xmu = 0.4) therefore do not remove that hazard at every corner.

The middle skew was moved to 0 ps, a skew that the first round of the earlier secant search ran at every corner and sample, and the steps stay as they were. The ss deck on -60, 0 and +30 ps then runs in 102 s of CPU time. Two other cures also got the ss deck past the stall, but were not taken:

| Change to the deck, skews -60, -15, +30 ps | ss deck | Zeros at tt, vi 0.6, 0.9, 1.2, 1.5 V (ps) |
|---|---|---|
| None (xmu = 0.4, 25 ps step limit) | stalls at 33.5 ns | +2.7, -13.6, -3.9, -6.7 |
| xmu = 0.3 | 105 s | +4.3, -11.1, -4.1, -7.8 |
| 10 ps step limit | past 33.5 ns, run to 42 ns only | +4.6, -13.7, -3.2, -4.9 |

The zeros of the three settings differ by up to 2.5 ps, which is the size of the integration's own error on this deck. The 10 ps limit took 187 s of CPU time for the tt deck, where the other settings take 101 to 104 s. A new skew keeps both the damping that cured the earlier stall and the 25 ps step limit, on which the CPU time saved by the line fit depends. On -60, 0 and +30 ps with the steps unchanged, the zeros are +3.8, -13.2, -3.3 and -7.1 ps at tt and +10.2, -3.4, +4.0 and -10.2 ps at ss.

The decks are copies of the bench's offset deck with the sign-off headers of tt and ss, each run with `ngspice -b` on one thread.
