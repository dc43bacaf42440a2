# Static phase error exceeds 40 ps in some mismatch samples

Behind the transistor pfd, the integral pump with the small switches settles at +1 to +13 ps at tt without mismatch, but 2 of 10 mismatch samples at tt exceed the specification's 40 ps: seed 6 (-79 ps at 0.9 V) and seed 4 (+40.1 ps at 1.2 V). The other eight samples lie between -22 and +36 ps. Each vi point is its own pump, bias and pfd instance, so the ten seeds hold forty pump samples, and the spread that remains comes from the replica op-amp offset times the capacitance of the source and sink drains, which switch between vrep and out at every pulse (see the note on the replica op-amp offset).

Remaining options are a cascode between each current source and its switches, so that the switched node is small, or a lower op-amp offset in the integral pump, where the op-amp runs at 0.15 of its nominal current. Shown by `build/runs/offset/trial.py --corner tt --seed 4` and `--seed 6` (decks build/runs/offset/mm2_tt_s4 and mm2_tt_s6, offset0.sp and offset1.sp).
