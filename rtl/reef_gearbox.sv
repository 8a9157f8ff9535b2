// Bit slip, word-pair select and frame delay from 8-bit words to aligned 16-bit words.
module reef_gearbox (
  input  logic        clk,
  input  logic        reset_n,
  input  logic [7:0]  word_in,      // bit 0 first in time
  input  logic        word_new,     // word_in is a new word, otherwise the last one repeats
  input  logic        phase,        // high in the cycle before rx_valid
  input  logic [3:0]  frame_count,  // shared by all lanes, steps when phase is high
  input  logic        clear,        // slip, pair and delay back to 0, search restarted
  input  logic        search,       // low once the lane has given up
  input  logic        delay_load,
  input  logic [1:0]  delay,        // whole frames added to word_out
  output logic        found,        // slip, pair and marker_phase set
  output logic [3:0]  marker_phase, // frame_count while the marker frame is on the output
  output logic [2:0]  slip,
  output logic        pair,
  output logic [1:0]  frame_delay,
  output logic [15:0] aligned,      // slipped and paired word, loaded when phase is high
  output logic [15:0] word_out      // aligned, delayed by frame_delay frames
);

  import reef_pkg::MARKER;

  localparam logic [1:0] MARKERS_NEEDED = 2'd3;
  localparam logic [3:0] MARKER_PERIOD  = 4'd15;   // frames between markers, less one

  // Slip and pair are the candidate's once it is found.
  logic [2:0] candidate_slip;
  logic       candidate_pair;
  logic [1:0] markers;           // found at MARKERS_NEEDED
  logic [3:0] since;             // frames at the candidate pair since its last marker

  assign found = markers == MARKERS_NEEDED;
  assign slip  = found ? candidate_slip : 3'd0;
  assign pair  = found && candidate_pair;

  // HISTORY
  // A word pair loads from the last two words, or from the two before them one cycle on, which is
  // why the history holds four words. The older pair is taken at the slip of the cycle before.
  logic [7:0]  newest;
  logic [7:0]  previous;
  logic [7:0]  oldest;
  logic [7:0]  older;
  logic        found_last;
  logic [2:0]  last_slip;
  logic [23:0] history;
  logic [23:0] window;
  logic [2:0]  window_slip;
  logic [15:0] delayed [3];

  assign newest      = word_new ? word_in : previous;
  assign history     = {newest, previous, oldest};
  assign last_slip   = found_last ? candidate_slip : 3'd0;
  assign window      = pair ? history : {previous, oldest, older};
  assign window_slip = pair ? slip : last_slip;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      previous   <= '0;
      oldest     <= '0;
      older      <= '0;
      found_last <= 1'b0;
      aligned    <= '0;
      for (int f = 0; f < 3; f++)
        delayed[f] <= '0;
    end else begin
      previous   <= newest;
      oldest     <= previous;
      older      <= oldest;
      found_last <= found;
      if (phase) begin
        aligned    <= window[{2'b00, window_slip} +: 16];
        delayed[0] <= aligned;
        delayed[1] <= delayed[0];
        delayed[2] <= delayed[1];
      end
    end

  assign word_out = (frame_delay == 2'd0) ? aligned : delayed[frame_delay - 2'd1];

  // MARKER SEARCH
  // The far die sends the marker once every 16 frames, so an alignment is taken when the marker
  // comes back at the same slip and pair exactly 16 frames later, twice.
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

  logic repeats;

  assign repeats = markers != 2'd0 && match_slip == candidate_slip && phase == candidate_pair
                   && since == MARKER_PERIOD;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      candidate_slip <= '0;
      candidate_pair <= 1'b0;
      markers        <= '0;
      since          <= '0;
      marker_phase   <= '0;
      frame_delay    <= '0;
    end else if (clear) begin
      markers     <= '0;
      since       <= '0;
      frame_delay <= '0;
    end else begin
      if (delay_load)
        frame_delay <= delay;

      // The marker that completes the alignment reaches the output one load later, whichever the
      // pair, so the lane's marker phase is the frame count after this cycle's.
      if (search && !found) begin
        if (match) begin
          since <= '0;
          if (repeats) begin
            markers <= markers + 2'd1;
            if (markers == MARKERS_NEEDED - 2'd1)
              marker_phase <= frame_count + 4'd1;
          end else begin
            candidate_slip <= match_slip;
            candidate_pair <= phase;
            markers        <= 2'd1;
          end
        end else if (phase == candidate_pair && markers != 2'd0) begin
          if (since == MARKER_PERIOD) markers <= '0;
          else                        since   <= since + 4'd1;
        end
      end
    end

endmodule
