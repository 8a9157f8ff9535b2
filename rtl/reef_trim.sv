// Offset trim of a lane's two slicers by ones density with the clock on the crossing.
module reef_trim (
  input  logic              clk,
  input  logic              reset_n,
  input  logic              cancel,
  input  logic              start,
  output logic              measure,        // start of one window
  input  logic              measure_done,
  input  logic [6:0]        ones_even,      // of 63
  input  logic [6:0]        ones_odd,       // of 64
  output logic [5:0]        trim_even,
  output logic [5:0]        trim_odd,
  output logic              done,
  output logic              fail,
  output logic signed [6:0] low_even,
  output logic signed [6:0] high_even,
  output logic signed [6:0] low_odd,
  output logic signed [6:0] high_odd
);

  // DENSITY LIMITS
  // At most 5/8 and at least 3/8 of the slicer's bits in the window.
  localparam logic [6:0] EVEN_MOST  = 7'd39;
  localparam logic [6:0] ODD_MOST   = 7'd40;
  localparam logic [6:0] LEAST      = 7'd24;
  localparam logic [2:0] STEPS      = 3'd6;

  typedef enum logic [2:0] {IDLE, SET, WAIT, FINISH, RESULT} state_t;

  state_t            state;
  logic              upper;                 // searching s_high
  logic [2:0]        step;
  logic signed [6:0] even_low_bound, even_high_bound;
  logic signed [6:0] odd_low_bound, odd_high_bound;

  // Bit 5 of a value from -31 to +31 repeats the sign, so it is not read.
  /* verilator lint_off UNUSEDSIGNAL */
  function automatic logic [5:0] to_code(input logic signed [6:0] value);
    return {value[6], value[6] ? ~value[4:0] + 5'd1 : value[4:0]};
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */

  function automatic logic signed [6:0] middle(input logic signed [6:0] low, input logic signed [6:0] high,
                                               input logic round_up);
    logic signed [7:0] sum;
    sum = 8'(low) + 8'(high) + (round_up ? 8'sd1 : 8'sd0);
    return 7'(sum >>> 1);
  endfunction

  function automatic logic signed [6:0] toward_zero_half(input logic signed [6:0] low,
                                                         input logic signed [6:0] high);
    logic signed [6:0] sum;
    sum = low + high;
    return sum[6] ? -((-sum) >>> 1) : (sum >>> 1);
  endfunction

  logic signed [6:0] even_middle;
  logic signed [6:0] odd_middle;

  assign even_middle = middle(even_low_bound, even_high_bound, upper);
  assign odd_middle  = middle(odd_low_bound, odd_high_bound, upper);

  // SEARCH
  logic even_found;
  logic odd_found;

  assign even_found = (low_even != 7'sd32) && (high_even != -7'sd32);
  assign odd_found  = (low_odd != 7'sd32) && (high_odd != -7'sd32);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state           <= IDLE;
      upper           <= 1'b0;
      step            <= '0;
      even_low_bound  <= '0;
      even_high_bound <= '0;
      odd_low_bound   <= '0;
      odd_high_bound  <= '0;
      measure         <= 1'b0;
      trim_even       <= '0;
      trim_odd        <= '0;
      done            <= 1'b0;
      fail            <= 1'b0;
      low_even        <= '0;
      high_even       <= '0;
      low_odd         <= '0;
      high_odd        <= '0;
    end else begin
      measure <= 1'b0;
      done    <= 1'b0;
      if (cancel) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE:
            if (start) begin
              upper           <= 1'b0;
              step            <= '0;
              even_low_bound  <= -7'sd31;
              even_high_bound <= 7'sd32;
              odd_low_bound   <= -7'sd31;
              odd_high_bound  <= 7'sd32;
              fail            <= 1'b0;
              state           <= SET;
            end

          SET: begin
            trim_even <= to_code(even_middle);
            trim_odd  <= to_code(odd_middle);
            measure   <= 1'b1;
            state     <= WAIT;
          end

          WAIT:
            if (measure_done) begin
              if (!upper) begin
                if (ones_even <= EVEN_MOST) even_high_bound <= even_middle;
                else                        even_low_bound  <= even_middle + 7'sd1;
                if (ones_odd <= ODD_MOST)   odd_high_bound  <= odd_middle;
                else                        odd_low_bound   <= odd_middle + 7'sd1;
              end else begin
                if (ones_even >= LEAST)     even_low_bound  <= even_middle;
                else                        even_high_bound <= even_middle - 7'sd1;
                if (ones_odd >= LEAST)      odd_low_bound   <= odd_middle;
                else                        odd_high_bound  <= odd_middle - 7'sd1;
              end
              step  <= step + 3'd1;
              if (step == STEPS - 3'd1) state <= FINISH;
              else                      state <= SET;
            end

          FINISH:
            if (!upper) begin
              low_even        <= even_low_bound;
              low_odd         <= odd_low_bound;
              upper           <= 1'b1;
              step            <= '0;
              even_low_bound  <= -7'sd32;
              even_high_bound <= 7'sd31;
              odd_low_bound   <= -7'sd32;
              odd_high_bound  <= 7'sd31;
              state           <= SET;
            end else begin
              high_even <= even_low_bound;
              high_odd  <= odd_low_bound;
              state     <= RESULT;
            end

          RESULT: begin
            trim_even <= even_found ? to_code(toward_zero_half(low_even, high_even)) : 6'd0;
            trim_odd  <= odd_found ? to_code(toward_zero_half(low_odd, high_odd)) : 6'd0;
            fail      <= !(even_found && odd_found);
            done      <= 1'b1;
            state     <= IDLE;
          end

          default: state <= IDLE;
        endcase
      end
    end

endmodule
