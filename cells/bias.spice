* Constant-gm bias with start-up
.subckt bias en ibias_p ibias_i vbn vdd vss

* beta multiplier core
XM1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1x diode, long so that R is 27 kohm at 10 uA
XM2 vpb vn ns vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.725 as=0.725 pd=6.45 ps=6.45 $ 4x, four fingers of the 1x device
XR1 ns vss vss sky130_fd_pr__res_xhigh_po_0p69 l=8.1 $ sets 10 uA a branch at tt
XM3 vn vpb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ 10 uA unit, wide for headroom at 1.71 V
XM4 vpb vpb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ 10 uA unit, mirror diode
XC1 vpb vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds the mirror gates to vdd
Cw1 vpb vss 10f $ wire estimate, mirror gate line

* vbn reference diode
XM5 vbn vpb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.9 as=2.9 pd=21.4 ps=21.4 $ 2 units, 20 uA
XM6 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference diode that every l=1 tail mirrors
XC2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF against kickback from the CML tails
Cw2 vbn vss 40f $ wire estimate, vbn runs to every CML stage

* pump reference outputs
XM7 ibias_p vpb vdd vdd sky130_fd_pr__pfet_01v8 w=52.8 l=2 nf=14 ad=8.2 as=8.2 pd=60.9 ps=60.9 $ 6.6 units, 67 uA with the output at 0.85 V
XM8 ibias_i vpb vdd vdd sky130_fd_pr__pfet_01v8 w=52.8 l=2 nf=14 ad=8.2 as=8.2 pd=60.9 ps=60.9 $ as XM7, 67 uA, so the integral pump's charge errors are small against its current
Cw3 ibias_p vss 10f $ wire estimate to the proportional pump
Cw4 ibias_i vss 10f $ wire estimate to the integral pump

* start-up
XM9 start enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
XM10 start vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears start once the core conducts
XM11 vpb start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the mirror gates down from the zero-current state

* enable
XM12 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XM13 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XM14 vpb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off: mirror gates to vdd, pump references at 0 A
XM15 vn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off: core gate to vss
XM16 vbn enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off: vbn to vss, every tail off
XM17 start enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ off: start-up held idle
.ends bias
