// One lane of the training logic in the logic_clk domain, with its searches on the shared engine.
module reef_lane (
  input  logic              clk,
  input  logic              reset_n,
  input  logic              word_clk,
  input  logic [7:0]        word_in,
  input  logic              phase,          // high in the cycle before rx_valid, the 125 MHz enable
  input  logic [3:0]        frame_count,
  input  logic [3:0]        frame_target,   // marker phase of the latest lane
  input  logic              target_valid,
  input  logic              request,        // synchronised, step data held while high
  input  logic [2:0]        step,
  input  logic              active,
  input  logic [7:0]        settle,
  output logic              step_done,
  output logic              step_fail,
  output logic              div_reset,
  output logic [15:0]       rx_word,
  output logic [2:0]        slip,
  output logic              pair,
  output logic [1:0]        frame_delay,
  output logic              align_ready,    // marker phase taken, or no marker found
  output logic              align_found,
  output logic [3:0]        marker_phase,

  // SHARED ENGINE
  output logic              search,         // in a search step
  output logic              zero_codes,
  input  logic              search_done,
  input  logic              search_failed,
  input  logic              measure,        // at an enable edge
  input  logic [1:0]        measure_windows,  // windows less one, with measure
  input  logic              consume,
  output logic              result_ready,   // result held for the engine
  output logic              error_even,
  output logic              error_odd,
  output logic              window_fail,
  output reef_pkg::density_t density,        // of the last window
  output logic [7:0]        errors_even,    // checker's counts, held after the check step
  output logic [7:0]        errors_odd
);

  import reef_pkg::*;

  localparam logic [7:0] RESET_CYCLES  = 8'd8;
  localparam logic [7:0] CHECK_DELAY   = 8'd64;   // far die switches 100 ns after the request, on a frame
  localparam logic [2:0] CHECK_WINDOWS = 3'd4;

  localparam logic [7:0] SEARCH_FRAMES = 8'd160;
  localparam logic [7:0] SEARCH_LOST   = SEARCH_FRAMES + 8'd1;

  typedef enum logic [3:0] {
    IDLE, RELEASE_RESET, DIVIDER_RESET, BUFFER_HOLD, BUFFER_START, SEARCH, ALIGN_START, ALIGN_RUN,
    ALIGN_WAIT, ALIGN_REPORT, CHECK_DELAY_WAIT, CHECK_START, CHECK_RUN, REPORT_FAIL, REPORT, HOLD
  } state_t;

  state_t     state;
  logic [7:0] count;
  logic       count_clear;
  logic       count_step;
  logic       buffer_hold;
  logic       releasing;
  logic       parked;           // not enabled at the last release: divider held, codes at zero

  // DATA PATH
  logic [7:0]  buffered_word;
  logic        buffered_new;
  logic        buffer_running;
  logic [15:0] aligned;
  logic        gearbox_clear;
  logic        gearbox_found;
  logic        lost;            // no alignment in SEARCH_FRAMES frames
  logic [3:0]  frame_lag;       // frames this lane is ahead of the latest one
  logic        delay_load;

  assign releasing     = state == RELEASE_RESET;
  assign gearbox_clear = state == RELEASE_RESET || state == ALIGN_START;
  assign delay_load    = state == ALIGN_REPORT;
  assign lost          = count == SEARCH_LOST;

  reef_elastic buffer (
    .word_clk(word_clk), .logic_clk(clk), .reset_n(reset_n), .hold(buffer_hold),
    .word_in(word_in), .word_out(buffered_word), .word_new(buffered_new), .running(buffer_running)
  );

  reef_gearbox gearbox (
    .clk(clk), .reset_n(reset_n), .word_in(buffered_word), .word_new(buffered_new), .phase(phase),
    .frame_count(frame_count), .clear(gearbox_clear), .search(state == ALIGN_RUN && !lost),
    .delay_load(delay_load), .delay(frame_lag[1:0]), .found(gearbox_found), .marker_phase(marker_phase),
    .slip(slip), .pair(pair), .frame_delay(frame_delay), .aligned(aligned), .word_out(rx_word)
  );

  // FRAME ALIGNMENT
  // A lane whose marker reaches the output before the latest lane's is held back by the difference,
  // up to MAX_FRAME_DELAY frames.
  localparam logic [3:0] MAX_FRAME_DELAY = 4'd3;

  assign frame_lag   = frame_target - marker_phase;
  assign align_ready = state == ALIGN_WAIT;
  assign align_found = gearbox_found;

  // CHECKER
  logic checking, checker_busy, checker_ready, checker_cancel;

  assign checking       = state == CHECK_START;
  assign checker_cancel = !(state == SEARCH || state == CHECK_START || state == CHECK_RUN);

  reef_prbs7 prbs_checker (
    .clk(clk), .reset_n(reset_n), .enable(phase), .cancel(checker_cancel), .start(measure || checking),
    .settle(settle), .windows(checking ? CHECK_WINDOWS : 3'(measure_windows) + 3'd1),
    .running(buffer_running), .swap(slip[0]), .data(aligned), .busy(checker_busy), .ready(checker_ready),
    .consume(consume), .errors_even(errors_even), .errors_odd(errors_odd),
    .density(density), .window_fail(window_fail)
  );

  assign result_ready = checker_ready;
  assign error_even   = errors_even != 8'd0;
  assign error_odd    = errors_odd != 8'd0;
  assign search       = state == SEARCH;
  assign zero_codes   = releasing || parked;

  // STEPS
  logic cancel;
  assign cancel = !request && state != IDLE && state != HOLD;

  // The alignment gives up SEARCH_FRAMES frames after the gearbox clears. count steps once a frame
  // until then and once more, in the next cycle, to SEARCH_LOST, which ends the search.
  always_comb begin
    count_clear = 1'b0;
    count_step  = 1'b0;
    if (!cancel)
      case (state)
        IDLE:
          count_clear = request;
        RELEASE_RESET, DIVIDER_RESET, BUFFER_HOLD: begin
          count_clear = count == RESET_CYCLES - 8'd1;
          count_step  = !count_clear;
        end
        BUFFER_START:
          count_step = buffer_running;
        ALIGN_RUN:
          count_step = !gearbox_found && !lost && (phase || count == SEARCH_FRAMES);
        CHECK_DELAY_WAIT:
          count_step = 1'b1;
        default: ;
      endcase
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)         count <= '0;
    else if (count_clear) count <= '0;
    else if (count_step)  count <= count + 8'd1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state       <= IDLE;
      buffer_hold <= 1'b1;
      div_reset   <= 1'b1;
      parked      <= 1'b0;
      step_done   <= 1'b0;
      step_fail   <= 1'b0;
    end else if (cancel) begin
      state     <= IDLE;
      step_done <= 1'b0;
      step_fail <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (request) begin
            if (!active) begin
              // A lane left out of the training is held in divider reset from its release on.
              if (step == STEP_RELEASE) begin
                parked      <= 1'b1;
                div_reset   <= 1'b1;
                buffer_hold <= 1'b1;
              end
              state <= REPORT;
            end else begin
              case (step)
                STEP_RELEASE: begin
                  parked      <= 1'b0;
                  div_reset   <= 1'b1;
                  buffer_hold <= 1'b1;
                  state       <= RELEASE_RESET;
                end
                STEP_DESKEW, STEP_TRIM, STEP_REFINE:
                  state <= SEARCH;
                STEP_RECENTRE: begin
                  div_reset   <= 1'b1;
                  buffer_hold <= 1'b1;
                  state       <= DIVIDER_RESET;
                end
                STEP_ALIGN:
                  state <= ALIGN_START;
                STEP_CHECK:
                  state <= CHECK_DELAY_WAIT;
                default:
                  state <= REPORT;
              endcase
            end
          end

        // DIVIDER AND BUFFER
        RELEASE_RESET, DIVIDER_RESET:
          if (count == RESET_CYCLES - 8'd1) begin
            div_reset <= 1'b0;
            state     <= BUFFER_HOLD;
          end

        BUFFER_HOLD:
          if (count == RESET_CYCLES - 8'd1) begin
            buffer_hold <= 1'b0;
            state       <= BUFFER_START;
          end

        BUFFER_START:
          if (buffer_running && count == settle)
            state <= REPORT;

        // SEARCHES ON THE ENGINE
        SEARCH:
          if (search_done) begin
            if (search_failed) state <= REPORT_FAIL;
            else               state <= REPORT;
          end

        // ALIGNMENT AND CHECK
        // The gearbox clears in ALIGN_START, where a found bit is still the last alignment's.
        ALIGN_START, ALIGN_RUN:
          if (gearbox_found || lost) state <= ALIGN_WAIT;
          else                       state <= ALIGN_RUN;

        ALIGN_WAIT:
          if (target_valid) begin
            if (lost || frame_lag > MAX_FRAME_DELAY) state <= REPORT_FAIL;
            else                                     state <= ALIGN_REPORT;
          end

        CHECK_DELAY_WAIT:
          if (count == CHECK_DELAY - 8'd1)
            state <= CHECK_START;

        CHECK_START:
          if (checker_busy)
            state <= CHECK_RUN;

        CHECK_RUN:
          if (checker_ready) begin
            if (errors_even == 8'd0 && errors_odd == 8'd0 && !window_fail) state <= REPORT;
            else                                                          state <= REPORT_FAIL;
          end

        // HANDSHAKE
        // The fail bit leads the done bit by one cycle, so the host never reads a stale fail.
        REPORT_FAIL: begin
          step_fail <= 1'b1;
          state     <= REPORT;
        end

        REPORT, ALIGN_REPORT: begin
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

endmodule
