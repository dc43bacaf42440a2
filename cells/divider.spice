* Divide-by-32 chain
.subckt divider ckp ckn div q0 q1 gate rstb vbn vdd vss

* CML stages, 4 GHz to 1 GHz
Xcml1 ckp ckn c2p c2n vbn vdd vss cml_div2 $ first CML stage, 4 GHz to 2 GHz, the only stage on the tank
Xcml2 c2p c2n c1p c1n vbn vdd vss cml_div2 $ second CML stage, 2 GHz to 1 GHz, same cell as Xcml1
Xconv c1p c1n ck1 vbn vdd vss cml2cmos $ 1 GHz CML to rail-to-rail for the gate and the TSPC chain
Cw1 c2p vss 4f $ wire estimate, first to second stage
Cw2 c2n vss 4f $ wire estimate, first to second stage
Cw3 c1p vss 3f $ wire estimate
Cw4 c1n vss 3f $ wire estimate

* clock gate
Xgate ck1 gate ckg vdd vss clock_gate $ gate synchronised into the 1 GHz domain, ckg held low while gate is high
Cw5 ck1 vss 2f $ wire estimate, converter to the clock gate
Cw6 ckg vss 2f $ wire estimate, clock gate to the first TSPC stage

* TSPC stages, 1 GHz to 125 MHz
Xtspc1 ckg q0 rstb vdd vss tspc_div2 $ first TSPC stage on the gated 1 GHz clock, its q0 read by the logic
Xtspc2 q0 q1 rstb vdd vss tspc_div2 $ second stage, its q1 read by the logic
Xtspc3 q1 div rstb vdd vss tspc_div2 $ third stage, the 125 MHz div to the pfd and the logic counter
.ends divider
