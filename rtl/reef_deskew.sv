// Deskew sweep of one lane: eye centre, eye edges and the crossing next to the eye.
module reef_deskew (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       cancel,
  input  logic       start_sweep,
  input  logic       start_refine,
  output logic       measure,         // start of one window
  input  logic       measure_done,
  input  logic       pass,            // no even or odd error and a good ones count
  input  logic       pass_even,       // no even error and a good even ones count
  input  logic       pass_odd,
  input  logic [6:0] ones_even,
  input  logic [6:0] ones_odd,
  output logic [6:0] code,
  output logic [6:0] left,
  output logic [6:0] right,
  output logic [6:0] centre,
  output logic [6:0] crossing,
  output logic       done,
  output logic       found,
  output logic       seen_even,       // the even slicer passed at some swept code
  output logic       seen_odd,
  output logic       dense_even,      // more ones than zeros over the sweep
  output logic       dense_odd
);

  typedef enum logic [3:0] {
    IDLE, COARSE_SET, COARSE_WAIT, PICK, SEARCH, SEARCH_WAIT, AFTER, VERIFY_WAIT, FINISH
  } state_t;

  typedef enum logic [2:0] {
    EYE_LEFT, EYE_RIGHT, CROSS_RIGHT, CROSS_LEFT, REFINE_LEFT, REFINE_RIGHT
  } target_t;

  state_t      state;
  target_t     target;
  logic [5:0]  coarse_index;
  logic [6:0]  low;
  logic [6:0]  high;
  logic        last_pass;         // search for the last passing code, else the first
  logic [12:0] even_ones_total;
  logic [12:0] odd_ones_total;

  assign dense_even = even_ones_total > 13'd2016;  // 64 windows of 63 even bits
  assign dense_odd  = odd_ones_total > 13'd2048;   // 64 windows of 64 odd bits

  // RUN SELECTION
  // Widest run of passing swept codes with a failing code on both sides, the lowest on a tie,
  // and the nearest passing swept code beyond each of its ends. Tracked as each result arrives,
  // so no search spans the whole sweep.
  logic       run_found;
  logic [5:0] run_start, run_end;
  logic       next_found, previous_found;
  logic [5:0] next_index, previous_index;

  logic       in_run;
  logic [5:0] start_here;
  logic [6:0] best_length;
  logic [6:0] length_here;
  logic       last_pass_found;    // some swept code has passed so far
  logic [5:0] last_pass_index;
  logic       before_found;       // a passing code lies before the run in progress
  logic [5:0] before_index;
  logic       awaiting_next;      // the best run has ended and no code has passed since

  assign length_here = 7'(coarse_index) - 7'(start_here);

  // SEARCH ARITHMETIC
  logic [7:0] middle_sum;
  logic [6:0] middle;
  logic [7:0] edge_sum;
  logic [6:0] widened_left;
  logic [6:0] widened_right;

  assign middle_sum    = 8'(low) + 8'(high) + (last_pass ? 8'd1 : 8'd0);
  assign middle        = 7'(middle_sum >> 1);
  assign edge_sum      = 8'(left) + 8'(low);
  assign widened_left  = (left < 7'd4) ? 7'd0 : left - 7'd4;
  assign widened_right = (right > 7'd123) ? 7'd127 : right + 7'd4;

  function automatic logic [6:0] half_sum(input logic [6:0] a, input logic [6:0] b);
    logic [7:0] sum;
    sum = 8'(a) + 8'(b);
    return 7'(sum >> 1);
  endfunction

  // SEQUENCE
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state           <= IDLE;
      target          <= EYE_LEFT;
      coarse_index    <= '0;
      low             <= '0;
      high            <= '0;
      last_pass       <= 1'b0;
      even_ones_total <= '0;
      odd_ones_total  <= '0;
      seen_even       <= 1'b0;
      seen_odd        <= 1'b0;
      measure         <= 1'b0;
      code            <= '0;
      left            <= '0;
      right           <= '0;
      centre          <= '0;
      crossing        <= '0;
      done            <= 1'b0;
      found           <= 1'b0;
      run_found       <= 1'b0;
      run_start       <= '0;
      run_end         <= '0;
      next_found      <= 1'b0;
      next_index      <= '0;
      previous_found  <= 1'b0;
      previous_index  <= '0;
      in_run          <= 1'b0;
      start_here      <= '0;
      best_length     <= '0;
      last_pass_found <= 1'b0;
      last_pass_index <= '0;
      before_found    <= 1'b0;
      before_index    <= '0;
      awaiting_next   <= 1'b0;
    end else begin
      measure <= 1'b0;
      done    <= 1'b0;
      if (cancel) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE:
            if (start_sweep) begin
              coarse_index    <= '0;
              even_ones_total <= '0;
              odd_ones_total  <= '0;
              seen_even       <= 1'b0;
              seen_odd        <= 1'b0;
              found           <= 1'b0;
              run_found       <= 1'b0;
              next_found      <= 1'b0;
              previous_found  <= 1'b0;
              in_run          <= 1'b0;
              best_length     <= '0;
              last_pass_found <= 1'b0;
              awaiting_next   <= 1'b0;
              state           <= COARSE_SET;
            end else if (start_refine) begin
              target    <= REFINE_LEFT;
              low       <= widened_left;
              high      <= centre;
              last_pass <= 1'b0;
              found     <= 1'b0;
              state     <= SEARCH;
            end

          // SWEEP OF EVEN CODES
          COARSE_SET: begin
            code    <= {coarse_index, 1'b0};
            measure <= 1'b1;
            state   <= COARSE_WAIT;
          end

          COARSE_WAIT:
            if (measure_done) begin
              even_ones_total <= even_ones_total + 13'(ones_even);
              odd_ones_total  <= odd_ones_total + 13'(ones_odd);
              if (pass_even) seen_even <= 1'b1;
              if (pass_odd)  seen_odd  <= 1'b1;

              if (pass) begin
                last_pass_found <= 1'b1;
                last_pass_index <= coarse_index;
                if (!in_run) begin
                  in_run       <= 1'b1;
                  start_here   <= coarse_index;
                  before_found <= last_pass_found;
                  before_index <= last_pass_index;
                end
                if (awaiting_next) begin
                  next_found    <= 1'b1;
                  next_index    <= coarse_index;
                  awaiting_next <= 1'b0;
                end
              end else if (in_run) begin
                in_run <= 1'b0;
                if (start_here != 6'd0 && length_here > best_length) begin
                  run_found      <= 1'b1;
                  run_start      <= start_here;
                  run_end        <= coarse_index - 6'd1;
                  best_length    <= length_here;
                  previous_found <= before_found;
                  previous_index <= before_index;
                  next_found     <= 1'b0;
                  awaiting_next  <= 1'b1;
                end
              end

              coarse_index <= coarse_index + 6'd1;
              if (coarse_index == 6'd63) state <= PICK;
              else                       state <= COARSE_SET;
            end

          PICK:
            if (!run_found) begin
              done  <= 1'b1;
              state <= IDLE;
            end else begin
              target    <= EYE_LEFT;
              low       <= {run_start - 6'd1, 1'b1};
              high      <= {run_start, 1'b0};
              last_pass <= 1'b0;
              state     <= SEARCH;
            end

          // BINARY SEARCH FOR ONE EDGE
          SEARCH:
            if (low == high) begin
              state <= AFTER;
            end else begin
              code    <= middle;
              measure <= 1'b1;
              state   <= SEARCH_WAIT;
            end

          SEARCH_WAIT:
            if (measure_done) begin
              if (last_pass) begin
                if (pass) low  <= middle;
                else      high <= middle - 7'd1;
              end else begin
                if (pass) high <= middle;
                else      low <= middle + 7'd1;
              end
              state <= SEARCH;
            end

          AFTER: begin
            state <= SEARCH;
            case (target)
              EYE_LEFT: begin
                left      <= low;
                target    <= EYE_RIGHT;
                low       <= {run_end, 1'b0};
                high      <= {run_end, 1'b1};
                last_pass <= 1'b1;
              end

              EYE_RIGHT: begin
                right  <= low;
                centre <= 7'(edge_sum >> 1);
                if (next_found) begin
                  target    <= CROSS_RIGHT;
                  low       <= {next_index - 6'd1, 1'b1};
                  high      <= {next_index, 1'b0};
                  last_pass <= 1'b0;
                end else if (previous_found) begin
                  target    <= CROSS_LEFT;
                  low       <= {previous_index, 1'b0};
                  high      <= {previous_index, 1'b1};
                  last_pass <= 1'b1;
                end else begin
                  // Neither error run ends inside the range: take the longer one up to the range end.
                  crossing <= (7'd127 - low >= left) ? 7'd64 + (low >> 1) : (left - 7'd1) >> 1;
                  state    <= FINISH;
                end
              end

              CROSS_RIGHT: begin
                crossing <= half_sum(right, low);
                state    <= FINISH;
              end

              CROSS_LEFT: begin
                crossing <= half_sum(low, left);
                state    <= FINISH;
              end

              REFINE_LEFT: begin
                left      <= low;
                target    <= REFINE_RIGHT;
                low       <= centre;
                high      <= widened_right;
                last_pass <= 1'b1;
              end

              REFINE_RIGHT: begin
                right   <= low;
                centre  <= 7'(edge_sum >> 1);
                code    <= 7'(edge_sum >> 1);
                measure <= 1'b1;
                state   <= VERIFY_WAIT;
              end

              default: state <= IDLE;
            endcase
          end

          VERIFY_WAIT:
            if (measure_done) begin
              found <= pass;
              done  <= 1'b1;
              state <= IDLE;
            end

          FINISH: begin
            code  <= centre;
            found <= 1'b1;
            done  <= 1'b1;
            state <= IDLE;
          end

          default: state <= IDLE;
        endcase
      end
    end

endmodule
