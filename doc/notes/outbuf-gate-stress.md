# Buffer gates above 1.95 V on the real tank

The buffer took the tank through 100 fF at about 0.9 onto gates biased at 1.1 V (0.61 vdd). With the tap fed straight from vosc, the ff tank reached 2.12 V in band 0, and the gates reached 2.19 V against vss (build/runs/inputs/explore_ff_b0_base/explore.sp, ff, band 0) and 2.25 V in the oscillator bench's full sweep.

The coupling capacitor is now 45 fF, which passes 0.6 to 0.7 of the swing against the gate, and the gates sit at 0.48 vdd. The pair is nfet_01v8_lvt and 16 um wide, so the tail stays in saturation at the lower bias. A 24 um pair with a shunt capacitor was tried first and put 28 to 31 fF on each tank side, over the 25 fF budget (benches/outbuf.py, tt and ss). The gates now peak at 1.73 V with the straight tap (build/runs/inputs/explore_ff_b0_direct_final, ff, band 0) and 1.63 V with the current tap feed (benches/divider.py --stress, ff, band 0). The buffer's worst pair is then its drain against vss, 1.85 V, which vdd sets. The input is 15.5 to 16.4 fF a side, and the output reaches at least 384 mV differential peak into 200 fF from a 0.8 V tank at every corner and crossing, and 359 mV from the oscillator at ss with low passives (benches/outbuf.py --corner tt --corner ss --corner ff --crossings --vco on the working tree of 2026-12-24 on fc8ac80, note on the crossings).
