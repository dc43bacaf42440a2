* Noise currents into the held tank nodes at one instant of the cycle
.include header.spice
.include cells.spice
.include vco.spice
.param band=2 vp=1.0 vi=1.0 vtp=0.9 vtn=0.6
.param fstart=1e4 fstop=2e10 points=5
.csparam fstart={fstart}
.csparam fstop={fstop}
.csparam points={points}

* supplies and band bits
* vdd carries the AC unit that the noise analysis refers its input to
Vdd vdd 0 dc {vdd} ac 1
Vosc vosc 0 {vosc}
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*floor(band/4)}
Vvp vp 0 {vp}
Vvi vi 0 {vi}

* tank nodes held at their voltages at the instant, the tap free
Vtp tp 0 {vtp}
Vtn tn 0 {vtn}

* half difference and half sum of the currents into the held nodes, 1 V per A
Hd1 d1 0 Vtp 0.5
Hd d d1 Vtn -0.5
Hc1 c1 0 Vtp 0.5
Hc c c1 Vtn 0.5

* oscillator and its loads, as in the kick deck
Xvco tp tn ct vp vi b0 b1 b2 vosc vdd 0 vco
Cw1 tp 0 3f $ wire estimate, tank lines to buffer and divider
Cw2 tn 0 3f $ wire estimate, tank lines to buffer and divider
Xdiv1 tp tn q1p q1n vbn vdd 0 cml_div2
Xdiv2 q1p q1n q2p q2n vbn vdd 0 cml_div2
Cw3 q1p 0 2f $ wire estimate
Cw4 q1n 0 2f $ wire estimate
Cq2p q2p 0 10f $ converter input estimate
Cq2n q2n 0 10f $ converter input estimate
Xbuf tp tn op on vbn vdd 0 outbuf
XCo1 op 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF output load
XCo2 on 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF output load
Xbias vdd ibp ibi vbn vdd 0 bias
XMp ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=6.7 l=1 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ proportional pump diode
XMi ibi ibi 0 0 sky130_fd_pr__nfet_01v8 w=6.7 l=1 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ integral pump diode

* The first Newton pass from zero can overflow in the bias cell's string of kit resistors, so
* the operating point starts with gmin stepping.
.option noopiter
.control
op
noise v(d) Vdd dec $&points $&fstart $&fstop
setplot noise1
wrdata core_d.txt onoise_spectrum
noise v(c) Vdd dec $&points $&fstart $&fstop
setplot noise3
wrdata core_c.txt onoise_spectrum
.endc
.end
