# PFD output paths sized for matching

The resized pfd below was built, measured and then taken out again, so the cell is still the first
cut. In the loop bench at ff the open-loop pilot of band 4 (the whole transistor top level with ref
held low and the pfd disabled) found no operating point with it: dynamic gmin, true gmin and source
stepping all failed, and the transient operating point had not finished after 23 minutes (CI run of
496e6e6, stopped). The same deck with the first-cut pfd converges by dynamic gmin stepping in under
a minute. Two attempts at static_phase_error_mismatch with a matched pfd are recorded. The first
built the resized cell. The second traced the lost operating point to the loop bench's search over
an undefined divider state, not to one change in the pfd, and left the first cut in place (see
Second attempt below).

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
at sf and fs (note on the pump bench at the skewed corners).

## Second attempt

The second attempt looked for the change that loses the pilot's operating point and found none. The
operating point of the whole top level with ref held low has no defined divider state, so ngspice's
dynamic gmin stepping follows a path on which the divider's clock gate and TSPC stages, the pumps'
replica loops and the kit flip-flops' latches snap from one state to another. Each snap is a fold in
the gmin path, and whether the Newton step clears it depends on the whole netlist, down to the order
of its lines. The first cut clears every fold in the recorded decks, but narrowly. In the band-4
pilot at ff its stepping retries its step five times between 2.2 and 2.5 uS of shunt before it
gets past.

Every variant below was screened on the 19 open-loop decks of the sign-off run of fc8ac80 (the
plain operating point and the band and calibration pilots at ff, tt and ss), each with the pfd
subcircuit replaced and the transient cut to 0.1 ns, and a deck counts when dynamic gmin stepping
converges. The variants change the first cut one group at a time, or take one group out of the
resized cell.

| pfd | ff, 7 decks | tt and ss, 12 decks |
|---|---|---|
| first cut | 7 | 12 |
| first cut with the paired flip-flops | 7 | |
| first cut with the a21boi_2 reset | 7 | |
| first cut with the lvt pass gate | 7 | |
| first cut with the fourfold first stage | 6 | |
| first cut with the shorter sample delay | 7 | |
| first cut with pair, a21boi_2 and shorter delay | 2 | |
| resized without the pair | 7 | 8 |
| resized without the a21boi_2 | 7 | 9 |
| resized without the shorter delay | 7 | 6 |
| resized without the lvt pass gate | 2 | |
| resized without the fourfold first stage | 2 | |
| resized | 2 of the 6 run | 8 |

At ff the loss needs the pair, the one-stage reset and the shorter delay together, and an a21oi_2
with an inverter on en or an a21boi_1 in place of the a21boi_2 loses the same 5 decks. At tt and ss
every combination tried loses some. In the band-4 deck at ff of that combination the stepping stalls
at 5.31 uS, where the master latches of both dn flip-flops and of the dn lock flip-flop, all clocked
by a div that sits high, move 0.14 V for a 5% step of the shunt. In the band-1 deck at ss of the
resized cell without the a21boi_2 it stalls at 0.80 nS, where div and the delay chain behind it flip
between the rails.

Reordering a cell's lines, which leaves the circuit alone, and changes that do not touch the
matched paths show that this is not a property of one cell.

| pfd | decks converging of 19 |
|---|---|
| first cut | 19 |
| first cut, lines in two other orders | 18 and 18 |
| first cut with one unconnected dfrtp_1 clocked by div | 16 |
| resized, lines in three other orders | 13, 17 and 8 |
| resized, buf_1 ahead of the dlygate4sd1_1 in the sample delay | 16 |
| resized, clkdlybuf4s15_1 and buf_1 as the fine delay | 13 |
| resized, detector flip-flops' D on en instead of vdd | 10 |
| resized, dfrbp_1 lock flip-flops | 13 |
| resized, div, q0 and q1 held low at the operating point | 19 |
| first cut in both other orders, div, q0 and q1 held low | 19 and 19 |
| first cut with pair, a21boi_2 and shorter delay, div, q0 and q1 held low | 17 |

Holding div alone low gave 18 of 19 with the resized cell. Holding the divider's outputs at the
operating point is therefore the remedy, and it belongs to the loop bench, not to the pfd.

A copy of the tree with the resized cell, whose loop bench holds div, q0 and q1 low in every
operating point of the whole top level, ran `benches/loop.py loop` to its end at all three corners,
and every operating point was found by dynamic gmin stepping. The first run at ff stopped at the
cal2 pilot, whose divider edge fell at 11.99 ns, just ahead of the 12 ns from which the 20 ns pilot
looks for one, because the held outputs start the divider in another phase (6.8 CPU minutes). With
the pilots lengthened to 28 ns, ff and ss ran through.

| Corner | Pilot | hybrid_lock_error_ps | Lock flag | model_vs_hybrid_pct | ten_cycle_ratio | Band | CPU minutes |
|---|---|---|---|---|---|---|---|
| ff | 28 ns | 16.6 | 1 | 6.67 | 32 | 5 | 25.4 |
| tt | 20 ns | 11.7 | 1 | 3.10 | 32 | 3 | 18.5 |
| ss | 28 ns | 27.2 | 1 | 7.83 | 32 | 1 | 23.5 |

The first cut stays in cells/pfd.spice, so its figures above still hold, and the resized cell's
figures stand as the first attempt recorded them.
The next attempt puts the resized cell back once the loop bench's pilots start from a defined
divider state and measure their divider edge over more than one reference period.

Runs, on the working tree of 2026-12-24 on fc8ac80: the band-4 pilot written by benches/loop.py at ff
with its transient cut to 0.1 ns (first cut 9.7 s, resized 36 s, converging by source stepping in
that deck), the screening above (about 75 CPU minutes in all), and the loop bench in a copy of that
tree with the resized cell and the held divider outputs (74 CPU minutes for the four runs).
