# Offset deck crawls at the 0 ps skew with the resized pfd

The pfd in the working tree of 2026-12-24 on 22a7417 has two flip-flops on each output, an a21boi
reset and output paths of four times the gate area. With it, the pump bench at tt (`signoff sim
signoff/lacus.toml pump --corner tt -j 3`) slowed down on two of its ten mismatch samples:

| Sample | CPU minutes | Result |
|---|---|---|
| 3 | 15.0 | record refused, the integral pump's charge still moving by -0.34 fC a cycle |
| 5 | 19.5 | 10.3 ps, the run near the bench's 20-minute limit |
| the other eight | 1.2 to 1.8 | 7.1 to 23.3 ps |

Without mismatch it gave 8.3 ps in 2.0 CPU minutes, and the bench took 48.2 CPU minutes in all. With
the pfd of 22a7417 the same bench and seeds take 1.0 to 2.5 CPU minutes and give the zeros of the CI
run of 85938ce.

The deck of sample 3 runs at its usual pace up to 45 ns, 2011 time points at 3.1 Newton iterations
each, and crawls before 52 ns. The second skew, 0 ps, starts at 40.5 ns, and its second pair of
edges comes at 49.5 ns, so the crawl starts at a coincident ref and div edge. That is the kind of
stall that div leading ref by 10 to 21 ps caused with the first pfd (notes on the stalled offset
deck), now at 0 ps. Its time points in the first 1.2 ns are the usual 63, so the deck's early count
does not catch it, and the sign-off's time limit is what ends such a run.

Which node of the pfd rings at the coincident edges has not been traced.

## Fix

The crawl is a property of the integration, not of the skew or of the paired flip-flops:

- With the middle skew at +10 ps, samples 3 and 5 crawled again, and sample 8's line at vi 1.5 V
  bent by 5.6% of its span, so the skews were kept.
- With one dfrtp_2 on each input in place of the pair, sample 9 crawled, and sample 2 read 40.01 ps
  (pulse-width sigma 18.7 ps over 40 seeds at tt against 15.3 ps with the pair), so the pair was kept.
- With plain trapezoidal steps (xmu = 0.5) samples 3 and 5 finished in about 2 CPU minutes at 19.1
  and 12.0 ps, but sample 6 was refused, its charge still moving by 0.27 fC a cycle. With the damped
  steps it reads 19.4 ps.

The offset deck now checks its pace every 200 time points after the quiet time. A settled deck stays
within 120 points of 45 points a ns over the ten samples and the runs without mismatch, so a deck that
falls 400 points behind is ended before it writes a record. The bench then runs the same deck once
with plain trapezoidal steps, and fails if that one falls behind as well. Samples 3 and 5 fell behind
at 47.2 ns, about 2.5 CPU minutes into the deck, and were read from their second deck. The other
samples' figures did not change.

The runs are the pump bench at tt with seeds 1 to 10 on the working tree of 2026-12-24 on 22a7417,
with the resized pfd, in copies of the tree.
