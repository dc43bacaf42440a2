* Loop filter preset, vcm and its load steps
.include header.spice
.include cells.spice

* supplies
Vdd vdd 0 {vdd}
Vosc vosc 0 {vosc}

* tank tap at its level in oscillation
* The tap sits at 0.87 of vosc while the oscillator runs at every corner (vco bench), so a
* divided vosc behind the tap feed stands in for the running tank.
Vtap tapfeed 0 {0.87*vosc}
XRt tapfeed ct sky130_fd_pr__res_generic_po w=10 l=5.5 $ tap feed of the oscillator
XCt ct 0 sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ tap decoupling of the oscillator
Cw1 ct 0 10f $ wire estimate, tap to the filter

* preset sequence from the logic, 100 ps edges through 1 kohm
* The preset holds vi at vcm, lets go while the integral pump pulls vi 0.7 V down, then returns it.
Vpi pisrc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 300n 0 300.1n {vdd})
Rpi pisrc pi 1k
Cw2 pi 0 5f $ wire estimate
Ivi 0 vi pwl(0 0 120n 0 121n -67u 280n -67u 281n 0)

* filter with the varactors' capacitance on vp and vi
Xlf vp vi vcm vcm ct pi vdd 0 lf
XCvp vp 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ proportional varactors, about 0.5 pF
XCvi vi 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ integral varactors, about 0.3 pF

* proportional pump held at 67 uA, pulling and then pushing
Ipump vp 0 pwl(0 0 2300n 0 2301n 67u 2500n 67u 2501n -67u 2700n -67u 2701n 0)

.option method=trap
.control
foreach celsius -40 27 125
  option temp=$celsius
  tran 0.2n 2800n
  wrdata lf_{$celsius}.txt v(vcm) v(vi) v(vp) i(Vdd)
  echo "run_done_$celsius = 1"
end
.endc
.end
