* Whole capacitance of the vp and vi nodes with the oscillator running
.include header.spice
.include cells.spice
.include vco.spice
.param band=3 ctf=0.7 mid=9 tstart=8n ivi=10u ivp=6u
.param tstep_p=5n tstep_i=12n twindow=19n points=25
.csparam stop={tstart+twindow}
.csparam step={1/(4.5e9*points)}

* supplies, switch levels and band bits
Vdd vdd 0 {vdd}
Vosc vosc 0 {vosc}
Ven en 0 {vdd}
Vhigh high 0 {vdd}
Vpreset preset_src 0 pwl(0 {vdd} {tstart} {vdd} {tstart+50p} 0)
Rpreset preset_src preset_i 100
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*floor(band/4)}
Vt0 t0 0 {vdd*(mid-2*floor(mid/2))}
Vt1 t1 0 {vdd*(floor(mid/2)-2*floor(mid/4))}
Vt2 t2 0 {vdd*(floor(mid/4)-2*floor(mid/8))}
Vt3 t3 0 {vdd*floor(mid/8)}
Ikick 0 tp pulse(0 4m 50p 20p 20p 100p 1) $ start-up kick

* oscillator and its loads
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

* filter, bias and both pumps idle on vp and vi, as at the top level
Xlf vp vi vcm vcm ct preset_i vdd 0 lf
Xbias en ibias_p ibias_i vbn vdd 0 bias
Xcpp 0 high 0 high vp 0 0 t0 t1 t2 t3 ibias_p vdd 0 cp
Xcpi 0 high 0 high vi 0 0 t0 t1 t2 t3 ibias_i vdd 0 cp
Cw5 vp 0 3f $ wire estimate, pump to filter and varactor
Cw6 vi 0 3f $ wire estimate, pump to filter and varactor

* The tank-level filter starts at the level found in oscillation, because its 40 ns settling from
* the operating point would move vcm through the whole measurement.
.ic v(xlf.ctf)={ctf}

* current steps after the preset opens, far enough apart that each slope settles
Ivp 0 vp pwl(0 0 {tstart+tstep_p} 0 {tstart+tstep_p+20p} {ivp})
Ivi 0 vi pwl(0 0 {tstart+tstep_i} 0 {tstart+tstep_i+20p} {ivi})

.option method=trap
.control
save v(vp) v(vi) v(vcm)
tran $&step $&stop 0 $&step
let vp_vcm = v(vp) - v(vcm)
let vi_vcm = v(vi) - v(vcm)
wrdata node.txt vp_vcm vi_vcm v(vcm)
.endc
.end
