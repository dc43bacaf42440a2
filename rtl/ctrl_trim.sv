// Trim lookup from the gain count

`timescale 1ns / 1ps

module ctrl_trim
  import lacus_pkg::*;
(
  input  logic signed [EDGE_BITS:0] difference,
  input  logic        [127:0]       thresholds,
  output logic        [3:0]         code
);

  // Count thresholds above the difference
  // Entry 0 is skipped, so fifteen thresholds give codes 0 to 15 with no clamp.
  always_comb begin
    code = '0;
    for (int k = 1; k < 16; k++) begin
      if (difference < $signed({{(EDGE_BITS - 7){1'b0}}, thresholds[8*k +: 8]})) code = code + 1'b1;
    end
  end

endmodule
