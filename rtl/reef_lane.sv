// One lane of the training logic in the logic_clk domain.
module reef_lane (
  input  logic              clk,
  input  logic              reset_n,
  input  logic              word_clk,
  input  logic [7:0]        word_in,
  input  logic              phase,
  input  logic [3:0]        frame_count,
  input  logic [3:0]        frame_target,   // marker phase of the latest lane
  input  logic              target_valid,
  input  logic              request,        // synchronised, step data held while high
  input  logic [2:0]        step,
  input  logic              active,
  input  logic [7:0]        settle,
  output logic              step_done,
  output logic              step_fail,
  output logic [6:0]        deskew,
  output logic [5:0]        trim_even,
  output logic [5:0]        trim_odd,
  output logic              div_reset,
  output logic [15:0]       rx_word,
  output logic [6:0]        eye_left,
  output logic [6:0]        eye_right,
  output logic [6:0]        crossing,
  output logic [2:0]        slip,
  output logic              pair,
  output logic [1:0]        frame_delay,
  output logic              align_ready,    // marker phase taken, or no marker found
  output logic              align_found,
  output logic [3:0]        marker_phase,
  output logic signed [6:0] low_even,
  output logic signed [6:0] high_even,
  output logic signed [6:0] low_odd,
  output logic signed [6:0] high_odd,
  input  logic [4:0]        dac_index,      // table entry on dac_step, from reef_dac_scan
  input  logic signed [6:0] dac_minus,
  input  logic [9:0]        dac_step,
  input  logic [10:0]       dac_middle,
  output logic [27:0]       band_edges,
  output logic [7:0]        errors_even,    // checker's counts, held after the check step
  output logic [7:0]        errors_odd
);

  import reef_pkg::*;

  localparam logic [7:0] RESET_CYCLES = 8'd8;
  localparam logic [7:0] CHECK_DELAY  = 8'd64;    // far die switches 100 ns after the request, on a frame
  localparam logic [2:0] CHECK_WINDOWS = 3'd4;
  localparam logic [2:0] BAND_WINDOWS = 3'd2;     // a 127-bit window shows each slicer half the PRBS7 phases
  localparam logic [5:0] TRIM_PLUS  = 6'b010000;  // +16, half the trim range
  localparam logic [5:0] TRIM_MINUS = 6'b110000;  // -16
  localparam logic [6:0] DENSITY_LEAST = 7'd24;   // 3/8 of a slicer's bits in a window
  localparam logic [6:0] EVEN_MOST = 7'd39;       // 5/8 of 63
  localparam logic [6:0] ODD_MOST  = 7'd40;       // 5/8 of 64

  typedef enum logic [3:0] {
    IDLE, DIVIDER_RESET, BUFFER_HOLD, BUFFER_START, DESKEW_RUN, TRIM_RUN, REFINE_RUN, BAND_RUN,
    ALIGN_RUN, ALIGN_WAIT, CHECK_DELAY_WAIT, CHECK_RUN, REPORT_FAIL, REPORT, HOLD
  } state_t;

  typedef enum logic [1:0] {DESKEW_ENGINE, DESKEW_ZERO, DESKEW_CROSSING, DESKEW_CENTRE} deskew_source_t;

  state_t         state;
  deskew_source_t deskew_source;
  logic           trim_from_search;
  logic [5:0]     retry_even;       // trims of the deskew sweep
  logic [5:0]     retry_odd;
  logic [7:0]     count;
  logic [1:0]     attempt;
  logic           buffer_hold;
  logic           cancel;

  // DATA PATH
  logic [7:0] buffered_word;
  logic       buffer_running;
  logic [7:0] checked_byte;
  logic       gearbox_clear;
  logic       gearbox_found;
  logic       gearbox_lost;
  logic [3:0] frame_lag;        // frames this lane is ahead of the latest one
  logic       delay_load;

  reef_elastic buffer (
    .word_clk(word_clk), .logic_clk(clk), .reset_n(reset_n), .hold(buffer_hold),
    .word_in(word_in), .word_out(buffered_word), .running(buffer_running)
  );

  reef_gearbox gearbox (
    .clk(clk), .reset_n(reset_n), .word_in(buffered_word), .phase(phase), .frame_count(frame_count),
    .clear(gearbox_clear), .search(state == ALIGN_RUN), .delay_load(delay_load), .delay(frame_lag[1:0]),
    .found(gearbox_found), .lost(gearbox_lost), .marker_phase(marker_phase),
    .slip(slip), .pair(pair), .frame_delay(frame_delay), .byte_out(checked_byte), .word_out(rx_word)
  );

  // FRAME ALIGNMENT
  // A lane whose marker reaches the output before the latest lane's is held back by the difference,
  // up to MAX_FRAME_DELAY frames.
  localparam logic [3:0] MAX_FRAME_DELAY = 4'd3;

  assign frame_lag   = frame_target - marker_phase;
  assign align_ready = state == ALIGN_WAIT;
  assign align_found = gearbox_found;

  // CHECKER
  logic        check_start;
  logic        deskew_measure;
  logic        trim_measure;
  logic        measure_done;
  logic [6:0]  ones_even;
  logic [6:0]  ones_odd;
  logic        window_fail;
  logic        window_pass;
  logic        even_pass;
  logic        odd_pass;

  reef_prbs7 prbs_checker (
    .clk(clk), .reset_n(reset_n), .cancel(cancel),
    .start(deskew_measure | trim_measure | check_start), .settle(settle),
    .windows(state == CHECK_RUN ? CHECK_WINDOWS : state == BAND_RUN ? BAND_WINDOWS : 3'd1), .data(checked_byte),
    .done(measure_done), .errors_even(errors_even), .errors_odd(errors_odd),
    .ones_even(ones_even), .ones_odd(ones_odd), .window_fail(window_fail)
  );

  assign window_pass = (errors_even == 8'd0) && (errors_odd == 8'd0) && !window_fail;
  assign even_pass   = (errors_even == 8'd0) && ones_even >= DENSITY_LEAST && ones_even <= EVEN_MOST;
  assign odd_pass    = (errors_odd == 8'd0) && ones_odd >= DENSITY_LEAST && ones_odd <= ODD_MOST;

  // SEARCHES
  logic       start_sweep;
  logic       start_refine;
  logic [6:0] deskew_code;
  logic [6:0] centre;
  logic       deskew_done;
  logic       deskew_found;
  logic       seen_even, seen_odd;
  logic       dense_even, dense_odd;
  logic       start_trim;
  logic       start_band;
  logic [5:0] trim_even_code;
  logic [5:0] trim_odd_code;
  logic       trim_done;
  logic       trim_fail;

  reef_deskew deskew_search (
    .clk(clk), .reset_n(reset_n), .cancel(cancel),
    .start_sweep(start_sweep), .start_refine(start_refine),
    .measure(deskew_measure), .measure_done(measure_done), .pass(window_pass),
    .pass_even(even_pass), .pass_odd(odd_pass), .ones_even(ones_even), .ones_odd(ones_odd),
    .code(deskew_code), .left(eye_left), .right(eye_right), .centre(centre), .crossing(crossing),
    .done(deskew_done), .found(deskew_found), .seen_even(seen_even), .seen_odd(seen_odd),
    .dense_even(dense_even), .dense_odd(dense_odd)
  );

  reef_trim trim_search (
    .clk(clk), .reset_n(reset_n), .cancel(cancel), .start(start_trim), .start_band(start_band),
    .dac_index(dac_index), .dac_minus(dac_minus), .dac_step(dac_step), .dac_middle(dac_middle),
    .measure(trim_measure), .measure_done(measure_done),
    .ones_even(ones_even), .ones_odd(ones_odd), .pass_even(even_pass), .pass_odd(odd_pass),
    .trim_even(trim_even_code), .trim_odd(trim_odd_code), .done(trim_done), .fail(trim_fail),
    .low_even(low_even), .high_even(high_even), .low_odd(low_odd), .high_odd(high_odd),
    .band_edges(band_edges)
  );

  // OUTPUT CODES
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      deskew    <= '0;
      trim_even <= '0;
      trim_odd  <= '0;
    end else begin
      case (deskew_source)
        DESKEW_ZERO:     deskew <= '0;
        DESKEW_CROSSING: deskew <= crossing;
        DESKEW_CENTRE:   deskew <= centre;
        default:         deskew <= deskew_code;
      endcase
      if (trim_from_search) begin
        trim_even <= trim_even_code;
        trim_odd  <= trim_odd_code;
      end else begin
        trim_even <= retry_even;
        trim_odd  <= retry_odd;
      end
    end

  // STEPS
  function automatic logic [5:0] next_retry(input logic [5:0] current, input logic dense);
    if (current == 6'd0) return dense ? TRIM_PLUS : TRIM_MINUS;
    return {!current[5], current[4:0]};
  endfunction

  assign cancel = !request && state != IDLE && state != HOLD;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state            <= IDLE;
      deskew_source    <= DESKEW_ZERO;
      trim_from_search <= 1'b0;
      retry_even       <= '0;
      retry_odd        <= '0;
      count            <= '0;
      attempt          <= '0;
      buffer_hold      <= 1'b1;
      div_reset        <= 1'b1;
      gearbox_clear    <= 1'b0;
      start_sweep      <= 1'b0;
      start_refine     <= 1'b0;
      start_trim       <= 1'b0;
      start_band       <= 1'b0;
      check_start      <= 1'b0;
      delay_load       <= 1'b0;
      step_done        <= 1'b0;
      step_fail        <= 1'b0;
    end else begin
      gearbox_clear <= 1'b0;
      start_sweep   <= 1'b0;
      start_refine  <= 1'b0;
      start_trim    <= 1'b0;
      start_band    <= 1'b0;
      check_start   <= 1'b0;
      delay_load    <= 1'b0;

      if (cancel) begin
        state     <= IDLE;
        step_done <= 1'b0;
        step_fail <= 1'b0;
      end else begin
        case (state)
          IDLE:
            if (request) begin
              count       <= '0;
              if (!active) begin
                state <= REPORT;
              end else begin
                case (step)
                  STEP_RELEASE: begin
                    deskew_source    <= DESKEW_ZERO;
                    trim_from_search <= 1'b0;
                    retry_even       <= '0;
                    retry_odd        <= '0;
                    gearbox_clear    <= 1'b1;
                    div_reset        <= 1'b1;
                    buffer_hold      <= 1'b1;
                    state            <= DIVIDER_RESET;
                  end
                  STEP_DESKEW: begin
                    deskew_source    <= DESKEW_ENGINE;
                    trim_from_search <= 1'b0;
                    retry_even       <= '0;
                    retry_odd        <= '0;
                    attempt          <= '0;
                    start_sweep      <= 1'b1;
                    state            <= DESKEW_RUN;
                  end
                  STEP_TRIM: begin
                    deskew_source    <= DESKEW_CROSSING;
                    trim_from_search <= 1'b1;
                    start_trim       <= 1'b1;
                    state            <= TRIM_RUN;
                  end
                  STEP_REFINE: begin
                    deskew_source <= DESKEW_ENGINE;
                    start_refine  <= 1'b1;
                    state         <= REFINE_RUN;
                  end
                  STEP_RECENTRE: begin
                    div_reset   <= 1'b1;
                    buffer_hold <= 1'b1;
                    state       <= DIVIDER_RESET;
                  end
                  STEP_ALIGN: begin
                    gearbox_clear <= 1'b1;
                    state         <= ALIGN_RUN;
                  end
                  STEP_CHECK:
                    state <= CHECK_DELAY_WAIT;
                  default:
                    state <= REPORT;
                endcase
              end
            end

          // DIVIDER AND BUFFER
          DIVIDER_RESET: begin
            count <= count + 8'd1;
            if (count == RESET_CYCLES - 8'd1) begin
              div_reset <= 1'b0;
              count     <= '0;
              state     <= BUFFER_HOLD;
            end
          end

          BUFFER_HOLD: begin
            count <= count + 8'd1;
            if (count == RESET_CYCLES - 8'd1) begin
              buffer_hold <= 1'b0;
              count       <= '0;
              state       <= BUFFER_START;
            end
          end

          BUFFER_START:
            if (buffer_running) begin
              count <= count + 8'd1;
              if (count == settle)
                state <= REPORT;
            end

          // SEARCHES
          DESKEW_RUN:
            if (deskew_done) begin
              if (deskew_found) begin
                state <= REPORT;
              end else if (attempt == 2'd2 || (seen_even && seen_odd)) begin
                state <= REPORT_FAIL;
              end else begin
                // A slicer that never passed may have its offset past half the eye. Sweep again
                // with that slicer at +-h/2, first on the side its ones density points to.
                if (!seen_even) retry_even <= next_retry(retry_even, dense_even);
                if (!seen_odd)  retry_odd  <= next_retry(retry_odd, dense_odd);
                attempt     <= attempt + 2'd1;
                start_sweep <= 1'b1;
              end
            end

          TRIM_RUN:
            if (trim_done) begin
              deskew_source <= DESKEW_CENTRE;
              if (trim_fail) state <= REPORT_FAIL;
              else           state <= REPORT;
            end

          // The density search centres the threshold on the crossing level, which need not be the
          // middle of the open eye, so the band search at the refined centre moves it there.
          REFINE_RUN:
            if (deskew_done) begin
              if (deskew_found) begin
                start_band <= 1'b1;
                state      <= BAND_RUN;
              end else begin
                state <= REPORT_FAIL;
              end
            end

          BAND_RUN:
            if (trim_done)
              state <= REPORT;

          // ALIGNMENT AND CHECK
          ALIGN_RUN:
            if (gearbox_found || gearbox_lost)
              state <= ALIGN_WAIT;

          ALIGN_WAIT:
            if (target_valid) begin
              if (gearbox_lost || frame_lag > MAX_FRAME_DELAY) begin
                state <= REPORT_FAIL;
              end else begin
                delay_load <= 1'b1;
                state      <= REPORT;
              end
            end

          CHECK_DELAY_WAIT: begin
            count <= count + 8'd1;
            if (count == CHECK_DELAY - 8'd1) begin
              check_start <= 1'b1;
              state       <= CHECK_RUN;
            end
          end

          CHECK_RUN:
            if (measure_done) begin
              if (window_pass) state <= REPORT;
              else             state <= REPORT_FAIL;
            end

          // HANDSHAKE
          // The fail bit leads the done bit by one cycle, so the host never reads a stale fail.
          REPORT_FAIL: begin
            step_fail <= 1'b1;
            state     <= REPORT;
          end

          REPORT: begin
            step_done <= 1'b1;
            state     <= HOLD;
          end

          HOLD:
            if (!request) begin
              step_done <= 1'b0;
              step_fail <= 1'b0;
              state     <= IDLE;
            end

          default: state <= IDLE;
        endcase
      end
    end

endmodule
