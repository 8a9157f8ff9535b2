// Offset trim of a lane's two slicers: ones density on the crossing, then the open band near the eye edges.
module reef_trim (
  input  logic              clk,
  input  logic              reset_n,
  input  logic              cancel,
  input  logic              start,          // density search, clock on the crossing
  input  logic              start_band,     // band search, clock near the eye edges
  output logic              measure,        // start of one measurement
  input  logic              measure_done,
  input  logic [6:0]        ones_even,      // of 63
  input  logic [6:0]        ones_odd,       // of 64
  input  logic [15:0]       errors_even,
  input  logic [15:0]       errors_odd,
  output logic [5:0]        trim_even,
  output logic [5:0]        trim_odd,
  output logic              done,
  output logic              fail,
  output logic signed [6:0] low_even,
  output logic signed [6:0] high_even,
  output logic signed [6:0] low_odd,
  output logic signed [6:0] high_odd,
  output logic              band_far,       // clock on the far side of the eye centre from the crossing
  output logic [27:0]       band_near_edges,    // {high odd, low odd, high even, low even}
  output logic [27:0]       band_far_edges
);

  // DENSITY LIMITS
  // At most 5/8 and at least 3/8 of the slicer's bits in the window.
  localparam logic [6:0] EVEN_MOST  = 7'd39;
  localparam logic [6:0] ODD_MOST   = 7'd40;
  localparam logic [6:0] LEAST      = 7'd24;
  localparam logic [2:0] STEPS      = 3'd6;

  typedef enum logic [3:0] {
    IDLE, SET, WAIT, FINISH, RESULT, BAND_START, BAND_SET, BAND_WAIT, BAND_EDGE, BAND_RESULT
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
  // The open band is searched at two phases near the eye edges, where it is a few codes wide,
  // because its centre there stays within a few mV of the centre at the sampling phase, and a
  // narrow band keeps the trim DAC's nonlinearity out of the midpoint. One slicer searches while
  // the other stays at its value, because a slicer outside its band can corrupt the checker's
  // seed and with it the other slicer's count.
  localparam logic signed [6:0] BAND_REACH = 7'sd15;
  localparam logic [15:0]       BAND_ERRORS = 16'd3;

  logic [2:0]        band_index;              // {far phase, odd slicer, upper edge}
  logic [55:0]       band_edges;
  logic signed [6:0] even_value, odd_value;   // trained values
  logic signed [6:0] band_low, band_high;
  logic signed [6:0] band_start_value;
  logic signed [6:0] band_probe;
  logic              band_pass;

  assign band_start_value = band_index[1] ? odd_value : even_value;
  assign band_probe       = middle(band_low, band_high, band_index[0]);
  assign band_pass        = band_index[1] ? (errors_odd <= BAND_ERRORS && ones_odd >= LEAST && ones_odd <= ODD_MOST)
                                          : (errors_even <= BAND_ERRORS && ones_even >= LEAST && ones_even <= EVEN_MOST);
  assign band_far        = band_index[2];
  assign band_near_edges  = band_edges[27:0];
  assign band_far_edges   = band_edges[55:28];

  function automatic logic signed [8:0] edge_at(input logic [55:0] edges, input int index);
    return 9'(signed'(edges[7*index +: 7]));
  endfunction

  // mean of the four edges of a slicer, rounded to the nearest code
  function automatic logic signed [6:0] band_centre(input logic [55:0] edges, input int first);
    logic signed [8:0] sum;
    sum = edge_at(edges, first) + edge_at(edges, first + 1) + edge_at(edges, first + 4)
        + edge_at(edges, first + 5) + 9'sd2;
    return 7'(sum >>> 2);
  endfunction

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
              fail       <= 1'b0;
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
          // Each edge is the last passing code, found by bisection from the trained value, which
          // passes inside the eye, toward BAND_REACH codes away.
          BAND_START: begin
            if (band_index[0]) begin
              band_low  <= band_start_value;
              band_high <= (band_start_value > 7'sd31 - BAND_REACH) ? 7'sd31 : band_start_value + BAND_REACH;
            end else begin
              band_low  <= (band_start_value < BAND_REACH - 7'sd31) ? -7'sd31 : band_start_value - BAND_REACH;
              band_high <= band_start_value;
            end
            state <= BAND_SET;
          end

          BAND_SET:
            if (band_low == band_high) begin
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
            band_edges[7 * band_index +: 7] <= band_low;
            band_index                      <= band_index + 3'd1;
            state                           <= (band_index == 3'd7) ? BAND_RESULT : BAND_START;
          end

          BAND_RESULT: begin
            even_value <= band_centre(band_edges, 0);
            odd_value  <= band_centre(band_edges, 2);
            trim_even  <= to_code(band_centre(band_edges, 0));
            trim_odd   <= to_code(band_centre(band_edges, 2));
            done       <= 1'b1;
            state      <= IDLE;
          end

          default: state <= IDLE;
        endcase
      end
    end

endmodule
