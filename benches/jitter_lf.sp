* Noise of the loop filter on vp and vi, weighted by the oscillator's gains
.include header.spice
.include cells.spice
.param vct=0.74 vi=1.0 cvp=0.5p cvi=1.5p kp=300 ki=250
.param fstart=1e3 fstop=1e9 points=10
.csparam fstart={fstart}
.csparam fstop={fstop}
.csparam points={points}

* supplies and tank level
* vdd carries the AC unit that the noise analysis refers its input to
Vdd vdd 0 dc {vdd} ac 1
Vct ct 0 {vct}
Voff preset_i 0 0

* filter with the pumps idle, loaded by the rest of each node's capacitance
* The rest is what the node run measures with the oscillator running less the filter's own
* capacitor, mostly the varactors. vi has no DC path with the pumps and the preset off, so a
* noiseless resistor sets its DC level at the lock point.
Xlf vp vi vcm vcm ct preset_i vdd 0 lf
Cvp vp 0 {cvp}
Cvi vi 0 {cvi}
Vlock lock 0 {vi}
Rlock lock vi 1e12 noisy=0

* frequency deviation in MHz, kp and ki in MHz/V, so vcm's noise reaches both varactors coherently
Efm1 fm1 0 vp 0 {kp}
Efm fm fm1 vi 0 {ki}

.option noopiter
.control
op
noise v(fm) Vdd dec $&points $&fstart $&fstop 1
setplot noise1
set filetype=ascii
write lf_noise.raw
.endc
.end
