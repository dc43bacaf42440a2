# Switch channel charge sets the static phase error

Driven from the transistor pfd with the outputs crossed as at the top level, the integral pump needed div to lag ref by +26 to +35 ps at tt before its net charge a cycle was zero, which matches the offset of the closed loop. Halving the low-threshold pfet of every transmission gate (4/0.35 um, then 2 and 1 um) took the error at 1.5 V from 35 to 23 to 12 ps, and narrowing the nfet from 1 to 0.42 um took it at 0.6 V from 20 to 7 ps, so the error follows the channel charge of the switches that each pulse leaves in vi and not the pfd timing. The switches are now a 0.42/0.15 um low-threshold nfet and a 3/0.15 um standard pfet, which has about a fifth of the channel charge for a similar resistance near 1.5 V, and the main and replica sinks were widened by 1.5% to make up the code 9 current lost across the smaller switches.

Shown by `benches/pump.py --corner tt` (deck offset0.sp) with the old and new cells, and by the trial decks build/runs/offset/e1_tt, e3_tt, e5_tt and e7_tt (offset0.sp, tt).
