# PFD output paths sized for matching

The resized pfd below was built, measured and then taken out again, so the cell is still the first
cut. In the loop bench at ff the open-loop pilot of band 4 (the whole transistor top level with ref
held low and the pfd disabled) found no operating point with it: dynamic gmin, true gmin and source
stepping all failed, and the transient operating point had not finished after 23 minutes (CI run of
496e6e6, stopped). The same deck with the first-cut pfd converges by dynamic gmin stepping in under
a minute. Which of the changes does it (the paired flip-flops with joined outputs, the a21boi reset
or the lvt pass gate) has not been traced. This is the first recorded attempt at
static_phase_error_mismatch with a matched pfd.

## Cause

In the pump bench each vi point has its own pfd. Probed in the worst mismatch sample of an earlier
pump, one of them had div to dn 452.7 ps against ref to up 397.7 ps (+55.0 ps, against +8.8 to
+15.6 ps in the other three), and a static phase error sample still misses 40 ps. The pfd's own
mismatch run (40 seeds, no pumps) shows that the first cut gives such offsets routinely. Its first
stage (nfet 0.58/0.15, hvt pfet 1/0.15) is small and slow, since it charges an inv_4 input, and its
pass gate (0.42/0.35 and 1.5/0.15) is as small. Of the 16.7 ps sigma of div-to-dn less ref-to-up at
tt, 12.0 ps came from the output paths and 11.1 ps from the flip-flops' clock-to-q. The static
error follows the difference of the up and dn pulse widths at zero phase, whose sigma was 21.3 ps
at tt and 32.2 ps at ss, because the reset-to-q of the flip-flops and the paths' falling edges add
their own share.

## The resized cell, taken out

In the resized cell the first stage and the pass gate had about four times the gate area of the first cut, and both
output paths are identical.

| Device | First cut | Resized | Gate area |
|---|---|---|---|
| first stage nfet (XMup_in, XMdn_in) | nfet 0.58/0.15 | nfet 2.32/0.15 | 4.0 times |
| first stage pfet (XMup_ip, XMdn_ip) | hvt 1/0.15 | hvt 4/0.15 | 4.0 times |
| pass gate nfet (XMup_tn, XMdn_tn) | nfet 0.42/0.35 | lvt 1.68/0.37 | 4.2 times |
| pass gate pfet (XMup_tp, XMdn_tp) | hvt 1.5/0.15 | lvt 2.6/0.37 | 4.3 times |
| flip-flop of each input | one dfrtp_1 | two dfrtp_1 sharing q | 2 times |
| reset | nand2_1 and and2_1 | one a21boi_2 | |
| sample delay | 2 clkdlybuf4s50_1, 2 dlygate4sd1_1, buf_1 | 2 clkdlybuf4s50_1, dlygate4sd1_1, buf_1 | |

With the path devices scaled alone the complement skew rose to 24 ps at tt and 59 ps at ss and
-40 C. There the hvt pfet and the standard nfet of the pass gate barely conduct at mid-level (in one
such trial upb_mid reached its half level 103 ps after qup, against 43 ps at tt). Low-threshold
devices in the pass gate keep the skew within 20 ps at every corner and at both crossings. Their
length of 0.37 um places it between +15 ps at ss and -19 ps at ff. In trials 0.35 um took ff to
-19.6 ps and 0.40 um took ss to +20.4 ps.

The fourfold inputs load the flip-flops' outputs heavily. Behind them a dfrtp_1 took 408 ps from ref
to q at tt, against 264 ps in the first cut, and its share of the mismatch grew. A dfrtp_4 was worse
still, because its unit internal stage drives a fourfold output stage, and a dfrtp_2 kept the first
cut's share. Two dfrtp_1 with their outputs joined average their internal mismatch and give the
output drive of a dfrtp_2, so they are used. The same rstb resets both, so they never hold opposite
states, and they fight only for the few ps by which their edges differ.

The slower flip-flop outputs lengthened the reset overlap from 342 to about 430 ps at tt with the
nand2 and and2. One a21boi_2 forms en and not both in a single stage and brings the overlap back to
339 ps at tt, so the pumps' turn-on margin and the pumps' mismatch share of the static error stay as
designed. The shorter reset and the earlier output edges moved the lock sample later against the
leading pulse, so at ss and -40 C a 0.25 ns error was no longer flagged (note on the lock sample
taken inside the reset pulse). The sample delay is one dlygate4sd1_1 shorter for that.

## Figures

Mismatch run, 40 seeds, zero phase (`benches/pfd.py --corner tt --corner ss --mismatch 40`), in
ps. The difference is div to dn less ref to up. The width difference is the up pulse less the dn
pulse.

