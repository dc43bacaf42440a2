// LACUS control constants

`timescale 1ns / 1ps

package lacus_pkg;

  // Start-up wait for bias, vcm, vp and the vi preset together (1.6 us)
  localparam int STARTUP_CYCLES = 200;

  // Count windows
  localparam int SEARCH_WINDOW = 64;
  localparam int GAIN_WINDOW = 256;

  // Settling before a count
  localparam int FORCE_SETTLE = 4;

  // Counter reset and drain around a window
  // The drain holds two synchroniser periods and three register stages of the decision paths.
  localparam int COUNT_RESET = 2;
  localparam int COUNT_DRAIN = 5;

  // 1 GHz edges in a search window at 4.0 GHz
  localparam int TARGET_EDGES = 512;

  // Trim code of the forcing and the default trim
  localparam int TRIM_MID = 9;

  // Lock detection
  localparam int LOCK_CLEAN = 64;
  localparam int LOCK_BAD = 4;

  // Samples in a row with vi outside the monitor's window
  localparam int WINDOW_BAD = 4;

  // Widths of the divided-cycle counter, of a count of 1 GHz edges and of a settle time
  localparam int DIV_BITS = 10;
  localparam int EDGE_BITS = 13;
  localparam int SETTLE_BITS = $clog2(FORCE_SETTLE + 1);

  // Sequencer states as read in STATUS
  typedef enum logic [3:0] {
    START     = 4'd0,
    SEARCH    = 4'd1,
    NEAREST   = 4'd2,
    GAIN_UP   = 4'd3,
    GAIN_DOWN = 4'd4,
    CLOSE     = 4'd5,
    TRACK     = 4'd6,
    FAIL      = 4'd7
  } ctrl_state_t;

endpackage
