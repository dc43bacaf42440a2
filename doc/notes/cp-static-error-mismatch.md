# Static phase error exceeds 40 ps in some mismatch samples

Without mismatch the integral pump's static phase error is 7.6 ps at tt, 23.5 ps at ss and 10.5 ps at ff, but 3 of 15 mismatch samples exceed the specification's 40 ps: ss seed 3 (+55 ps at 1.5 V), ff seed 1 (+55 ps at 0.3 V) and ff seed 3 (-62 ps at 0.3 V). The up and dn currents of those samples match within 3.3%, which accounts for less than 10 ps over the 300 ps pulse, so the rest comes from the charge that the source and sink drains (about 100 fF) share with the output when they switch from the replica node, and from the dynamic difference of the two paths. Each of these attempts reduced the spread: dumping into the replica node instead of a follower (worst sample from 283 to about 70 ps), larger op-amp pairs and loads (offset from 6 to about 1 mV), and low-threshold transmission gates (about 56 to 30 ps in the worst tt sample).

Remaining options are a cascode between each current source and its gates, so that the switched node is small, or switches biased as a differential pair whose common source does not follow the output. Shown by `benches/pump.py --corner ss --seed 3` and `--corner ff --seed 1` and `--seed 3`.
