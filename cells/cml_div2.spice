* CML divide-by-two
.subckt cml_div2 ckp ckn qp qn vbn vdd vss

* clock coupling
* The tank sits near 0.85 V, too low to stack a clock pair on an l=1 tail, so the clock is
* coupled in. The switch gates are biased at 0.53 vdd (0.95 V at tt), low enough that they
* stay under 1.95 V on the largest tank swing (ff).
XC1 ckp gp sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 60 fF, several times the switch gates
XC2 ckn gn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ pair of XC1
XRB1 gp vb vss sky130_fd_pr__res_xhigh_po_0p35 l=4.1 $ 30 kohm, corner near 90 MHz with XC1
XRB2 gn vb vss sky130_fd_pr__res_xhigh_po_0p35 l=4.1 $ pair of XRB1
XRT vdd vb vss sky130_fd_pr__res_xhigh_po_0p35 l=11.5 $ 85 kohm, top of the 10 uA divider
XRD vb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=13 $ 95 kohm, vb = 0.53 vdd
XC3 vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds vb against clock feedthrough
Cw7 gp vss 1f $ wire estimate
Cw8 gn vss 1f $ wire estimate

* master latch, tracks while ckp is high
XMT1 tm vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=40 ad=11.9 as=11.9 pd=93.9 ps=93.9 $ 0.8 mA tail, 40 bias units
XMC1 sm gp tm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, small to keep the tank load under 15 fF, lvt for headroom
XMC2 hm gn tm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair of XMC1
XMD1 mn qn sm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ steers the whole tail with the 0.72 V latch swing
XMD2 mp qp sm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ pair of XMD1
XMX1 mn mp hm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ loop gain above 1 at the load
XMX2 mp mn hm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ pair of XMX1
XRM1 vdd mp vss sky130_fd_pr__res_high_po_1p41 l=2.7 $ 900 ohm, 0.72 V swing at 0.8 mA
XRM2 vdd mn vss sky130_fd_pr__res_high_po_1p41 l=2.7 $ pair of XRM1
Cw1 mp vss 3f $ wire estimate
Cw2 mn vss 3f $ wire estimate
Cw3 tm vss 2f $ wire estimate

* slave latch, tracks while ckn is high
XMT2 ts vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=40 ad=11.9 as=11.9 pd=93.9 ps=93.9 $ 0.8 mA tail, 40 bias units
XMC3 ss gn ts vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, small to keep the tank load under 15 fF, lvt for headroom
XMC4 hs gp ts vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair of XMC3
XMD3 qn mp ss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ steers the whole tail with the 0.72 V latch swing
XMD4 qp mn ss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ pair of XMD3
XMX3 qn qp hs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ loop gain above 1 at the load
XMX4 qp qn hs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 $ pair of XMX3
XRS1 vdd qp vss sky130_fd_pr__res_high_po_1p41 l=2.7 $ 900 ohm, 0.72 V swing at 0.8 mA
XRS2 vdd qn vss sky130_fd_pr__res_high_po_1p41 l=2.7 $ pair of XRS1
Cw4 qp vss 4f $ wire estimate, runs to the next stage
Cw5 qn vss 4f $ wire estimate, runs to the next stage
Cw6 ts vss 2f $ wire estimate
.ends cml_div2
