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

* gate synchroniser, two falling-edge flip-flops on ck1
* gate comes from the reference domain and is asynchronous to ck1, so it is resolved over two
* cycles before it reaches the gating latch.
XMG1 ck1b ck1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives sixteen latch gates
XMG2 ck1b ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice XMG1

* latch 1, open while ck1 is high
XMS1 s1a gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum latch input
XMS2 s1x ck1b s1a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ open while ck1 is high
XMS3 s1x ck1 s1b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ open while ck1 is high
XMS4 s1b gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum latch input
XMS5 s1y s1x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMS6 s1y s1x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMS7 s1c s1y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak hold
XMS8 s1x ck1 s1c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak hold
XMS9 s1x ck1b s1d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak hold
XMS10 s1d s1y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak hold

* latch 2, open while ck1 is low
XMS11 s2a s1y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum latch input
XMS12 s2x ck1 s2a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ open while ck1 is low
XMS13 s2x ck1b s2b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ open while ck1 is low
XMS14 s2b s1y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum latch input
XMS15 s2y s2x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMS16 s2y s2x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMS17 s2c s2y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak hold
XMS18 s2x ck1b s2c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak hold
XMS19 s2x ck1 s2d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak hold
XMS20 s2d s2y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak hold

* latch 3, open while ck1 is high
XMS21 s3a s2y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum latch input
XMS22 s3x ck1b s3a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ open while ck1 is high
XMS23 s3x ck1 s3b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ open while ck1 is high
XMS24 s3b s2y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum latch input
XMS25 s3y s3x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMS26 s3y s3x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMS27 s3c s3y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak hold
XMS28 s3x ck1 s3c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak hold
XMS29 s3x ck1b s3d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak hold
XMS30 s3d s3y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak hold
Cw7 ck1b vss 3f $ wire estimate

* clock gate, gate high holds ckg low
* The gating latch follows s3y only while ck1 is low, so ckg never carries a cut pulse.
XMG3 g1 s3y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch input, minimum
XMG4 enable ck1 g1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ open while ck1 is low
XMG5 enable ck1b g2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ open while ck1 is low
XMG6 g2 s3y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch input, minimum
XMG7 enableb enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMG8 enableb enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMG9 g3 enableb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak hold, only while ck1 is high
XMG10 enable ck1b g3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak hold, only while ck1 is high
XMG11 enable ck1 g4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak hold, only while ck1 is high
XMG12 g4 enableb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak hold, only while ck1 is high
XMG13 ckgb ck1 g5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand, two in series
XMG14 g5 enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand, two in series
XMG15 ckgb ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand pull-up
XMG16 ckgb enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand pull-up
XMG17 ckg ckgb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the first TSPC clock, four gates
XMG18 ckg ckgb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice XMG17
Cw5 ck1 vss 2f $ wire estimate
Cw6 ckg vss 2f $ wire estimate

* TSPC stages, 1 GHz to 125 MHz
Xtspc1 ckg q0 rstb vdd vss tspc_div2
Xtspc2 q0 q1 rstb vdd vss tspc_div2
Xtspc3 q1 div rstb vdd vss tspc_div2
.ends divider
