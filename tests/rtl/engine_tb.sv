// Unit bench of reef_engine's visit: a lane picked ahead of its result whose measurement restarts
// before the result comes is not written, and is visited when the result does come.
`timescale 1ns/1ps
module engine_tb;

  import reef_pkg::*;

  localparam int LANES = 2;
  localparam int MEASUREMENT = 9;   // enable edges from a start to the edge that raises ready
  localparam int AHEAD = 2;         // edges of result_soon before it: prbs7_tb holds the checker's
                                    // ending to the same count

  logic               clk = 1'b0;
  logic               reset_n = 1'b0;
  logic               enable = 1'b0;
  logic [2:0]         step = STEP_DESKEW;
  logic [LANES-1:0]   search = '0;
  logic [LANES-1:0]   result_ready, result_soon;
  logic [LANES-1:0]   measure, consume, done, failed, results_valid;
  logic               measure_pair, measure_long;
  logic [LANES*7-1:0] deskew;
  logic [LANES*6-1:0] trim_even, trim_odd;
  logic [LANES*6-1:0] density;

  // A clean window with a balanced ones count on both slicers.
  assign density = {LANES{6'b100011}};

  reef_engine #(.LANES(LANES)) dut (
    .clk(clk), .reset_n(reset_n), .enable(enable), .step(step), .search(search),
    .zero_codes('0), .dac_table('0), .result_ready(result_ready), .result_soon(result_soon),
    .errors_even('0), .errors_odd('0), .window_fail('0), .density(density),
    .measure(measure), .measure_pair(measure_pair), .measure_long(measure_long), .consume(consume),
    .done(done), .failed(failed), .deskew(deskew), .trim_even(trim_even), .trim_odd(trim_odd),
    .eye(), .trim_values(), .band_edges(), .results_valid(results_valid)
  );

  always #2 clk = !clk;

  always @(posedge clk) enable <= !enable;

  // CHECKER OF LANE 0
  // ready rises MEASUREMENT enable edges after a start and is held until consumed; soon is high at
  // the AHEAD edges before that one, as the checker's ending. The first measurement restarts at
  // the edge where its result was due, so the engine, which picked the lane AHEAD edges early,
  // finds no result at its visit.
  int remaining = 0;
  bit ready = 1'b0;
  bit restart_pending = 1'b1;
  int measures = 0, taken = 0, aborts = 0;
  int edge_count = 0;

  assign result_ready = {1'b0, ready};
  assign result_soon  = {1'b0, ready || (remaining >= 1 && remaining <= AHEAD)};

  always @(posedge clk) if (enable) begin
    edge_count++;
    if (measure[0]) measures++;
    if (consume[0] && ready) taken++;   // a visit consumes with every write, a result only if held
    // the visit of the restarted measurement: picked, with no result, and nothing written
    if (dut.visit_valid && dut.visit_one[0] && !ready && !consume[0]) aborts++;

    if (measure[0]) begin
      remaining = MEASUREMENT;
      ready     = 1'b0;
    end else if (consume[0]) begin
      ready = 1'b0;
    end else if (remaining > 0) begin
      remaining--;
      if (remaining == 0) begin
        if (restart_pending) begin
          restart_pending = 1'b0;
          remaining       = MEASUREMENT;
        end else begin
          ready = 1'b1;
        end
      end
    end
  end

  int failures = 0;

  task automatic expect_that(input bit condition, input string text);
    if (!condition) begin
      $display("FAIL %s", text);
      failures++;
    end else begin
      $display("pass %s", text);
    end
  endtask

  initial begin
    repeat (3) @(negedge clk);
    reset_n = 1'b1;
    repeat (4) @(negedge clk);
    search = 2'b01;

    // the sweep's first measurement, at code 0
    wait (measures == 1);
    @(negedge clk);
    expect_that(deskew[6:0] == 7'd0, $sformatf("first sweep code 0 (got %0d)", deskew[6:0]));

    // the restarted measurement: the visit finds no result and writes nothing
    wait (aborts >= 1);
    @(negedge clk);
    expect_that(measures == 1 && taken == 0 && deskew[6:0] == 7'd0,
                $sformatf("restart: %0d starts, %0d results taken, code %0d", measures, taken, deskew[6:0]));

    // the result that comes after the restart is taken with the next code
    wait (taken == 1 || edge_count > 200);
    @(negedge clk);
    expect_that(taken == 1 && measures == 2 && deskew[6:0] == 7'd2,
                $sformatf("after the restart: %0d results taken, %0d starts, code %0d",
                          taken, measures, deskew[6:0]));
    expect_that(aborts == 1, $sformatf("%0d visits without a result", aborts));

    if (failures != 0) $fatal(1, "engine_tb FAILED %0d", failures);
    $display("engine_tb PASSED");
    $finish;
  end

  initial begin
    #20000;
    $fatal(1, "engine_tb FAILED time-out");
  end

endmodule
