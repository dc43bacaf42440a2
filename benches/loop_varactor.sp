* Varactor load on vp and vi with the oscillator running
.include header.spice
.include cells.spice
.include vco.spice
.param band=3 vp=1.0 vi=1.0 dvp=20m dvi=20m tstep_p=10n tstep_i=14n stop=18n points=40
.param rsource=50
.csparam stop={stop}
.csparam step={1/(4.5e9*points)}

* supplies, enable and band bits
Vdd vdd 0 {vdd}
Vosc vosc 0 {vosc}
Ven en 0 {vdd}
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*floor(band/4)}
Ikick 0 tp pulse(0 4m 50p 20p 20p 100p 1) $ start-up kick

* oscillator and its loads, as in the node deck of the model bench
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
Xbias en ibias_p ibias_i vbn vdd 0 bias
Rbias_p ibias_p 0 10k $ pump reference diode estimate
Rbias_i ibias_i 0 10k $ pump reference diode estimate
Cw5 vp 0 3f $ wire estimate, pump to filter and varactor
Cw6 vi 0 3f $ wire estimate, pump to filter and varactor

* vp and vi held about their operating levels, one small step across each in turn
* The sources are 50 ohm, so some of the varactors' ripple at twice the tank frequency stays on vp
* and vi, as it does at the top level. The figure on vp moves by about 5% from 10 to 200 ohm.
Vvp vp_src 0 pwl(0 {vp-dvp/2} {tstep_p} {vp-dvp/2} {tstep_p+20p} {vp+dvp/2})
Rvp vp_src vp {rsource}
Vvi vi_src 0 pwl(0 {vi-dvi/2} {tstep_i} {vi-dvi/2} {tstep_i+20p} {vi+dvi/2})
Rvi vi_src vi {rsource}

.option method=trap
.control
save v(tp) v(tn) v(vp) v(vi) i(vvp) i(vvi)
tran $&step $&stop 0 $&step
let tank = v(tp) - v(tn)
let into_vp = -i(vvp)
let into_vi = -i(vvi)
set wr_singlescale
wrdata varactor.txt tank v(vp) v(vi) into_vp into_vi
.endc
.end
