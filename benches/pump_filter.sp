* Loop filter values and settling
.include header.spice
.include cells.spice
.param preset_time=500n stop=1000n
.csparam stop_time={stop}

* supplies
Vdd vdd 0 {vdd}
Vosc vosc 0 {vosc}

* tank tap at its level in oscillation
Vtap tapfeed 0 {0.87*vosc}
XRt tapfeed ct sky130_fd_pr__res_generic_po w=10 l=5.5 $ tap feed of the oscillator
XCt ct 0 sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ tap decoupling of the oscillator
Cw1 ct 0 10f $ wire estimate

* values with vcm held
Vcm cm 0 {vdd/2}
Vp vp cm dc 0.2 ac 1
Vi vi cm dc 0 ac 1
Xvalues vp vi cm cm ct 0 vdd 0 lf

* vcm from a supply ramp, then the preset of vi from 0.3 V
Vramp vdd_ramp 0 pwl(0 0 10n {vdd})
Vpreset preset 0 pwl(0 0 {preset_time} 0 {preset_time + 40p} {vdd})
Xsettle vp_settle vi_settle vcm_settle vcm_settle ct preset vdd_ramp 0 lf
.ic v(vi_settle)=0.3

.option method=trap
.control
op
let rp_ohm = 0.2 / (-i(Vp))
print rp_ohm
ac lin 1 20e6 20e6
let cp_f = imag(-i(Vp)) / (2 * pi * 20e6)
let ci_f = imag(-i(Vi)) / (2 * pi * 20e6)
print cp_f ci_f
tran 0.5n $&stop_time 0 0.5n uic
wrdata filter.txt v(vcm_settle) v(vi_settle) v(vdd_ramp)
.endc
.end
