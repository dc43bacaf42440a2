// LACUS calibration and lock logic

`timescale 1ns / 1ps

module lacus_ctrl
  import lacus_pkg::*;
(
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        div_clk,
  input  logic        q0,
  input  logic        q1,
  input  logic        lk_up,
  input  logic        lk_dn,
  input  logic        vi_low,
  input  logic        vi_high,
  output logic        bias_en,
  output logic        preset_i,
  output logic        pfd_en,
  output logic        force_up,
  output logic        force_dn,
  output logic        gate,
  output logic        div_rstb,
  output logic [2:0]  band,
  output logic [3:0]  trim_p,
  output logic [3:0]  trim_i,
  output logic        lock,
  output logic        cal_fail,
  input  logic        reg_sel,
  input  logic        reg_we,
  input  logic [1:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata
);

  ctrl_state_t                state;
  logic [3:0]                 trim;
  logic [EDGE_BITS-1:0]       edges;
  logic signed [EDGE_BITS:0]  difference;
  logic [3:0]                 trim_code;
  logic [127:0]               thresholds;
  logic [15:0]                status;
  logic                       restart;
  logic                       band_ovr_en;
  logic [2:0]                 band_ovr;
  logic                       trim_ovr_en;
  logic [3:0]                 trim_ovr;
  logic                       skip_cal;
  logic                       count_start;
  logic                       count_long;
  logic [SETTLE_BITS-1:0]     count_settle;
  logic                       count_done;
  logic                       close_chain;
  logic                       abort_chain;
  logic                       lost;
  logic                       acquired;
  logic                       leave;
  logic                       window_flag;
  logic                       toward_low;
  logic                       toward_high;
  logic                       tracking;

  assign trim_p = trim;
  assign trim_i = trim;
  assign status = {2'd0, window_flag, state, trim, band, cal_fail, lock};
  assign tracking = (state == TRACK);

  ctrl_counter counter (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .div_clk (div_clk),
    .div_rstb(div_rstb),
    .q0      (q0),
    .q1      (q1),
    .edges   (edges)
  );

  ctrl_window window (
    .clk          (ref_clk),
    .rst_n        (rst_n),
    .start        (count_start),
    .long_window  (count_long),
    .settle_cycles(count_settle),
    .close        (close_chain),
    .abort        (abort_chain),
    .gate         (gate),
    .div_rstb     (div_rstb),
    .done         (count_done)
  );

  ctrl_trim trim_lookup (
    .clk       (ref_clk),
    .rst_n     (rst_n),
    .difference(difference),
    .thresholds(thresholds),
    .code      (trim_code)
  );

  // Hold the lock detector clear on the edge of a window exit or a restart, so that lock
  // falls on the edge that leaves TRACK
  ctrl_lock lock_detect (
    .clk     (ref_clk),
    .rst_n   (rst_n),
    .enable  (tracking && !leave && !restart),
    .lk_up   (lk_up),
    .lk_dn   (lk_dn),
    .lock    (lock),
    .lost    (lost),
    .acquired(acquired)
  );

  ctrl_vi_window vi_window (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .enable     (tracking),
    .lock       (lock),
    .acquired   (acquired),
    .toward_low (toward_low),
    .toward_high(toward_high),
    .vi_low     (vi_low),
    .vi_high    (vi_high),
    .leave      (leave)
  );

  ctrl_regs regs (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .reg_sel    (reg_sel),
    .reg_we     (reg_we),
    .reg_addr   (reg_addr),
    .reg_wdata  (reg_wdata),
    .status     (status),
    .reg_rdata  (reg_rdata),
    .restart    (restart),
    .band_ovr_en(band_ovr_en),
    .band_ovr   (band_ovr),
    .trim_ovr_en(trim_ovr_en),
    .trim_ovr   (trim_ovr),
    .skip_cal   (skip_cal),
    .thresholds (thresholds)
  );

  ctrl_sequencer sequencer (
    .clk         (ref_clk),
    .rst_n       (rst_n),
    .restart     (restart),
    .band_ovr_en (band_ovr_en),
    .band_ovr    (band_ovr),
    .trim_ovr_en (trim_ovr_en),
    .trim_ovr    (trim_ovr),
    .skip_cal    (skip_cal),
    .count_done  (count_done),
    .edges       (edges),
    .trim_code   (trim_code),
    .lost        (lost),
    .lock        (lock),
    .leave       (leave),
    .state       (state),
    .band        (band),
    .trim        (trim),
    .bias_en     (bias_en),
    .preset_i    (preset_i),
    .pfd_en      (pfd_en),
    .force_up    (force_up),
    .force_dn    (force_dn),
    .cal_fail    (cal_fail),
    .window_flag (window_flag),
    .toward_low  (toward_low),
    .toward_high (toward_high),
    .count_start (count_start),
    .count_long  (count_long),
    .count_settle(count_settle),
    .close_chain (close_chain),
    .abort_chain (abort_chain),
    .difference  (difference)
  );

endmodule