| Figure | First cut, tt | Resized, tt | First cut, ss | Resized, ss |
|---|---|---|---|---|
| difference, mean | -1.5 | +0.0 | -1.6 | +0.1 |
| difference, sigma | 16.7 | 8.8 | 25.9 | 14.4 |
| difference, worst | +43.0 | +21.9 | +63.9 | +33.5 |
| flip-flops' share, sigma | 11.1 | 8.4 | 17.9 | 14.0 |
| output paths' share, sigma | 12.0 | 2.6 | 18.1 | 3.4 |
| width difference, sigma | 21.3 | 15.3 | 32.2 | 24.5 |
| width difference, worst | -57.8 | +38.6 | -81.9 | +63.4 |

Candidates at tt, 40 seeds each, in ps of sigma. The rows with the hvt pass gate kept the nand2 and
and2 reset, and those with the lvt pass gate use the a21boi_2.

| Output paths | Flip-flop | Difference | Flip-flops' share | Paths' share | Width difference |
|---|---|---|---|---|---|
| first cut | dfrtp_1 | 16.7 | 11.1 | 12.0 | 21.3 |
| four times, hvt pass gate | dfrtp_1 | 14.4 | 13.8 | 3.9 | 24.5 |
| four times, hvt pass gate | dfrtp_2 | 11.7 | 11.8 | 2.3 | 18.1 |
| four times, hvt pass gate | dfrtp_4 | 17.6 | 17.1 | 1.6 | 23.6 |
| four times, lvt pass gate | dfrtp_1 | 15.3 | 13.9 | 5.5 | 25.3 |
| four times, lvt pass gate | dfrtp_2 | 12.6 | 11.9 | 2.9 | 18.8 |
| four times, lvt pass gate | dfrtp_4 | 17.1 | 17.2 | 1.9 | 25.3 |
| four times, lvt pass gate | two dfrtp_1, as built | 8.8 | 8.4 | 2.6 | 15.3 |

In the resized cell the flip-flops set most of what was left. Every kit dfrtp has the same unit internal devices,
so a further step needs a flip-flop of larger devices, not a larger kit drive.

Phase sweep (`benches/pfd.py`), first cut and resized:

| Figure | tt | ss | ff | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|
| reset overlap (ps), first cut | 341.5 | 482.5 | 254 | 486 | 314.5 |
| reset overlap (ps), resized | 339 | 485 | 264.5 | 439.5 | 335 |
| sample after up rises (ns), first cut | 0.586 | 0.772 | 0.434 | 0.815 | 0.561 |
| sample after up rises (ns), resized | 0.523 | 0.684 | 0.383 | 0.715 | 0.500 |
| smallest flagged error (ns), first cut | 0.25 | 0.25 | 0.25 | 0.25 | 0.25 |
| smallest flagged error (ns), resized | 0.25 | 0.25 | 0.25 | 0.25 | 0.25 |
| complement skew, worse of up and dn (ps), first cut | 5.4 | 17.0 | 17.7 | 35.8 | 10.2 |
| complement skew, worse of up and dn (ps), resized | 3.1 | 14.7 | 18.5 | 6.7 | 9.1 |
| gain within 50 ps of zero, first cut | 1.219 | 1.196 | 1.224 | | |
| gain within 50 ps of zero, resized | 1.147 | 1.133 | 1.160 | | |

A zero error is not flagged at any of them, and a 1 ns error either way is. Up rises 383 ps after
ref at tt and 521 ps at ss in the mismatch deck, against 426 and 584 ps in the first cut.

## Bench

The sweep and the mismatch run are plain decks, benches/pfd.sp and benches/pfd_match.sp, which
benches/pfd.py fills in and measures. Both decks now load each output with the gates it drives in
the present pump (a 0.42/0.15 low-threshold nfet and a 3/0.15 pfet in each pump, and 3 fF of top-level
wire). The earlier bench loaded up and upb with 4 um nfets and dn and dnb with 4 um pfets, the
switches of an earlier pump. With the first cut this moved the skew at tt from 7.9 to 5.4 ps.

Runs, on the working tree of 2026-12-24 on 22a7417: `benches/pfd.py --corner tt --corner ss
--mismatch 40 --jobs 2` before and after the change (5.7 CPU minutes for the 82 runs), the candidates
through the same script with SIGNOFF_NETLIST set to each trial netlist, the sweep at tt, ss and ff
through `signoff sim` (2.8 CPU minutes a corner), and `benches/pfd.py --corner ss --crossings`.

## Static error with the resized cell

Before it was taken out, the resized cell gave the pump bench's ten mismatch samples at tt 7.1 to
23.3 ps (sample 3 at 19.1 ps and sample 5 at 12.0 ps from their second decks with plain trapezoidal
steps) and 8.3 ps without mismatch (CI run of 496e6e6, stopped before its end), and 6.5 to 30.5 ps
at sf and fs (note on the pump bench at the skewed corners). The next attempt keeps the sizes of the
output paths and looks for the change that loses the pilot's operating point first.

