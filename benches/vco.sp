* Oscillator tuning in one band
.include header.spice
.include cells.spice
.include vco.spice

* band bits, run length and time step
.param bit0=0 bit1=0 bit2=1 stop=8n tstep=4.444p
.csparam stop={stop}
.csparam tstep={tstep}

* supplies and band bits
Vdd vdd 0 {vdd}
Vosc vosc 0 {vosc}
Vb0 b0 0 {bit0*vdd}
Vb1 b1 0 {bit1*vdd}
Vb2 b2 0 {bit2*vdd}

* start-up kick
Ikick 0 tp pulse(0 4m 50p 20p 20p 100p 1)

* oscillator, core and coil
Xvco tp tn ct vp vi b0 b1 b2 vosc vdd 0 vco

* first divider, with the second stage as its load
Xdiv tp tn qp qn vbn vdd 0 cml_div2
Xdiv2 qp qn q2p q2n vbn vdd 0 cml_div2
Cq1 qp 0 4f $ wire estimate, first to second stage
Cq2 qn 0 4f $ wire estimate, first to second stage
Cq3 q2p 0 10f $ converter input and wire estimate
Cq4 q2n 0 10f $ converter input and wire estimate

* output buffer and its pads
Xbuf tp tn op on vbn vdd 0 outbuf
XCo1 op 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF output load
XCo2 on 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF output load

* bias with the pump diodes on its references
Xbias vdd ibp ibi vbn vdd 0 bias
XMp ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pump diode
XMi ibi ibi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pump diode

* vp and vi steps
* Each line of controls.txt holds a time, vp and vi. The source drops to 0 V after its last line,
* so the file must reach past the end of the run.
Acontrols %v([vp vi]) controls
.model controls filesource (file="controls.txt" amploffset=[0 0] amplscale=[1 1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

.save v(tp) v(tn) v(ct) i(Vosc)

* The first Newton pass from zero can overflow in the bias cell's string of voltage-dependent kit
* resistors at ff, so the operating point starts with gmin stepping.
.option method=trap noopiter

* about 50 steps a cycle at 4.5 GHz; the stress case halves the step until its peak stands still
* An A device lowers trtol from 7 to 1 for the whole circuit, and xtrtol keeps the default.
.control
set xtrtol=7
tran $&tstep $&stop 0 $&tstep
wrdata wave.dat v(tp)-v(tn) v(ct)
meas tran power avg i(Vosc) from=5.5n to=8n
print power
.endc

* stress probes
.include probes.spice
.end
