// Unit bench of reef_gearbox: every far-die frame offset from 0 to 15 bits, frame delays, no marker.
`timescale 1ns/1ps
module gearbox_tb;

  import reef_pkg::MARKER;
  import reef_pkg::prbs7_next;

  logic        clk = 1'b0;
  logic        reset_n = 1'b0;
  logic        phase = 1'b0;
  logic [3:0]  frame_count = '0;
  logic        clear = 1'b0;
  logic        search = 1'b0;
  logic        delay_load = 1'b0;
  logic [1:0]  delay = '0;
  logic [7:0]  word_in = '0;
  logic        word_new = 1'b1;
  logic        found;
  logic [3:0]  marker_phase;
  logic [2:0]  slip;
  logic        pair;
  logic [1:0]  frame_delay;
  logic [15:0] aligned;
  logic [15:0] word_out;

  reef_gearbox dut (
    .clk(clk), .reset_n(reset_n), .word_in(word_in), .word_new(word_new), .phase(phase), .frame_count(frame_count),
    .clear(clear), .search(search), .delay_load(delay_load), .delay(delay), .found(found),
    .marker_phase(marker_phase), .slip(slip), .pair(pair), .frame_delay(frame_delay),
    .aligned(aligned), .word_out(word_out)
  );

  always #2 clk = !clk;

  // STREAM
  // PRBS7 for a while, then the marker in every 16th frame and PRBS7 in the others, with the
  // frames starting `offset` bits after a word boundary of an even cycle.
  int         offset = 0;
  longint     marker_from = 64'h7fffffffffffffff;   // first stream bit of the marker frames
  bit         markers_on = 1'b1;
  longint     bit_index = 0;
  logic [6:0] generator = 7'h13;
  logic       valid = 1'b0;

  function automatic logic stream_bit(input longint index, input logic random_bit);
    longint position;
    if (!markers_on || index < marker_from) return random_bit;
    position = index - marker_from;
    if (position % 256 >= 16) return random_bit;
    return MARKER[position % 16];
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
    if (phase)
      frame_count <= frame_count + 4'd1;
  end

  int failures = 0;
  int seen [16];

  task automatic fail_check(input string message);
    $display("FAIL %s", message);
    failures++;
  endtask

  // The next valid word and the frame count beside it.
  task automatic next_word(output logic [15:0] word, output logic [3:0] count);
    @(posedge clk);
    #0.5;
    while (!valid) begin
      @(posedge clk);
      #0.5;
    end
    word  = word_out;
    count = frame_count;
  endtask

  // Frame count at which the marker is on word_out, over at most 20 frames.
  task automatic marker_count(output int count);
    logic [15:0] word;
    logic [3:0]  at;
    count = -1;
    for (int n = 0; n < 20 && count < 0; n++) begin
      next_word(word, at);
      if (word == MARKER) count = int'(at);
    end
  endtask

  task automatic align(input int bits);
    @(negedge clk);
    wait (phase == 1'b0);
    @(negedge clk);
    offset      = bits;
    marker_from = bit_index + 64 + bits;
    clear       = 1'b1;
    @(negedge clk) clear = 1'b0;
    search = 1'b1;
    fork
      wait (found);
      repeat (2000) @(negedge clk);
    join_any
    disable fork;
    search = 1'b0;
  endtask

  initial begin
    int count;
    for (int i = 0; i < 16; i++) seen[i] = 0;
    repeat (3) @(negedge clk);
    reset_n = 1'b1;

    // every offset reaches its own slip and pair, and its marker phase
    for (int bits = 0; bits < 16; bits++) begin
      align(bits);
      if (!found) begin
        fail_check($sformatf("offset %0d: marker not found", bits));
        continue;
      end
      marker_count(count);
      if (count != int'(marker_phase))
        fail_check($sformatf("offset %0d: marker on the output at frame count %0d, marker phase %0d",
                             bits, count, marker_phase));
      seen[{pair, slip}]++;
      $display("offset %2d: slip %0d pair %0d marker phase %0d", bits, slip, pair, marker_phase);
    end
    for (int i = 0; i < 16; i++)
      if (seen[i] != 1)
        fail_check($sformatf("alignment slip %0d pair %0d reached %0d times", i % 8, i / 8, seen[i]));

    // a frame delay holds the words back by whole frames
    align(5);
    for (int d = 0; d < 4; d++) begin
      @(negedge clk);
      delay      = 2'(d);
      delay_load = 1'b1;
      @(negedge clk) delay_load = 1'b0;
      marker_count(count);
      if (frame_delay != 2'(d) || count != (int'(marker_phase) + d) % 16)
        fail_check($sformatf("delay %0d: marker at frame count %0d against %0d", d, count,
                             (int'(marker_phase) + d) % 16));
      else
        $display("delay %0d: marker at frame count %0d", d, count);
    end

    // no marker: no alignment (the lane gives the search up)
    markers_on = 1'b0;
    align(0);
    if (found)
      fail_check("a stream without the marker was aligned");
    markers_on = 1'b1;

    if (failures != 0) $fatal(1, "gearbox_tb FAILED %0d", failures);
    $display("gearbox_tb PASSED");
    $finish;
  end

  initial begin
    #2000000;
    $fatal(1, "gearbox_tb FAILED time-out");
  end

endmodule
