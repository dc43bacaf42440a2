# vp read against a start still recovering from the tank's start

In the sign-off run of 22e2888 the ten-cycle run at ss printed ten_cycle_sign = 0, with the error
falling from 300 to 136 ps and vi falling 6.7 mV, but vp 3.1 mV above its start on average. The
divider's latch loads had changed, and the pilot's first div edge after 12 ns now came at about
13 ns, so the first reference edge fell at 12.70 ns against 16.44 ns before.

Cause: the tank's start pulls vp about 80 mV below vcm at 2 ns, and vp recovers toward vcm through
Rp with a time constant of about 6 ns. The bench took vp's start from the 2 ns before the first
reference edge, where vp was still 20 mV below vcm at ss, so its recovery over the run outweighed
the pump's correction. vcm itself moved by 0.5 mV.

Fix: vp is read against vcm over the run, because vp rests at vcm when no pump current flows. Read
from the same records of that run, the mean of vp less vcm is -24.5, -17.9 and -28.5 mV at tt, ss
and ff, all of the right sign for a lagging divider. vi is still read as its change over the run.
