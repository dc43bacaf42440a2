* Oscillator frequency at the control points of the loop model
.include header.spice
.include cells.spice
.include vco.spice
.param band=3 vcm=1.11 vi_search=1.2 vp_high=1.31 vp_low=0.91
.param vi1=1.56 vi2=1.46 vi3=1.11 vi4=1.04 vi5=0.96 vi6=0.89 vi7=0.84 vi8=0.64 vi9=0.64 vi10=0.64
* segments=0 ends the run after the start-up, at the band search's count point (vp at vcm, vi at the search level)
* The ten vi slots take segments=12; a shorter grid repeats its last point and ends the run early.
.param tstart=6n tramp=0.3n tseg=2.8n segments=10
.csparam stop={tstart+segments*tseg}
.csparam step={1/(4.5e9*50)}

* supplies, preset level and band bits
Vdd vdd 0 {vdd}
Vosc vosc 0 {vosc}
Vpreset preset 0 {vdd}
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*floor(band/4)}
Ikick tn tp pulse(0 10m 50p 20p 20p 100p 1) $ 1 pC differential kick starts the tank near its full swing, so band 7 at ss and 125 C settles within the start-up

* oscillator, with the filter on its tap as at the top level
Xvco tp tn ct vp vi b0 b1 b2 vosc vdd 0 vco
Xlf vp_lf vi_lf vcm_lf vcm_lf ct preset vdd 0 lf
Cw1 tp 0 3f $ wire estimate, tank lines to buffer and divider
Cw2 tn 0 3f $ wire estimate, tank lines to buffer and divider

* first two divider stages
Xdiv1 tp tn q1p q1n vbn vdd 0 cml_div2
Xdiv2 q1p q1n q2p q2n vbn vdd 0 cml_div2
Cw3 q1p 0 2f $ wire estimate
Cw4 q1n 0 2f $ wire estimate
Cq2p q2p 0 10f $ converter input estimate
Cq2n q2n 0 10f $ converter input estimate

* output buffer into its 200 fF loads
Xbuf tp tn op on vbn vdd 0 outbuf
XCo1 op 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF output load
XCo2 on 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF output load

* bias with the pump diodes it feeds
Xbias vdd ibp ibi vbn vdd 0 bias
XMp ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=6.7 l=1 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ proportional pump diode
XMi ibi ibi 0 0 sky130_fd_pr__nfet_01v8 w=6.7 l=1 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ integral pump diode

* control steps: start-up at the count point, vp high and low with vi at vcm, then vi from the top
Vvp vp 0 pwl(0 {vcm} {tstart} {vcm} {tstart+tramp} {vp_high} {tstart+tseg} {vp_high}
+ {tstart+tseg+tramp} {vp_low} {tstart+2*tseg} {vp_low} {tstart+2*tseg+tramp} {vcm})
Vvi vi 0 pwl(0 {vi_search} {tstart} {vi_search} {tstart+tramp} {vcm}
+ {tstart+2*tseg} {vcm} {tstart+2*tseg+tramp} {vi1}
+ {tstart+3*tseg} {vi1} {tstart+3*tseg+tramp} {vi2}
+ {tstart+4*tseg} {vi2} {tstart+4*tseg+tramp} {vi3}
+ {tstart+5*tseg} {vi3} {tstart+5*tseg+tramp} {vi4}
+ {tstart+6*tseg} {vi4} {tstart+6*tseg+tramp} {vi5}
+ {tstart+7*tseg} {vi5} {tstart+7*tseg+tramp} {vi6}
+ {tstart+8*tseg} {vi6} {tstart+8*tseg+tramp} {vi7}
+ {tstart+9*tseg} {vi7} {tstart+9*tseg+tramp} {vi8}
+ {tstart+10*tseg} {vi8} {tstart+10*tseg+tramp} {vi9}
+ {tstart+11*tseg} {vi9} {tstart+11*tseg+tramp} {vi10})

.option method=trap
.control
save v(tp) v(tn) v(ct)
tran $&step $&stop 0 $&step
let wave = v(tp) - v(tn)
wrdata tuning.txt wave v(ct)
.endc
.end
