// Four-word elastic buffer from a lane word clock into logic_clk, restarted after a word-clock slip.
module reef_elastic #(parameter int START_DELAY = 4) (
  input  logic       word_clk,
  input  logic       logic_clk,
  input  logic       reset_n,       // asynchronous, shared with the host reset
  input  logic       hold,          // logic_clk domain, restarts both pointers
  input  logic [7:0] word_in,
  output logic [7:0] word_out,
  output logic       running        // reader has started
);

  localparam logic [3:0] RESTART_CYCLES = 4'd8;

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
  logic [2:0] read_pointer;
  logic [2:0] start_count;
  logic [3:0] restart_count;
  logic       read_lap, expected_lap, checking;

  assign restart = hold || restart_count != 4'd0;

  // Each read loads the entry as it stands, and its lap is compared a cycle later. The entry is
  // chosen by an AND-OR with the hold of the output in the same gate, so the path from the word
  // clock domain is two gates deep rather than a four-way multiplexer and a hold multiplexer,
  // which took 2.8 ns at ss against the 2.0 ns bound. The entry's select is a one-hot copy of the
  // pointer in flops of its own; one decoded from the pointer is mapped back to the multiplexers.
  logic       reading;
  logic [3:0] read_slot;            // one-hot, entry read_pointer[1:0]
  logic [3:0] read_select;
  logic [8:0] read_word;

  assign reading     = !restart && running && !(checking && read_lap != expected_lap);
  assign read_select = reading ? read_slot : 4'b0000;

  always_comb begin
    read_word = reading ? 9'd0 : {read_lap, word_out};
    for (int i = 0; i < 4; i++)
      read_word = read_word | (entry[i] & {9{read_select[i]}});
  end

  always_ff @(posedge logic_clk or negedge reset_n)
    if (!reset_n) begin
      read_pointer  <= '0;
      read_slot     <= 4'b0001;
      start_count   <= '0;
      restart_count <= '0;
      running       <= 1'b0;
      checking      <= 1'b0;
      read_lap      <= 1'b0;
      expected_lap  <= 1'b0;
      word_out      <= '0;
    end else begin
      if (restart_count != 4'd0)
        restart_count <= restart_count - 4'd1;
      {read_lap, word_out} <= read_word;

      if (restart) begin
        read_pointer <= '0;
        read_slot    <= 4'b0001;
        start_count  <= '0;
        running      <= 1'b0;
        checking     <= 1'b0;
      end else if (!running) begin
        start_count <= start_count + 3'd1;
        if (start_count == 3'(START_DELAY - 1))
          running <= 1'b1;
      end else if (checking && read_lap != expected_lap) begin
        restart_count <= RESTART_CYCLES;
        running       <= 1'b0;
        checking      <= 1'b0;
      end else begin
        expected_lap <= read_pointer[2];
        checking     <= 1'b1;
        read_pointer <= read_pointer + 3'd1;
        read_slot    <= {read_slot[2:0], read_slot[3]};
      end
    end

endmodule
