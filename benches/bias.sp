* Bias start-up and pump references across temperature
.include header.spice
.include cells.spice

* Each copy of the cell drives a copy of the pump's own diode nfet on both references. vbn is loaded
* by one mirror as wide as every l=1 tail on it (outbuf 260 um, two cml_div2 320 um, cml2cmos 12 um).
* The filter copy gives Rp, the proportional pump's own resistor, from a test current into vp, so
* that the proportional reference can be read as Ip Rp. Run the deck a second time on a netlist
* whose xhigh_po points at xhigh_po_kit.spice to read it with the kit's temperature coefficients.

* slow supply ramp, enable tied to the rail
Vslow vdd_slow 0 PWL(0 0 1u {vdd})
Ren_slow en_slow vdd_slow 1k
Xbias_slow en_slow ip_slow ii_slow vbn_slow vdd_slow 0 bias
Xload_p_slow ip_slow ip_slow 0 0 sky130_fd_pr__nfet_01v8 w=6.7 l=1 nf=1 ad=1.94 as=1.94 pd=14 ps=14
Xload_i_slow ii_slow ii_slow 0 0 sky130_fd_pr__nfet_01v8 w=6.7 l=1 nf=1 ad=1.94 as=1.94 pd=14 ps=14
Vtail_slow tail_slow 0 PWL(0 0 1u {vdd})
Xtail_slow tail_slow vbn_slow 0 0 sky130_fd_pr__nfet_01v8 w=592 l=1 nf=148 ad=86.4 as=86.4 pd=639 ps=639

* fast supply ramp, enable tied to the rail
Vfast vdd_fast 0 PWL(0 0 10n {vdd})
Ren_fast en_fast vdd_fast 1k
Xbias_fast en_fast ip_fast ii_fast vbn_fast vdd_fast 0 bias
Xload_p_fast ip_fast ip_fast 0 0 sky130_fd_pr__nfet_01v8 w=6.7 l=1 nf=1 ad=1.94 as=1.94 pd=14 ps=14
Xload_i_fast ii_fast ii_fast 0 0 sky130_fd_pr__nfet_01v8 w=6.7 l=1 nf=1 ad=1.94 as=1.94 pd=14 ps=14
Vtail_fast tail_fast 0 PWL(0 0 10n {vdd})
Xtail_fast tail_fast vbn_fast 0 0 sky130_fd_pr__nfet_01v8 w=592 l=1 nf=148 ad=86.4 as=86.4 pd=639 ps=639

* enable step at 1 us on a settled rail
Venable vdd_enable 0 DC {vdd}
Ven_enable en_enable 0 PWL(0 0 1u 0 1.03u {vdd})
Xbias_enable en_enable ip_enable ii_enable vbn_enable vdd_enable 0 bias
Xload_p_enable ip_enable ip_enable 0 0 sky130_fd_pr__nfet_01v8 w=6.7 l=1 nf=1 ad=1.94 as=1.94 pd=14 ps=14
Xload_i_enable ii_enable ii_enable 0 0 sky130_fd_pr__nfet_01v8 w=6.7 l=1 nf=1 ad=1.94 as=1.94 pd=14 ps=14
Vtail_enable tail_enable 0 DC {vdd}
Xtail_enable tail_enable vbn_enable 0 0 sky130_fd_pr__nfet_01v8 w=592 l=1 nf=148 ad=86.4 as=86.4 pd=639 ps=639

* held off
Voff vdd_off 0 DC {vdd}
Ven_off en_off 0 0
Xbias_off en_off ip_off ii_off vbn_off vdd_off 0 bias
Xload_p_off ip_off ip_off 0 0 sky130_fd_pr__nfet_01v8 w=6.7 l=1 nf=1 ad=1.94 as=1.94 pd=14 ps=14
Xload_i_off ii_off ii_off 0 0 sky130_fd_pr__nfet_01v8 w=6.7 l=1 nf=1 ad=1.94 as=1.94 pd=14 ps=14
Vtail_off tail_off 0 DC {vdd}
Xtail_off tail_off vbn_off 0 0 sky130_fd_pr__nfet_01v8 w=592 l=1 nf=148 ad=86.4 as=86.4 pd=639 ps=639

* filter for Rp, tap at vosc, vi held to vcm by its preset
Vfilter vdd_filter 0 {vdd}
Vct ct_filter 0 {vosc}
Xlf vp_filter vi_filter vcm_filter vcm_filter ct_filter vdd_filter vdd_filter 0 lf
Itest 0 vp_filter 10u

.option method=trap
.control
save @m.xload_p_slow.msky130_fd_pr__nfet_01v8[id] @m.xload_i_slow.msky130_fd_pr__nfet_01v8[id] @m.xtail_slow.msky130_fd_pr__nfet_01v8[id] @m.xbias_slow.xm6.msky130_fd_pr__nfet_01v8[id] v(vbn_slow) i(Vslow)
save @m.xload_p_fast.msky130_fd_pr__nfet_01v8[id] @m.xload_i_fast.msky130_fd_pr__nfet_01v8[id] @m.xtail_fast.msky130_fd_pr__nfet_01v8[id]
save @m.xload_p_enable.msky130_fd_pr__nfet_01v8[id] @m.xload_i_enable.msky130_fd_pr__nfet_01v8[id] @m.xtail_enable.msky130_fd_pr__nfet_01v8[id]
save v(vbn_off) i(Voff)
save v(vp_filter) v(vcm_filter) @itest[current]

* one transient a temperature, each with its own start-up
foreach celsius -40 27 125
  option temp=$celsius
  echo "bias: transient at $celsius C"
  tran 0.2n 3000n 0 1n
  wrdata bias_{$celsius}.txt @m.xload_p_slow.msky130_fd_pr__nfet_01v8[id] @m.xload_i_slow.msky130_fd_pr__nfet_01v8[id] @m.xtail_slow.msky130_fd_pr__nfet_01v8[id] @m.xbias_slow.xm6.msky130_fd_pr__nfet_01v8[id] v(vbn_slow) i(Vslow) @m.xload_p_fast.msky130_fd_pr__nfet_01v8[id] @m.xload_i_fast.msky130_fd_pr__nfet_01v8[id] @m.xtail_fast.msky130_fd_pr__nfet_01v8[id] @m.xload_p_enable.msky130_fd_pr__nfet_01v8[id] @m.xload_i_enable.msky130_fd_pr__nfet_01v8[id] @m.xtail_enable.msky130_fd_pr__nfet_01v8[id] v(vbn_off) i(Voff) v(vp_filter) v(vcm_filter) @itest[current]
  echo "bias_run_done_$celsius = 1"
  destroy all
end
.endc
.end
