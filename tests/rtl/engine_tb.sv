// Unit bench of reef_engine: a result that comes before the lane's next codes are written waits for them.
`timescale 1ns/1ps
module engine_tb;

  import reef_pkg::*;

  localparam int LANES = 2;
  localparam int MEASUREMENT = 2;   // enable edges from a start to ready, shorter than the pipeline

  logic               clk = 1'b0;
  logic               reset_n = 1'b0;
  logic               enable = 1'b0;
  logic [2:0]         step = STEP_DESKEW;
  logic [LANES-1:0]   search = '0;
  logic [LANES-1:0]   result_ready = '0;
  logic [LANES-1:0]   measure, consume, done, failed, results_valid;
  logic [LANES*2-1:0] measure_windows;
  logic [LANES*7-1:0] deskew;
  logic [LANES*6-1:0] trim_even, trim_odd;
  logic [LANES*6-1:0] density;

  // A clean window with a balanced ones count on both slicers.
  assign density = {LANES{6'b100011}};

  reef_engine #(.LANES(LANES)) dut (
    .clk(clk), .reset_n(reset_n), .enable(enable), .step(step), .search(search),
    .zero_codes('0), .dac_table('0), .result_ready(result_ready),
    .errors_even('0), .errors_odd('0), .window_fail('0), .density(density),
    .measure(measure), .measure_windows(measure_windows), .consume(consume),
    .done(done), .failed(failed), .deskew(deskew), .trim_even(trim_even), .trim_odd(trim_odd),
    .eye(), .trim_values(), .band_edges(), .results_valid(results_valid)
  );

  always #2 clk = !clk;

  always @(posedge clk) enable <= !enable;

  // CHECKERS
  // Each lane's result is ready MEASUREMENT enable edges after its start and held until consumed.
  // Every window passes, so the sweep must measure the even codes in order, one measurement each,
  // whichever edge its result comes at. The code is read where it is driven, just after the edge
  // that starts the measurement.
  int remaining [LANES];
  int measures [LANES];
  int failures = 0;

  always @(posedge clk) if (enable) begin
    logic [LANES-1:0] started;
    started = measure;
    for (int l = 0; l < LANES; l++) begin
      if (consume[l]) result_ready[l] <= 1'b0;
      if (remaining[l] > 0) begin
        remaining[l]--;
        if (remaining[l] == 0) result_ready[l] <= 1'b1;
      end
      if (started[l]) remaining[l] = MEASUREMENT;
    end
    #0.1;
    for (int l = 0; l < LANES; l++)
      if (started[l]) begin
        if (deskew[7*l +: 7] != 7'(2 * measures[l])) begin
          if (failures < 5)
            $display("FAIL lane %0d measurement %0d at deskew %0d, expected %0d", l, measures[l],
                     deskew[7*l +: 7], 2 * measures[l]);
          failures++;
        end
        measures[l]++;
      end
  end

  initial begin
    for (int l = 0; l < LANES; l++) begin
      remaining[l] = 0;
      measures[l]  = 0;
    end
    repeat (4) @(posedge clk);
    reset_n = 1'b1;
    repeat (4) @(posedge clk);
    search = '1;

    fork
      wait (done == '1);
      repeat (20000) @(posedge clk);
    join_any
    disable fork;

    for (int l = 0; l < LANES; l++) begin
      if (done[l] !== 1'b1) begin
        $display("FAIL lane %0d never ended its sweep", l);
        failures++;
      end
      // one sweep: both slicers passed, and no run has a failing code on both sides
      if (measures[l] != 64) begin
        $display("FAIL lane %0d made %0d measurements, not %0d", l, measures[l], 64);
        failures++;
      end
    end

    if (failures == 0) $display("engine_tb PASSED");
    else $fatal(1, "engine_tb FAILED %0d", failures);
    $finish;
  end

endmodule
