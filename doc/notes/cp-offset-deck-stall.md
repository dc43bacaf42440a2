# Offset deck of one mismatch sample stalls

In the sign-off run of 847fc76, mismatch sample 2 of the pump bench at tt gave no figure: the second deck of its offset search ran until the bench's 20-minute time-out, while every other sample took 1.6 to 5.7 minutes in all. The same sample run again on its own (signoff sim, pump bench, tt, samples 3) stalled in the same deck, so it is a property of the sample and the skews, not of the machine.

Running that deck to 6.2 ns and reading every node: nothing oscillates. From the divider's falling edge at 5.48 ns the time step follows a sawtooth, 1.5, 3.1, 6.1 ps and back to 1.5 ps, each longer step failing Newton's iteration, so the deck took 84 s of CPU for 6.2 ns against 91 s for the whole 64.6 ns of the first deck. Its skews (div 10 to 21 ps ahead of ref at vi 0.9 and 1.5 V) are the first in the search where div leads ref.

Fix: the offset decks integrate with Gear's method. The stalled deck then runs its 64.6 ns in 107 s, and the first deck of the same sample in 93 s against 91 s with trapezoidal steps. On that first deck the settled charges a cycle differ from the trapezoidal run's by 0.03 to 0.3 fC, against a slope of about 0.1 fC a ps, so the static error moves by about 2 ps at most.
