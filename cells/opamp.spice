* Complementary-input folded-cascode op-amp
.subckt opamp inp inn out vbn vdd vss

* bias
XM1 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA, half the vbn diode
XM2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45 $ pfet bias diode, same size as the folding sources
XM3 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 5 uA for the pfet cascode bias
XM4 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak diode for the pfet cascode gate
XM5 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA for the nfet cascode bias
XM6 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak diode for the nfet cascode gate

* nfet input pair
XM7 tailn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA tail, half the vbn diode
XM8 fa inp tailn vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45 $ nfet pair, 128 um2 each so the offset stays near 1 mV
XM9 fb inn tailn vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45 $ nfet pair, 128 um2 each so the offset stays near 1 mV

* pfet input pair
XM10 tailp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45 $ 10 uA tail
XM11 ga inp tailp vdd sky130_fd_pr__pfet_01v8 w=64 l=4 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61 $ pfet pair, 256 um2 each so the offset stays near 1 mV
XM12 gb inn tailp vdd sky130_fd_pr__pfet_01v8 w=64 l=4 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61 $ pfet pair, 256 um2 each so the offset stays near 1 mV

* folded cascode
XM13 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45 $ 10 uA folding sources, long for low offset
XM14 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45 $ 10 uA folding sources, long for low offset
XM15 mirror vbpc fa vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet cascode
XM16 out vbpc fb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet cascode
XM17 mirror vbnc ga vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nfet cascode
XM18 out vbnc gb vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nfet cascode
XM19 ga mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low-voltage cascode mirror, 32 um2 for offset, its gate pole sets the Miller cap of the pump
XM20 gb mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low-voltage cascode mirror, 32 um2 for offset, its gate pole sets the Miller cap of the pump
Cw1 out vss 2f $ wire estimate
Cw2 vbp vss 2f $ wire estimate
.ends opamp
