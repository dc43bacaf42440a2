# Static phase error of the pumps in the settling run

With the transistor pfd, pumps, lf and bias around the fitted oscillator and divider model, the loop settled to a static phase error of +46 ps, with div lagging, at vi = 0.72 V in band 4 (benches/loop.py settle, corner tt, pump netlist of 23:41, integral trim code 9). The same run with integral trim code 15, which raises the integral current 1.55 times, settled to +37 ps. A purely proportional mismatch would leave the error unchanged and a fixed leakage on vi would scale it by 1/1.55 to +30 ps, so both are present: about +21 ps from an up and down mismatch during the reset overlap and about +25 ps from a net current of roughly 30 nA into vi.

Only the integral pump sets the static error, because the proportional pump's net current is carried by Rp as a small offset of vp from vcm. The whole loop with the pump netlist of 23:05 settled to +32 ps at vi = 0.72 V (benches/loop.py whole, corner tt). The error must be brought down in the pump itself. The loop's trim is not a fix, because it sets the bandwidth.
