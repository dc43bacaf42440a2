# Divide ratio misread when a div edge meets a tank edge

The chain divided by 32 at ss and 4.0 GHz, but the bench read 31 for one reference cycle (benches/divider.py, ss, 4.0 GHz, 0.8 V peak, build/runs/inputs/divider/ss_4ghz_800mv). Its div edges fell within about a picosecond of a tank rising edge, and the chain delay still drifted by 2 ps while the bias nodes settled, so counting tank edges between div edges lost one edge in one cycle.

The bench now traces every div edge back through the stages to the tank crossing that launched it and counts tank rising edges between those launches, a quarter period early. The same waveforms then read 32 in every cycle.
