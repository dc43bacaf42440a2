// Phase lock detector

`timescale 1ns / 1ps

module ctrl_lock
  import lacus_pkg::*;
(
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic lk_up,
  input  logic lk_dn,
  output logic lock,
  output logic lost,
  output logic acquired
);

  localparam int CLEAN_BITS = $clog2(LOCK_CLEAN + 1);
  localparam int BAD_BITS = $clog2(LOCK_BAD + 1);

  logic                  up_sync;
  logic                  down_sync;
  logic                  bad;
  logic [CLEAN_BITS-1:0] clean_run;
  logic [BAD_BITS-1:0]   bad_run;

  // Synchronise both samples
  // lk_dn changes after a div edge at any phase of ref_clk. lk_up takes the
  // same two flops, so that both samples of a cycle arrive together.
  ctrl_sync #(.WIDTH(2)) sync (
    .clk  (clk),
    .rst_n(rst_n),
    .d    ({lk_up, lk_dn}),
    .q    ({up_sync, down_sync})
  );

  assign bad = up_sync | down_sync;
  assign lost = enable && lock && bad && (bad_run == BAD_BITS'(LOCK_BAD - 1));
  assign acquired = enable && !lock && !bad && (clean_run == CLEAN_BITS'(LOCK_CLEAN - 1));

  // Count clean and bad cycles in a row
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock <= 1'b0;
      clean_run <= '0;
      bad_run <= '0;
    end else if (!enable) begin
      lock <= 1'b0;
      clean_run <= '0;
      bad_run <= '0;
    end else if (bad) begin
      clean_run <= '0;
      if (lock) begin
        if (lost) begin
          lock <= 1'b0;
          bad_run <= '0;
        end else begin
          bad_run <= bad_run + 1'b1;
        end
      end
    end else begin
      bad_run <= '0;
      if (!lock) begin
        if (acquired) lock <= 1'b1;
        else clean_run <= clean_run + 1'b1;
      end
    end
  end

endmodule
