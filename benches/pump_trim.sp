* Pump trim codes and forcing on one held output
.include header.spice
.include cells.spice

* supplies
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* drive both paths on, each signal through a 100 ohm source and two kit inverters
Vsrc_up src_up 0 {vdd}
Rsrc_up0p9 src_up in_up0p9 100
Xd1_up0p9 in_up0p9 0 0 vdd vdd mid_up0p9 sky130_fd_sc_hd__inv_1
Xd2_up0p9 mid_up0p9 0 0 vdd vdd up0p9 sky130_fd_sc_hd__inv_4
Vsrc_upb src_upb 0 0
Rsrc_upb0p9 src_upb in_upb0p9 100
Xd1_upb0p9 in_upb0p9 0 0 vdd vdd mid_upb0p9 sky130_fd_sc_hd__inv_1
Xd2_upb0p9 mid_upb0p9 0 0 vdd vdd upb0p9 sky130_fd_sc_hd__inv_4
Vsrc_dn src_dn 0 {vdd}
Rsrc_dn0p9 src_dn in_dn0p9 100
Xd1_dn0p9 in_dn0p9 0 0 vdd vdd mid_dn0p9 sky130_fd_sc_hd__inv_1
Xd2_dn0p9 mid_dn0p9 0 0 vdd vdd dn0p9 sky130_fd_sc_hd__inv_4
Vsrc_dnb src_dnb 0 0
Rsrc_dnb0p9 src_dnb in_dnb0p9 100
Xd1_dnb0p9 in_dnb0p9 0 0 vdd vdd mid_dnb0p9 sky130_fd_sc_hd__inv_1
Xd2_dnb0p9 mid_dnb0p9 0 0 vdd vdd dnb0p9 sky130_fd_sc_hd__inv_4

* trim code and forcing, set in the control section
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vfup fup 0 0
Vfdn fdn 0 0
.csparam supply={vdd}

* bias cell and one pump of each kind on the held output
Xbias0p9 en ibp0p9 ibi0p9 vbn0p9 vdd 0 bias
Vhold0p9 hold0p9 0 dc 0.9
Xcp_p0p9 up0p9 upb0p9 dn0p9 dnb0p9 out_cp_p0p9 fup fdn t0 t1 t2 t3 ibp0p9 vdd 0 cp
Vm_cp_p0p9 out_cp_p0p9 hold0p9 0
Xcp_i0p9 up0p9 upb0p9 dn0p9 dnb0p9 out_cp_i0p9 fup fdn t0 t1 t2 t3 ibi0p9 vdd 0 cp
Vm_cp_i0p9 out_cp_i0p9 hold0p9 0

.option method=trap
.control
* step the trim code with both paths on, reading the dn current of each pump
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter Vt0 dc = supply * ($code % 2)
  alter Vt1 dc = supply * (floor($code / 2) % 2)
  alter Vt2 dc = supply * (floor($code / 4) % 2)
  alter Vt3 dc = supply * floor($code / 8)
  op
  print all > trim_op_$code
  let trim_p_$code = @m.xcp_p0p9.xm20.msky130_fd_pr__nfet_01v8[id]
  let trim_i_$code = @m.xcp_i0p9.xm20.msky130_fd_pr__nfet_01v8[id]
  print trim_p_$code trim_i_$code
end

* code 9 with both paths idle, then each forcing input on alone
alter Vt0 dc = supply
alter Vt1 dc = 0
alter Vt2 dc = 0
alter Vt3 dc = supply
alter Vsrc_up dc = 0
alter Vsrc_upb dc = supply
alter Vsrc_dn dc = 0
alter Vsrc_dnb dc = supply
alter Vfup dc = supply
op
print all > force_up_op
let force_up_p_a = i(Vm_cp_p0p9)
let force_up_i_a = i(Vm_cp_i0p9)
print force_up_p_a force_up_i_a
alter Vfup dc = 0
alter Vfdn dc = supply
op
print all > force_dn_op
let force_dn_p_a = i(Vm_cp_p0p9)
let force_dn_i_a = i(Vm_cp_i0p9)
print force_dn_p_a force_dn_i_a
.endc
.end
