# Offset deck of one mismatch sample stalls

In the sign-off run of 847fc76, mismatch sample 2 of the pump bench at tt gave no figure: the second deck of its offset search ran until the bench's 20-minute time-out, while every other sample took 1.6 to 5.7 minutes in all. The same sample run again on its own (signoff sim, pump bench, tt, samples 3) stalled in the same deck, so it is a property of the sample and its skews, not of the machine.

Cause: that deck, run to 6.2 ns with every node saved, shows no oscillation of the circuit. From the divider's falling edge at 5.48 ns the time step follows a sawtooth, 1.5, 3.1, 6.1 ps and back to 1.5 ps, and the internal nodes of the pfd's delay cells alternate from one time point to the next, the ringing of trapezoidal integration on a stiff node. The deck took 84 s of CPU for 6.2 ns against 91 s for the whole 64.6 ns of the first deck. Its skews (div 10 to 21 ps ahead of ref at vi 0.9 and 1.5 V) are the first in the search where div leads ref.

First fix, Gear's method: the stalled deck ran its 64.6 ns in 107 s. In the CI run of 2da9135, though, the first offset deck at ss took 832 s on Gear's method, and the bench at ss ran out its 20 minutes; the same deck run on its own with trapezoidal steps takes 101 s. Raising the Newton limit of a time point (itl4 = 40) did not help either way: the stalled deck still stalled on trapezoidal steps, and the ss deck still ran over 230 s on Gear's.

Fix: trapezoidal steps with xmu = 0.4, which damps the ringing. The stalled deck then takes 114 s and the ss deck 86 s. On the ss deck the zero-charge skews at vi 0.6, 0.9, 1.2 and 1.5 V are 9.9, -3.7, 3.9 and -11.1 ps, against 8.4, -6.2, 3.6 and -10.7 ps with plain trapezoidal steps and 8.5, -7.2, 3.6 and -3.8 ps with Gear's, so the method alone moves a figure by up to 7 ps.
