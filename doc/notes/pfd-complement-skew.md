# PFD complement outputs skewed by 45 ps

With an inv_1 in the true path and an equal pass gate (nfet 0.65 um, pfet 1 um) in the complement path, upb rose 45 ps ahead of the falling edge of up. The pass gate hands a falling edge through its nfet much faster than the hvt pull-up of inv_1 can raise the inv_4 gate. The first stage was replaced by its own inverter (nfet 0.58 um), and the pass gate got a weak long nfet (0.42/0.35 um) and a wider pfet (1.5 um), which brings the skew to 2 ps at tt, 20 ps at ss and 14 ps at ff.

Run: benches/pfd.py, deck build/runs/pfd/try_tt/sweep.sp, corner tt.
