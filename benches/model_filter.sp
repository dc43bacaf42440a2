* Loop filter values, common mode and window thresholds
.include header.spice
.include cells.spice
.param vct=0.85 tramp=100u tsearch=25u tfast=2u ahead=20m beyond=5m
.csparam tramp={tramp} tsearch={tsearch} tfast={tfast} ahead={ahead} beyond={beyond}
.csparam search_step={tsearch/500} fine_step={tramp/20000}

* supplies and tank level
Vdd vdd 0 {vdd}
Vct ct 0 {vct}
Voff preset_i 0 0

* free filter for vcm, with the monitor on its vcm as at the top level
* The preset is off and vi is driven, so the sweep of vi never pulls on vcm through the preset switch.
* vi ramps from vcm down to 0 V, up to vdd and back to vcm; the control section sets its corners.
Xfree vp_free vi_free vcm_free vpre ct preset_i vdd 0 lf
Vsweep vi_free 0 dc 1.0 pwl(0 1.0 1 1.0)
Xwin vi_free vi_low vi_high vpre vcm_free vbn vdd vdd 0 viwin
Clow vi_low 0 2f $ synchroniser flip-flop input
Chigh vi_high 0 2f $ synchroniser flip-flop input

* bias for vbn, with the pump diodes on its references
Xbias vdd ibp ibi vbn vdd 0 bias
XMp ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=6.7 l=1 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ proportional pump diode
XMi ibi ibi 0 0 sky130_fd_pr__nfet_01v8 w=6.7 l=1 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ integral pump diode

* filter with vcm held at the level of the free one
Vcm cm 0 0
Vp vp cm dc 0 ac 1
Vi vi cm dc 0 ac 1
Xheld vp vi cm cm ct 0 vdd 0 lf

* The first Newton pass from zero can end on a false point in the strings of voltage-dependent kit
* resistors (the monitor's and the bias cell's), so the operating point starts with gmin stepping.
.option method=trap noopiter
.control
let high = @vdd[dc]
let half = high / 2

* vcm against the tank level
dc Vct 0.5 1.0 0.01
let vcm_free = v(vcm_free)
wrdata filter_vcm.txt vcm_free

* vcm at the tank level
op
let vcm = v(vcm_free)
let ctf = v(xfree.ctf)
echo "vcm = $&vcm"
echo "ctf = $&ctf"
echo "supply = $&high"
let vi_search = v(vpre)
echo "vi_search = $&vi_search"
alter Vcm dc = vcm

* window trips on a fast search ramp
* Each comparator exits on the way out from vcm and releases after the turn. Each search trip is
* read on its own leg, so a glitch at one trip cannot stand in for another. vcm is copied into the
* constant plot because each transient's plot hides the operating point's vectors.
set level = $&vcm
setplot const
let level = $level
let search_rate = high / tsearch
let turn_low = level / search_rate
let turn_high = turn_low + high / search_rate
let search_stop = turn_high + (high - level) / search_rate
alter @vsweep[pwl] = [ 0 $&level $&turn_low 0 $&turn_high $&high $&search_stop $&level ]
tran $&search_step $&search_stop 0 $&search_step
meas tran search_low_exit find v(vi_free) when v(vi_low)=$&half rise=1
meas tran search_low_release find v(vi_free) when v(vi_low)=$&half fall=1 td=$&turn_low
meas tran search_high_exit find v(vi_free) when v(vi_high)=$&half rise=1 td=$&turn_low
meas tran search_high_release find v(vi_free) when v(vi_high)=$&half fall=1 td=$&turn_high

* ramp corners, slow across each search trip
* The search ramp lags by 2 to 5 mV, so the slow stretch starts 20 mV ahead of each search trip
* and the comparator settles at the slow rate before it trips. The trips are read from the record,
* and a trip that falls outside its slow stretch fails there.
let fast = high / tfast
let slow = high / tramp
let v1 = search_low_exit + ahead
let v2 = search_low_exit - beyond
let v4 = search_low_release - ahead
let v5 = search_low_release + beyond
let v6 = search_high_exit - ahead
let v7 = search_high_exit + beyond
let v9 = search_high_release + ahead
let v10 = search_high_release - beyond
let t1 = (level - v1) / fast
let t2 = t1 + (ahead + beyond) / slow
let t3 = t2 + v2 / fast
let t4 = t3 + v4 / fast
let t5 = t4 + (ahead + beyond) / slow
let t6 = t5 + (v6 - v5) / fast
let t7 = t6 + (ahead + beyond) / slow
let t8 = t7 + (high - v7) / fast
let t9 = t8 + (high - v9) / fast
let t10 = t9 + (ahead + beyond) / slow
let t11 = t10 + (v10 - level) / fast
echo "ramp_rate = $&slow"

* window trips on the resolved ramp
alter @vsweep[pwl] = [ 0 $&level $&t1 $&v1 $&t2 $&v2 $&t3 0 $&t4 $&v4 $&t5 $&v5 $&t6 $&v6 $&t7 $&v7 $&t8 $&high $&t9 $&v9 $&t10 $&v10 $&t11 $&level ]
tran $&fine_step $&t11 0 $&fine_step
let window_vi = v(vi_free)
let window_low = v(vi_low)
let window_high = v(vi_high)
wrdata filter_window.txt window_vi window_low window_high

* Rp from a small sweep about vcm
dc Vp -0.1 0.1 0.05
let rp_current = -i(Vp)
wrdata filter_dc.txt rp_current

* Cp and Ci from the admittance in the loop's band
ac lin 5 1e6 20e6
let cp_real = real(-i(Vp))
let cp_imag = imag(-i(Vp))
let ci_real = real(-i(Vi))
let ci_imag = imag(-i(Vi))
wrdata filter_ac.txt cp_real cp_imag ci_real ci_imag
.endc
.end
