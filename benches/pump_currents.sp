* Pump currents on a held output
.include header.spice
.include cells.spice

* supplies
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* drive both paths on, each signal through a 100 ohm source and two kit inverters
Vsrc_up src_up 0 {vdd}
Rsrc_up src_up in_up 100
Xd1_up in_up 0 0 vdd vdd mid_up sky130_fd_sc_hd__inv_1
Xd2_up mid_up 0 0 vdd vdd up sky130_fd_sc_hd__inv_4
Vsrc_upb src_upb 0 0
Rsrc_upb src_upb in_upb 100
Xd1_upb in_upb 0 0 vdd vdd mid_upb sky130_fd_sc_hd__inv_1
Xd2_upb mid_upb 0 0 vdd vdd upb sky130_fd_sc_hd__inv_4
Vsrc_dn src_dn 0 {vdd}
Rsrc_dn src_dn in_dn 100
Xd1_dn in_dn 0 0 vdd vdd mid_dn sky130_fd_sc_hd__inv_1
Xd2_dn mid_dn 0 0 vdd vdd dn sky130_fd_sc_hd__inv_4
Vsrc_dnb src_dnb 0 0
Rsrc_dnb src_dnb in_dnb 100
Xd1_dnb in_dnb 0 0 vdd vdd mid_dnb sky130_fd_sc_hd__inv_1
Xd2_dnb mid_dnb 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_4

* trim code 9, forcing off
Vt0 t0 0 {vdd}
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 {vdd}
Vfup fup 0 0
Vfdn fdn 0 0

* bias cell and one pump of each kind on the held output, which the control section steps
Xbias en ibp ibi vbn vdd 0 bias
Vhold hold 0 dc 0.9
Xcp_p up upb dn dnb out_p fup fdn t0 t1 t2 t3 ibp vdd 0 cp
Vm_p out_p hold 0
Xcp_i up upb dn dnb out_i fup fdn t0 t1 t2 t3 ibi vdd 0 cp
Vm_i out_i hold 0

.option method=trap
.control
* at each held output read the up excess over dn, the dn current in the main sink and the
* reference diode's current
alter Vhold dc = 0.3
op
print all > currents_op_0p3
let excess_p0p3_a = i(Vm_p)
let sink_p0p3_a = @m.xcp_p.xm20.msky130_fd_pr__nfet_01v8[id]
let ref_p0p3_a = @m.xcp_p.xm1.msky130_fd_pr__nfet_01v8[id]
print excess_p0p3_a sink_p0p3_a ref_p0p3_a
let excess_i0p3_a = i(Vm_i)
let sink_i0p3_a = @m.xcp_i.xm20.msky130_fd_pr__nfet_01v8[id]
let ref_i0p3_a = @m.xcp_i.xm1.msky130_fd_pr__nfet_01v8[id]
print excess_i0p3_a sink_i0p3_a ref_i0p3_a
alter Vhold dc = 0.6
op
print all > currents_op_0p6
let excess_p0p6_a = i(Vm_p)
let sink_p0p6_a = @m.xcp_p.xm20.msky130_fd_pr__nfet_01v8[id]
let ref_p0p6_a = @m.xcp_p.xm1.msky130_fd_pr__nfet_01v8[id]
print excess_p0p6_a sink_p0p6_a ref_p0p6_a
let excess_i0p6_a = i(Vm_i)
let sink_i0p6_a = @m.xcp_i.xm20.msky130_fd_pr__nfet_01v8[id]
let ref_i0p6_a = @m.xcp_i.xm1.msky130_fd_pr__nfet_01v8[id]
print excess_i0p6_a sink_i0p6_a ref_i0p6_a
alter Vhold dc = 0.9
op
print all > currents_op_0p9
let excess_p0p9_a = i(Vm_p)
let sink_p0p9_a = @m.xcp_p.xm20.msky130_fd_pr__nfet_01v8[id]
let ref_p0p9_a = @m.xcp_p.xm1.msky130_fd_pr__nfet_01v8[id]
print excess_p0p9_a sink_p0p9_a ref_p0p9_a
let excess_i0p9_a = i(Vm_i)
let sink_i0p9_a = @m.xcp_i.xm20.msky130_fd_pr__nfet_01v8[id]
let ref_i0p9_a = @m.xcp_i.xm1.msky130_fd_pr__nfet_01v8[id]
print excess_i0p9_a sink_i0p9_a ref_i0p9_a
alter Vhold dc = 1.2
op
print all > currents_op_1p2
let excess_p1p2_a = i(Vm_p)
let sink_p1p2_a = @m.xcp_p.xm20.msky130_fd_pr__nfet_01v8[id]
let ref_p1p2_a = @m.xcp_p.xm1.msky130_fd_pr__nfet_01v8[id]
print excess_p1p2_a sink_p1p2_a ref_p1p2_a
let excess_i1p2_a = i(Vm_i)
let sink_i1p2_a = @m.xcp_i.xm20.msky130_fd_pr__nfet_01v8[id]
let ref_i1p2_a = @m.xcp_i.xm1.msky130_fd_pr__nfet_01v8[id]
print excess_i1p2_a sink_i1p2_a ref_i1p2_a
alter Vhold dc = 1.5
op
print all > currents_op_1p5
let excess_p1p5_a = i(Vm_p)
let sink_p1p5_a = @m.xcp_p.xm20.msky130_fd_pr__nfet_01v8[id]
let ref_p1p5_a = @m.xcp_p.xm1.msky130_fd_pr__nfet_01v8[id]
print excess_p1p5_a sink_p1p5_a ref_p1p5_a
let excess_i1p5_a = i(Vm_i)
let sink_i1p5_a = @m.xcp_i.xm20.msky130_fd_pr__nfet_01v8[id]
let ref_i1p5_a = @m.xcp_i.xm1.msky130_fd_pr__nfet_01v8[id]
print excess_i1p5_a sink_i1p5_a ref_i1p5_a
.endc
.end
