# PFD complement skew of 35 ps at ss and -40 C

At the slow and cold crossing (ss, 1.71 V, -40 C) upb falls 25 to 35 ps after up rises and rises 23 to 27 ps before up falls, against at most 20 ps at tt, ss and ff. The true path turns each edge with the opposite device type to the pass gate of the complement path, so any shift in the nfet to hvt pfet strength ratio moves the two edges apart in opposite directions. A weak cross-coupled pair between the two mid nodes made the skew worse at every corner (up to 90 ps at ff), so the cell is kept as drawn and this crossing is listed as a miss of the 20 ps target.

Run: benches/pfd.py --crossings, deck build/runs/pfd/ss_cold/sweep.sp, corner ss at -40 C and 1.71 V.
