# Trim table as one flat vector

The default trim table was first planned as an array parameter, `localparam logic [7:0]
TRIM_TABLE_DEFAULT [16] = '{...}`. Icarus Verilog 13 rejects it with "sorry: unpacked array
parameters are not supported yet", and the packed form `logic [0:15][7:0]` with "sorry: packed array
parameters are not supported yet", so neither the cocotb bench nor the d_cosim runs could build
lacus_ctrl. The table is now one 128-bit localparam with entry k in bits 8k+7 to 8k, entry 15 first,
which Icarus and Yosys (read_slang) both read. The register block keeps it in a 128-bit register and
the lookup slices it.

Run: `iverilog -g2012` on a module holding each form, no corner.
