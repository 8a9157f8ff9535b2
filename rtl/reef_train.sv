// Training sequencer on host_clk with a time-out on every step.
module reef_train #(parameter int LANES = 16) (
  input  logic               clk,
  input  logic               reset_n,
  input  logic               start,
  input  logic               retrain,
  input  logic [LANES-1:0]   enable,
  input  logic [7:0]         settle,
  input  logic [7*16-1:0]    timeouts,        // step n at bits 16n-1 .. 16n-16
  input  logic               clock_lost,
  input  logic [LANES-1:0]   lane_done,       // synchronised
  input  logic [LANES-1:0]   lane_fail,       // synchronised
  output logic               request,
  output logic [2:0]         step,
  output logic [LANES-1:0]   active,
  output logic [1:0]         far_pattern,
  output logic               busy,
  output logic               train_done,
  output logic [LANES-1:0]   lane_trained,
  output logic [LANES-1:0]   lane_failed,
  output logic [LANES*3-1:0] failed_step,
  output logic               lost_in_training,
  output logic [31:0]        train_time
);

  import reef_pkg::*;

  typedef enum logic [2:0] {IDLE, PREPARE, ASK, SETTLE, COLLECT, FINISH} state_t;

  state_t           state;
  logic [15:0]      timer;
  logic [LANES-1:0] done_seen;

  logic [15:0] timeout;
  logic [2:0]  timeout_index;
  assign timeout_index = (step == STEP_NONE) ? 3'd0 : step - 3'd1;
  assign timeout       = timeouts[16 * timeout_index +: 16];

  // TIME-OUT CLOCK
  // The search steps are measurements of SETTLE + 17 logic_clk cycles each, so their time-outs,
  // given for SETTLE = 16, stretch in proportion: the timer of such a step advances once for every
  // SETTLE + 17 steps of 33 in a fraction accumulator.
  localparam logic [8:0] NOMINAL_MEASURE = 9'd33;

  logic [8:0] measure_length, fraction;
  logic       stretched, tick;

  assign measure_length = 9'(settle) + 9'd17;
  assign stretched      = measure_length > NOMINAL_MEASURE
                          && (step == STEP_DESKEW || step == STEP_TRIM || step == STEP_REFINE);
  assign tick           = !stretched || fraction + NOMINAL_MEASURE >= measure_length;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)              fraction <= '0;
    else if (state == COLLECT) fraction <= '0;
    else if (stretched && (state == PREPARE || state == ASK))
      fraction <= tick ? fraction + NOMINAL_MEASURE - measure_length : fraction + NOMINAL_MEASURE;

  logic [LANES-1:0] remaining;
  logic [LANES-1:0] newly_failed;
  assign remaining    = enable & ~lane_failed;
  assign newly_failed = active & (lane_fail | ~done_seen);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state            <= IDLE;
      timer            <= '0;
      done_seen        <= '0;
      request          <= 1'b0;
      step             <= STEP_NONE;
      active           <= '0;
      far_pattern      <= 2'd0;
      busy             <= 1'b0;
      train_done       <= 1'b0;
      lane_trained     <= '0;
      lane_failed      <= '0;
      failed_step      <= '0;
      lost_in_training <= 1'b0;
      train_time       <= '0;
    end else begin
      if (busy)
        train_time <= train_time + 32'd1;

      if (retrain || (start && !busy)) begin
        request          <= 1'b0;
        step             <= STEP_RELEASE;
        active           <= '0;
        far_pattern      <= 2'd1;
        busy             <= 1'b1;
        train_done       <= 1'b0;
        lane_trained     <= '0;
        lane_failed      <= '0;
        failed_step      <= '0;
        lost_in_training <= 1'b0;
        train_time       <= '0;
        timer            <= '0;
        state            <= PREPARE;
      end else if (busy && clock_lost && state != FINISH) begin
        // Without logic_clk no lane can answer, so every lane still in training fails now.
        request          <= 1'b0;
        lost_in_training <= 1'b1;
        lane_failed      <= lane_failed | remaining;
        for (int l = 0; l < LANES; l++)
          if (remaining[l])
            failed_step[3*l +: 3] <= step;
        state <= FINISH;
      end else begin
        case (state)
          IDLE: ;

          // Every lane must have dropped its done bit before the next request.
          PREPARE: begin
            if (tick) timer <= timer + 16'd1;
            active <= remaining;
            if (remaining == '0) begin
              state <= FINISH;
            end else if (lane_done == '0) begin
              far_pattern <= (step == STEP_ALIGN) ? 2'd2 : (step == STEP_CHECK) ? 2'd0 : 2'd1;
              state       <= ASK;
            end else if (timer >= timeout) begin
              done_seen <= '0;
              state     <= COLLECT;
            end
          end

          ASK: begin
            request <= 1'b1;
            if (tick) timer <= timer + 16'd1;
            if (lane_done == '1 || timer >= timeout) begin
              done_seen <= lane_done;
              state     <= SETTLE;
            end
          end

          // One more cycle lets every fail bit through its synchroniser.
          SETTLE:
            state <= COLLECT;

          COLLECT: begin
            request     <= 1'b0;
            timer       <= '0;
            lane_failed <= lane_failed | newly_failed;
            for (int l = 0; l < LANES; l++)
              if (newly_failed[l])
                failed_step[3*l +: 3] <= step;
            if (step == STEP_CHECK) begin
              state <= FINISH;
            end else begin
              step  <= step + 3'd1;
              state <= PREPARE;
            end
          end

          FINISH: begin
            request      <= 1'b0;
            far_pattern  <= 2'd0;
            lane_trained <= enable & ~lane_failed;
            train_done   <= 1'b1;
            busy         <= 1'b0;
            step         <= STEP_NONE;
            state        <= IDLE;
          end

          default: state <= IDLE;
        endcase
      end
    end

endmodule
