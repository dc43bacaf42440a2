# Kick deck crawling on the bias cell

The first run of the jitter bench at ss spent over 16 CPU minutes in the kick deck, whose 80 ns at
1.25 ps steps take about 1.5 minutes, and was stopped. Runs of the same deck with four kicks took 23
to 29 s at steps of 1.24, 1.2485 and 1.25 ps, but more than 100 s at 1.21, 1.2393 and 1.2547 to
1.2549 ps, with Gear's method crawling at other step sizes instead.

Cause: the time steps follow a pattern of one full step, then one eighth of it, a quarter and a half,
which is Newton failing at the full step. The failures come from the bias cell: the same deck with the
loads' vbn held by a source ran every step size in about 20 s, and the bias cell alone with its pump
diodes crawls the same way (3544 time points in 2 ns at 1.2549 ps against 1602 at 1.25 ps). In the
cell it is the core resistor node between the n-diffusion and the isolated p-well resistor that
moves, and a lone kit well diode (pw2dn) from a resistor node to vdd already takes 2.7 times the
time points of the resistor alone. Damped trapezoidal steps (xmu 0.4) and a larger trtol each cured some step sizes and not
others, and cshunt, rshunt, other gmin values, a larger Newton limit and plain resistor bodies did
not cure it. Without the HSPICE compatibility mode of the project's start-up file the bias
cell runs at every step tried, but every bench keeps that mode.

Fix: the kick deck leaves the bias cell out and biases the loads' tails from a source at the bias
cell's own vbn, which the bench reads from the cell's operating point at the corner (0.839 V at ss).
With four kicks at 1.25 ps the time advances of the kicks agree within 0.4% with the bias cell and
without it, and the kick phases within 0.004 rad. The deck also counts its time points every 500 and
ends itself when it falls 20% behind one a step, and the bench then runs it again with a step 2%
shorter, up to four times. A first limit of one a step plus 300 points was too tight, since each
kick adds about 15 points, and ended good runs at 44 to 54 ns.

Run: the kick deck of `benches/jitter.py --corner ss` with four kicks, on its own, working tree of
2026-12-24 on fc8ac80.
