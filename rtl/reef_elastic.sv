// Four-word elastic buffer from a lane word clock into logic_clk, restarted after a word-clock slip.
module reef_elastic #(parameter int START_DELAY = 4) (
  input  logic       word_clk,
  input  logic       logic_clk,
  input  logic       reset_n,       // asynchronous, shared with the host reset
  input  logic       hold,          // logic_clk domain, restarts both pointers
  input  logic [7:0] word_in,
  output logic [7:0] word_out,      // entry at the read pointer, taken at every edge
  output logic       word_new,      // word_out was read at the last edge
  output logic       running        // reader has started
);

  localparam logic [3:0] RESTART_CYCLES = 4'd8;
  localparam logic [3:0] START_CYCLES   = 4'(START_DELAY);

  // WRITE SIDE
  // Each entry carries the lap of the write pointer, so the reader can tell a word of the wrong lap.
  logic       write_enable;
  logic [2:0] write_pointer;        // lap and entry
  logic [8:0] entry [4];            // lap and word
  logic       restart;

  reef_sync #(.WIDTH(1)) write_enable_sync (
    .clk(word_clk), .reset_n(reset_n), .in(~restart), .out(write_enable)
  );

  always_ff @(posedge word_clk or negedge reset_n)
    if (!reset_n) begin
      write_pointer <= '0;
      for (int i = 0; i < 4; i++)
        entry[i] <= '0;
    end else if (!write_enable) begin
      write_pointer <= '0;
    end else begin
      entry[write_pointer[1:0]] <= {write_pointer[2], word_in};
      write_pointer             <= write_pointer + 3'd1;
    end

  // READ SIDE
  // Entry k is written two to four logic_clk periods after the restart ends, plus k periods,
  // whatever the phase of word_clk and the synchroniser's outcome, and is overwritten four periods
  // later. The reader takes it five periods after the restart ends, plus k, one period clear of
  // both, which leaves half a period for the word clock to move later with the deskew code. A lost
  // or added word-clock edge moves the writer a whole period, so the reader then meets an entry of
  // the other lap, and the buffer restarts.
  //
  // The path from the entries is bounded at 2.0 ns of data path, so the read register takes the
  // entry at its one-hot slot at every edge and holds nothing: a NAND of each entry with its
  // select, kept in a module of its own so that synthesis cannot fold the four into complex gates,
  // then a NAND of the four. An edge that is not a read clears word_new, and the gearbox then
  // repeats its last word.
  logic [3:0] read_slot;            // one-hot
  logic       read_lap;             // of the read pointer
  logic [8:0] term_n [4];
  logic [8:0] read_word;            // lap and word
  logic       read_word_lap;
  logic [3:0] wait_count;           // restart cycles left, then START_CYCLES to the first read
  logic       mismatch;

  for (genvar i = 0; i < 4; i++) begin : terms
    reef_elastic_term term (.entry(entry[i]), .select(read_slot[i]), .term_n(term_n[i]));
  end

  assign read_word = ~(term_n[0] & term_n[1] & term_n[2] & term_n[3]);

  // The last read's lap is the pointer's, unless the pointer has just wrapped.
  assign restart  = hold || wait_count > START_CYCLES;
  assign running  = wait_count == 4'd0;
  assign mismatch = word_new && read_word_lap != (read_lap ^ read_slot[0]);

  always_ff @(posedge logic_clk or negedge reset_n)
    if (!reset_n) begin
      read_slot     <= 4'b0001;
      read_lap      <= 1'b0;
      wait_count    <= START_CYCLES;
      word_new      <= 1'b0;
      read_word_lap <= 1'b0;
      word_out      <= '0;
    end else begin
      {read_word_lap, word_out} <= read_word;

      if (restart) begin
        read_slot  <= 4'b0001;
        read_lap   <= 1'b0;
        wait_count <= hold && wait_count <= START_CYCLES ? START_CYCLES : wait_count - 4'd1;
        word_new   <= 1'b0;
      end else if (!running) begin
        wait_count <= wait_count - 4'd1;
      end else if (mismatch) begin
        wait_count <= RESTART_CYCLES + START_CYCLES;
        word_new   <= 1'b0;
      end else begin
        word_new  <= 1'b1;
        read_slot <= {read_slot[2:0], read_slot[3]};
        read_lap  <= read_lap ^ read_slot[3];
      end
    end

endmodule
