// Calibration and loop sequencer

`timescale 1ns / 1ps

module ctrl_sequencer
  import lacus_pkg::*;
(
  input  logic                        clk,
  input  logic                        rst_n,
  input  logic                        restart,
  input  logic                        band_ovr_en,
  input  logic [2:0]                  band_ovr,
  input  logic                        trim_ovr_en,
  input  logic [3:0]                  trim_ovr,
  input  logic                        skip_cal,
  input  logic                        count_done,
  input  logic [EDGE_BITS-1:0]        edges,
  input  logic [3:0]                  trim_code,
  input  logic                        lost,
  input  logic                        lock,
  input  logic                        leave,
  output ctrl_state_t                 state,
  output logic [2:0]                  band,
  output logic [3:0]                  trim,
  output logic                        bias_en,
  output logic                        preset_i,
  output logic                        pfd_en,
  output logic                        force_up,
  output logic                        force_dn,
  output logic                        cal_fail,
  output logic                        window_flag,
  output logic                        toward_low,
  output logic                        toward_high,
  output logic                        count_start,
  output logic                        count_long,
  output logic [SETTLE_BITS-1:0]      count_settle,
  output logic                        close_chain,
  output logic                        abort_chain,
  output logic signed [EDGE_BITS:0]   difference
);

  localparam int TIMER_BITS = $clog2(STARTUP_CYCLES + 1);

  ctrl_state_t           state_next;
  logic [TIMER_BITS-1:0] timer, timer_next;
  logic [2:0]            best, best_next;
  logic [1:0]            bit_index, bit_index_next;
  logic [EDGE_BITS-1:0]  distance_fast, distance_fast_next;
  logic [EDGE_BITS-1:0]  distance_slow, distance_slow_next;
  logic [EDGE_BITS-1:0]  count_up, count_up_next;
  logic [2:0]            band_next;
  logic [3:0]            trim_next;
  logic                  bias_en_next;
  logic                  preset_hold, preset_hold_next;
  logic                  pfd_en_next;
  logic                  force_up_next, force_dn_next;
  logic                  cal_fail_next;
  logic                  window_flag_next;
  logic                  toward_low_next, toward_high_next;
  logic                  stepped, stepped_next;

  logic                  at_target;
  logic [EDGE_BITS-1:0]  distance;
  logic [2:0]            best_new;
  logic [EDGE_BITS-1:0]  distance_fast_new;
  logic [EDGE_BITS-1:0]  distance_slow_new;
  logic                  keep;
  logic                  can_step;
  logic                  go_calibrate, go_search, go_gain, go_close;

  // Judge the count a period ahead of its decision
  // Side, distance from the target and gain difference are registered while the count drains,
  // so each decision path starts at a flop.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      at_target <= 1'b0;
      distance <= EDGE_BITS'(TARGET_EDGES);
      difference <= '0;
    end else begin
      at_target <= (int'(edges) >= TARGET_EDGES);
      distance <= (int'(edges) >= TARGET_EDGES) ? edges - EDGE_BITS'(TARGET_EDGES)
                                                : EDGE_BITS'(TARGET_EDGES) - edges;
      difference <= $signed({1'b0, edges}) - $signed({1'b0, count_up});
    end
  end

  // Keep the band just counted if it is at or above the target
  // Bands at or above the target keep their bit, because a fast band needs more capacitance.
  // The faster band is kept when it is at least as near the target.
  assign best_new = at_target ? band : best;
  assign distance_fast_new = at_target ? distance : distance_fast;
  assign distance_slow_new = at_target ? distance_slow : distance;

  // Allow one band step toward the target, never past an end band or after a band override
  assign can_step = !stepped && (toward_low != toward_high) &&
                    !(toward_high && band == 3'd7) && !(toward_low && band == 3'd0);

  always_comb begin
    state_next = state;
    timer_next = timer;
    best_next = best;
    bit_index_next = bit_index;
    distance_fast_next = distance_fast;
    distance_slow_next = distance_slow;
    count_up_next = count_up;
    band_next = band;
    trim_next = trim;
    bias_en_next = bias_en;
    preset_hold_next = preset_hold;
    pfd_en_next = pfd_en;
    force_up_next = force_up;
    force_dn_next = force_dn;
    cal_fail_next = cal_fail;
    window_flag_next = window_flag;
    toward_low_next = toward_low;
    toward_high_next = toward_high;
    stepped_next = stepped;
    keep = 1'b0;

    count_start = 1'b0;
    count_long = 1'b0;
    count_settle = '0;
    close_chain = 1'b0;
    abort_chain = 1'b0;
    go_calibrate = 1'b0;
    go_search = 1'b0;
    go_gain = 1'b0;
    go_close = 1'b0;

    // Restart from the control register
    if (restart) begin
      state_next = START;
      timer_next = TIMER_BITS'(STARTUP_CYCLES - 1);
      trim_next = 4'(TRIM_MID);
      preset_hold_next = 1'b1;
      pfd_en_next = 1'b0;
      force_up_next = 1'b0;
      force_dn_next = 1'b0;
      cal_fail_next = 1'b0;
      window_flag_next = 1'b0;
      toward_low_next = 1'b1;
      toward_high_next = 1'b1;
      stepped_next = 1'b0;
      abort_chain = 1'b1;
    end else begin
      case (state)
        // Wait for bias, vcm and the vi preset
        START: begin
          bias_en_next = 1'b1;
          if (skip_cal && band_ovr_en && trim_ovr_en) go_close = 1'b1;
          else if (timer == 0) go_calibrate = 1'b1;
          else timer_next = timer - 1'b1;
        end

        // Step the binary search
        SEARCH: begin
          if (count_done) begin
            best_next = best_new;
            distance_fast_next = distance_fast_new;
            distance_slow_next = distance_slow_new;
            if (bit_index != 0) begin
              bit_index_next = bit_index - 1'b1;
              band_next = best_new | (3'd1 << (bit_index - 1'b1));
              count_start = 1'b1;
            end else if (best_new == 3'd0) begin
              state_next = NEAREST;
              band_next = 3'd0;
              count_start = 1'b1;
            end else begin
              keep = (best_new == 3'd7) || (distance_fast_new <= distance_slow_new);
              band_next = keep ? best_new : best_new + 1'b1;
              toward_low_next = !keep;
              toward_high_next = keep;
              go_gain = 1'b1;
            end
          end
        end

        // Count band 0 and pick the nearer of bands 0 and 1
        // A band 0 below the target is kept as well, and the window monitor decides cal_fail.
        NEAREST: begin
          if (count_done) begin
            keep = at_target && (distance <= distance_slow);
            band_next = (at_target && !keep) ? 3'd1 : 3'd0;
            toward_low_next = !keep;
            toward_high_next = keep;
            go_gain = 1'b1;
          end
        end

        // Count with the proportional pump forced up, then down
        GAIN_UP: begin
          if (count_done) begin
            count_up_next = edges;
            state_next = GAIN_DOWN;
            force_up_next = 1'b0;
            force_dn_next = 1'b1;
            count_start = 1'b1;
            count_long = 1'b1;
            count_settle = SETTLE_BITS'(FORCE_SETTLE);
          end
        end

        // Take the trim code of the down count less the up count
        GAIN_DOWN: begin
          if (count_done) begin
            force_dn_next = 1'b0;
            trim_next = trim_code;
            go_close = 1'b1;
          end
        end

        // Release the chain and track
        CLOSE: state_next = TRACK;

        // Leave on a window exit or a loss of lock
        // An exit before lock means that the band cannot reach the target inside the window. The
        // first such exit steps one band toward the target and closes again with vi where it is,
        // and the loop is opened for good in an end band or on a second exit. After lock an exit
        // is flagged and calibration runs again.
        TRACK: begin
          if (leave && !lock && can_step) begin
            band_next = toward_high ? band + 1'b1 : band - 1'b1;
            toward_low_next = toward_high;
            toward_high_next = toward_low;
            stepped_next = 1'b1;
            go_close = 1'b1;
          end else if (leave && !lock) begin
            pfd_en_next = 1'b0;
            preset_hold_next = 1'b1;
            state_next = FAIL;
            cal_fail_next = 1'b1;
            abort_chain = 1'b1;
          end else if (leave || lost) begin
            pfd_en_next = 1'b0;
            preset_hold_next = 1'b1;
            window_flag_next = window_flag || leave;
            go_calibrate = 1'b1;
          end
        end

        default: ;
      endcase
    end

    // Skip what the overrides replace
    // A band override leaves no count to tell on which side the target lies, so an exit at either
    // end of the window before lock counts toward it.
    if (go_calibrate) begin
      stepped_next = 1'b0;
      if (band_ovr_en) begin
        go_gain = 1'b1;
        toward_low_next = 1'b1;
        toward_high_next = 1'b1;
      end else begin
        go_search = 1'b1;
      end
    end
    if (go_gain && trim_ovr_en) begin
      go_gain = 1'b0;
      go_close = 1'b1;
    end

    // Enter the next step
    if (go_search) begin
      state_next = SEARCH;
      best_next = 3'd0;
      bit_index_next = 2'd2;
      band_next = 3'd4;
      count_start = 1'b1;
    end
    if (go_gain) begin
      state_next = GAIN_UP;
      trim_next = 4'(TRIM_MID);
      force_up_next = 1'b1;
      count_start = 1'b1;
      count_long = 1'b1;
      count_settle = SETTLE_BITS'(FORCE_SETTLE);
    end
    // Enable the pfd already while the chain is held, so that it sees the first
    // reference edge after release together with the first div edge.
    if (go_close) begin
      state_next = CLOSE;
      preset_hold_next = 1'b0;
      pfd_en_next = 1'b1;
      close_chain = 1'b1;
    end

    // Apply the overrides
    if (band_ovr_en) band_next = band_ovr;
    if (trim_ovr_en) trim_next = trim_ovr;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      // Load one more than a restart does, because the restart edge itself is a
      // START period while the reset release falls between edges.
      state <= START;
      timer <= TIMER_BITS'(STARTUP_CYCLES);
      best <= '0;
      bit_index <= 2'd2;
      // An empty side reads as a count of 0
      distance_fast <= EDGE_BITS'(TARGET_EDGES);
      distance_slow <= EDGE_BITS'(TARGET_EDGES);
      count_up <= '0;
      band <= '0;
      trim <= 4'(TRIM_MID);
      bias_en <= 1'b0;
      preset_hold <= 1'b1;
      preset_i <= 1'b1;
      pfd_en <= 1'b0;
      force_up <= 1'b0;
      force_dn <= 1'b0;
      cal_fail <= 1'b0;
      window_flag <= 1'b0;
      toward_low <= 1'b1;
      toward_high <= 1'b1;
      stepped <= 1'b0;
    end else begin
      state <= state_next;
      timer <= timer_next;
      best <= best_next;
      bit_index <= bit_index_next;
      distance_fast <= distance_fast_next;
      distance_slow <= distance_slow_next;
      count_up <= count_up_next;
      band <= band_next;
      trim <= trim_next;
      bias_en <= bias_en_next;
      preset_hold <= preset_hold_next;
      preset_i <= preset_hold_next;
      pfd_en <= pfd_en_next;
      force_up <= force_up_next;
      force_dn <= force_dn_next;
      cal_fail <= cal_fail_next;
      window_flag <= window_flag_next;
      toward_low <= toward_low_next;
      toward_high <= toward_high_next;
      stepped <= stepped_next;
    end
  end

endmodule
