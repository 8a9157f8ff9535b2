// Unit bench of reef_lane's align step: a lane with the marker aligns, a lane without it gives up.
`timescale 1ns/1ps
module lane_tb;

  import reef_pkg::*;

  localparam int SEARCH_FRAMES = 160;

  logic        clk = 1'b0;
  logic        word_clk = 1'b0;
  logic        reset_n = 1'b0;
  logic        phase = 1'b0;
  logic [3:0]  frame_count = '0;
  logic        target_valid = 1'b0;
  logic        request = 1'b0;
  logic [2:0]  step = STEP_NONE;
  logic [7:0]  word_in = '0;
  logic        step_done, step_fail, align_ready, align_found;
  logic [3:0]  marker_phase;

  reef_lane dut (
    .clk(clk), .reset_n(reset_n), .word_clk(word_clk), .word_in(word_in), .phase(phase),
    .frame_count(frame_count), .frame_target(marker_phase), .target_valid(target_valid),
    .request(request), .step(step), .active(1'b1), .settle(8'd16),
    .step_done(step_done), .step_fail(step_fail), .div_reset(), .rx_word(), .slip(), .pair(),
    .frame_delay(), .align_ready(align_ready), .align_found(align_found), .marker_phase(marker_phase),
    .search(), .zero_codes(), .search_done(1'b0), .search_failed(1'b0), .measure(1'b0),
    .measure_windows(2'd0), .consume(1'b0), .result_ready(),
    .error_even(), .error_odd(), .window_fail(), .density(), .errors_even(), .errors_odd()
  );

  // CLOCKS
  // The word clock lags logic_clk by 1.3 ns, and the word changes on its falling edge.
  always #2 clk = !clk;
  always @(clk) word_clk <= #1.3 clk;

  always @(posedge clk) begin
    phase <= !phase;
    if (phase)
      frame_count <= frame_count + 4'd1;
  end

  // STREAM
  // PRBS7, with the marker in every 16th frame 5 bits after a word boundary when markers_on.
  bit         markers_on = 1'b1;
  longint     bit_index = 0;
  logic [6:0] generator = 7'h2b;

  always @(negedge word_clk) begin
    logic [7:0] random;
    random    = prbs7_next(generator);
    generator = random[7:1];
    for (int b = 0; b < 8; b++)
      word_in[b] <= (markers_on && (bit_index + b - 5) % 256 < 16) ? MARKER[(bit_index + b - 5) % 256]
                                                                     : random[b];
    bit_index <= bit_index + 8;
  end

  int failures = 0;

  task automatic fail_check(input string message);
    $display("FAIL %s", message);
    failures++;
  endtask

  // One step through the handshake. The frames from the request to align_ready are counted, and
  // the target is given as soon as the lane is ready.
  task automatic run_step(input logic [2:0] which, output logic failed, output int frames);
    @(negedge clk);
    step    = which;
    request = 1'b1;
    frames  = 0;
    fork
      begin
        while (!step_done) begin
          @(negedge clk);
          if (phase && !align_ready) frames++;
          target_valid = align_ready;
        end
      end
      begin
        repeat (20000) @(negedge clk);
        fail_check($sformatf("step %0d: no answer", which));
      end
    join_any
    disable fork;
    failed       = step_fail;
    request      = 1'b0;
    target_valid = 1'b0;
    wait (!step_done);
    repeat (4) @(negedge clk);
  endtask

  initial begin
    logic failed;
    int   frames;
    repeat (3) @(negedge clk);
    reset_n = 1'b1;

    // marker present: aligned well inside the search
    run_step(STEP_RELEASE, failed, frames);
    run_step(STEP_ALIGN, failed, frames);
    if (failed || !align_found || frames >= SEARCH_FRAMES)
      fail_check($sformatf("with the marker: failed %0d, found %0d after %0d frames", failed, align_found, frames));
    else
      $display("with the marker: aligned after %0d frames, marker phase %0d", frames, marker_phase);

    // no marker: the step fails after SEARCH_FRAMES frames, and a few for the step to start
    markers_on = 1'b0;
    run_step(STEP_RELEASE, failed, frames);
    run_step(STEP_ALIGN, failed, frames);
    if (!failed || align_found || frames < SEARCH_FRAMES || frames > SEARCH_FRAMES + 5)
      fail_check($sformatf("without the marker: failed %0d, found %0d after %0d frames", failed, align_found, frames));
    else
      $display("without the marker: given up after %0d frames", frames);

    if (failures != 0) $fatal(1, "lane_tb FAILED %0d", failures);
    $display("lane_tb PASSED");
    $finish;
  end

endmodule
