* Oscillator equation fit: pair, coil halves and tank capacitors
.include header.spice

* swept point, here the built pair and coil near 4 GHz
.param width=48
.param fingers=16
.param inductance=1.07n
.param resistance=2.689
.param capacitance=1.31p

* cross-coupled pair
XM1 tp tn 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15 nf={fingers}
+ ad={0.29*width*(fingers+1)/(2*fingers)} as={0.29*width*(fingers+1)/(2*fingers)}
+ pd={(fingers+1)*(width/fingers+0.29)} ps={(fingers+1)*(width/fingers+0.29)}
XM2 tn tp 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15 nf={fingers}
+ ad={0.29*width*(fingers+1)/(2*fingers)} as={0.29*width*(fingers+1)/(2*fingers)}
+ pd={(fingers+1)*(width/fingers+0.29)} ps={(fingers+1)*(width/fingers+0.29)}

* coil halves, Q = 10 at 4 GHz
L1 tp xp {inductance}
R1 xp ct {resistance}
L2 tn xn {inductance}
R2 xn ct {resistance}

* tank capacitors
C1 tp 0 {capacitance}
C2 tn 0 {capacitance}

* tap
Vtap ct 0 {vosc}

* start-up kick
Ikick 0 tp pulse(0 4m 50p 20p 20p 100p 1)

.option method=trap
.control
tran 5p 20n 0 5p
wrdata fit.dat v(tp)-v(tn) v(tp) i(Vtap)
.endc
.end
