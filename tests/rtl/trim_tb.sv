// Unit bench of reef_trim with the checker and two behavioural slicers, on the crossing and at the eye centre.
`timescale 1ns/1ps
module trim_tb;

  import reef_pkg::prbs7_next;

  localparam real LSB_MV       = 3.3;     // trim step
  localparam real LEVEL_MV     = 100.0;   // sample of a bit that does not change
  localparam real BAND_MV      = 20.0;    // spread of a sample taken on a transition
  localparam real OPEN_MV      = 150.0;   // half the open band at the eye centre
  localparam real SPREAD_MV    = 60.0;    // spread of the levels outside it

  logic              clk = 1'b0;
  logic              reset_n = 1'b0;
  logic              start = 1'b0;
  logic              start_band = 1'b0;
  logic [319:0]      dac_table = '0;
  logic [4:0]        dac_index;
  logic signed [6:0] dac_minus;
  logic [9:0]        dac_step;
  logic [10:0]       dac_middle;
  logic [2:0]        windows = 3'd1;
  logic [7:0]        errors_even, errors_odd;
  logic              pass_even, pass_odd;
  logic [27:0]       band_edges;
  logic [7:0]        data = '0;
  logic              measure, measure_done;
  logic [6:0]        ones_even, ones_odd;
  logic [5:0]        trim_even, trim_odd;
  logic              done, fail;
  logic signed [6:0] low_even, high_even, low_odd, high_odd;

  reef_prbs7 checker_under_test (
    .clk(clk), .reset_n(reset_n), .cancel(1'b0), .start(measure), .settle(8'd4), .windows(windows),
    .data(data), .done(measure_done), .errors_even(errors_even), .errors_odd(errors_odd),
    .ones_even(ones_even), .ones_odd(ones_odd), .window_fail()
  );

  assign pass_even = errors_even == 8'd0 && ones_even >= 7'd24 && ones_even <= 7'd39;
  assign pass_odd  = errors_odd == 8'd0 && ones_odd >= 7'd24 && ones_odd <= 7'd40;

  reef_dac_scan reader (
    .clk(clk), .reset_n(reset_n), .dac_table(dac_table), .index(dac_index), .minus_index(dac_minus),
    .step(dac_step), .middle(dac_middle)
  );

  reef_trim dut (
    .clk(clk), .reset_n(reset_n), .cancel(1'b0), .start(start), .start_band(start_band),
    .dac_index(dac_index), .dac_minus(dac_minus), .dac_step(dac_step), .dac_middle(dac_middle),
    .measure(measure), .measure_done(measure_done),
    .ones_even(ones_even), .ones_odd(ones_odd), .pass_even(pass_even), .pass_odd(pass_odd),
    .trim_even(trim_even), .trim_odd(trim_odd), .done(done), .fail(fail),
    .low_even(low_even), .high_even(high_even), .low_odd(low_odd), .high_odd(high_odd),
    .band_edges(band_edges)
  );

  always #2 clk = !clk;

  // BEHAVIOURAL SLICERS
  // Threshold = offset + DAC(s). On the crossing a bit equal to the one before is sampled at
  // +-LEVEL_MV and a transition with a uniform spread of BAND_MV. At the eye centre a one lies
  // between centre_mv + OPEN_MV and SPREAD_MV above that, and a zero mirrors it.
  real        offset_even_mv = 0.0;
  real        offset_odd_mv = 0.0;
  real        centre_mv = 0.0;
  bit         at_centre = 1'b0;
  bit         curved = 1'b0;          // DAC steps of the slicer at tt instead of LSB_MV
  int         curve [32] = '{0, 17, 34, 53, 59, 78, 97, 116, 128, 148, 169, 189, 198, 220, 241, 264,
                             291, 313, 336, 361, 373, 400, 423, 452, 470, 500, 523, 552, 563, 594, 617, 645};
  logic [6:0] generator = 7'h2B;
  logic       last_bit = 1'b0;
  int unsigned noise_state = 32'd12345;

  function automatic int signed_code(input logic [5:0] code);
    return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
  endfunction

  function automatic real dac_mv(input int value);
    int magnitude;
    magnitude = value < 0 ? -value : value;
    if (!curved) return LSB_MV * value;
    return (value < 0 ? -0.5 : 0.5) * curve[magnitude];
  endfunction

  function automatic real threshold(input logic even_slicer);
    if (even_slicer) return offset_even_mv + dac_mv(signed_code(trim_even));
    return offset_odd_mv + dac_mv(signed_code(trim_odd));
  endfunction

  function automatic real next_noise(input real width);
    noise_state = noise_state * 32'd1664525 + 32'd1013904223;
    return width * (real'(noise_state >> 8) / 16777216.0);
  endfunction

  always @(negedge clk) begin
    logic [7:0] bits;
    real        sample;
    bits      = prbs7_next(generator);
    generator = bits[7:1];
    for (int b = 0; b < 8; b++) begin
      if (at_centre)
        sample = centre_mv + (bits[b] ? 1.0 : -1.0) * (OPEN_MV + next_noise(SPREAD_MV));
      else if (bits[b] == last_bit)
        sample = bits[b] ? LEVEL_MV : -LEVEL_MV;
      else
        sample = next_noise(BAND_MV) - BAND_MV / 2.0;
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

  // Density search on the crossing, then the band search at an eye centre of centre_mv. The
  // threshold must end at the code nearest the centre or the one beside it.
  task automatic run_band_case(input real even_mv, input real odd_mv, input real centre);
    real nearest_even, nearest_odd, got_even_mv, got_odd_mv;
    int  best_even, best_odd;
    curved         = 1'b1;
    at_centre      = 1'b0;
    offset_even_mv = even_mv;
    offset_odd_mv  = odd_mv;
    windows        = 3'd1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    wait (done);
    @(negedge clk);
    at_centre = 1'b1;
    centre_mv = centre;
    windows   = 3'd2;
    @(negedge clk) start_band = 1'b1;
    @(negedge clk) start_band = 1'b0;
    wait (done);
    @(negedge clk);
    nearest_even = 1e9;
    nearest_odd  = 1e9;
    for (int v = -31; v <= 31; v++) begin
      if ($abs(even_mv + dac_mv(v) - centre) < nearest_even) begin
        nearest_even = $abs(even_mv + dac_mv(v) - centre);
        best_even    = v;
      end
      if ($abs(odd_mv + dac_mv(v) - centre) < nearest_odd) begin
        nearest_odd = $abs(odd_mv + dac_mv(v) - centre);
        best_odd    = v;
      end
    end
    got_even_mv = threshold(1'b1) - centre;
    got_odd_mv  = threshold(1'b0) - centre;
    $display("band: offsets %6.1f %6.1f mV, centre %6.1f mV: even s %0d (%5.1f mV off, edges %0d %0d), odd s %0d (%5.1f mV off, edges %0d %0d)",
             even_mv, odd_mv, centre, signed_code(trim_even), got_even_mv, $signed(band_edges[6:0]),
             $signed(band_edges[13:7]), signed_code(trim_odd), got_odd_mv, $signed(band_edges[20:14]),
             $signed(band_edges[27:21]));
    if (signed_code(trim_even) - best_even > 1 || best_even - signed_code(trim_even) > 1
        || signed_code(trim_odd) - best_odd > 1 || best_odd - signed_code(trim_odd) > 1) begin
      $display("FAIL: expected even %0d odd %0d within one code", best_even, best_odd);
      failures++;
    end
    curved    = 1'b0;
    at_centre = 1'b0;
    windows   = 3'd1;
  endtask

  initial begin
    for (int m = 0; m < 32; m++)
      dac_table[10*m +: 10] = 10'(curve[m]);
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
    run_band_case(0.0, 0.0, -40.0);
    run_band_case(80.0, -30.0, -40.0);
    run_band_case(-80.0, 30.0, -45.0);
    run_band_case(12.0, -67.0, 25.0);
    if (failures != 0) $fatal(1, "trim_tb FAILED %0d", failures);
    $display("trim_tb PASSED");
    $finish;
  end

  initial begin
    #1000000;
    $fatal(1, "trim_tb FAILED time-out");
  end

endmodule
