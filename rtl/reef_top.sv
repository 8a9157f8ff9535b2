// REEF receive logic: registers, training sequencer and the data lanes.
module reef_top #(parameter int LANES = 16) (
  input  logic                 host_clk,
  input  logic                 host_reset_n,     // asynchronous assert, synchronous release in host_clk
  input  logic [7:0]           reg_address,
  input  logic                 reg_write,
  input  logic [31:0]          reg_write_data,
  output logic [31:0]          reg_read_data,    // combinational read of reg_address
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

  // LOGIC_CLK RESET
  logic logic_reset_n;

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
    .clk(host_clk), .reset_n(host_reset_n),
    .in({clock_present, heartbeat_count[3]}), .out({present_host, heartbeat_host})
  );

  always_ff @(posedge host_clk or negedge host_reset_n)
    if (!host_reset_n) begin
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
  logic [319:0]        dac_table;

  reef_regs #(.LANES(LANES)) registers (
    .clk(host_clk), .reset_n(host_reset_n),
    .address(reg_address), .write(reg_write), .write_data(reg_write_data), .read_data(reg_read_data),
    .start(start), .retrain(retrain), .enable(enable), .settle(settle), .timeouts(timeouts),
    .busy(busy), .train_done(train_done), .clock_lost(clock_lost), .lost_in_training(lost_in_training),
    .step(step), .lane_trained(lane_trained), .lane_failed(lane_failed), .train_time(train_time),
    .failed_step(failed_step),
    .lane_codes(lane_codes), .lane_errors(lane_errors), .lane_eye(lane_eye), .lane_trim(lane_trim),
    .lane_band(lane_band), .dac_table(dac_table)
  );

  reef_train #(.LANES(LANES)) sequencer (
    .clk(host_clk), .reset_n(host_reset_n),
    .start(start), .retrain(retrain), .enable(enable), .timeouts(timeouts), .clock_lost(clock_lost),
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
    .clk(host_clk), .reset_n(host_reset_n),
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

  // TRIM DAC TABLE
  logic [4:0]        dac_index;
  logic signed [6:0] dac_minus;
  logic [9:0]        dac_step;
  logic [10:0]       dac_middle;

  reef_dac_scan dac_scan (
    .clk(logic_clk), .reset_n(logic_reset_n), .dac_table(dac_table),
    .index(dac_index), .minus_index(dac_minus), .step(dac_step),
    .middle(dac_middle)
  );

  // LANES
  for (genvar l = 0; l < LANES; l++) begin : lanes
    logic [2:0]        slip;
    logic              pair;
    logic [1:0]        frame_delay;
    logic [6:0]        eye_left, eye_right, crossing;
    logic signed [6:0] low_even, high_even, low_odd, high_odd;
    logic [27:0]       band_edges;
    logic [7:0]        errors_even, errors_odd;

    reef_lane lane (
      .clk(logic_clk), .reset_n(logic_reset_n),
      .word_clk(lane_word_clk[l]), .word_in(lane_word[8*l +: 8]), .phase(phase),
      .frame_count(frame_count), .frame_target(frame_target), .target_valid(target_valid),
      .request(request_logic), .step(step), .active(active[l]), .settle(settle),
      .step_done(lane_done_logic[l]), .step_fail(lane_fail_logic[l]),
      .deskew(lane_deskew[7*l +: 7]), .trim_even(lane_trim_even[6*l +: 6]), .trim_odd(lane_trim_odd[6*l +: 6]),
      .div_reset(lane_div_reset[l]), .rx_word(rx_word[16*l +: 16]),
      .eye_left(eye_left), .eye_right(eye_right), .crossing(crossing), .slip(slip), .pair(pair),
      .frame_delay(frame_delay), .align_ready(align_ready[l]), .align_found(align_found[l]),
      .marker_phase(marker_phase[4*l +: 4]),
      .low_even(low_even), .high_even(high_even), .low_odd(low_odd), .high_odd(high_odd),
      .dac_index(dac_index), .dac_minus(dac_minus), .dac_step(dac_step), .dac_middle(dac_middle),
      .band_edges(band_edges),
      .errors_even(errors_even), .errors_odd(errors_odd)
    );

    assign lane_codes[32*l +: 32] = {1'b0, frame_delay, pair, 1'b0, slip, 2'd0, lane_trim_odd[6*l +: 6],
                                     2'd0, lane_trim_even[6*l +: 6], 1'b0, lane_deskew[7*l +: 7]};
    assign lane_errors[32*l +: 32] = {8'd0, errors_odd, 8'd0, errors_even};
    assign lane_eye[32*l +: 32]    = {9'd0, crossing, 1'b0, eye_right, 1'b0, eye_left};
    assign lane_trim[32*l +: 32]   = {1'b0, high_odd, 1'b0, low_odd, 1'b0, high_even, 1'b0, low_even};
    assign lane_band[32*l +: 32]   = {1'b0, band_edges[27:21], 1'b0, band_edges[20:14], 1'b0, band_edges[13:7],
                                      1'b0, band_edges[6:0]};
  end

endmodule
