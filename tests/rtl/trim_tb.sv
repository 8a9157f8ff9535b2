// Unit bench of reef_trim with the checker and two behavioural slicers sampling on the crossing.
`timescale 1ns/1ps
module trim_tb;

  import reef_pkg::prbs7_next;

  localparam real LSB_MV       = 3.3;     // trim step
  localparam real LEVEL_MV     = 100.0;   // sample of a bit that does not change
  localparam real BAND_MV      = 20.0;    // spread of a sample taken on a transition

  logic              clk = 1'b0;
  logic              reset_n = 1'b0;
  logic              start = 1'b0;
  logic [7:0]        data = '0;
  logic              measure, measure_done;
  logic [6:0]        ones_even, ones_odd;
  logic [5:0]        trim_even, trim_odd;
  logic              done, fail;
  logic signed [6:0] low_even, high_even, low_odd, high_odd;

  reef_prbs7 checker_under_test (
    .clk(clk), .reset_n(reset_n), .cancel(1'b0), .start(measure), .settle(8'd4), .windows(3'd1),
    .data(data), .done(measure_done), .errors_even(), .errors_odd(),
    .ones_even(ones_even), .ones_odd(ones_odd), .window_fail()
  );

  reef_trim dut (
    .clk(clk), .reset_n(reset_n), .cancel(1'b0), .start(start),
    .measure(measure), .measure_done(measure_done), .ones_even(ones_even), .ones_odd(ones_odd),
    .trim_even(trim_even), .trim_odd(trim_odd), .done(done), .fail(fail),
    .low_even(low_even), .high_even(high_even), .low_odd(low_odd), .high_odd(high_odd)
  );

  always #2 clk = !clk;

  // BEHAVIOURAL SLICERS
  // Threshold = offset + s * LSB. A bit equal to the one before is sampled at +-LEVEL_MV, a
  // transition at the crossing with a uniform spread of BAND_MV.
  real        offset_even_mv = 0.0;
  real        offset_odd_mv = 0.0;
  logic [6:0] generator = 7'h2B;
  logic       last_bit = 1'b0;
  int unsigned noise_state = 32'd12345;

  function automatic int signed_code(input logic [5:0] code);
    return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
  endfunction

  function automatic real threshold(input logic even_slicer);
    if (even_slicer) return offset_even_mv + LSB_MV * signed_code(trim_even);
    return offset_odd_mv + LSB_MV * signed_code(trim_odd);
  endfunction

  always @(negedge clk) begin
    logic [7:0] bits;
    real        sample;
    bits      = prbs7_next(generator);
    generator = bits[7:1];
    for (int b = 0; b < 8; b++) begin
      if (bits[b] == last_bit) begin
        sample = bits[b] ? LEVEL_MV : -LEVEL_MV;
      end else begin
        noise_state = noise_state * 32'd1664525 + 32'd1013904223;
        sample = BAND_MV * (real'(noise_state >> 8) / 16777216.0 - 0.5);
      end
      data[b]  = sample > threshold(b % 2 == 1);
      last_bit = bits[b];
    end
  end

  // CASES
  int failures = 0;

  task automatic run_case(input real even_mv, input real odd_mv, input logic reachable);
    int expected_even, expected_odd, got_even, got_odd;
    offset_even_mv = even_mv;
    offset_odd_mv  = odd_mv;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    wait (done);
    @(negedge clk);
    got_even      = signed_code(trim_even);
    got_odd       = signed_code(trim_odd);
    expected_even = $rtoi(-even_mv / LSB_MV + (even_mv < 0 ? 0.5 : -0.5));
    expected_odd  = $rtoi(-odd_mv / LSB_MV + (odd_mv < 0 ? 0.5 : -0.5));
    $display("offsets %6.1f %6.1f mV: fail %0d, even s %0d (low %0d high %0d), odd s %0d (low %0d high %0d)",
             even_mv, odd_mv, fail, got_even, low_even, high_even, got_odd, low_odd, high_odd);
    if (!reachable) begin
      if (!fail) begin
        $display("FAIL: offset beyond the trim range was not flagged");
        failures++;
      end
    end else if (fail || got_even - expected_even > 1 || expected_even - got_even > 1
                      || got_odd - expected_odd > 1 || expected_odd - got_odd > 1) begin
      $display("FAIL: expected even %0d odd %0d within one code", expected_even, expected_odd);
      failures++;
    end
  endtask

  initial begin
    repeat (3) @(negedge clk);
    reset_n = 1'b1;
    repeat (4) @(negedge clk);
    run_case(0.0, 0.0, 1'b1);
    run_case(30.0, -47.0, 1'b1);
    run_case(-80.0, 80.0, 1'b1);
    run_case(-13.0, 6.6, 1'b1);
    run_case(95.0, -95.0, 1'b1);
    run_case(130.0, 0.0, 1'b0);
    run_case(0.0, -130.0, 1'b0);
    if (failures != 0) $fatal(1, "trim_tb FAILED %0d", failures);
    $display("trim_tb PASSED");
    $finish;
  end

  initial begin
    #1000000;
    $fatal(1, "trim_tb FAILED time-out");
  end

endmodule
