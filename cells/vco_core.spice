* LC oscillator core
.subckt vco_core tp tn vp vi b0 b1 b2 vdd vss

* cross-coupled pair
XM1 tp tn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16 ad=7.395 as=7.395 pd=55.93 ps=55.93 $ below the 75 um border width of the sizing, already at the voltage limit in ngspice, and 34 um fails to start in band 7 at ss
XM2 tn tp vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16 ad=7.395 as=7.395 pd=55.93 ps=55.93 $ pair of XM1

* proportional varactors
* The low-threshold pfet is used because pfet_01v8 with its n-well on vdd only inverts for
* vp above about 1.1 V and gives 64 MHz/V at vcm.
XM3 vp tp vp vdd sky130_fd_pr__pfet_01v8_lvt w=220 l=0.35 nf=40 ad=32.7 as=32.7 pd=237.39 ps=237.39 $ Kp about 300 MHz/V at vcm in the middle bands
XM4 vp tn vp vdd sky130_fd_pr__pfet_01v8_lvt w=220 l=0.35 nf=40 ad=32.7 as=32.7 pd=237.39 ps=237.39 $ pair of XM3

* integral varactors
XM5 vi tp vi vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=18.125 as=18.125 pd=132.25 ps=132.25 $ half of XM3 for Ki about 150 MHz/V
XM6 vi tn vi vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=18.125 as=18.125 pd=132.25 ps=132.25 $ pair of XM5

* band bit 0
* An off switch leaves its plates at the tank DC level through the resistors, so that they
* swing between the rails instead of forward-biasing the drain junctions.
XC1 tp x0p sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 $ 74 fF unit, about 80 MHz a band step
XC2 tn x0n sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 $ pair of XC1
XM7 x0p b0 x0n vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ branch Q about 30 with the unit
XM8 x0p b0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ grounds the plate when on, wide against common-mode ripple
XM9 x0n b0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair of XM8
XR1 x0p tp vss sky130_fd_pr__res_xhigh_po_0p35 l=5 $ 29 kohm, about 1% of the tank conductance when on
XR2 x0n tn vss sky130_fd_pr__res_xhigh_po_0p35 l=5 $ pair of XR1
Cw1 x0p x0n 2f $ wire estimate

* band bit 1
XC3 tp x1p sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 $ unit
XC4 tp x1p sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 $ unit
XC5 tn x1n sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 $ unit
XC6 tn x1n sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 $ unit
XM10 x1p b1 x1n vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.975 as=7.975 pd=58.19 ps=58.19 $ twice XM7
XM11 x1p b1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ twice XM8
XM12 x1n b1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ pair of XM11
XR3 x1p tp vss sky130_fd_pr__res_xhigh_po_0p35 l=5 $ as XR1
XR4 x1n tn vss sky130_fd_pr__res_xhigh_po_0p35 l=5 $ as XR1
Cw2 x1p x1n 3f $ wire estimate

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
XM14 x2p b2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45 $ four times XM8
XM15 x2n b2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45 $ pair of XM14
XR5 x2p tp vss sky130_fd_pr__res_xhigh_po_0p35 l=5 $ as XR1
XR6 x2n tn vss sky130_fd_pr__res_xhigh_po_0p35 l=5 $ as XR1
Cw3 x2p x2n 4f $ wire estimate

* fixed tank capacitance
XC15 tp vss sky130_fd_pr__cap_mim_m3_1 w=18.25 l=18.25 $ 0.68 pF, centres the bands between ss and ff
XC16 tn vss sky130_fd_pr__cap_mim_m3_1 w=18.25 l=18.25 $ pair of XC15
Cw4 tp vss 10f $ wire estimate
Cw5 tn vss 10f $ wire estimate
.ends vco_core
