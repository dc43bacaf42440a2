# vi falls as the tank starts

The whole loop was started from the vi of its settling run (1.067 V), but vi fell to 1.036 V within the first 10 ns, while the tank swing built up, because the varactors draw charge from vi and vp as their average capacitance rises with the swing. The oscillator then ran about 5 MHz fast and the phase error swung from +300 ps to -145 ps before the integral path recovered, so the loop first stayed within 40 ps only after 0.51 us (benches/loop.py whole, corner tt).

The open-loop pilots of the whole deck, run at three initial values of vi, measure this fall. The bench now fits it and adds it back to the initial value, so vi lands on the settling run's value once the tank has started.
