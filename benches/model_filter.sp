* Loop filter values, common mode and window thresholds
.include header.spice
.include cells.spice
.param vct=0.85 thold=2u tramp=100u
.csparam stop={2*thold+2*tramp}
.csparam tmax={tramp/2000}

* supplies and tank level
Vdd vdd 0 {vdd}
Vct ct 0 {vct}
Voff preset_i 0 0

* free filter for vcm, with the monitor on its vcm as at the top level
* The preset is off and vi is driven, so the sweep of vi never pulls on vcm through the preset switch.
* vi ramps from 0 V to vdd and back; the ramp is slow enough that the comparators lag it by about 2 mV.
Xfree vp_free vi_free vcm_free ct preset_i vdd 0 lf
Vsweep vi_free 0 dc 1.0 pwl(0 0 {thold} 0 {thold+tramp} {vdd} {2*thold+tramp} {vdd} {2*thold+2*tramp} 0)
Xwin vi_free vi_low vi_high vcm_free vbn vdd 0 viwin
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
Xheld vp vi cm ct 0 vdd 0 lf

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
alter Vcm dc = vcm

* window thresholds, vi up from 0 V to vdd and back down
* Each trip is measured once, so a trip that is not found leaves its name unset and the echo fails
* the run instead of repeating a stale value.
tran $&tmax $&stop 0 $&tmax
meas tran trip_high_exit find v(vi_free) when v(vi_high)=$&half rise=1
meas tran trip_low_release find v(vi_free) when v(vi_low)=$&half fall=1
meas tran trip_low_exit find v(vi_free) when v(vi_low)=$&half rise=1
meas tran trip_high_release find v(vi_free) when v(vi_high)=$&half fall=1
echo "vi_low = $&trip_low_exit"
echo "vi_high = $&trip_high_exit"
echo "vi_low_release = $&trip_low_release"
echo "vi_high_release = $&trip_high_release"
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
