# PFD complement skew of 35 ps at ss and -40 C

At the slow and cold crossing (ss, 1.71 V, -40 C) upb falls 25 to 35 ps after up rises and rises 23 to 27 ps before up falls, against at most 20 ps at tt, ss and ff. The true path turns each edge with the opposite device type to the pass gate of the complement path, so any shift in the nfet to hvt pfet strength ratio moves the two edges apart in opposite directions. A weak cross-coupled pair between the two mid nodes made the skew worse at every corner (up to 90 ps at ff), so the cell is kept as drawn and this crossing is listed as a miss of the 20 ps target.

Run: benches/pfd.py --crossings, deck build/runs/pfd/ss_cold/sweep.sp, corner ss at -40 C and 1.71 V.

The pass gate now uses low-threshold devices (nfet_01v8_lvt 1.68/0.37 and pfet_01v8_lvt 2.6/0.37),
which conduct at mid-level at this crossing where the hvt pfet and the standard nfet barely did. The
skew at ss, 1.71 V and -40 C is 6.7 ps (note on the output paths sized for matching).

Run: benches/pfd.py --corner ss --crossings, corner ss at -40 C and 1.71 V, working tree of
2026-12-24 on 22a7417.
