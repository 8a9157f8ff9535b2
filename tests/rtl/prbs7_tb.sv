// Unit bench of reef_prbs7: clean stream, single errors, stuck inputs.
`timescale 1ns/1ps
module prbs7_tb;

  import reef_pkg::prbs7_next;

  logic        clk = 1'b0;
  logic        reset_n = 1'b0;
  logic        start = 1'b0;
  logic [2:0]  windows = 3'd1;
  logic [7:0]  data = '0;
  logic        done;
  logic [7:0]  errors_even, errors_odd;
  logic [6:0]  ones_even, ones_odd;
  logic        window_fail;

  reef_prbs7 dut (
    .clk(clk), .reset_n(reset_n), .cancel(1'b0), .start(start), .settle(8'd3), .windows(windows),
    .data(data), .done(done), .errors_even(errors_even), .errors_odd(errors_odd),
    .ones_even(ones_even), .ones_odd(ones_odd), .window_fail(window_fail)
  );

  always #2 clk = !clk;

  // STIMULUS
  // mode 0 clean PRBS7, 1 all zero, 2 all one. A flip is applied to one bit of one counted word.
  int         mode = 0;
  int         flip_word = -1;
  int         flip_bit = 0;
  logic [6:0] generator = 7'h5A;
  logic [7:0] word;
  int         failures = 0;

  always @(negedge clk) begin
    word      = prbs7_next(generator);
    generator = word[7:1];
    case (mode)
      1: data = 8'h00;
      2: data = 8'hFF;
      default: data = word;
    endcase
    if (flip_word >= 0 && dut.state == 2'd2 && int'(dut.word_index) == flip_word && dut.window_index == 3'd0)
      data[flip_bit] = !data[flip_bit];
  end

  task automatic measure(input int count);
    windows = 3'(count);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    wait (done);
    @(negedge clk);
  endtask

  task automatic expect_counts(input string name, input int even, input int odd, input logic fail_expected);
    if (errors_even != 8'(even) || errors_odd != 8'(odd) || window_fail != fail_expected) begin
      $display("FAIL %s: even %0d odd %0d window_fail %0d, expected %0d %0d %0d",
               name, errors_even, errors_odd, window_fail, even, odd, fail_expected);
      failures++;
    end else begin
      $display("pass %s: even %0d odd %0d window_fail %0d ones %0d+%0d",
               name, errors_even, errors_odd, window_fail, ones_even, ones_odd);
    end
  endtask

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
    flip_word = 5; flip_bit = 3;
    measure(1);
    expect_counts("even bit 3 flipped", 1, 0, 1'b0);
    flip_word = 9; flip_bit = 4;
    measure(1);
    expect_counts("odd bit 4 flipped", 0, 1, 1'b0);
    flip_word = 15; flip_bit = 6;
    measure(1);
    expect_counts("last counted bit flipped", 0, 1, 1'b0);
    flip_word = 15; flip_bit = 7;
    measure(1);
    expect_counts("bit after the window flipped", 0, 0, 1'b0);
    flip_word = -1;

    // STUCK INPUTS
    mode = 1;
    measure(1);
    expect_counts("all zero", 0, 0, 1'b1);
    mode = 2;
    measure(1);
    if (!window_fail || errors_even + errors_odd == 0) begin
      $display("FAIL all one: even %0d odd %0d window_fail %0d", errors_even, errors_odd, window_fail);
      failures++;
    end else begin
      $display("pass all one: even %0d odd %0d window_fail 1", errors_even, errors_odd);
    end
    mode = 0;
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
