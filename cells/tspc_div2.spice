* TSPC divide-by-two
.subckt tspc_div2 ck q rstb vdd vss

* q toggles on every rising edge of ck, and rstb low holds q at 0
* (n3 high), so the first rising edge after reset sets q to 1. Three
* stages in a chain therefore count down: after n rising edges at the
* first clock, 4*q(third) + 2*q(second) + q(first) = (8 - n) mod 8.
* Release rstb while ck is low, because a release while ck is high counts
* as one rising edge.

* input stage, transparent while ck is low
XP1 x1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum width clears 1.2 GHz at ss with XP2 in series
XP2 a ck x1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XP1
XN1 a n3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single nfet, half the stacked pfets
Cw1 a vss 1f $ wire estimate

* precharge stage, evaluates while ck is high
XP3 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges b within half a 1.2 GHz cycle
XN2 b a x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, minimum width
XN3 x2 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XN2
Cw2 b vss 1f $ wire estimate

* output stage with reset
XP4 n3 b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls n3 up on a discharged b
XN4 n3 ck x3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series, wider to match XP4
XN5 x3 b x4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as XN4
XN6 x4 rstb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ opens the pull-down during reset
XP5 n3 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ reset, overrides the keeper
Cw3 n3 vss 1f $ wire estimate

* keeper, holds n3 while the clock is stopped low
XP7 n3 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, a sixteenth of XP4 in W/L
XN7 n3 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, an eighth of the XN4 stack in W/L

* output inverter
XN8 q n3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the next stage and the logic
XP8 q n3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice XN8
Cw4 q vss 3f $ wire estimate
.ends tspc_div2
