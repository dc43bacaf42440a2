* Window monitor trips, search level, preset settling and rest state
.include header.spice
.include cells.spice
.param tramp=100u thold=2u vi_inside=1.15 vbottom_start=0.9 vtop_start=1.45 tpreset=20n tsettle=1.5u
.param preset_edge=1
.csparam stop={2*thold+2*tramp}
.csparam tmax={tramp/2000}
.csparam edge={tpreset}
.csparam settle_stop={tpreset+tsettle}

* supplies, tank level and bias_en
* The tap sits at 0.87 of vosc while the oscillator runs (vco bench), so that level stands in for
* the running tank.
Vdd vdd 0 {vdd}
Vosc vosc 0 {vosc}
Vct ct 0 {0.87*vosc}
Ven ensrc 0 {vdd}
Ren ensrc en 1k
Cw1 en 0 5f $ wire estimate, bias_en from the controller

* bias for vbn, with the pump diodes on its references
Xbias en ibp ibi vbn vdd 0 bias
XMp ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=6.7 l=1 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ proportional pump diode
XMi ibi ibi 0 0 sky130_fd_pr__nfet_01v8 w=6.7 l=1 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ integral pump diode

* level copy: vi driven, preset off, the monitor on its own supply meter
* vi sits inside the window for the operating points and ramps from 0 V to vdd and back for the
* trips, slowly enough that the comparators lag it by about 2 mV.
Vvi vi 0 dc {vi_inside} pwl(0 0 {thold} 0 {thold+tramp} {vdd} {2*thold+tramp} {vdd} {2*thold+2*tramp} 0)
Vwin vdd vdd_win 0
Xlf vp vi vcm vpre ct 0 vdd 0 lf
Xwin vi vi_low vi_high vpre vcm vbn en vdd_win 0 viwin
Clow vi_low 0 2f $ synchroniser flip-flop input
Chigh vi_high 0 2f $ synchroniser flip-flop input

* preset from the controller, 100 ps edge through 1 kohm
Vpreset presetsrc 0 pwl(0 0 {preset_edge} 0 {preset_edge+100p} {vdd})
Rpreset presetsrc preset_i 1k
Cw2 preset_i 0 5f $ wire estimate

* settling copies, vi starting at the bottom and at the top exit
Xlf_bottom vp_bottom vi_bottom vcm_bottom vpre_bottom ct preset_i vdd 0 lf
Xwin_bottom vi_bottom low_bottom high_bottom vpre_bottom vcm_bottom vbn en vdd 0 viwin
XCvp_bottom vp_bottom 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ proportional varactors, about 0.5 pF
XCvi_bottom vi_bottom 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ integral varactors, about 0.3 pF
Clow_bottom low_bottom 0 2f $ synchroniser flip-flop input
Chigh_bottom high_bottom 0 2f $ synchroniser flip-flop input
Xlf_top vp_top vi_top vcm_top vpre_top ct preset_i vdd 0 lf
Xwin_top vi_top low_top high_top vpre_top vcm_top vbn en vdd 0 viwin
XCvp_top vp_top 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ proportional varactors, about 0.5 pF
XCvi_top vi_top 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ integral varactors, about 0.3 pF
Clow_top low_top 0 2f $ synchroniser flip-flop input
Chigh_top high_top 0 2f $ synchroniser flip-flop input
.ic v(vi_bottom)={vbottom_start} v(vi_top)={vtop_start}

* The first Newton pass from zero can end on a false point in the strings of voltage-dependent kit
* resistors (the monitor's and the bias cell's), so the operating point starts with gmin stepping.
.option method=trap noopiter
.control
let high = @vdd[dc]
let half = high / 2

* search level against its tap, vi inside the window
* The buffer's error is a fraction of a millivolt, below the default tolerance of a sweep that
* starts from its previous point, so the operating points and sweeps are solved to 1e-5.
option reltol=1e-5
op
let vcm = v(vcm)
let tap = v(xwin.search)
let vi_search = v(vpre)
let supply_active = i(Vwin)
echo "supply = $&high"
echo "vcm = $&vcm"
echo "search_tap = $&tap"
echo "vi_search = $&vi_search"
echo "supply_active = $&supply_active"
* Each settling copy starts at its own exit taps, the trips less the comparators' offsets.
let bottom_tap = v(xwin_bottom.low_exit)
let top_tap = v(xwin_top.top_exit)
set bottom_start = "$&bottom_tap"
set top_start = "$&top_tap"

* buffer over the tap's range, vcm moved by the tank level
dc Vct 0 1.2 0.05
let range_tap = v(xwin.search)
let range_vpre = v(vpre)
wrdata viwin_range.txt range_tap range_vpre

* window trips, vi up from 0 V to vdd and back down
* The bench reads each trip at its output's last crossing on its own leg of the ramp, so a glitch
* of a comparator at a coarse step cannot stand in for a trip.
option reltol=1e-3
tran $&tmax $&stop 0 $&tmax
wrdata viwin_ramp.txt v(vi) v(vi_low) v(vi_high)

* rest state, bias_en low and vi swept over the supply
option reltol=1e-5
alter Ven dc = 0
dc Vvi 0 $&high 0.1
let rest_low = v(vi_low)
let rest_high = v(vi_high)
let rest_vpre = v(vpre) - v(vcm)
let rest_supply = i(Vwin)
wrdata viwin_rest.txt rest_low rest_high rest_vpre rest_supply

* preset from both exit taps
* The preset stays open until this run, so the settling copies sit still through the ramp. Their
* output inverters ring from point to point under plain trapezoidal steps once they have switched,
* which stalled the ramp of one mismatch sample, and xmu = 0.4 damps that ringing here. The ramp
* keeps plain steps, because damped 50 ns steps held a comparator of another sample at its
* switching point for 450 ns.
alterparam vbottom_start = $bottom_start
alterparam vtop_start = $top_start
alterparam preset_edge = $&edge
reset
option reltol=1e-3 xmu=0.4
tran 1n $&settle_stop 0 2n
let bottom_error = v(vi_bottom) - v(xwin_bottom.search)
let top_error = v(vi_top) - v(xwin_top.search)
wrdata viwin_settle.txt bottom_error top_error v(vi_bottom) v(vi_top)
echo "settle_done = 1"
.endc
.end
