// Trim lookup from the gain count

`timescale 1ns / 1ps

module ctrl_trim
  import lacus_pkg::*;
(
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic signed [EDGE_BITS:0] difference,
  input  logic        [127:0]       thresholds,
  output logic        [3:0]         code
);

  logic [15:1] below;

  // Compare the difference with each threshold
  // Entry 0 is skipped, so fifteen thresholds give codes 0 to 15 with no clamp.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      below <= '0;
    end else begin
      for (int k = 1; k < 16; k++) begin
        below[k] <= difference < $signed({{(EDGE_BITS - 7){1'b0}}, thresholds[8*k +: 8]});
      end
    end
  end

  // Count the thresholds above the difference
  always_comb begin
    code = '0;
    for (int k = 1; k < 16; k++) code = code + 4'(below[k]);
  end

endmodule
