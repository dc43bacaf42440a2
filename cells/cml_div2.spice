* CML divide-by-two
.subckt cml_div2 ckp ckn qp qn vbn vdd vss

* clock coupling
* The tank peaks about 1.2 V above its 0.945 V tap at ff, so the coupling capacitor works
* against the switch gates as a divider that passes about 0.75 of the swing, and the gates sit
* at 0.48 vdd. The gate peak then stays near 1.8 V, and the second stage still gets enough of
* the first stage's swing to steer its tails.
XC1 ckp gp sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 $ 45 fF, 0.75 of the clock against the 15 fF of switch gates
XC2 ckn gn sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 $ pair of XC1
XRB1 gp vb vss sky130_fd_pr__res_xhigh_po_0p35 l=4.1 $ 30 kohm, corner near 90 MHz with XC1
XRB2 gn vb vss sky130_fd_pr__res_xhigh_po_0p35 l=4.1 $ pair of XRB1
XRT vdd vb vss sky130_fd_pr__res_xhigh_po_0p35 l=12.7 $ 94 kohm, top of the 10 uA divider
XRD vb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=11.7 $ 86 kohm, vb = 0.48 vdd
XC3 vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds vb against clock feedthrough
Cw7 gp vss 1f $ wire estimate
Cw8 gn vss 1f $ wire estimate

* master latch, tracks while ckp is high
XMT1 tm vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=40 ad=11.9 as=11.9 pd=93.9 ps=93.9 $ 0.8 mA tail, 40 bias units
XMC1 sm gp tm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.31 as=1.31 pd=9.87 ps=9.87 $ switch, wide enough to leave the tail in saturation at the attenuated gate bias
XMC2 hm gn tm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.31 as=1.31 pd=9.87 ps=9.87 $ pair of XMC1
XMD1 mn qn sm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ steers the whole tail with the 1.0 V latch swing
XMD2 mp qp sm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ pair of XMD1
XMX1 mn mp hm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ loop gain above 1 at the load
XMX2 mp mn hm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ pair of XMX1
XRM1 topm mp vss sky130_fd_pr__res_high_po_1p41 l=4.2 $ 1.25 kohm, 1.0 V swing at 0.8 mA, so that the next stage still steers its tails at ss and 125 C with low passives
XRM2 topm mn vss sky130_fd_pr__res_high_po_1p41 l=4.2 $ pair of XRM1
Cw1 mp vss 3f $ wire estimate
Cw2 mn vss 3f $ wire estimate
Cw3 tm vss 2f $ wire estimate

* master load supply
* The latch sources jump by about 0.5 V each half cycle and kick the high output about 0.1 V
* above its load's supply through the gate capacitance. The loads hang from a node 0.2 to 0.25 V
* below vdd, so that the kicked output stays under 1.95 V at ff.
XRL1 vdd topm vss sky130_fd_pr__res_high_po_5p73 l=4.5 $ 330 ohm, drops 0.2 V at ff with the whole tail
XCL1 topm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds topm against the latch current steps

* slave latch, tracks while ckn is high
XMT2 ts vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=40 ad=11.9 as=11.9 pd=93.9 ps=93.9 $ 0.8 mA tail, 40 bias units
XMC3 ss gn ts vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.31 as=1.31 pd=9.87 ps=9.87 $ switch, wide enough to leave the tail in saturation at the attenuated gate bias
XMC4 hs gp ts vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.31 as=1.31 pd=9.87 ps=9.87 $ pair of XMC3
XMD3 qn mp ss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ steers the whole tail with the 1.0 V latch swing
XMD4 qp mn ss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ pair of XMD3
XMX3 qn qp hs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ loop gain above 1 at the load
XMX4 qp qn hs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ pair of XMX3
XRS1 tops qp vss sky130_fd_pr__res_high_po_1p41 l=4.2 $ as XRM1
XRS2 tops qn vss sky130_fd_pr__res_high_po_1p41 l=4.2 $ pair of XRS1
XRL2 vdd tops vss sky130_fd_pr__res_high_po_5p73 l=4.5 $ as XRL1
XCL2 tops vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as XCL1
Cw4 qp vss 4f $ wire estimate, runs to the next stage
Cw5 qn vss 4f $ wire estimate, runs to the next stage
Cw6 ts vss 2f $ wire estimate
.ends cml_div2
