* Clock gate with its gate edges moved across a 1 GHz cycle
.include header.spice
.include cells.spice

* supply
Vdd vdd 0 {vdd}

* 1 GHz clock, 50 ps edges through 100 ohm
Vck ck_src 0 PULSE(0 {vdd} 0.5n 50p 50p 450p 1n)
Rck ck_src ck 100
Cw1 ck 0 2f $ wire estimate, converter to the clock gate

* gate from a flip-flop of the reference domain
* The flip-flop toggles on every edge of a 20.0625 ns clock, so each gate edge lands 62.5 ps later
* in the 1 GHz cycle than the one before, and 16 edges sweep the whole cycle. The first edge is
* 10 ps off the 50 ps grid of the 1 GHz source, because edges of both sources that meet on one
* breakpoint stop ngspice with a time step too small.
Vref ref_src 0 PULSE(0 {vdd} 10.01n 50p 50p 10n 20.0625n)
Rref ref_src ref 100
Vrst rst_src 0 PWL(0 0 5n 0 5.1n {vdd})
Rrst rst_src rstn 1k
Xflop ref gate rstn 0 0 vdd vdd flop_q gate sky130_fd_sc_hd__dfrbp_1
Cw2 gate 0 10f $ wire estimate, logic to the divider

* gate under test, loaded by the first TSPC stage
Xgate ck gate ckg vdd 0 clock_gate
Cw3 ckg 0 2f $ wire estimate, clock gate to the first TSPC stage
Xload ckg q vdd vdd 0 tspc_div2

.option method=trap
.control
save v(ck) v(gate) v(ckg) v(q)
echo "clock gate: transient, 34 gate edges"
tran 20p 690n 0 20p
wrdata clock_gate.txt v(ck) v(gate) v(ckg) v(q)
echo "clock_gate_run_done = 1"
.endc
.end
