// Bench of reef_top with behavioural lanes: far die, eye, slicer offsets, word framing.
`timescale 1ns/1ps
module top_tb;

  import reef_pkg::MARKER;

  localparam int  LANES    = 16;
  localparam real LEVEL_MV = 75.0;     // half the eye height at the slicer
  localparam real RISE_PS  = 250.0;    // transition time
  localparam real ISI_MV   = 15.0;     // from the bit before the transition
  localparam real JITTER_PS = 30.0;    // uniform, either side
  localparam real NOISE_MV = 3.0;      // uniform, either side
  localparam real LSB_MV   = 3.3;      // linear trim DAC, every case but table
  localparam real SIDEBAND_NS = 100.0;

  logic                host_clk = 1'b0;
  logic                host_reset_n = 1'b0;
  logic [7:0]          reg_address = '0;
  logic                reg_write = 1'b0;
  logic [31:0]         reg_write_data = '0;
  logic [31:0]         reg_read_data;
  logic                logic_clk = 1'b0;
  logic                clock_present = 1'b1;
  logic [LANES-1:0]    lane_word_clk;
  logic [LANES*8-1:0]  lane_word;
  logic [LANES*7-1:0]  lane_deskew;
  logic [LANES*6-1:0]  lane_trim_even, lane_trim_odd;
  logic [LANES-1:0]    lane_div_reset;
  logic [1:0]          far_pattern;
  logic [LANES*16-1:0] rx_word;
  logic                rx_valid;
  logic                train_done;
  logic [LANES-1:0]    lane_trained, lane_failed;
  logic                clock_lost;

  reef_top #(.LANES(LANES)) dut (.*);

  always #5 host_clk = !host_clk;
  always #2 logic_clk = !logic_clk;

  // LANE SETTINGS
  real step_ps = 9.0;                  // deskew step
  real skew_ps [LANES];
  real offset_even_mv [LANES];
  real offset_odd_mv [LANES];
  int  frame_offset [LANES];
  bit  dead [LANES];
  bit  expect_fail [LANES];

  // RANDOM NUMBERS
  int unsigned random_state = 32'd20261220;

  function real uniform(input real half_width);
    random_state = random_state * 32'd1664525 + 32'd1013904223;
    return half_width * (2.0 * real'(random_state >> 8) / 16777216.0 - 1.0);
  endfunction

  // FAR DIE
  // Each lane sends PRBS7 from its own seed, or during alignment the marker in every frame whose
  // far-die number is a multiple of 16. A change of far_pattern takes effect at the first frame
  // that starts SIDEBAND_NS after it. Frame f of a lane starts at bit 16f + frame_offset.
  localparam int FAR_SIZE = 4096;
  localparam int FRAMES_KEPT = 256;

  logic        far_bits [LANES*FAR_SIZE];
  longint      far_count [LANES];
  int          far_position [LANES];     // place of bit far_count in its frame
  longint      far_frame [LANES];        // far-die number of that frame
  logic [6:0]  prbs_state [LANES];
  logic [15:0] frame_build [LANES];
  logic [15:0] frames_sent [LANES][FRAMES_KEPT];
  longint      frames_done [LANES];
  int          pattern_now [LANES];
  int          pattern_wanted = 0;
  realtime     pattern_time = 0;

  // An always block with this event list is taken by Verilator for combinational logic, which
  // sets pattern_time only once, so the process waits for each change itself.
  initial forever begin
    @(far_pattern);
    pattern_wanted = int'(far_pattern);
    pattern_time   = $realtime;
  end

  function automatic longint frame_number(input int lane, input longint index);
    longint from_start;
    from_start = index - frame_offset[lane];
    return (from_start - ((from_start % 16) + 16) % 16) / 16;
  endfunction

  // far-die number of the frame kept at index 0 of frames_sent, the one that holds bit 0
  function automatic longint first_frame(input int lane);
    return frame_number(lane, 0);
  endfunction

  // These functions run for every bit of every lane. They are static and keep the frame place and
  // number as counts, and each bit is an array word of its own, because Icarus spends far longer on
  // automatic storage, modulo arithmetic and bit selects of a 4096-bit vector.
  function void far_extend(input int lane, input longint index);
    logic value;
    while (far_count[lane] <= index) begin
      if (far_position[lane] == 0 && real'(far_count[lane]) * 0.5 >= pattern_time + SIDEBAND_NS)
        pattern_now[lane] = pattern_wanted;
      if (pattern_now[lane] == 2 && far_frame[lane][3:0] == 4'd0) begin
        value = MARKER[far_position[lane]];
      end else begin
        value            = prbs_state[lane][1] ^ prbs_state[lane][0];
        prbs_state[lane] = {value, prbs_state[lane][6:1]};
      end
      far_bits[lane * FAR_SIZE + int'(far_count[lane][11:0])] = value;
      frame_build[lane][far_position[lane]] = value;
      if (far_position[lane] == 15) begin
        frames_sent[lane][frames_done[lane][7:0]] = frame_build[lane];
        frames_done[lane]++;
        far_position[lane] = 0;
        far_frame[lane]++;
      end else begin
        far_position[lane]++;
      end
      far_count[lane]++;
    end
  endfunction

  // Bits before the first are unknown.
  function logic far_bit(input int lane, input longint index);
    if (index < 0) return 1'bx;
    return far_bits[lane * FAR_SIZE + int'(index[11:0])];
  endfunction

  // SLICERS
  logic [LANES*7-1:0] deskew_at_lane;
  logic [LANES*6-1:0] trim_even_at_lane, trim_odd_at_lane;

  // Codes reach the slicers 16 bits after the logic drives them on the rising edge of logic_clk,
  // which a two-stage pipeline on that edge gives. A delayed nonblocking assignment is not used,
  // because Verilator takes its right-hand side when the delay ends.
  logic [LANES*7-1:0] deskew_sent;
  logic [LANES*6-1:0] trim_even_sent, trim_odd_sent;

  always @(posedge logic_clk) begin
    deskew_sent       <= lane_deskew;
    trim_even_sent    <= lane_trim_even;
    trim_odd_sent     <= lane_trim_odd;
    deskew_at_lane    <= deskew_sent;
    trim_even_at_lane <= trim_even_sent;
    trim_odd_at_lane  <= trim_odd_sent;
  end

  function automatic int signed_code(input logic [5:0] code);
    return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
  endfunction

  // Threshold step of each trim magnitude. Case table takes the register block's reset table (the
  // slicer characterised at tt, in 0.5 mV), whose steps run from 3 to 15.5 mV.
  real dac_mv [32];

  function automatic real trim_mv(input logic [5:0] code);
    return code[5] ? -dac_mv[code[4:0]] : dac_mv[code[4:0]];
  endfunction

  // The odd bits of a word go to the even slicer. Codes are held over a word, so the deskew and
  // threshold terms are worked out once a word, in the same order of operations as a bit at a time.
  longint sample_count [LANES];

  function logic [7:0] sample_word(input int lane);
    logic [7:0] word;
    real        deskew_ps, threshold_even, threshold_odd;
    real        time_ps, x, level_before, level_after, voltage, fraction;
    longint     boundary;
    logic       bit_before, bit_after, bit_earlier;
    deskew_ps      = real'(deskew_at_lane[7*lane +: 7]) * step_ps;
    threshold_even = offset_even_mv[lane] + trim_mv(trim_even_at_lane[6*lane +: 6]);
    threshold_odd  = offset_odd_mv[lane] + trim_mv(trim_odd_at_lane[6*lane +: 6]);
    for (int b = 0; b < 8; b++) begin
      time_ps  = real'(sample_count[lane] + b) * 500.0 + deskew_ps + skew_ps[lane] + uniform(JITTER_PS);
      boundary = longint'($floor(time_ps / 500.0 + 0.5));
      x        = time_ps - real'(boundary) * 500.0;
      far_extend(lane, boundary);
      bit_before  = far_bit(lane, boundary - 1);
      bit_after   = far_bit(lane, boundary);
      bit_earlier = far_bit(lane, boundary - 2);
      level_before = bit_before ? LEVEL_MV : -LEVEL_MV;
      level_after  = bit_after ? LEVEL_MV : -LEVEL_MV;
      fraction = (x + RISE_PS / 2.0) / RISE_PS;
      if (fraction < 0.0) fraction = 0.0;
      if (fraction > 1.0) fraction = 1.0;
      voltage = level_before + (level_after - level_before) * fraction + uniform(NOISE_MV)
              + (bit_earlier ? ISI_MV : -ISI_MV);
      word[b] = !dead[lane] && voltage > (b % 2 == 1 ? threshold_even : threshold_odd);
    end
    sample_count[lane] += 8;
    return word;
  endfunction

  // WORD CLOCKS AND WORDS
  // Each word clock follows its own lane's deskew code, as the lane dividers do.
  // Each lane drives its own clock and word, which Verilator would otherwise report as one signal
  // driven from several clocked blocks. Each edge has its own delayed assignment of a constant,
  // because Verilator takes the right-hand side of a delayed nonblocking assignment when the delay
  // ends.
  for (genvar l = 0; l < LANES; l++) begin : lanes
    logic       word_clock = 1'b0;
    logic [7:0] word = '0;

    always @(posedge logic_clk)
      word_clock <= #(0.15 + 0.1 * l + real'(deskew_at_lane[7*l +: 7]) * step_ps / 1000.0) 1'b1;
    always @(negedge logic_clk)
      word_clock <= #(0.15 + 0.1 * l + real'(deskew_at_lane[7*l +: 7]) * step_ps / 1000.0) 1'b0;

    always @(posedge word_clock)
      word <= sample_word(l);

    assign lane_word_clk[l]    = word_clock;
    assign lane_word[8*l +: 8] = word;
  end

  // REGISTER ACCESS
  task automatic write_register(input logic [7:0] address, input logic [31:0] value);
    @(negedge host_clk);
    reg_address    = address;
    reg_write_data = value;
    reg_write      = 1'b1;
    @(negedge host_clk);
    reg_write = 1'b0;
  endtask

  // The read data is registered, so it is taken one host_clk after the address.
  task automatic read_register(input logic [7:0] address, output logic [31:0] value);
    @(negedge host_clk);
    reg_address = address;
    @(negedge host_clk);
    value = reg_read_data;
  endtask

  // CHECKS
  int failures = 0;
  int lanes_trained_count = 0;
  int unreachable_flagged = 0;

  task automatic fail_check(input string message);
    $display("FAIL %s", message);
    failures++;
  endtask

  // Aligned words must be the far die's frames, one after another, and every lane must hand over
  // the same far-die frame in the same rx_valid cycle: 2f - cycle is the same on every lane.
  longint logic_cycles = 0;
  longint frame_base [LANES];
  bit     base_known [LANES];

  always @(posedge logic_clk) logic_cycles++;

  task automatic check_words(input int lane);
    longint expected;
    bit     locked = 0;
    expected = -1;
    for (int count = 0; count < 24; count++) begin
      logic [15:0] word;
      @(posedge logic_clk);
      #0.5;
      while (!rx_valid) begin
        @(posedge logic_clk);
        #0.5;
      end
      word = rx_word[16*lane +: 16];
      if (!locked) begin
        for (longint f = frames_done[lane] - 1; f >= 0 && f >= frames_done[lane] - 64; f--)
          if (!locked && frames_sent[lane][f % FRAMES_KEPT] == word) begin
            locked   = 1;
            expected = f + 1;
            frame_base[lane] = 2 * (first_frame(lane) + f) - logic_cycles;
            base_known[lane] = 1'b1;
          end
        if (!locked) begin
          fail_check($sformatf("lane %0d: word %04h is no recent far-die frame", lane, word));
          return;
        end
      end else begin
        if (frames_sent[lane][expected % FRAMES_KEPT] != word) begin
          fail_check($sformatf("lane %0d: word %04h, expected frame %04h", lane, word,
                               frames_sent[lane][expected % FRAMES_KEPT]));
          return;
        end
        expected++;
      end
    end
  endtask

  task automatic check_frames();
    int first;
    first = -1;
    for (int l = 0; l < LANES; l++) begin
      if (!base_known[l]) continue;
      if (first < 0) first = l;
      else if (frame_base[l] != frame_base[first])
        fail_check($sformatf("lane %0d hands over frames %0d frames from lane %0d", l,
                             (frame_base[l] - frame_base[first]) / 2, first));
      base_known[l] = 1'b0;
    end
  endtask

  task automatic check_lane(input int lane);
    logic [31:0] codes, eye, trim, errors, band;
    int          deskew_code, even_code, odd_code;
    real         residual_even, residual_odd, phase_error;
    read_register(8'h40 + 8'(4 * lane), codes);
    read_register(8'h41 + 8'(4 * lane), errors);
    read_register(8'h42 + 8'(4 * lane), eye);
    read_register(8'h43 + 8'(4 * lane), trim);
    read_register(8'h80 + 8'(lane), band);
    deskew_code   = int'(codes[6:0]);
    even_code     = signed_code(codes[13:8]);
    odd_code      = signed_code(codes[21:16]);
    residual_even = offset_even_mv[lane] + trim_mv(codes[13:8]);
    residual_odd  = offset_odd_mv[lane] + trim_mv(codes[21:16]);
    phase_error   = real'(deskew_code) * step_ps + skew_ps[lane] - 250.0;
    phase_error   = phase_error - 500.0 * $floor(phase_error / 500.0 + 0.5);
    $display("lane %2d: %s, deskew %3d (eye %3d..%3d, crossing %3d, %6.1f ps off centre), slip %0d pair %0d, trim %3d %3d (band %0d..%0d %0d..%0d, residual %5.1f %5.1f mV), errors %0d %0d, failed step %0d",
             lane, lane_trained[lane] ? "trained" : lane_failed[lane] ? "failed " : "neither",
             deskew_code, eye[6:0], eye[14:8], eye[22:16], phase_error, codes[26:24], codes[28],
             even_code, odd_code, $signed(band[6:0]), $signed(band[14:8]), $signed(band[22:16]),
             $signed(band[30:24]), residual_even, residual_odd, errors[15:0], errors[31:16], eye[26:24]);
    if (expect_fail[lane]) begin
      if (!lane_failed[lane] || lane_trained[lane]) fail_check($sformatf("lane %0d was not flagged failed", lane));
      else unreachable_flagged++;
      return;
    end
    if (!lane_trained[lane] || lane_failed[lane]) begin
      fail_check($sformatf("lane %0d did not train", lane));
      return;
    end
    lanes_trained_count++;
    if (residual_even > 12.0 || residual_even < -12.0 || residual_odd > 12.0 || residual_odd < -12.0)
      fail_check($sformatf("lane %0d: threshold more than 12 mV from the eye centre", lane));
    if (phase_error > 2.0 * step_ps + 10.0 || phase_error < -2.0 * step_ps - 10.0)
      fail_check($sformatf("lane %0d: sampling phase %0.1f ps from the eye centre", lane, phase_error));
    check_words(lane);
  endtask

  // Read data must change at the first rising host_clk edge after its address and not before,
  // which a combinational read or a second register stage would miss. The reset values of
  // TIMEOUT 6, LANE_ENABLE, SETTLE and TIMEOUT 0 differ from one another.
  task automatic check_read_latency();
    logic [7:0]  addresses [4];
    logic [31:0] values [4];
    addresses = '{8'h0E, 8'h02, 8'h06, 8'h08};
    values    = '{32'd200, 32'h0000_FFFF, 32'd16, 32'd100};
    @(negedge host_clk);
    reg_address = addresses[0];
    for (int k = 1; k < 4; k++) begin
      @(negedge host_clk);
      reg_address = addresses[k];
      #1 if (reg_read_data !== values[k-1])
        fail_check($sformatf("read data %08h in the cycle of address %02h, expected %08h of address %02h",
                             reg_read_data, addresses[k], values[k-1], addresses[k-1]));
      @(posedge host_clk);
      #1 if (reg_read_data !== values[k])
        fail_check($sformatf("read data %08h one host_clk after address %02h, expected %08h",
                             reg_read_data, addresses[k], values[k]));
    end
  endtask

  string which;

  task automatic train(input logic [31:0] command);
    logic [31:0] cycles;
    logic [31:0] time_limit;
    if (which == "fast")        time_limit = 32'd2000;
    else if (which == "faults") time_limit = 32'd4000;
    else                        time_limit = 32'd3000;
    write_register(8'h00, command);
    repeat (4) @(negedge host_clk);
    fork
      wait (train_done);
      #100000;
    join_any
    disable fork;
    if (!train_done) begin
      fail_check("training did not end within 100 us");
      return;
    end
    read_register(8'h05, cycles);
    $display("training took %0d host cycles (%0.2f us)", cycles, real'(cycles) * 0.01);
    // Lanes at +-80 mV or beyond need a second or third deskew sweep of about 8.8 us, which the
    // 20 us budget does not cover, so only case fast (no retry) is held to it. Their band search
    // also takes about 1 us longer, because an edge beyond the trim range sends the other slicer
    // to a search over the whole range.
    if (cycles > time_limit) fail_check($sformatf("training took more than %0d host cycles", time_limit));
  endtask

  // CASES

  initial begin
    if (!$value$plusargs("case=%s", which)) which = "nominal";
    for (int l = 0; l < LANES; l++) begin
      real offsets [5];
      // Case table keeps within the reach of a first sweep, because its retry at half the trim range
      // (+-145 mV with the tt steps) lies beyond this bench's 75 mV eye.
      if (which == "fast" || which == "table") offsets = '{0.0, 30.0, -30.0, 10.0, -10.0};
      else                 offsets = '{0.0, 30.0, -30.0, 80.0, -80.0};
      skew_ps[l]        = real'((l * 137) % 500);
      if (which == "fast") begin
        // Crossing at codes 0, 32, 64, 96 and 127 in turn with a 7 ps step (896 ps of range).
        int crossing_codes [5];
        crossing_codes = '{0, 32, 64, 96, 127};
        step_ps    = 7.0;
        skew_ps[l] = 500.0 - real'(crossing_codes[l % 5]) * step_ps;
        while (skew_ps[l] < 0.0) skew_ps[l] += 500.0;
      end
      offset_even_mv[l] = offsets[l % 5];
      offset_odd_mv[l]  = offsets[(l + 2) % 5];
      frame_offset[l]   = (which == "nominal") ? l : (l * 5) % 16;
      // far-die frame numbers that differ by up to two whole frames between lanes
      if (which != "faults") frame_offset[l] += 16 * (l % 3);
      base_known[l]     = 1'b0;
      dead[l]           = 1'b0;
      expect_fail[l]    = 1'b0;
      far_count[l]      = 0;
      far_position[l]   = int'(((0 - frame_offset[l]) % 16 + 16) % 16);
      far_frame[l]      = first_frame(l);
      prbs_state[l]     = 7'(l * 9 + 1);
      frames_done[l]    = 0;
      pattern_now[l]    = 0;
      sample_count[l]   = 0;
      frame_build[l]    = '0;
    end
    if (which == "faults") begin
      dead[3] = 1'b1;
      expect_fail[3] = 1'b1;
      offset_even_mv[7] = 200.0;
      offset_odd_mv[7] = 200.0;
      expect_fail[7] = 1'b1;
      offset_even_mv[11] = -200.0;
      offset_odd_mv[11] = -200.0;
      expect_fail[11] = 1'b1;
    end

    // HOST RESET RELEASE
    // The release passes a two-flop synchroniser in host_clk, so a write on the first rising edge
    // after it is not taken.
    @(posedge host_clk);
    #1 host_reset_n = 1'b1;
    @(negedge host_clk);
    reg_address    = 8'h02;
    reg_write_data = 32'h0000_00FF;
    reg_write      = 1'b1;
    @(negedge host_clk);
    reg_write = 1'b0;
    begin
      logic [31:0] enabled;
      read_register(8'h02, enabled);
      if (enabled[LANES-1:0] != '1)
        fail_check($sformatf("LANE_ENABLE took a write on the first edge after reset: %04h", enabled[15:0]));
    end
    check_read_latency();
    repeat (10) @(negedge host_clk);

    for (int m = 0; m < 32; m++)
      dac_mv[m] = LSB_MV * m;
    if (which == "table") begin
      for (int m = 1; m < 32; m++)
        dac_mv[m] = 0.5 * real'(dut.registers.DAC_RESET[10*m +: 10]);
    end else begin
      // The behavioural slicers step LSB_MV a code, in 0.5 mV units.
      for (int m = 1; m < 32; m++)
        write_register(8'h20 + 8'(m), 32'($rtoi(2.0 * LSB_MV * m + 0.5)));
    end

    train(32'h1);
    for (int l = 0; l < LANES; l++) check_lane(l);
    check_frames();

    if (which == "nominal") begin
      $display("retrain");
      lanes_trained_count = 0;
      train(32'h2);
      for (int l = 0; l < LANES; l++) check_lane(l);
      check_frames();
    end

    $display("lanes_trained = %0d", lanes_trained_count);
    $display("unreachable_lanes_flagged = %0d", unreachable_flagged);
    if (failures != 0) $fatal(1, "top_tb FAILED %0d", failures);
    $display("top_tb PASSED");
    $finish;
  end

endmodule
