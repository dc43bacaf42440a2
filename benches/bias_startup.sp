* Start-up of bias, vcm and the vi preset together
.include header.spice
.include cells.spice

* Two copies of the analog core below the logic. In the first the rails rise over 100 ns and
* bias_en follows as soon as they are up, so bias, vcm and vi all settle inside the wait. In the
* second the rails have long been up and only bias_en steps, which times the bias alone.

* rails and logic levels, power-on copy
Vdd_power vdd_power 0 PWL(0 0 100n {vdd})
Vosc_power vosc_power 0 PWL(0 0 100n {vosc})
Ven_power en_src_power 0 PWL(0 0 100n 0 100.1n {vdd})
Ren_power en_src_power en_power 1k
Cw1 en_power 0 5f $ wire estimate

* rails and logic levels, enable copy
Vdd_enable vdd_enable 0 DC {vdd}
Vosc_enable vosc_enable 0 DC {vosc}
Ven_enable en_src_enable 0 PWL(0 0 100n 0 100.1n {vdd})
Ren_enable en_src_enable en_enable 1k
Cw2 en_enable 0 5f $ wire estimate

* power-on copy
* The tap sits at 0.87 of vosc while the oscillator runs, so a divided vosc behind the tap feed
* stands in for the running tank.
Vtap_power tapfeed_power 0 PWL(0 0 100n {0.87*vosc})
XRt_power tapfeed_power ct_power sky130_fd_pr__res_generic_po w=10 l=5.5 $ tap feed of the oscillator
XCt_power ct_power 0 sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ tap decoupling of the oscillator
Rpre_power vdd_power preset_power 1k
Rlow_power 0 low_power 1k
Rhigh_power vdd_power high_power 1k
Xbias_power en_power ibp_power ibi_power vbn_power vdd_power 0 bias
Xcpp_power low_power high_power low_power high_power vp_power low_power low_power high_power low_power low_power high_power ibp_power vdd_power 0 cp
Xcpi_power low_power high_power low_power high_power vi_power 0 0 high_power low_power low_power high_power ibi_power vdd_power 0 cp
Xlf_power vp_power vi_power vcm_power vpre_power ct_power preset_power vdd_power 0 lf
Xwin_power vi_power low_power_win high_power_win vpre_power vcm_power vbn_power en_power vdd_power 0 viwin
Clow_power_win low_power_win 0 2f $ synchroniser flip-flop input
Chigh_power_win high_power_win 0 2f $ synchroniser flip-flop input
XCvp_power vp_power 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ proportional varactors, about 0.5 pF
XCvi_power vi_power 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ integral varactors, about 0.3 pF
Vtail_power tail_power 0 PWL(0 0 100n {vdd})
Xtail_power tail_power vbn_power 0 0 sky130_fd_pr__nfet_01v8 w=592 l=1 nf=148 ad=86.4 as=86.4 pd=639 ps=639

* enable copy
Vtap_enable tapfeed_enable 0 DC {0.87*vosc}
XRt_enable tapfeed_enable ct_enable sky130_fd_pr__res_generic_po w=10 l=5.5 $ tap feed of the oscillator
XCt_enable ct_enable 0 sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ tap decoupling of the oscillator
Rpre_enable vdd_enable preset_enable 1k
Rlow_enable 0 low_enable 1k
Rhigh_enable vdd_enable high_enable 1k
Xbias_enable en_enable ibp_enable ibi_enable vbn_enable vdd_enable 0 bias
Xcpp_enable low_enable high_enable low_enable high_enable vp_enable low_enable low_enable high_enable low_enable low_enable high_enable ibp_enable vdd_enable 0 cp
Xcpi_enable low_enable high_enable low_enable high_enable vi_enable 0 0 high_enable low_enable low_enable high_enable ibi_enable vdd_enable 0 cp
Xlf_enable vp_enable vi_enable vcm_enable vpre_enable ct_enable preset_enable vdd_enable 0 lf
Xwin_enable vi_enable low_enable_win high_enable_win vpre_enable vcm_enable vbn_enable en_enable vdd_enable 0 viwin
Clow_enable_win low_enable_win 0 2f $ synchroniser flip-flop input
Chigh_enable_win high_enable_win 0 2f $ synchroniser flip-flop input
XCvp_enable vp_enable 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ proportional varactors, about 0.5 pF
XCvi_enable vi_enable 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ integral varactors, about 0.3 pF
Vtail_enable tail_enable 0 DC {vdd}
Xtail_enable tail_enable vbn_enable 0 0 sky130_fd_pr__nfet_01v8 w=592 l=1 nf=148 ad=86.4 as=86.4 pd=639 ps=639

.option method=trap
.control
save @m.xcpp_power.xm1.msky130_fd_pr__nfet_01v8[id] @m.xcpi_power.xm1.msky130_fd_pr__nfet_01v8[id] @m.xtail_power.msky130_fd_pr__nfet_01v8[id] v(vcm_power) v(vi_power) v(vp_power)
save @m.xcpp_enable.xm1.msky130_fd_pr__nfet_01v8[id] @m.xcpi_enable.xm1.msky130_fd_pr__nfet_01v8[id] @m.xtail_enable.msky130_fd_pr__nfet_01v8[id] v(vcm_enable) v(vi_enable) v(vp_enable)

* one transient a temperature
foreach celsius -40 27 125
  option temp=$celsius
  echo "bias start-up: transient at $celsius C"
  tran 0.2n 2000n 0 1n
  wrdata startup_{$celsius}.txt @m.xcpp_power.xm1.msky130_fd_pr__nfet_01v8[id] @m.xcpi_power.xm1.msky130_fd_pr__nfet_01v8[id] @m.xtail_power.msky130_fd_pr__nfet_01v8[id] v(vcm_power) v(vi_power) v(vp_power) @m.xcpp_enable.xm1.msky130_fd_pr__nfet_01v8[id] @m.xcpi_enable.xm1.msky130_fd_pr__nfet_01v8[id] @m.xtail_enable.msky130_fd_pr__nfet_01v8[id] v(vcm_enable) v(vi_enable) v(vp_enable)
  echo "startup_run_done_$celsius = 1"
  destroy all
end
.endc
.end
