// vi window sampler

`timescale 1ns / 1ps

module ctrl_vi_window
  import lacus_pkg::*;
(
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic lock,
  input  logic acquired,
  input  logic toward_low,
  input  logic toward_high,
  input  logic vi_low,
  input  logic vi_high,
  output logic leave
);

  localparam int RUN_BITS = $clog2(WINDOW_BAD + 1);

  logic                low_sync;
  logic                high_sync;
  logic                outside;
  logic [RUN_BITS-1:0] run;

  // Synchronise both comparators
  ctrl_sync #(.WIDTH(2)) sync (
    .clk  (clk),
    .rst_n(rst_n),
    .d    ({vi_low, vi_high}),
    .q    ({low_sync, high_sync})
  );

  // Judge each sample against the window
  // Before lock only an exit toward the target counts, because vi can overshoot the other way
  // while the loop acquires. A loop that never comes back simply keeps lock low.
  assign outside = lock ? (low_sync | high_sync) : ((toward_low & low_sync) | (toward_high & high_sync));
  assign leave = enable && outside && (run == RUN_BITS'(WINDOW_BAD - 1));

  // Count samples outside in a row
  // The count restarts when lock is asserted, because the rule changes on that edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) run <= '0;
    else if (!enable || leave || acquired || !outside) run <= '0;
    else run <= run + 1'b1;
  end

endmodule
