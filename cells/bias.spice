* Constant-gm bias with a resistor-ratio pump reference
.subckt bias en ibias_p ibias_i vbn vdd vss

* beta multiplier core
* The core resistor is an n-diffusion and an isolated p-well resistor in series. Their mix rises
* about as fast as the mobility falls, so the core current holds within 10% from -40 to 125 C.
XM1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1x diode, long for a low gm at 15 uA
XM2 vpb vn ns vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.725 as=0.725 pd=6.45 ps=6.45 $ 4x, four fingers of the 1x device
XR1 ns nr vss sky130_fd_pr__res_generic_nd w=0.5 l=50 $ 11.6 kohm, the shallow part of the slope
XR2 nr vss vdd sky130_fd_pr__res_iso_pw w=2.65 l=6.5 $ 10.5 kohm, the steep part, deep n-well on vdd
XM3 vn vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.9 as=2.9 pd=21.4 ps=21.4 $ 15 uA unit, lvt and wide for headroom above XM1's 1.3 V gate at 1.71 V
XM4 vpb vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.9 as=2.9 pd=21.4 ps=21.4 $ mirror diode, lvt so that XM2 keeps 0.33 V above its saturation voltage
XC1 vpb vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds the mirror gates to vdd
Cw1 vpb vss 10f $ wire estimate, mirror gate line
Cw5 ns vss 5f $ wire estimate, core resistor pair

* vbn reference diode
XM5 vbn vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20.4 l=2 nf=6 ad=3.45 as=3.45 pd=25.8 ps=25.8 $ 1.3 units, 20 uA
XM6 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference diode that every l=1 tail mirrors
XC2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF against kickback from the CML tails
Cw2 vbn vss 40f $ wire estimate, vbn runs to every CML stage

* integral pump reference
XM8 ibias_i vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=2 nf=20 ad=10.66 as=10.66 pd=79.6 ps=79.6 $ 4.4 units, 67 uA with the output at 0.85 V, so the integral pump's charge errors are small against its current
Cw4 ibias_i vss 10f $ wire estimate to the integral pump

* tilted reference voltage
XM18 vz vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45 $ one unit, 15 uA
XM19 vz vz vss vss sky130_fd_pr__nfet_01v8 w=3.25 l=1 ad=0.9425 as=0.9425 pd=7.08 ps=7.08 $ below its zero-coefficient density, so vz falls 3 to 7% from -40 to 125 C and offsets the rise of Kp
Cw6 vz vss 5f $ wire estimate

* voltage to current
* The loop holds vz across Rx, four segments of Rp's own width and length placed beside Rp in
* the layout. The proportional pump's reference is then vz over a resistor of Rp's kind, so Ip Rp
* keeps through xhigh_po's temperature coefficient and sheet corner. Each segment drops about
* 0.19 V, close to Rp's own swing, so their voltage coefficients match as well. The loop has no
* stuck state: with vx at 0 V the whole tail current pulls vg down.
XM20 tail vz vss vss sky130_fd_pr__nfet_01v8 w=3.25 l=1 ad=0.9425 as=0.9425 pd=7.08 ps=7.08 $ as XM19, 15 uA tail
XM21 va vx tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ lvt and wide, so the tail stays above its saturation voltage with vz at 0.73 V
XM22 vg vz tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ pair of XM21
XM23 va va vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ half of XM25 at half its current, so vg sits at XM25's gate
XM24 vg va vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ pair of XM23
XM25 vx vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45 $ drives Rx, 15 uA
XR3 vx rx1 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.1 $ Rx, as Rp
XR4 rx1 rx2 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.1 $ Rx, as Rp
XR5 rx2 rx3 vss sky130_fd_pr__res_xhigh_po_0p69 l=4.1 $ Rx, as Rp
XR6 rx3 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=4.1 $ Rx, as Rp
XC3 vg vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, dominant pole, at least 56 degrees of margin with the pole at vx
Cw7 vx vss 5f $ wire estimate
Cw8 vg vss 5f $ wire estimate

* proportional pump reference
XM7 ibias_p vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=2 nf=18 ad=11.02 as=11.02 pd=81.51 ps=81.51 $ 4.5 times XM25, 67 uA at tt
Cw3 ibias_p vss 10f $ wire estimate to the proportional pump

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
XM26 vg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off: proportional reference at 0 A
XM27 vz enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off: tail off
.ends bias
