// Unit bench of reef_gearbox: every far-die frame offset from 0 to 15 bits.
`timescale 1ns/1ps
module gearbox_tb;

  import reef_pkg::MARKER;
  import reef_pkg::prbs7_next;

  logic        clk = 1'b0;
  logic        reset_n = 1'b0;
  logic        phase = 1'b0;
  logic        clear = 1'b0;
  logic        search = 1'b0;
  logic [7:0]  word_in = '0;
  logic        found;
  logic [2:0]  slip;
  logic        pair;
  logic [7:0]  byte_out;
  logic [15:0] word_out;

  reef_gearbox dut (
    .clk(clk), .reset_n(reset_n), .word_in(word_in), .phase(phase), .clear(clear), .search(search),
    .found(found), .slip(slip), .pair(pair), .byte_out(byte_out), .word_out(word_out)
  );

  always #2 clk = !clk;

  // STREAM
  // PRBS7 for a while, then the marker in every frame, with the frame starting `offset` bits
  // after a word boundary of an even cycle.
  int         offset = 0;
  int         marker_from = 0;        // first stream bit of marker frames
  longint     bit_index = 0;
  logic [6:0] generator = 7'h13;
  logic       valid = 1'b0;

  function automatic logic stream_bit(input longint index, input logic random_bit);
    longint position;
    if (index < marker_from) return random_bit;
    position = (index - marker_from) % 16;
    return MARKER[position];
  endfunction

  always @(posedge clk) begin
    logic [7:0] random;
    random    = prbs7_next(generator);
    generator = random[7:1];
    for (int b = 0; b < 8; b++)
      word_in[b] <= stream_bit(bit_index + b, random[b]);
    bit_index <= bit_index + 8;
    phase     <= !phase;
    valid     <= phase;
  end

  int failures = 0;
  int seen [16];

  initial begin
    for (int i = 0; i < 16; i++) seen[i] = 0;
    repeat (3) @(negedge clk);
    reset_n = 1'b1;

    for (offset = 0; offset < 16; offset++) begin
      // Frames start on an even cycle boundary plus the offset.
      @(negedge clk);
      wait (phase == 1'b0);
      @(negedge clk);
      marker_from = int'(bit_index) + 64 + offset;
      clear = 1'b1;
      @(negedge clk) clear = 1'b0;
      search = 1'b1;
      fork
        wait (found);
        repeat (200) @(negedge clk);
      join_any
      disable fork;
      search = 1'b0;
      if (!found) begin
        $display("FAIL offset %0d: marker not found", offset);
        failures++;
      end else begin
        // Check three output words after the gearbox has been set.
        repeat (6) @(negedge clk);
        for (int n = 0; n < 3; n++) begin
          @(posedge clk);
          #0.5;
          while (!valid) begin
            @(posedge clk);
            #0.5;
          end
          if (word_out != MARKER) begin
            $display("FAIL offset %0d: word %04h with slip %0d pair %0d", offset, word_out, slip, pair);
            failures++;
          end
        end
        seen[{pair, slip}]++;
        $display("offset %2d: slip %0d pair %0d word %04h", offset, slip, pair, word_out);
      end
    end

    for (int i = 0; i < 16; i++)
      if (seen[i] != 1) begin
        $display("FAIL alignment slip %0d pair %0d reached %0d times", i % 8, i / 8, seen[i]);
        failures++;
      end

    if (failures != 0) $fatal(1, "gearbox_tb FAILED %0d", failures);
    $display("gearbox_tb PASSED");
    $finish;
  end

  initial begin
    #200000;
    $fatal(1, "gearbox_tb FAILED time-out");
  end

endmodule
