* CML output buffer
.subckt outbuf ip in op on vbn vdd vss

* input coupling and gate bias
* The tank is AC-coupled because its DC level would starve the tail at the crossings. The
* coupling capacitor works against the gate as a divider that passes 0.6 to 0.7 of the tank
* swing, and the gates sit at 0.48 vdd, because the tank peaks 1.2 V above its tap at ff and
* the gates must stay under 1.95 V.
XC1 ip gp sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 $ 45 fF against the 27 fF gate, 16 fF on the tank
XC2 in gn sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 $ pair of XC1
XR1 vdd gbias vss sky130_fd_pr__res_xhigh_po_0p35 l=8.2 $ gate bias divider, 0.86 V at 1.8 V, 15 uA
XR2 gbias vss vss sky130_fd_pr__res_xhigh_po_0p35 l=7.5 $ gate bias divider, 0.48 vdd puts the gate peak near 1.75 V at ff
XC3 gbias vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF holds the bias against the gate swing
XR3 gbias gp vss sky130_fd_pr__res_xhigh_po_0p35 l=10 $ about 75 kohm, high-pass corner near 35 MHz
XR4 gbias gn vss sky130_fd_pr__res_xhigh_po_0p35 l=10 $ pair of XR3
Cw1 ip vss 3f $ wire estimate from the tank
Cw2 in vss 3f $ wire estimate from the tank

* switching pair and loads
XM1 on gp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.61 as=2.61 pd=20.6 ps=20.6 $ wide lvt pair keeps the tail in saturation at the lowered gate bias
XM2 op gn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.61 as=2.61 pd=20.6 ps=20.6 $ pair of XM1
XR5 vdd op vss sky130_fd_pr__res_high_po_5p73 l=4.5 $ about 330 ohm, output pole near 2.5 GHz with 200 fF
XR6 vdd on vss sky130_fd_pr__res_high_po_5p73 l=4.5 $ pair of XR5
XM3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=260 l=1 nf=52 ad=38.4 as=38.4 pd=280 ps=280 $ 130 times the vbn diode, 2.6 mA
Cw3 tail vss 5f $ wire estimate
Cw4 op vss 5f $ wire estimate to the output pad
Cw5 on vss 5f $ wire estimate to the output pad
.ends outbuf
