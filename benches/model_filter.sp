* Loop filter values, common mode and preset levels
.include header.spice
.include cells.spice
.param vct=0.85

* supplies, tank level and switch levels
Vdd vdd 0 {vdd}
Vct ct 0 {vct}
Vpreset preset_i 0 {vdd}
Vlow preset_lo 0 0
Vhigh preset_hi 0 0

* free filter for vcm and the preset levels
Xfree vp_free vi_free vcm_free ct preset_i preset_lo preset_hi vdd 0 lf

* filter with vcm held at the level of the free one
Vcm cm 0 0
Vp vp cm dc 0 ac 1
Vi vi cm dc 0 ac 1
Xheld vp vi cm ct 0 0 0 vdd 0 lf

.option method=trap
.control
let high = @vdd[dc]
let low = 0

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
alter Vcm dc = vcm

* end-of-range presets
alter Vpreset dc = low
alter Vlow dc = high
op
let level = v(vi_free)
echo "vi_low = $&level"
alter Vlow dc = low
alter Vhigh dc = high
op
let level = v(vi_free)
echo "vi_high = $&level"
alter Vhigh dc = low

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
