# Count decisions miss the period at the slow corner

Routed through the stock flow, lacus_ctrl misses setup at the slow corner (ss_100C_1v60) by 3.59 ns,
with 26 failing endpoints. Each of them takes a decision on the edge that ends a count's read
period: the trim code, the band, toward_low and toward_high, a state bit, and through count_start
the window's timer, phase, gate and div_rstb, because the next count starts on that edge. The worst
path takes 11.2 ns from the clock pin of its start to the trim flop, against the 8 ns period. It
runs from the synchronised count, or from count_up or the trim table, through the count decode, the
difference of the two gain counts, fifteen threshold compares and the count of the compares that
hold. The band decisions miss by up to 2.4 ns on their paths from the synchronised count. Setup at
the fast corner and hold at both corners are met, and the router leaves no violation.

The count reaches the second synchroniser flop on the edge that starts the read period, and the
decision is taken on the next edge, so the path from the synchroniser is a true single-cycle path. A
multicycle exception from count_up, which holds still through GAIN_DOWN, would be true, but it would
leave the same logic failing from the synchroniser.

The flow settings were worked through first. The platform's full-adder map builds ripple chains, and
with it the trim path took 23.2 ns after synthesis at ss_n40C_1v60 against 13.6 ns when ABC maps the
adders, so `flow/config.mk` clears ADDER_MAP_FILE. The wrapped arithmetic operators that
repair_timing can swap for faster adders (SWAP_ARITH_OPERATORS with OPENROAD_HIERARCHICAL) gave 16.6
ns of negative slack after synthesis at the same corner, more than the ripple chains. Timing repair
after the tree and after global routing gains only 0.4 ns. The synthesised netlist meets 8 ns at
tt_025C_1v80 with 1.4 ns to spare (no wires, ideal clocks), so the logic needs about a third less
depth at the slow corner.

The fix belongs in the RTL. The drain of a count is now five periods long in place of two, and
the decision paths are registered while it runs: the decode of the synchronised count, then the
side of the target, the distance from it and the gain difference, then the fifteen compares of the
trim table. The read period only counts the compares that hold and takes the decisions, so every
path starts at a flip-flop. The band search keeps the distances of the nearest fast and slow counts
in place of the counts themselves, which gives the same choice. The model's Controller reads the
drain from the same package, so it mirrors the longer count without a change of its own, and the
logic bench passes all 24 cases with it. Each count takes 24 ns longer, which adds about 0.1 us to
the lock from cold start.

Runs: `python3 flow/run.py` on the working tree of 2026-12-24 on fc8ac80, 13.5 CPU minutes, for the
miss. The synthesis figures are from the flow's synth stage on the same RTL, timed by OpenSTA on
the post-synthesis netlist. With the registered decisions the same command gives 0.39 ns of setup
slack at the slow corner, 1.53 ns at the fast corner, hold slack of 0.14 ns at both and no routing
violation, with 1789 cells in 21010 um2, in 8.8 CPU minutes (working tree of 2026-12-24 on fc8ac80
with the RTL change).
