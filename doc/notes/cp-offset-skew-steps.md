# Offset skews are stepped in time on one circuit

The first offset deck gave every skew its own bias cell, pfd and pump pair. In a mismatch sample each of those copies draws its own mismatch, so the charge difference between two skews held the difference between two pumps as well as the skew, and seed 2 at 1.2 V showed 0.317 and 0.278 fC at 0 and 30 ps (a tenth of the expected slope) and a root of +243 ps. The deck now keeps one circuit for each vi and steps the skew of its div clock every four cycles, and every round carries all four vi points in the same order so the draws stay with their instances.

Shown by `build/runs/offset/trial.py --corner tt --seed 2` (deck build/runs/offset/mm_tt_s2/offset0.sp, tt with mismatch).
