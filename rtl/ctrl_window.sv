// Count window of the TSPC chain

`timescale 1ns / 1ps

module ctrl_window
  import lacus_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       long_window,
  input  logic [SETTLE_BITS-1:0] settle_cycles,
  input  logic       close,
  input  logic       abort,
  output logic       gate,
  output logic       div_rstb,
  output logic       done
);

  localparam int TIMER_BITS = $clog2(GAIN_WINDOW + 1);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    RESET,
    WINDOW,
    DRAIN,
    READ,
    RESTART,
    RUN
  } phase_t;

  phase_t                phase;
  logic [TIMER_BITS-1:0] timer;
  logic                  long_count;

  assign done = (phase == READ);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      timer <= '0;
      long_count <= 1'b0;
      gate <= 1'b1;
      div_rstb <= 1'b0;

    // Hold the chain still and cleared
    end else if (abort) begin
      phase <= IDLE;
      gate <= 1'b1;
      div_rstb <= 1'b0;

    // Restart the chain for the closed loop
    // The gate opens while the chain is still in reset, so the first div edge
    // comes on the first 1 GHz edge after div_rstb rises.
    end else if (close) begin
      phase <= RESTART;
      gate <= 1'b0;
      div_rstb <= 1'b0;

    // Begin a count from any phase
    end else if (start) begin
      long_count <= long_window;
      gate <= 1'b1;
      div_rstb <= 1'b0;
      if (settle_cycles != 0) begin
        phase <= SETTLE;
        timer <= TIMER_BITS'(settle_cycles - 1);
      end else begin
        phase <= RESET;
        timer <= TIMER_BITS'(COUNT_RESET - 1);
      end

    end else begin
      case (phase)
        SETTLE: begin
          if (timer == 0) begin
            phase <= RESET;
            timer <= TIMER_BITS'(COUNT_RESET - 1);
          end else begin
            timer <= timer - 1'b1;
          end
        end

        // Release the chain and open the gate together
        RESET: begin
          if (timer == 0) begin
            phase <= WINDOW;
            timer <= long_count ? TIMER_BITS'(GAIN_WINDOW - 1) : TIMER_BITS'(SEARCH_WINDOW - 1);
            gate <= 1'b0;
            div_rstb <= 1'b1;
          end else begin
            timer <= timer - 1'b1;
          end
        end

        WINDOW: begin
          if (timer == 0) begin
            phase <= DRAIN;
            timer <= TIMER_BITS'(COUNT_DRAIN - 1);
            gate <= 1'b1;
          end else begin
            timer <= timer - 1'b1;
          end
        end

        DRAIN: begin
          if (timer == 0) phase <= READ;
          else timer <= timer - 1'b1;
        end

        READ: begin
          phase <= IDLE;
          div_rstb <= 1'b0;
        end

        RESTART: begin
          phase <= RUN;
          div_rstb <= 1'b1;
        end

        default: ;
      endcase
    end
  end

endmodule
