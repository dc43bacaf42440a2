* Dual-path loop filter
.subckt lf vp vi vcm vpre ct preset_i vdd vss

* proportional path
XR1 vp vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=4.1 $ Rp 12.9 kohm, puts the typical die near trim code 9 with the pumps' pulse gain
XC1 vp vcm sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ Cp 0.035 pF, small because the varactors, the pump switches and the drawn core's wiring already put about 0.55 to 0.6 pF on vp
Cw1 vp vss 5f $ wire estimate, vp to the varactors

* integral path
* Ci returns to vcm, so vi rides on the replica's temperature slope and the integral pump only
* has to carry the residual of the band search.
XC2a vi vcm sky130_fd_pr__cap_mim_m3_1 w=29.75 l=29.75 $ one ninth of Ci, 16.0 pF in all, holds the integral gain with Ki near 250 MHz/V at vcm
XC2b vi vcm sky130_fd_pr__cap_mim_m3_1 w=29.75 l=29.75 $ as XC2a
XC2c vi vcm sky130_fd_pr__cap_mim_m3_1 w=29.75 l=29.75 $ as XC2a
XC2d vi vcm sky130_fd_pr__cap_mim_m3_1 w=29.75 l=29.75 $ as XC2a
XC2e vi vcm sky130_fd_pr__cap_mim_m3_1 w=29.75 l=29.75 $ as XC2a
XC2f vi vcm sky130_fd_pr__cap_mim_m3_1 w=29.75 l=29.75 $ as XC2a
XC2g vi vcm sky130_fd_pr__cap_mim_m3_1 w=29.75 l=29.75 $ as XC2a
XC2h vi vcm sky130_fd_pr__cap_mim_m3_1 w=29.75 l=29.75 $ as XC2a
XC2i vi vcm sky130_fd_pr__cap_mim_m3_1 w=29.75 l=29.75 $ as XC2a
Cw2 vi vss 5f $ wire estimate, vi to the varactors

* tank level from the coil tap
XR2 ct ctf vss sky130_fd_pr__res_xhigh_po_0p35 l=3.6 $ 26 kohm, with XR3 passes 0.88 of the tap level
XR3 ctf vss vss sky130_fd_pr__res_xhigh_po_0p35 l=26.6 $ 196 kohm, draws 4 uA from the tap
XC3 ctf vss sky130_fd_pr__cap_mim_m3_1 w=29.75 l=29.75 $ 1.8 pF, 40 ns with the divider, filters the tap's 8 GHz ripple and settles well inside the start-up wait
Cw3 ctf vss 5f $ wire estimate

* varactor replica
* vcm is the source of an lvt pfet follower with its n-well on vdd, the varactor's own device and
* length, so vcm moves with the varactor's threshold over process, supply and temperature. The
* divider ratio and the follower's current density put vcm about 0.3 V below the varactor's
* steepest point, where Kp is about 92% of its peak.
XM1 vss ctf vcm vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=60 ad=44.22 as=44.22 pd=322.7 ps=322.7 $ 0.5 uA/um at tt, where its source-gate voltage falls about 1.4 mV/K, close to the slope of the varactor's 92% point
XM2 vcm pb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=12.32 as=12.32 pd=89.93 ps=89.93 $ follower current, about 100 uA at ss and -40 C to 250 uA at ff and 125 C, carries the proportional pump's 67 uA
XM3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ one tenth of XM2
XR4 pb vss vss sky130_fd_pr__res_xhigh_po_0p69 l=11 $ 34 kohm, sets the mirror reference near 16 uA
XC4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 3 pF, holds vcm against the pumps' pulses through Rp and Ci
XC5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ as XC4
Cw4 vcm vss 5f $ wire estimate
Cw5 pb vss 2f $ wire estimate

* vi preset to the search level
XM4 vi preset_i vpre vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, because the search level reaches 1.32 V on a 1.71 V supply and a standard pair then barely conducts
XM5 vi preset_ib vpre vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45 $ lvt at its shortest length, four times XM4 for balanced on-resistance
XM6 preset_ib preset_i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XM7 preset_ib preset_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
Cw8 preset_ib vss 1f $ wire estimate
.ends lf
