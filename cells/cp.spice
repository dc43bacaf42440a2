* Replica-biased charge pump with geometric trim
.subckt cp up upb dn dnb out force_up force_dn t0 t1 t2 t3 ibias vdd vss

* reference diode
XM1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=6.7 l=1 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ diode the bias cell feeds, 6.7 um so it doubles as the op-amp vbn (10 uA/um)
Cw1 ibias vss 5f $ wire estimate

* first trim stage, t0
XM2 g2 ibias vss vss sky130_fd_pr__nfet_01v8 w=6.7 l=1 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ 1:1 with XM1
XM3 a1 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.62 l=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 $ one step, wider than 0.076 of XM2 to make up its narrow-width loss
XM4 g2 t0 a1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ t0 switch

* second trim stage, t1 on the diode and t2 on the output
XM5 g2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=51.82 l=1 nf=8 ad=8.454 as=8.454 pd=60.91 ps=60.91 $ pfet diode core, 1.076^-2 of the full diode
XM6 d2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.14 l=1 nf=2 ad=1.553 as=1.553 pd=11.58 ps=11.58 $ diode segment, removed by t1 for two steps, width from the measured ratio
XM7 d2 t1b g2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ t1 switch, conducts while t1 is low
XM34 t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XM35 t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XM8 g3 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=4 ad=5.438 as=5.438 pd=38.95 ps=38.95 $ half the full diode, 0.5 of the base ratio
XM9 b1 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=9.145 l=1 nf=2 ad=1.989 as=1.989 pd=14.59 ps=14.59 $ four steps, width from the measured ratio
XM10 b1 t2 g3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ t2 switch

* third trim stage, t3 on the diode
XM11 g3 g3 vss vss sky130_fd_pr__nfet_01v8 w=25.86 l=1 nf=4 ad=4.686 as=4.686 pd=33.77 ps=33.77 $ nfet diode core, 1.076^-8 of the full diode
XM12 d3 g3 vss vss sky130_fd_pr__nfet_01v8 w=21.59 l=1 nf=4 ad=3.913 as=3.913 pd=28.44 ps=28.44 $ diode segment, removed by t3 for eight steps, width from the measured ratio
XM13 d3 t3b g3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ t3 switch, conducts while t3 is low
XM14 t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XM15 t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
Cw2 g3 vss 10f $ wire estimate, sink gate line

* replica branch
XM16 rnk g3 vss vss sky130_fd_pr__nfet_01v8 w=52 l=1 nf=8 ad=8.483 as=8.483 pd=61.11 ps=61.11 $ replica sink, copy of XM20
XM17 vrep vdd rn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ always-on copy of the dn gate
XM36 vrep vss rn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ always-on copy of the dn gate
XM18 rk vpg vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61 $ replica source, copy of XM25
XM19 vrep vdd rp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ always-on copy of the up gate
XM37 vrep vss rp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ always-on copy of the up gate
XR1 out sense vss sky130_fd_pr__res_xhigh_po_0p69 l=300 $ about 0.87 Mohm, keeps the op-amp's input pairs off the output, which then carries 0.02 to 0.06 pF instead of 0.7 to 0.95 pF
Cw8 sense vss 5f $ wire estimate
Xamp vrep sense vpg ibias vdd vss opamp $ holds vrep at out, so source equals sink at the present out voltage; both pumps take 67 uA, so it runs at its nominal bias in each
XC1 vpg vrep sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 3 pF Miller cap, splits the vpg and vrep poles
Cw3 vrep vss 5f $ wire estimate
Cw4 vpg vss 10f $ wire estimate, source gate line

* cascode gate bias
* The cascodes keep the wide source and sink drains off the switched nodes, so the replica
* op-amp's offset moves only the small cascode drains at each pulse.
XM42 vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=0.98 l=1 ad=0.2842 as=0.2842 pd=2.54 ps=2.54 $ I(ibias)/8, wider than 1/8 of XM1 to make up its narrow-width loss
XM43 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ diode wide enough that the source keeps about 0.2 V at mid-range
XM44 vcn fg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ I(ibias)/8, half of XM38
XM45 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long diode that leaves the sink about 0.3 V
Cw6 vcp vdd 5f $ wire estimate
Cw7 vcn vss 5f $ wire estimate

* replica cascodes
XM46 rp vcp rk vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=4.35 as=4.35 pd=31.45 ps=31.45 $ copy of XM48
XM47 rn vcn rnk vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XM49

* main cascodes
XM48 sp vcp sk vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=4.35 as=4.35 pd=31.45 ps=31.45 $ source cascode, 0.4 of the source's drain capacitance; 16 um lowered the balanced top at ss to 1.52 V
XM49 sn vcn nk vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink cascode, about a tenth of the sink's drain capacitance

* main sink, steered between out and vrep
* The switches are kept small, because their channel charge, not their resistance, sets the static phase error of the integral pump.
XM20 nk g3 vss vss sky130_fd_pr__nfet_01v8 w=52 l=1 nf=8 ad=8.483 as=8.483 pd=61.11 ps=61.11 $ 1.12 of the full XM11 and XM12 diode, set from the trim run so code 9 gives I(ibias) with its drain held near 0.3 V by XM49
XM21 out dn sn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dn gate, minimum low-threshold nfet, since its channel charge sets the offset at low vi
XM22 out dnb sn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ dn gate, short standard pfet with a fifth of the channel charge of a 4/0.35 low-threshold one
XM23 vrep dnb sn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dump gate
XM24 vrep dn sn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ dump gate

* main source, steered between out and vrep
XM25 sk vpg vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61 $ source, wide so it stays saturated near 1.5 V
XM26 out up sp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ up gate, same pair as the dn gate
XM27 out upb sp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ up gate
XM28 vrep upb sp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dump gate
XM29 vrep up sp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ dump gate
Cw5 out vss 5f $ wire estimate

* forcing at one quarter
XM30 fn ibias vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ I(ibias)/4, wider than 1/4 of XM1 to make up its narrow-width loss
XM31 out force_dn fn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ force_dn switch
XM32 fg ibias vss vss sky130_fd_pr__nfet_01v8 w=1.88 l=1 ad=0.5452 as=0.5452 pd=4.34 ps=4.34 $ I(ibias)/4, wider than 1/4 of XM1 to make up its narrow-width loss
XM33 fg fg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87 $ pfet diode, wide so that XM38 keeps its current at a forced point near 1.45 V
XM38 fp fg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87 $ 1:1 output
XM39 out force_upb fp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ force_up switch
XM40 force_upb force_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XM41 force_upb force_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
.ends cp
