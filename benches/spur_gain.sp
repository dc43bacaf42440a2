* Oscillator gains and varactor load at vcm
.include header.spice
.include cells.spice
.include vco.spice
.param band=3 ctf={0.77*vosc} dv=50m tstart=8n tramp=0.3n tseg=3.6n segments=4 rsource=50 points=50
.csparam stop={tstart+segments*tseg}
.csparam step={1/(4.5e9*points)}

* supplies, preset level and band bits
Vdd vdd 0 {vdd}
Vosc vosc 0 {vosc}
Vpreset preset 0 {vdd}
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*floor(band/4)}
Ikick 0 tp pulse(0 4m 50p 20p 20p 100p 1) $ start-up kick

* oscillator, with the filter on its tap as at the top level
Xvco tp tn ct vp vi b0 b1 b2 vosc vdd 0 vco
Xlf vp_lf vi_lf vcm vcm ct preset vdd 0 lf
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

* The tank-level filter starts near its level in oscillation, because its 40 ns settling from
* the operating point would move vcm through the whole run. The count points start it at 0.77 vosc,
* the divider's 0.88 of a tap near 0.87 vosc, and the gain run from their measured tank levels.
.ic v(xlf.ctf)={ctf}

* vp and vi follow vcm through 50 ohm: start-up at vcm, vp up and down by dv, then vi
* The followers copy vcm without loading it, because the varactors' charge at each step, drawn
* from vcm itself, moved vcm by 5 mV for longer than a segment.
Evp vp_base 0 vcm 0 1
Vvp vp_src vp_base pwl(0 0 {tstart} 0 {tstart+tramp} {dv} {tstart+tseg} {dv} {tstart+tseg+tramp} {-dv}
+ {tstart+2*tseg} {-dv} {tstart+2*tseg+tramp} 0)
Rvp vp_src vp {rsource}
Evi vi_base 0 vcm 0 1
Vvi vi_src vi_base pwl(0 0 {tstart+2*tseg} 0 {tstart+2*tseg+tramp} {dv} {tstart+3*tseg} {dv}
+ {tstart+3*tseg+tramp} {-dv})
Rvi vi_src vi {rsource}

.option method=trap
.control
* take the tap divider's ratio from a plain operating point, which the .ic line leaves alone
op
let tap_ratio = v(xlf.ctf) / v(ct)
echo "tap_ratio = $&tap_ratio"
save v(tp) v(tn) v(ct) v(vp) v(vi) v(vcm) i(Vvp) i(Vvi)
tran $&step $&stop 0 $&step
let wave = v(tp) - v(tn)
let into_vp = -i(Vvp)
let into_vi = -i(Vvi)
set wr_singlescale
wrdata gain.txt wave v(ct) v(vcm) v(vp) v(vi) into_vp into_vi
.endc
.end
