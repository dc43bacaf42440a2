# Varactor sizes and band centring at the replica's vcm

Once vcm came from the varactor replica it rose from vdd/2 to about 1.13 V at tt, where the
proportional varactor is far more inverted. With the 189 um varactors of the first cut Kp at vcm
was about 450 MHz/V in band 3 at every corner and temperature, half again the 300 MHz/V that the
loop budget asks for. At 118.1 um the mean Kp at vcm over the bands was 286 MHz/V at tt, and at
122.85 um it is 296 MHz/V (`benches/vco.py --corner tt`).

The integral varactors stay at 103 um. Their mean gain over vi from 0.3 to 1.5 V is 151 MHz/V at tt,
so the budget's 150 MHz/V still holds. The fixed capacitors were not changed, because the narrower
proportional varactor and the higher vcm nearly cancel and the range at tt stays centred on 4.0 GHz.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Lowest frequency | at most 3.90 GHz | 3.654 | 3.480 | 3.818 |
| Highest frequency | at least 4.10 GHz | 4.366 | 4.228 | 4.487 |
| Smallest overlap | at least 30% | 122 | 140 | 116 |
| Peak across a terminal pair | at most 1.95 V | 1.839 | 1.751 | 1.926 |
| vcm | | 1.126 V | 1.022 V | 1.199 V |
| Kp at vcm, mean over bands | | 296 MHz/V | 303 MHz/V | 288 MHz/V |
| Ki at vcm, mean over bands | | 249 MHz/V | 256 MHz/V | 242 MHz/V |
| Ki over 0.3 to 1.5 V, mean | | 151 MHz/V | 168 MHz/V | 140 MHz/V |
| Band step | | 75 MHz | 77 MHz | 71 MHz |

The figures come from `benches/vco.py --corner tt`, `--corner ss` and `--corner ff` on the cells
as they stand. The ss range keeps 128 MHz above 4.10 GHz and the ff range 82 MHz below 3.90 GHz.
The larger margin is left at the top of the slow corner, because wiring on the drawn core will
lower every frequency.

## Reach of vi from its preset

After the search, vi starts at vcm and must reach the target from there, which can lie up to half a
band step plus 7.8 MHz (43 to 47 MHz) away in either direction. A locked loop also has to follow the
frequency at vcm as the die warms or cools. With vi riding on vcm that moves by at most 7 MHz at ss,
10 MHz at tt and 16 MHz at ff from -40 to 125 C in any band.

The reach is least in band 7, where the gain is lowest: 48 MHz up (vi to 0.3 V) at ss and 125 C and
49 MHz at ss and -40 C. Band 7 at ss sits near 3.60 GHz, though, and the targets of 3.90 to 4.10 GHz
fall in bands 0 to 3 there, in bands 2 to 5 at tt and in bands 4 to 7 at ff. The least reach in the
bands that serve those targets is as follows.

| Corner | Bands | Least reach up, vi to 0.3 V | Least reach down, vi to 1.5 V | Needed before drift |
|---|---|---|---|---|
| tt, -40 / 27 / 125 C | 2 to 5 | 72 / 73 / 77 MHz | 64 / 94 / 135 MHz | 45 MHz |
| ss, -40 / 27 / 125 C | 0 to 3 | 66 / 65 / 68 MHz | 64 / 96 / 137 MHz | 47 MHz |
| ff, -40 / 27 / 125 C | 4 to 7 | 78 / 80 / 84 MHz | 67 / 95 / 132 MHz | 43 MHz |

This leaves at least 17 MHz beside the residual, more than the drift at vcm. The integral varactor
therefore stays at 103 um, which keeps the mean Ki near 150 MHz/V. The reach was read from the tuning
tables of the runs at each corner and temperature (`tuning.csv` in each run folder of
`benches/vco.py --corner C --temp T`).
