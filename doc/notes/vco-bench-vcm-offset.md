# Reading vcm in the oscillator bench

The vco bench must hold vp and vi at the filter's vcm. Two ways of doing that failed before the
present one.

In the first, the filter ran in every band deck and vp and vi were driven as offsets on top of its
vcm. The offsets of band 0 were worked out from a guessed vcm of 1.1 V. At ff the replica gives
about 1.2 V, so in band 0 the sweep's top point put vi above the 1.89 V supply and the varactors'
n-well, and the bench reported 2.009 V from the tank to vp and vi in band 0 against 1.922 V in every
other band (`benches/vco.py --corner ff`, trial copy of the cells).

In the second, a short run in band 4 read vcm first. The filter's tank input settles with a time
constant of about 40 ns, longer than the 8 ns start of a band run, so vcm was read while it was
still moving from its operating point without oscillation. It read 20 mV high at tt (1.147 against
1.126 V) and 26 mV high at ss (1.048 against 1.022 V), and Kp at vcm read 6 to 7% high with it.

The bench now runs the oscillator in band 4 for its start-up time, takes the tap level of the
running tank (it settles within a nanosecond), and reads vcm from the filter's operating point at
that tap level. Every band is then swept about that vcm with vp and vi driven directly. Band 0 at ff
peaks at 1.926 V on the pair, as the other bands do. The tap level moves by up to 17 mV across the
bands at ff (tap_spread_mv), which moves the filter's vcm by up to 15 mV, and the bench uses the
level of band 4.
