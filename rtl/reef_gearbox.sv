// Bit slip, word-pair select and frame delay from 8-bit words to aligned 16-bit words.
module reef_gearbox (
  input  logic        clk,
  input  logic        reset_n,
  input  logic [7:0]  word_in,      // bit 0 first in time
  input  logic        phase,        // high in the cycle before rx_valid
  input  logic [3:0]  frame_count,  // shared by all lanes, steps when phase is high
  input  logic        clear,        // slip, pair and delay back to 0, search restarted
  input  logic        search,
  input  logic        delay_load,
  input  logic [1:0]  delay,        // whole frames added to word_out
  output logic        found,        // slip, pair and marker_phase set
  output logic        lost,         // no alignment in SEARCH_FRAMES frames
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
  localparam logic [7:0] SEARCH_FRAMES  = 8'd160;

  // HISTORY
  logic [7:0]  previous;
  logic [7:0]  oldest;
  logic [23:0] history;
  logic [15:0] word_now;
  logic [15:0] word_last;
  logic [15:0] delayed [3];

  assign history   = {word_in, previous, oldest};
  assign word_now  = history[{2'b00, slip} +: 16];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      previous  <= '0;
      oldest    <= '0;
      word_last <= '0;
      aligned   <= '0;
      for (int f = 0; f < 3; f++)
        delayed[f] <= '0;
    end else begin
      previous  <= word_in;
      oldest    <= previous;
      word_last <= word_now;
      if (phase) begin
        aligned    <= pair ? word_now : word_last;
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

  logic [2:0] candidate_slip;
  logic       candidate_pair;
  logic [1:0] markers;
  logic [3:0] since;             // frames at the candidate pair since its last marker
  logic [7:0] searched;
  logic       repeats;

  assign repeats = markers != 2'd0 && match_slip == candidate_slip && phase == candidate_pair
                   && since == MARKER_PERIOD;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      candidate_slip <= '0;
      candidate_pair <= 1'b0;
      markers        <= '0;
      since          <= '0;
      searched       <= '0;
      found          <= 1'b0;
      lost           <= 1'b0;
      marker_phase   <= '0;
      slip           <= '0;
      pair           <= 1'b0;
      frame_delay    <= '0;
    end else if (clear) begin
      markers     <= '0;
      since       <= '0;
      searched    <= '0;
      found       <= 1'b0;
      lost        <= 1'b0;
      slip        <= '0;
      pair        <= 1'b0;
      frame_delay <= '0;
    end else begin
      if (delay_load)
        frame_delay <= delay;

      if (search && !found && !lost) begin
        if (phase)
          searched <= searched + 8'd1;
        if (searched == SEARCH_FRAMES)
          lost <= 1'b1;
      end

      // The marker that completes the alignment reaches the output one load later, whichever the
      // pair, so the lane's marker phase is the frame count after this cycle's.
      if (search && !found && !lost) begin
        if (match) begin
          since <= '0;
          if (repeats) begin
            markers <= markers + 2'd1;
            if (markers == MARKERS_NEEDED - 2'd1) begin
              found        <= 1'b1;
              slip         <= candidate_slip;
              pair         <= candidate_pair;
              marker_phase <= frame_count + 4'd1;
            end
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
