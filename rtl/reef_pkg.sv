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

  // ONES DENSITY OF A WINDOW
  // The engine's searches need only where each slicer's ones count of the last window lies, so the
  // checker registers these comparisons with the counts. Even slicer of 63 bits, odd of 64.
  localparam logic [6:0] EVEN_MOST = 7'd39;   // 5/8 of 63
  localparam logic [6:0] ODD_MOST  = 7'd40;   // 5/8 of 64
  localparam logic [6:0] LEAST     = 7'd24;   // 3/8

  typedef struct packed {
    logic dense_even;    // ones_even >= 32
    logic dense_odd;     // ones_odd > 32
    logic high_even;     // ones_even > EVEN_MOST
    logic high_odd;      // ones_odd > ODD_MOST
    logic enough_even;   // ones_even >= LEAST
    logic enough_odd;    // ones_odd >= LEAST
  } density_t;

  function automatic density_t density_of(input logic [6:0] even, input logic [6:0] odd);
    // in the order of density_t's fields
    return {even >= 7'd32, odd > 7'd32, even > EVEN_MOST, odd > ODD_MOST, even >= LEAST, odd >= LEAST};
  endfunction

  // The next eight bits of x^7 + x^6 + 1, bit 0 first, from the last seven bits (bit 6 newest).
  function automatic logic [7:0] prbs7_next(input logic [6:0] last);
    logic [14:0] bits;
    bits[6:0] = last;
    for (int i = 7; i < 15; i++)
      bits[i] = bits[i - 6] ^ bits[i - 7];
    return bits[14:7];
  endfunction

endpackage
