// REEF receive logic: registers, training sequencer and the data lanes.
module reef_top #(parameter int LANES = 16) (
  input  logic                 host_clk,
  input  logic                 host_reset_n,     // asynchronous assert, release synchronised in each clock
  input  logic [7:0]           reg_address,
  input  logic                 reg_write,
  input  logic [31:0]          reg_write_data,
  output logic [31:0]          reg_read_data,    // registered, one host_clk after reg_address
  input  logic                 logic_clk,
  input  logic                 clock_present,
  input  logic [LANES-1:0]     lane_word_clk,
  input  logic [LANES*8-1:0]   lane_word,        // lane l is bits 8l+7 .. 8l
  output logic [LANES*7-1:0]   lane_deskew,
  output logic [LANES*6-1:0]   lane_trim_even,
  output logic [LANES*6-1:0]   lane_trim_odd,
  output logic [LANES-1:0]     lane_div_reset,
  output logic [1:0]           far_pattern,
  output logic [LANES*16-1:0]  rx_word,          // lane l is bits 16l+15 .. 16l, bit 0 first in time
  output logic                 rx_valid,         // one logic_clk cycle in two
  output logic                 train_done,
  output logic [LANES-1:0]     lane_trained,
  output logic [LANES-1:0]     lane_failed,
  output logic                 clock_lost
);

  // RESETS
  // host_reset_n is asserted asynchronously in every domain and released through a synchroniser
  // in each clock that it resets.
  logic host_side_reset_n, logic_reset_n;

  reef_sync #(.WIDTH(1)) host_reset_sync (
    .clk(host_clk), .reset_n(host_reset_n), .in(1'b1), .out(host_side_reset_n)
  );

  reef_sync #(.WIDTH(1)) logic_reset_sync (
    .clk(logic_clk), .reset_n(host_reset_n), .in(1'b1), .out(logic_reset_n)
  );

  // CLOCK MONITOR
  // The heartbeat toggles every eight logic_clk cycles so that host_clk can sample it at any ratio.
  localparam logic [5:0] HEARTBEAT_LIMIT = 6'd63;

  logic [3:0] heartbeat_count;
  logic       heartbeat_host;
  logic       heartbeat_last;
  logic [5:0] quiet_cycles;
  logic       present_host;

  always_ff @(posedge logic_clk or negedge logic_reset_n)
    if (!logic_reset_n) heartbeat_count <= '0;
    else                heartbeat_count <= heartbeat_count + 4'd1;

  reef_sync #(.WIDTH(2)) monitor_sync (
    .clk(host_clk), .reset_n(host_side_reset_n),
    .in({clock_present, heartbeat_count[3]}), .out({present_host, heartbeat_host})
  );

  always_ff @(posedge host_clk or negedge host_side_reset_n)
    if (!host_side_reset_n) begin
      heartbeat_last <= 1'b0;
      quiet_cycles   <= '0;
    end else begin
      heartbeat_last <= heartbeat_host;
      if (heartbeat_host != heartbeat_last)
        quiet_cycles <= '0;
      else if (quiet_cycles != HEARTBEAT_LIMIT)
        quiet_cycles <= quiet_cycles + 6'd1;
    end

  assign clock_lost = !present_host || quiet_cycles == HEARTBEAT_LIMIT;

  // REGISTERS AND SEQUENCER
  logic                start, retrain, busy, lost_in_training, request;
  logic [LANES-1:0]    enable, active, lane_done_host, lane_fail_host;
  logic [7:0]          settle;
  logic [7*16-1:0]     timeouts;
  logic [2:0]          step;
  logic [31:0]         train_time;
  logic [LANES*3-1:0]  failed_step;
  logic [LANES*32-1:0] lane_codes, lane_errors, lane_eye, lane_trim, lane_band;
  logic [LANES*21-1:0] engine_eye;
  logic [LANES*12-1:0] engine_values;
  logic [LANES*28-1:0] engine_edges;
  logic [LANES-1:0]    results_valid;
  logic [319:0]        dac_table;

  reef_regs #(.LANES(LANES)) registers (
    .clk(host_clk), .reset_n(host_side_reset_n),
    .address(reg_address), .write(reg_write), .write_data(reg_write_data), .read_data(reg_read_data),
    .start(start), .retrain(retrain), .enable(enable), .settle(settle), .timeouts(timeouts),
    .busy(busy), .train_done(train_done), .clock_lost(clock_lost), .lost_in_training(lost_in_training),
    .step(step), .lane_trained(lane_trained), .lane_failed(lane_failed), .train_time(train_time),
    .failed_step(failed_step),
    .lane_codes(lane_codes), .lane_errors(lane_errors), .lane_eye(lane_eye), .lane_trim(lane_trim),
    .lane_band(lane_band), .results_valid(results_valid), .dac_table(dac_table)
  );

  reef_train #(.LANES(LANES)) sequencer (
    .clk(host_clk), .reset_n(host_side_reset_n),
    .start(start), .retrain(retrain), .enable(enable), .settle(settle), .timeouts(timeouts),
    .clock_lost(clock_lost),
    .lane_done(lane_done_host), .lane_fail(lane_fail_host),
    .request(request), .step(step), .active(active), .far_pattern(far_pattern),
    .busy(busy), .train_done(train_done), .lane_trained(lane_trained), .lane_failed(lane_failed),
    .failed_step(failed_step), .lost_in_training(lost_in_training), .train_time(train_time)
  );

  // STEP HANDSHAKE
  // step, active and settle are held while the request is high, so only the request is synchronised.
  logic             request_logic;
  logic [LANES-1:0] lane_done_logic, lane_fail_logic;

  reef_sync #(.WIDTH(1)) request_sync (
    .clk(logic_clk), .reset_n(logic_reset_n), .in(request), .out(request_logic)
  );

  reef_sync #(.WIDTH(2*LANES)) answer_sync (
    .clk(host_clk), .reset_n(host_side_reset_n),
    .in({lane_done_logic, lane_fail_logic}), .out({lane_done_host, lane_fail_host})
  );

  // WORD PHASE
  logic phase;

  always_ff @(posedge logic_clk or negedge logic_reset_n)
    if (!logic_reset_n) begin
      phase    <= 1'b0;
      rx_valid <= 1'b0;
    end else begin
      phase    <= !phase;
      rx_valid <= phase;
    end

  // FRAME ALIGNMENT
  // Each lane notes frame_count when the marker frame is on its output. Once every lane in the
  // align step has done so or given up, the lanes are scanned one a cycle for the latest marker,
  // taken relative to the first lane found so that the count may wrap, and every lane then holds
  // its words back to that frame.
  localparam int LANE_BITS = $clog2(LANES);

  logic [3:0]           frame_count;
  logic [LANES-1:0]     align_ready, align_found;
  logic [LANES*4-1:0]   marker_phase;
  logic                 aligning, all_ready, scanning, target_valid, have_reference;
  logic [LANE_BITS-1:0] scan_lane;
  logic [3:0]           reference, scanned_phase, frame_target;
  logic signed [3:0]    latest, relative;

  assign aligning      = request_logic && step == reef_pkg::STEP_ALIGN;
  assign all_ready     = (active & ~align_ready) == '0;
  assign scanned_phase = marker_phase[4*scan_lane +: 4];
  assign relative      = signed'(scanned_phase - reference);
  assign frame_target  = reference + unsigned'(latest);

  always_ff @(posedge logic_clk or negedge logic_reset_n)
    if (!logic_reset_n) frame_count <= '0;
    else if (phase)     frame_count <= frame_count + 4'd1;

  always_ff @(posedge logic_clk or negedge logic_reset_n)
    if (!logic_reset_n) begin
      scanning       <= 1'b0;
      target_valid   <= 1'b0;
      have_reference <= 1'b0;
      scan_lane      <= '0;
      reference      <= '0;
      latest         <= '0;
    end else if (!aligning) begin
      scanning       <= 1'b0;
      target_valid   <= 1'b0;
      have_reference <= 1'b0;
      scan_lane      <= '0;
    end else if (!scanning) begin
      scanning <= all_ready && !target_valid;
    end else begin
      if (active[scan_lane] && align_found[scan_lane]) begin
        if (!have_reference) begin
          reference      <= scanned_phase;
          latest         <= '0;
          have_reference <= 1'b1;
        end else if (relative > latest) begin
          latest <= relative;
        end
      end
      scan_lane <= scan_lane + 1'b1;
      if (scan_lane == LANE_BITS'(LANES - 1)) begin
        scanning     <= 1'b0;
        target_valid <= 1'b1;
      end
    end

  // SEARCH ENGINE
  logic [LANES-1:0] searching, zero_codes, search_done, search_failed, measure, consume;
  logic [LANES-1:0] result_ready, error_even, error_odd, window_fail;
  logic [LANES*6-1:0] density;
  logic [LANES*2-1:0] measure_windows;

  reef_engine #(.LANES(LANES)) engine (
    .clk(logic_clk), .reset_n(logic_reset_n), .enable(phase), .step(step), .search(searching),
    .zero_codes(zero_codes), .dac_table(dac_table),
    .result_ready(result_ready), .errors_even(error_even), .errors_odd(error_odd), .window_fail(window_fail),
    .density(density), .measure(measure), .measure_windows(measure_windows),
    .consume(consume), .done(search_done), .failed(search_failed),
    .deskew(lane_deskew), .trim_even(lane_trim_even), .trim_odd(lane_trim_odd),
    .eye(engine_eye), .trim_values(engine_values), .band_edges(engine_edges), .results_valid(results_valid)
  );

  // LANES
  for (genvar l = 0; l < LANES; l++) begin : lanes
    logic [2:0]  slip;
    logic        pair;
    logic [1:0]  frame_delay;
    logic [7:0]  errors_even, errors_odd;
    logic [20:0] eye;
    logic [11:0] values;
    logic [27:0] edges;

    reef_lane lane (
      .clk(logic_clk), .reset_n(logic_reset_n),
      .word_clk(lane_word_clk[l]), .word_in(lane_word[8*l +: 8]), .phase(phase),
      .frame_count(frame_count), .frame_target(frame_target), .target_valid(target_valid),
      .request(request_logic), .step(step), .active(active[l]), .settle(settle),
      .step_done(lane_done_logic[l]), .step_fail(lane_fail_logic[l]),
      .div_reset(lane_div_reset[l]), .rx_word(rx_word[16*l +: 16]),
      .slip(slip), .pair(pair), .frame_delay(frame_delay), .align_ready(align_ready[l]),
      .align_found(align_found[l]), .marker_phase(marker_phase[4*l +: 4]),
      .search(searching[l]), .zero_codes(zero_codes[l]), .search_done(search_done[l]),
      .search_failed(search_failed[l]), .measure(measure[l]),
      .measure_windows(measure_windows[2*l +: 2]),
      .consume(consume[l]), .result_ready(result_ready[l]), .error_even(error_even[l]),
      .error_odd(error_odd[l]), .window_fail(window_fail[l]),
      .density(density[6*l +: 6]),
      .errors_even(errors_even), .errors_odd(errors_odd)
    );

    assign eye    = engine_eye[21*l +: 21];
    assign values = engine_values[12*l +: 12];
    assign edges  = engine_edges[28*l +: 28];

    assign lane_codes[32*l +: 32] = {1'b0, frame_delay, pair, 1'b0, slip, 2'd0, lane_trim_odd[6*l +: 6],
                                     2'd0, lane_trim_even[6*l +: 6], 1'b0, lane_deskew[7*l +: 7]};
    assign lane_errors[32*l +: 32] = {8'd0, errors_odd, 8'd0, errors_even};
    assign lane_eye[32*l +: 32]    = {9'd0, eye[20:14], 1'b0, eye[13:7], 1'b0, eye[6:0]};
    assign lane_trim[32*l +: 32]   = {10'd0, values[11:6], 10'd0, values[5:0]};
    assign lane_band[32*l +: 32]   = {1'b0, edges[27:21], 1'b0, edges[20:14], 1'b0, edges[13:7], 1'b0, edges[6:0]};
  end

endmodule
