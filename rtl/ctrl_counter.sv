// Divided-cycle counter and count decode

`timescale 1ns / 1ps

module ctrl_counter
  import lacus_pkg::*;
(
  input  logic                 ref_clk,
  input  logic                 rst_n,
  input  logic                 div_clk,
  input  logic                 div_rstb,
  input  logic                 q0,
  input  logic                 q1,
  output logic [EDGE_BITS-1:0] edges
);

  logic [DIV_BITS-1:0] div_count;
  logic [DIV_BITS-1:0] div_count_sync;
  logic [2:0]          bits_sync;

  // Count div rising edges since the chain's reset
  always_ff @(posedge div_clk or negedge div_rstb) begin
    if (!div_rstb) div_count <= '0;
    else div_count <= div_count + 1'b1;
  end

  // Bring count and TSPC bits into ref_clk
  // Every bit is static by the time it is read, so bitwise synchronisers are safe here.
  ctrl_sync #(.WIDTH(DIV_BITS + 3)) sync (
    .clk  (ref_clk),
    .rst_n(rst_n),
    .d    ({div_count, div_clk, q1, q0}),
    .q    ({div_count_sync, bits_sync})
  );

  // Decode 1 GHz edges as 8 n_div - (4 div + 2 q1 + q0)
  // The decode gets a period of its own, so that the decisions that read it meet the slow corner.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) edges <= '0;
    else edges <= {div_count_sync, 3'b000} - EDGE_BITS'(bits_sync);
  end

endmodule
