* CML output buffer
.subckt outbuf ip in op on vbn vdd vss

* input coupling and gate bias
* The tank is AC-coupled because its 0.85 V level would starve the tail at the crossings.
XC1 ip gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, eight times the gate, so about 0.9 of the tank swing reaches it
XC2 in gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, eight times the gate, so about 0.9 of the tank swing reaches it
XR1 vdd gbias vss sky130_fd_pr__res_xhigh_po_0p35 l=6.1 $ gate bias divider, 1.1 V at 1.8 V, 20 uA
XR2 gbias vss vss sky130_fd_pr__res_xhigh_po_0p35 l=9.6 $ gate bias divider, gate peak stays near 1.8 V
XC3 gbias vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF holds the bias against the gate swing
XR3 gbias gp vss sky130_fd_pr__res_xhigh_po_0p35 l=10 $ about 60 kohm, high-pass corner near 25 MHz
XR4 gbias gn vss sky130_fd_pr__res_xhigh_po_0p35 l=10 $ about 60 kohm, high-pass corner near 25 MHz
Cw1 ip vss 3f $ wire estimate from the tank
Cw2 in vss 3f $ wire estimate from the tank

* switching pair and loads
XM1 on gp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=2.03 as=2.03 pd=16 ps=16 $ fully switched by the tank swing, input 16 fF of the 25 fF budget
XM2 op gn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=2.03 as=2.03 pd=16 ps=16 $ fully switched by the tank swing, input 16 fF of the 25 fF budget
XR5 vdd op vss sky130_fd_pr__res_high_po_5p73 l=4.5 $ about 320 ohm, output pole near 2.5 GHz with 200 fF
XR6 vdd on vss sky130_fd_pr__res_high_po_5p73 l=4.5 $ about 320 ohm, output pole near 2.5 GHz with 200 fF
XM3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=260 l=1 nf=52 ad=38.4 as=38.4 pd=280 ps=280 $ 130 times the vbn diode, 2.6 mA
Cw3 tail vss 5f $ wire estimate
Cw4 op vss 5f $ wire estimate to the output pad
Cw5 on vss 5f $ wire estimate to the output pad
.ends outbuf
