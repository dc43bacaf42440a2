# Settling run: divider edge racing the pfd enable

The first settling run with lacus_ctrl started 300 ps from lock with the divider lagging. The logic raises pfd_en in the closing cycle, about 0.35 ns after that reference edge (300 ps of the logic's clock-to-output and the output edge). The divider edge of the same cycle came 0.33 ns after the reference edge, so it arrived with the enable. The pfd took it as a late divider edge and held dn high until the next reference edge, 7.7 ns later, and vp ran to 1.61 V. The run started from 484 ps instead of 300 ps, settled only after 0.53 us and put the model 85% of the step away from it (`python3 benches/loop.py loop --corner tt`, cells of 15:26).

The behavioural divider of the settling run is not restarted by div_rstb, so it keeps the edge that the transistor chain would hold back in the closing cycle. The settling run therefore starts with the divider 300 ps ahead of the reference, which puts every divider edge well clear of the enable. The whole transistor loop and the ten-cycle run have no logic and keep the lagging 300 ps step.
