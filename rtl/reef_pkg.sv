// Shared constants and the PRBS7 step function.
package reef_pkg;

  localparam logic [15:0] MARKER = 16'hED14;

  // STEPS
  localparam logic [2:0] STEP_NONE     = 3'd0;
  localparam logic [2:0] STEP_RELEASE  = 3'd1;
  localparam logic [2:0] STEP_DESKEW   = 3'd2;
  localparam logic [2:0] STEP_TRIM     = 3'd3;
  localparam logic [2:0] STEP_REFINE   = 3'd4;
  localparam logic [2:0] STEP_RECENTRE = 3'd5;
  localparam logic [2:0] STEP_ALIGN    = 3'd6;
  localparam logic [2:0] STEP_CHECK    = 3'd7;

  // The next eight bits of x^7 + x^6 + 1, bit 0 first, from the last seven bits (bit 6 newest).
  function automatic logic [7:0] prbs7_next(input logic [6:0] last);
    logic [14:0] bits;
    bits[6:0] = last;
    for (int i = 7; i < 15; i++)
      bits[i] = bits[i - 6] ^ bits[i - 7];
    return bits[14:7];
  endfunction

endpackage
