// Offset trim of a lane's two slicers, by ones density on the crossing and by the open band at the eye centre.
module reef_trim (
  input  logic              clk,
  input  logic              reset_n,
  input  logic              cancel,
  input  logic              start,          // density search, clock on the crossing
  input  logic              start_band,     // band search, clock at the eye centre
  input  logic [319:0]      dac_table,      // trim step m at bits 10m+9 .. 10m, in 0.5 mV
  output logic              measure,        // start of one measurement
  input  logic              measure_done,
  input  logic [6:0]        ones_even,      // of 63
  input  logic [6:0]        ones_odd,       // of 64
  input  logic              pass_even,
  input  logic              pass_odd,
  output logic [5:0]        trim_even,
  output logic [5:0]        trim_odd,
  output logic              done,
  output logic              fail,
  output logic signed [6:0] low_even,
  output logic signed [6:0] high_even,
  output logic signed [6:0] low_odd,
  output logic signed [6:0] high_odd,
  output logic [27:0]       band_edges      // {high odd, low odd, high even, low even}
);

  // DENSITY LIMITS
  // At most 5/8 and at least 3/8 of the slicer's bits in the window.
  localparam logic [6:0] EVEN_MOST  = 7'd39;
  localparam logic [6:0] ODD_MOST   = 7'd40;
  localparam logic [6:0] LEAST      = 7'd24;
  localparam logic [2:0] STEPS      = 3'd6;

  localparam logic signed [6:0] BRACKET = 7'sd4;   // odd slicer's edges searched this far either side

  typedef enum logic [3:0] {
    IDLE, SET, WAIT, FINISH, RESULT, BAND_START, BAND_SET, BAND_WAIT, BAND_EDGE, SUM_LOW, SUM_HIGH,
    NEAREST_DOWN, NEAREST_UP, BAND_RESULT
  } state_t;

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

  // BAND SEARCH
  // At the eye centre every code inside the open band passes and the band is about 35 codes wide.
  // Its centre is taken in mV through the trim DAC's table, because a midpoint in codes carries the
  // DAC's nonlinearity over that span (12 mV at tt). One slicer searches while the other stays at
  // its value, because a slicer outside its band can corrupt the checker's seed and with it the
  // other slicer's count.
  logic [1:0]        band_index;              // {odd slicer, upper edge}
  logic signed [6:0] even_value, odd_value;   // trained values
  logic signed [6:0] band_low, band_high;
  logic signed [6:0] band_value;
  logic signed [6:0] band_probe;
  logic              band_pass;
  logic signed [6:0] band_guess;              // odd edge expected from the even one
  logic signed [7:0] guess_sum;

  assign band_value = band_index[1] ? odd_value : even_value;
  assign band_probe = middle(band_low, band_high, band_index[0]);
  assign band_pass  = band_index[1] ? pass_odd : pass_even;
  assign guess_sum  = 8'(signed'(band_index[0] ? band_edges[13:7] : band_edges[6:0])) + 8'(odd_value)
                    - 8'(even_value);
  assign band_guess = (guess_sum > 8'sd31) ? 7'sd31 : (guess_sum < -8'sd31) ? -7'sd31 : 7'(guess_sum);

  function automatic logic signed [6:0] larger(input logic signed [6:0] a, input logic signed [6:0] b);
    return (a > b) ? a : b;
  endfunction

  function automatic logic signed [6:0] smaller(input logic signed [6:0] a, input logic signed [6:0] b);
    return (a < b) ? a : b;
  endfunction

  // threshold step of a signed value in 0.5 mV, odd about 0
  function automatic logic signed [11:0] step_of(input logic [319:0] table_bits,
                                                  input logic signed [6:0] value);
    logic [4:0]        magnitude;
    logic signed [11:0] entry;
    magnitude = value[6] ? 5'(-value) : value[4:0];
    entry     = 12'(table_bits[10 * magnitude +: 10]);
    return value[6] ? -entry : entry;
  endfunction

  // NEAREST CODE
  // The table is read through one port, a code a cycle: the two edge steps are summed, then walk
  // moves down until its step is at most half the sum and up until the next step is above it.
  logic signed [6:0]  walk;
  logic signed [6:0]  walk_next;
  logic signed [6:0]  lookup;
  logic signed [11:0] looked_up;
  logic signed [11:0] walk_step;              // step of walk while walking up
  logic signed [12:0] band_sum;               // sum of the two edge steps
  logic signed [6:0]  even_centre;
  logic               even_at_end;            // an even edge lay at a range end
  logic signed [6:0]  lower_edge;             // of the slicer whose upper edge was just found
  logic               odd_done;               // both odd edges found, once band_index has moved on

  assign lower_edge = band_index[1] ? 7'(signed'(band_edges[20:14])) : 7'(signed'(band_edges[6:0]));
  assign odd_done   = band_index == 2'd0;
  assign walk_next  = (walk == 7'sd31) ? walk : walk + 7'sd1;

  logic [6:0]        low_edge_bits, high_edge_bits;
  logic signed [6:0] sum_edge;

  assign low_edge_bits  = odd_done ? band_edges[20:14] : band_edges[6:0];
  assign high_edge_bits = odd_done ? band_edges[27:21] : band_edges[13:7];
  assign sum_edge       = signed'(state == SUM_LOW ? low_edge_bits : high_edge_bits);
  assign lookup   = (state == SUM_LOW || state == SUM_HIGH) ? sum_edge
                  : (state == NEAREST_UP) ? walk_next : walk;

  assign looked_up = step_of(dac_table, lookup);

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
      band_index      <= '0;
      band_edges      <= '0;
      even_value      <= '0;
      odd_value       <= '0;
      band_low        <= '0;
      band_high       <= '0;
      band_sum        <= '0;
      walk            <= '0;
      walk_step       <= '0;
      even_centre     <= '0;
      even_at_end     <= 1'b0;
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
            end else if (start_band) begin
              band_index <= '0;
              state      <= BAND_START;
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
            even_value <= even_found ? toward_zero_half(low_even, high_even) : 7'sd0;
            odd_value  <= odd_found ? toward_zero_half(low_odd, high_odd) : 7'sd0;
            trim_even  <= even_found ? to_code(toward_zero_half(low_even, high_even)) : 6'd0;
            trim_odd   <= odd_found ? to_code(toward_zero_half(low_odd, high_odd)) : 6'd0;
            fail       <= !(even_found && odd_found);
            done       <= 1'b1;
            state      <= IDLE;
          end

          // BAND EDGES
          // Each edge is the last passing code. The trained value passes at the eye centre, so the
          // even edges are searched between it and the range end, at most 31 codes away. The odd
          // edges are searched within BRACKET of the even ones moved by the difference of the
          // trained values, because both slicers see the same eye.
          BAND_START: begin
            case (band_index)
              2'b00: begin
                band_low  <= larger(even_value - 7'sd31, -7'sd31);
                band_high <= even_value;
              end
              2'b01: begin
                band_low  <= even_value;
                band_high <= smaller(even_value + 7'sd31, 7'sd31);
              end
              2'b10: begin
                band_low  <= even_at_end ? -7'sd31 : smaller(larger(band_guess - BRACKET, -7'sd31), odd_value);
                band_high <= even_at_end ? odd_value : smaller(band_guess + BRACKET - 7'sd1, odd_value);
              end
              default: begin
                band_low  <= even_at_end ? odd_value : larger(band_guess - BRACKET + 7'sd1, odd_value);
                band_high <= even_at_end ? 7'sd31 : larger(smaller(band_guess + BRACKET, 7'sd31), odd_value);
              end
            endcase
            state <= BAND_SET;
          end

          BAND_SET:
            if (band_low >= band_high) begin
              state <= BAND_EDGE;
            end else begin
              trim_even <= to_code(band_index[1] ? even_value : band_probe);
              trim_odd  <= to_code(band_index[1] ? band_probe : odd_value);
              measure   <= 1'b1;
              state     <= BAND_WAIT;
            end

          BAND_WAIT:
            if (measure_done) begin
              if (band_index[0]) begin
                if (band_pass) band_low  <= band_probe;
                else           band_high <= band_probe - 7'sd1;
              end else begin
                if (band_pass) band_high <= band_probe;
                else           band_low  <= band_probe + 7'sd1;
              end
              state <= BAND_SET;
            end

          BAND_EDGE: begin
            band_edges[7 * band_index +: 7] <= band_index[0] ? band_low : band_high;
            band_index                      <= band_index + 2'd1;
            if (!band_index[0]) begin
              state <= BAND_START;
            end else if (lower_edge == -7'sd31 || band_low == 7'sd31) begin
              // An edge at a range end is no edge of the eye, so the slicer keeps its trained value.
              if (!band_index[1]) begin
                even_centre <= even_value;
                even_at_end <= 1'b1;
                state       <= BAND_START;
              end else begin
                walk  <= odd_value;
                state <= BAND_RESULT;
              end
            end else begin
              // both edges known: walk from the trained value toward the centre
              walk <= band_value;
              if (!band_index[1])
                even_at_end <= 1'b0;
              state <= SUM_LOW;
            end
          end

          SUM_LOW: begin
            band_sum <= 13'(looked_up);
            state    <= SUM_HIGH;
          end

          SUM_HIGH: begin
            band_sum <= band_sum + 13'(looked_up);
            state    <= NEAREST_DOWN;
          end

          NEAREST_DOWN:
            if (13'(looked_up) * 13'sd2 > band_sum && walk != -7'sd31) begin
              walk <= walk - 7'sd1;
            end else begin
              walk_step <= looked_up;
              state     <= NEAREST_UP;
            end

          // walk and walk_next now bracket the centre unless the walk has to go further up
          NEAREST_UP:
            if (13'(looked_up) * 13'sd2 <= band_sum && walk != 7'sd31) begin
              walk      <= walk_next;
              walk_step <= looked_up;
            end else begin
              if (band_sum - 13'(walk_step) * 13'sd2 > 13'(looked_up) * 13'sd2 - band_sum) begin
                if (odd_done) walk        <= walk_next;
                else          even_centre <= walk_next;
              end else if (!odd_done) begin
                even_centre <= walk;
              end
              if (odd_done) state <= BAND_RESULT;
              else          state <= BAND_START;
            end

          BAND_RESULT: begin
            even_value <= even_centre;
            odd_value  <= walk;
            trim_even  <= to_code(even_centre);
            trim_odd   <= to_code(walk);
            done       <= 1'b1;
            state      <= IDLE;
          end

          default: state <= IDLE;
        endcase
      end
    end

endmodule
