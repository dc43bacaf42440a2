* CML to CMOS converter
.subckt cml2cmos inp inn out vbn vdd vss

* input pair
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6 ad=2.03 as=2.03 pd=16 ps=16 $ 120 uA tail, 6 bias units
XM1 a inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switches the whole tail on the 0.72 V CML swing
XM2 b inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair of XM1
XP1 a a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ wide diode, the pair's drains sit near 0.9 V
XP2 b b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ pair of XP1

* push-pull output, equal pull-up and pull-down currents hold the duty cycle
XP3 o a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ 1:1 mirror of XP1, pull-up
XP4 c b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ 1:1 mirror of XP2
XN1 c c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the pull-down mirror
XN2 o c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 mirror of XN1, pull-down
Cw1 o vss 2f $ wire estimate

* output inverters
XN3 o1 o vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, keeps the load on o low
XP5 o1 o vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice XN3 puts the trip near vdd/2
XN4 out o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the clock gate and its synchroniser
XP6 out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice XN4
Cw2 o1 vss 1f $ wire estimate
Cw3 out vss 3f $ wire estimate
.ends cml2cmos
