# PFD gain of 1.2 near zero error

The width difference of up and dn follows the phase error with a slope of 1.02 from -2 to +2 ns, but the leading pulse is 28 ps longer than the phase error plus the lagging pulse once the error exceeds about 0.25 ns, and this step builds up over the first 0.25 ns, so the slope within 50 ps of zero is 1.2 at every corner. Probing the flip-flops shows that the reset-to-Q delay of a dfrtp_1 is 178 ps when it was clocked long before the reset and 155 ps when it was clocked just before, and that the reset itself arrives 16 ps later when both inputs of the nand rise together. Taking the reset through an a21oi_1 from buffered outputs left the slope at 1.17, dfrbp_1 flip-flops gave 1.2, and gating the outputs with the reset made it worse (1.5), so the detector is kept as drawn and the loop model must use a detector gain of 1.2 near lock.

Run: benches/pfd.py, decks build/runs/pfd/tt/sweep.sp and build/runs/pfd/probe/sweep.sp, corner tt.
