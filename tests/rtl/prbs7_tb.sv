// Unit bench of reef_prbs7: clean stream, single errors, slicer swap, stuck inputs, buffer restart.
`timescale 1ns/1ps
module prbs7_tb;

  import reef_pkg::prbs7_next;

  logic        clk = 1'b0;
  logic        reset_n = 1'b0;
  logic        enable = 1'b0;
  logic        start = 1'b0;
  logic        running = 1'b1;
  logic        swap = 1'b0;
  logic [2:0]  windows = 3'd1;
  logic [15:0] data = '0;
  logic        busy, ready, ending;
  logic [7:0]  errors_even, errors_odd;
  logic [6:0]  ones_even, ones_odd;
  reef_pkg::density_t density;
  logic        window_fail;

  reef_prbs7 dut (
    .clk(clk), .reset_n(reset_n), .enable(enable), .cancel(1'b0), .start(start), .settle(8'd6),
    .windows(windows), .running(running), .swap(swap), .data(data), .busy(busy), .ready(ready),
    .ending(ending), .consume(1'b0), .errors_even(errors_even), .errors_odd(errors_odd),
    .density(density), .window_fail(window_fail)
  );

  assign ones_even = dut.ones_even;
  assign ones_odd  = dut.ones_odd;

  always #2 clk = !clk;

  // STIMULUS
  // A new 16-bit word with every enable edge. mode 0 clean PRBS7, 1 all zero, 2 all one. A flip
  // is applied to one bit of one counted word of the first window.
  int         mode = 0;
  int         flip_word = -1;
  int         flip_bit = 0;
  logic [6:0] generator = 7'h5A;
  logic [7:0] low_byte, high_byte;
  int         failures = 0;
  int         ending_edges;

  logic [15:0] next_word;

  always_comb begin
    low_byte  = prbs7_next(generator);
    high_byte = prbs7_next(low_byte[7:1]);
    case (mode)
      1: next_word = 16'h0000;
      2: next_word = 16'hFFFF;
      default: next_word = {high_byte, low_byte};
    endcase
    if (flip_word >= 0 && dut.state == 2'd2 && int'(dut.word_index) + 1 == flip_word && dut.window_index == 2'd0)
      next_word[flip_bit] = !next_word[flip_bit];
  end

  always @(posedge clk) begin
    enable <= !enable;
    if (enable) begin
      data      <= next_word;
      generator <= high_byte[7:1];
    end
  end

  // ending is high at the two enable edges before the one that raises ready, and not after
  always @(posedge clk) if (enable && ending && !ready) ending_edges++;

  task automatic measure(input int count);
    windows = 3'(count);
    ending_edges = 0;
    @(negedge clk);
    while (!enable) @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    @(negedge clk);
    start = 1'b0;
    wait (ready);
    @(negedge clk);
    if (ending_edges != 2) begin
      $display("FAIL ending was raised at %0d enable edges ahead of ready, not 2", ending_edges);
      failures++;
    end
  endtask

  // The density flags against the window's counts, each limit written out here again.
  task automatic expect_density(input string name);
    reef_pkg::density_t expected;
    expected.dense_even  = ones_even >= 32;
    expected.dense_odd   = ones_odd >= 33;
    expected.high_even   = ones_even >= 40;
    expected.high_odd    = ones_odd >= 41;
    expected.enough_even = ones_even >= 24;
    expected.enough_odd  = ones_odd >= 24;
    if (density != expected) begin
      $display("FAIL %s: density %b for ones %0d+%0d, expected %b", name, density, ones_even, ones_odd, expected);
      failures++;
    end
  endtask

  task automatic expect_counts(input string name, input int even, input int odd, input logic fail_expected);
    expect_density(name);
    if (errors_even != 8'(even) || errors_odd != 8'(odd) || window_fail != fail_expected) begin
      $display("FAIL %s: even %0d odd %0d window_fail %0d, expected %0d %0d %0d",
               name, errors_even, errors_odd, window_fail, even, odd, fail_expected);
      failures++;
    end else begin
      $display("pass %s: even %0d odd %0d window_fail %0d ones %0d+%0d",
               name, errors_even, errors_odd, window_fail, ones_even, ones_odd);
    end
  endtask

  realtime started;

  initial begin
    repeat (3) @(negedge clk);
    reset_n = 1'b1;
    repeat (20) @(negedge clk);

    // CLEAN STREAM
    measure(1);
    expect_counts("clean window", 0, 0, 1'b0);
    if (int'(ones_even) + int'(ones_odd) != 64) begin
      $display("FAIL clean window: %0d ones in 127 bits, expected 64", ones_even + ones_odd);
      failures++;
    end
    measure(4);
    expect_counts("clean four windows", 0, 0, 1'b0);

    // SINGLE ERRORS
    // Bit 0 of a word is the odd slicer's, so an odd bit number is an even-slicer bit.
    flip_word = 2; flip_bit = 3;
    measure(1);
    expect_counts("even bit 3 flipped", 1, 0, 1'b0);
    flip_word = 4; flip_bit = 4;
    measure(1);
    expect_counts("odd bit 4 flipped", 0, 1, 1'b0);
    flip_word = 7; flip_bit = 14;
    measure(1);
    expect_counts("last counted bit flipped", 0, 1, 1'b0);
    flip_word = 7; flip_bit = 15;
    measure(1);
    expect_counts("bit after the window flipped", 0, 0, 1'b0);

    // An odd bit slip makes bit 0 the even slicer's.
    swap = 1'b1;
    flip_word = 2; flip_bit = 3;
    measure(1);
    expect_counts("even bit 3 flipped, swapped", 0, 1, 1'b0);
    swap = 1'b0;
    flip_word = -1;

    // STUCK INPUTS
    mode = 1;
    measure(1);
    expect_counts("all zero", 0, 0, 1'b1);
    if (density != '0) begin
      $display("FAIL all zero: density %b, expected 000000", density);
      failures++;
    end
    mode = 2;
    measure(1);
    expect_density("all one");
    if (density != '1) begin
      $display("FAIL all one: density %b, expected 111111", density);
      failures++;
    end
    if (!window_fail || errors_even + errors_odd == 0) begin
      $display("FAIL all one: even %0d odd %0d window_fail %0d", errors_even, errors_odd, window_fail);
      failures++;
    end else begin
      $display("pass all one: even %0d odd %0d window_fail 1", errors_even, errors_odd);
    end
    mode = 0;

    // BUFFER RESTART
    // Words stop while the buffer restarts, so the measurement goes back to its settling and
    // counts none of the words of the restart.
    fork
      begin
        measure(1);
      end
      begin
        repeat (14) @(negedge clk);
        running = 1'b0;
        mode    = 2;
        repeat (8) @(negedge clk);
        running = 1'b1;
        mode    = 0;
      end
    join
    expect_counts("window after a buffer restart", 0, 0, 1'b0);

    measure(1);
    expect_counts("clean again", 0, 0, 1'b0);

    if (failures != 0) $fatal(1, "prbs7_tb FAILED %0d", failures);
    $display("prbs7_tb PASSED");
    $finish;
  end

  initial begin
    #100000;
    $fatal(1, "prbs7_tb FAILED time-out");
  end

endmodule
