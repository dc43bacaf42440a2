* Dual-path loop filter
.subckt lf vp vi vcm preset_i vdd vss

* proportional path
XR1 vp vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=6.36 $ Rp 20 kohm, pole at 20 MHz with Cp
XC1 vp vcm sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ Cp 0.40 pF
Cw1 vp vss 5f $ wire estimate, vp to the varactors

* integral path
* Ci is 6.7 times the plan's 1.6 pF because the integral pump runs at 67 uA, which keeps the
* integral gain and moves the pump's charge errors 6.7 times further below its current.
XC2a vi vss sky130_fd_pr__cap_mim_m3_1 w=29.75 l=29.75 $ one sixth of Ci, 10.7 pF in all
XC2b vi vss sky130_fd_pr__cap_mim_m3_1 w=29.75 l=29.75 $ one sixth of Ci, 10.7 pF in all
XC2c vi vss sky130_fd_pr__cap_mim_m3_1 w=29.75 l=29.75 $ one sixth of Ci, 10.7 pF in all
XC2d vi vss sky130_fd_pr__cap_mim_m3_1 w=29.75 l=29.75 $ one sixth of Ci, 10.7 pF in all
XC2e vi vss sky130_fd_pr__cap_mim_m3_1 w=29.75 l=29.75 $ one sixth of Ci, 10.7 pF in all
XC2f vi vss sky130_fd_pr__cap_mim_m3_1 w=29.75 l=29.75 $ one sixth of Ci, 10.7 pF in all
Cw2 vi vss 5f $ wire estimate, vi to the varactors

* common-mode reference
* The divider is 3 kohm a side because the preset shares Ci's charge with vcm's 6 pF, and the
* 1.5 kohm Thevenin recovers from that in about 0.1 us.
XR2a vdd vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=3.82 $ 12 kohm, four in parallel for 3 kohm
XR2b vdd vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=3.82 $ as XR2a
XR2c vdd vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=3.82 $ as XR2a
XR2d vdd vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=3.82 $ as XR2a
XR3a vcm vss vss sky130_fd_pr__res_xhigh_po_0p69 l=3.82 $ matches XR2a for vdd/2
XR3b vcm vss vss sky130_fd_pr__res_xhigh_po_0p69 l=3.82 $ as XR3a
XR3c vcm vss vss sky130_fd_pr__res_xhigh_po_0p69 l=3.82 $ as XR3a
XR3d vcm vss vss sky130_fd_pr__res_xhigh_po_0p69 l=3.82 $ as XR3a
XC3 vcm vdd sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 3 pF, split across the rails so vcm tracks vdd/2; 15x Cp keeps vcm kicks small
XC4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 3 pF, tau 9 ns with XC3
Cw3 vcm vss 5f $ wire estimate

* vi preset switch
XM1 vi preset_i vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kohm with the pfet, Ci settles in about 50 ns
XM2 vi preset_b vcm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet for balanced on-resistance
XM3 preset_b preset_i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XM4 preset_b preset_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
.ends lf
