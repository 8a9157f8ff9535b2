// Bit slip and word-pair select from 8-bit words to aligned 16-bit words.
module reef_gearbox (
  input  logic        clk,
  input  logic        reset_n,
  input  logic [7:0]  word_in,      // bit 0 first in time
  input  logic        phase,        // high in the cycle before rx_valid
  input  logic        clear,        // slip and pair back to 0, search restarted
  input  logic        search,
  output logic        found,
  output logic [2:0]  slip,
  output logic        pair,
  output logic [7:0]  byte_out,     // slipped stream for the checker
  output logic [15:0] word_out      // loaded when phase is high
);

  import reef_pkg::MARKER;

  localparam logic [2:0] FRAMES_NEEDED = 3'd4;

  // HISTORY
  logic [7:0]  previous;
  logic [7:0]  oldest;
  logic [23:0] history;
  logic [15:0] word_now;
  logic [15:0] word_last;

  assign history  = {word_in, previous, oldest};
  assign word_now = history[{2'b00, slip} +: 16];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      previous  <= '0;
      oldest    <= '0;
      word_last <= '0;
      byte_out  <= '0;
      word_out  <= '0;
    end else begin
      previous  <= word_in;
      oldest    <= previous;
      word_last <= word_now;
      byte_out  <= history[{2'b01, slip} +: 8];
      if (phase)
        word_out <= pair ? word_now : word_last;
    end

  // MARKER SEARCH
  logic       match;
  logic [2:0] match_slip;

  always_comb begin
    match      = 1'b0;
    match_slip = '0;
    for (int s = 7; s >= 0; s--)
      if (history[s +: 16] == MARKER) begin
        match      = 1'b1;
        match_slip = 3'(s);
      end
  end

  logic [2:0] candidate_slip;
  logic       candidate_pair;
  logic [2:0] frames;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      candidate_slip <= '0;
      candidate_pair <= 1'b0;
      frames         <= '0;
      found          <= 1'b0;
      slip           <= '0;
      pair           <= 1'b0;
    end else if (clear) begin
      frames <= '0;
      found  <= 1'b0;
      slip   <= '0;
      pair   <= 1'b0;
    end else if (search && !found) begin
      if (match) begin
        if (match_slip == candidate_slip && phase == candidate_pair) begin
          frames <= frames + 3'd1;
          if (frames == FRAMES_NEEDED - 3'd1) begin
            found <= 1'b1;
            slip  <= candidate_slip;
            pair  <= candidate_pair;
          end
        end else begin
          candidate_slip <= match_slip;
          candidate_pair <= phase;
          frames         <= 3'd1;
        end
      end else if (phase == candidate_pair) begin
        frames <= '0;
      end
    end

endmodule
