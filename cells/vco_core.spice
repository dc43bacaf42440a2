* LC oscillator core
.subckt vco_core tp tn ct vp vi b0 b1 b2 vosc vdd vss

* cross-coupled pair
XM1 tp tn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16 ad=7.395 as=7.395 pd=55.93 ps=55.93 $ 48 um, widened from 34 um, which failed to start in band 7 at ss; below the regime border, 75 um by the sizing and about 200 um in the fit bench's ngspice sweep
XM2 tn tp vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16 ad=7.395 as=7.395 pd=55.93 ps=55.93 $ pair of XM1

* proportional varactors
* The low-threshold pfet is used because pfet_01v8 with its n-well on vdd still steepens at
* 1.7 V, so a vcm 0.3 V below its steepest point would lie above the pumps' range.
XM3 vp tp vp vdd sky130_fd_pr__pfet_01v8_lvt w=122.85 l=0.35 nf=26 ad=18.5 as=18.5 pd=135.4 ps=135.4 $ Kp about 300 MHz/V at the replica's vcm in the middle bands
XM4 vp tn vp vdd sky130_fd_pr__pfet_01v8_lvt w=122.85 l=0.35 nf=26 ad=18.5 as=18.5 pd=135.4 ps=135.4 $ pair of XM3

* integral varactors
XM5 vi tp vi vdd sky130_fd_pr__pfet_01v8_lvt w=102.96 l=0.35 nf=24 ad=15.557 as=15.557 pd=114.54 ps=114.54 $ Ki averages about 150 MHz/V over vi from 0.3 to 1.5 V
XM6 vi tn vi vdd sky130_fd_pr__pfet_01v8_lvt w=102.96 l=0.35 nf=24 ad=15.557 as=15.557 pd=114.54 ps=114.54 $ pair of XM5

* band bit 0
* An off switch leaves its plates at the tank DC level through the resistors, so that they
* swing between the rails instead of forward-biasing the drain junctions.
XC1 tp x0p sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 $ 74 fF unit, a band step of 66 to 74 MHz on the extracted core
XC2 tn x0n sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 $ pair of XC1
XM7 x0p b0 x0n vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ branch Q about 30 with the unit
XM8 x0p b0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87 $ grounds the plate when on, wide enough that the 2f common-mode ripple leaves its drain no more than 35 mV below ground
XM9 x0n b0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87 $ pair of XM8
XR1 x0p tp vss sky130_fd_pr__res_xhigh_po_0p35 l=5 $ 29 kohm, about 1% of the tank conductance when on
XR2 x0n tn vss sky130_fd_pr__res_xhigh_po_0p35 l=5 $ pair of XR1

* band bit 1
XC3 tp x1p sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 $ unit
XC4 tp x1p sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 $ unit
XC5 tn x1n sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 $ unit
XC6 tn x1n sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 $ unit
XM10 x1p b1 x1n vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.975 as=7.975 pd=58.19 ps=58.19 $ twice XM7
XM11 x1p b1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45 $ twice XM8
XM12 x1n b1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45 $ pair of XM11
XR3 x1p tp vss sky130_fd_pr__res_xhigh_po_0p35 l=5 $ as XR1
XR4 x1n tn vss sky130_fd_pr__res_xhigh_po_0p35 l=5 $ as XR1

* band bit 2
XC7 tp x2p sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 $ unit
XC8 tp x2p sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 $ unit
XC9 tp x2p sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 $ unit
XC10 tp x2p sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 $ unit
XC11 tn x2n sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 $ unit
XC12 tn x2n sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 $ unit
XC13 tn x2n sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 $ unit
XC14 tn x2n sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 $ unit
XM13 x2p b2 x2n vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=15.225 as=15.225 pd=111.09 ps=111.09 $ four times XM7
XM14 x2p b2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61 $ four times XM8
XM15 x2n b2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61 $ pair of XM14
XR5 x2p tp vss sky130_fd_pr__res_xhigh_po_0p35 l=5 $ as XR1
XR6 x2n tn vss sky130_fd_pr__res_xhigh_po_0p35 l=5 $ as XR1

* fixed tank capacitance
XC15 tp vss sky130_fd_pr__cap_mim_m3_1 w=16.7 l=16.7 $ 0.57 pF, re-centres the extracted core's range to 145 MHz above 4.10 GHz at ss and 83 MHz below 3.90 GHz at ff
XC16 tn vss sky130_fd_pr__cap_mim_m3_1 w=16.7 l=16.7 $ pair of XC15

* tap feed
* The pair's DC current through the feed lowers the tank DC level, and most at the fast corner
* where the current is largest, which keeps the tank peak within the thin-oxide limit there.
XR7 vosc ct sky130_fd_pr__res_generic_po w=10 l=5.5 $ 22 ohm at ff, a fifth above the feed that the oscillator sizing puts at a 1.95 V peak there, because the extracted tank peaked at 1.943 V with 18 ohm
XC17 ct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, with XC18 about 5 ohm at the 8 GHz common-mode current of the tap
XC18 ct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ pair of XC17
.ends vco_core
