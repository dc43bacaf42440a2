// Control, status and trim table registers

`timescale 1ns / 1ps

module ctrl_regs
  import lacus_pkg::*;
(
  input  logic         clk,
  input  logic         rst_n,
  input  logic         reg_sel,
  input  logic         reg_we,
  input  logic [1:0]   reg_addr,
  input  logic [15:0]  reg_wdata,
  input  logic [15:0]  status,
  output logic [15:0]  reg_rdata,
  output logic         restart,
  output logic         band_ovr_en,
  output logic [2:0]   band_ovr,
  output logic         trim_ovr_en,
  output logic [3:0]   trim_ovr,
  output logic         skip_cal,
  output logic [127:0] thresholds
);

`include "lacus_trim_table.svh"

  localparam logic [1:0] ADDR_CONTROL = 2'd0;
  localparam logic [1:0] ADDR_STATUS = 2'd1;
  localparam logic [1:0] ADDR_TABLE_INDEX = 2'd2;
  localparam logic [1:0] ADDR_TABLE_DATA = 2'd3;

  logic [3:0]  table_index;
  logic [15:0] control;
  logic [15:0] read_value;

  assign control = {5'd0, skip_cal, trim_ovr, trim_ovr_en, band_ovr, band_ovr_en, 1'b0};

  // Select the register read
  always_comb begin
    case (reg_addr)
      ADDR_CONTROL:     read_value = control;
      ADDR_STATUS:      read_value = status;
      ADDR_TABLE_INDEX: read_value = {12'd0, table_index};
      default:          read_value = {8'd0, thresholds[8*table_index +: 8]};
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= '0;
      restart <= 1'b0;
      band_ovr_en <= 1'b0;
      band_ovr <= '0;
      trim_ovr_en <= 1'b0;
      trim_ovr <= '0;
      skip_cal <= 1'b0;
      table_index <= '0;
      thresholds <= TRIM_TABLE_DEFAULT;
    end else begin
      restart <= 1'b0;

      // Write one register
      // STATUS is read-only, so a write to it changes nothing.
      if (reg_sel && reg_we) begin
        case (reg_addr)
          ADDR_CONTROL: begin
            restart <= reg_wdata[0];
            band_ovr_en <= reg_wdata[1];
            band_ovr <= reg_wdata[4:2];
            trim_ovr_en <= reg_wdata[5];
            trim_ovr <= reg_wdata[9:6];
            skip_cal <= reg_wdata[10];
          end
          ADDR_TABLE_INDEX: table_index <= reg_wdata[3:0];
          ADDR_TABLE_DATA:  thresholds[8*table_index +: 8] <= reg_wdata[7:0];
          default: ;
        endcase
      end

      // Register the read data
      if (reg_sel && !reg_we) reg_rdata <= read_value;
    end
  end

endmodule
