# Behavioural loop models and the time step

The behavioural oscillator and divider is a unit-radius quadrature pair turning at 2 pi f(vp, vi)/32, with the divided clock taken from a tanh of one coordinate. The phase is not kept as one growing node voltage because the Newton tolerance of such a node grows with the number of cycles. Its start phase is held by a B-source conductance that is active only while time is below 1 ps, so no uic is needed.

B-source outputs are not under truncation-error control, so a tanh edge can be stepped over. The behavioural and settling runs therefore set a maximum step of 10 ps against their 40 ps edges. The XSPICE bridges and gates default to 1 ns delays and d_buffer takes scalar ports only, so every delay is set and the late clocks of the lock samplers are two buffers. An adc_bridge moves an edge to the next time step, which is up to 10 ps in these runs.

The first behavioural pump scaled its sensed reference current by 1e3 instead of 1e-3. vp and vi ran to the rails on the first pulse and the loop still met the ten-cycle limit as a bang-bang loop with a ripple of 20 ps (benches/loop.py behavioural, corner tt). The scale was corrected, and vp and vi are now saved in every run so that such a lock can be seen.
