// Logic of the settling run

`timescale 1ns / 1ps

module loop_logic #(
  parameter logic [15:0] CONTROL = 16'h0000,
  parameter int RELEASE_PS = 500
) (
  input  logic [7:0]  sense,
  output logic [19:0] drive
);

  logic        ref_clk;
  logic        div_clk;
  logic        q0;
  logic        q1;
  logic        lk_up;
  logic        lk_dn;
  logic        vi_low;
  logic        vi_high;
  logic        rst_n;
  logic        reg_sel;
  logic        reg_we;
  logic [1:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic [15:0] reg_rdata;
  logic        bias_en;
  logic        preset_i;
  logic        pfd_en;
  logic        force_up;
  logic        force_dn;
  logic        gate;
  logic        div_rstb;
  logic [2:0]  band;
  logic [3:0]  trim_p;
  logic [3:0]  trim_i;
  logic        lock;
  logic        cal_fail;

  // Split the sensed nodes
  // ngspice maps the first node of a vector port to its highest bit.
  assign {ref_clk, div_clk, q0, q1, lk_up, lk_dn, vi_low, vi_high} = sense;
  assign drive = {bias_en, preset_i, pfd_en, force_up, force_dn, gate, div_rstb, band, trim_p, trim_i, lock,
                  cal_fail};

  lacus_ctrl ctrl (
    .ref_clk  (ref_clk),
    .rst_n    (rst_n),
    .div_clk  (div_clk),
    .q0       (q0),
    .q1       (q1),
    .lk_up    (lk_up),
    .lk_dn    (lk_dn),
    .vi_low   (vi_low),
    .vi_high  (vi_high),
    .bias_en  (bias_en),
    .preset_i (preset_i),
    .pfd_en   (pfd_en),
    .force_up (force_up),
    .force_dn (force_dn),
    .gate     (gate),
    .div_rstb (div_rstb),
    .band     (band),
    .trim_p   (trim_p),
    .trim_i   (trim_i),
    .lock     (lock),
    .cal_fail (cal_fail),
    .reg_sel  (reg_sel),
    .reg_we   (reg_we),
    .reg_addr (reg_addr),
    .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata)
  );

  // Release reset and write CONTROL once
  // The write is set up before the first reference edge and held for one cycle, so the
  // override codes and skip_cal are taken on that edge.
  initial begin
    rst_n = 1'b0;
    reg_sel = 1'b0;
    reg_we = 1'b0;
    reg_addr = 2'd0;
    reg_wdata = 16'd0;
    #(RELEASE_PS * 1ps);
    rst_n = 1'b1;
    reg_sel = 1'b1;
    reg_we = 1'b1;
    reg_wdata = CONTROL;
    @(posedge ref_clk);
    @(negedge ref_clk);
    reg_sel = 1'b0;
    reg_we = 1'b0;
    reg_wdata = 16'd0;
  end

  // Report each finished count and each state change in the simulator's log
  // At a reference edge the flops have not yet taken their new values, so the line shows the count
  // and the decision of the window that ends on that edge.
  always @(posedge ref_clk) begin
    if (ctrl.count_done)
      $display("lacus_ctrl: count_done at %0.3f ns state %s band %0d edges %0d difference %0d trim_code %0d",
               $realtime, ctrl.sequencer.state.name(), ctrl.band, ctrl.edges, ctrl.difference, ctrl.trim_code);
  end

  always @(ctrl.state)
    $display("lacus_ctrl: state %s at %0.3f ns band %0d trim %0d window %0d", ctrl.sequencer.state.name(), $realtime,
             ctrl.band, ctrl.trim, ctrl.window_flag);

endmodule
