// Offset trim of a lane's two slicers, by ones density on the crossing and by the open band at the eye centre.
module reef_trim (
  input  logic              clk,
  input  logic              reset_n,
  input  logic              cancel,
  input  logic              start,          // density search, clock on the crossing
  input  logic              start_band,     // band search, clock at the eye centre
  input  logic [4:0]        dac_index,      // table entry on dac_step, from reef_dac_scan
  input  logic signed [6:0] dac_minus,      // -dac_index
  input  logic [9:0]        dac_step,       // in 0.5 mV
  input  logic [10:0]       dac_middle,     // dac_step plus the next entry's step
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
  localparam logic [6:0] EVEN_MOST = 7'd39;
  localparam logic [6:0] ODD_MOST  = 7'd40;
  localparam logic [6:0] LEAST     = 7'd24;

  localparam logic signed [7:0] BRACKET = 8'sd4;   // odd slicer's edges searched this far either side

  typedef enum logic [3:0] {
    IDLE, DENSITY, FIX_EVEN, FIX_ODD, SUM_EVEN, HALF_EVEN, SUM_ODD, HALF_ODD,
    BAND_START, BAND_SET, BAND_WAIT, BAND_EDGE, WAIT_EVEN, WAIT_ODD, BAND_RESULT
  } state_t;

  state_t            state;
  logic              upper;                   // density search for s_high
  logic [5:0]        stage;                   // one-hot, from bit 5
  logic signed [5:0] even_value, odd_value;   // trained values
  logic signed [5:0] even_centre;
  logic signed [5:0] probe;
  logic signed [6:0] band_low, band_high;
  logic [1:0]        band_index;              // {odd slicer, upper edge}
  logic              even_at_end;             // an even edge lay at a range end

  logic signed [6:0] edge_low_even, edge_high_even, edge_low_odd, edge_high_odd;
  logic              band_pass;

  assign band_pass      = band_index[1] ? pass_odd : pass_even;

  assign edge_low_even  = signed'(band_edges[6:0]);
  assign edge_high_even = signed'(band_edges[13:7]);
  assign edge_low_odd   = signed'(band_edges[20:14]);
  assign edge_high_odd  = signed'(band_edges[27:21]);

  // DENSITY PROBES
  // Both bounds are successive approximations of -32 + u, so a probe sets one bit of u, the bit in
  // stage. The lower bound starts one code higher, at -31, and gets that code added once its
  // search has ended.
  function automatic logic signed [6:0] with_bit(input logic signed [6:0] value, input logic [5:0] mask);
    return {mask[5] ? 2'b00 : value[6:5], value[4:0] | mask[4:0]};
  endfunction

  logic signed [6:0] probe_even, probe_odd;

  assign probe_even = with_bit(upper ? high_even : low_even, stage);
  assign probe_odd  = with_bit(upper ? high_odd : low_odd, stage);

  // SHARED ADDER
  // Every sum is needed once a measurement, so one adder serves them all in turn.
  logic signed [7:0] add_a, add_b, add_sum;
  logic              add_invert, add_carry;
  logic signed [6:0] add_clamped;             // add_sum limited to -31 .. +31

  assign add_sum     = add_a + (add_invert ? ~add_b : add_b) + 8'(add_carry);
  assign add_clamped = (add_sum > 8'sd31) ? 7'sd31 : (add_sum < -8'sd31) ? -7'sd31 : 7'(add_sum);

  logic              upper_edge;
  logic signed [7:0] low_half;                // band_low >>> 1, rounded toward zero with low_round
  logic              low_round;

  assign upper_edge = band_index[0];

  // odd slicer's bounds, one stage a cycle
  logic shift_step, guess_step, lower_step, upper_step, limit_step;

  assign shift_step = stage[5];   // even edge + odd_value
  assign guess_step = stage[4];   // - even_value, clamped
  assign lower_step = stage[3];
  assign upper_step = stage[2];
  assign limit_step = stage[1];   // band_low against odd_value, then band_high
  assign low_half   = 8'(band_low >>> 1);
  assign low_round  = band_low[6] & band_low[0];

  always_comb begin
    add_a      = 8'(even_value);
    add_b      = 8'sd31;
    add_invert = 1'b0;
    add_carry  = 1'b0;
    case (state)
      FIX_EVEN: begin add_a = 8'(low_even); add_b = '0; add_carry = 1'b1; end
      FIX_ODD:  begin add_a = 8'(low_odd);  add_b = '0; add_carry = 1'b1; end
      SUM_EVEN: begin add_a = 8'(low_even); add_b = 8'(high_even); end
      SUM_ODD:  begin add_a = 8'(low_odd);  add_b = 8'(high_odd); end
      HALF_EVEN, HALF_ODD: begin
        add_a     = low_half;
        add_b     = '0;
        add_carry = low_round;
      end
      BAND_START:
        case (band_index)
          2'd0: begin add_invert = 1'b1; add_carry = 1'b1; end
          2'd1: ;
          default:
            case (1'b1)
              shift_step: begin
                add_a = 8'(upper_edge ? edge_high_even : edge_low_even);
                add_b = 8'(odd_value);
              end
              guess_step: begin
                add_a      = 8'(upper_edge ? band_low : band_high);
                add_b      = 8'(even_value);
                add_invert = 1'b1;
                add_carry  = 1'b1;
              end
              lower_step: begin
                add_a      = 8'(upper_edge ? band_low : band_high);
                add_b      = BRACKET;
                add_invert = !upper_edge;
                add_carry  = !upper_edge;
              end
              upper_step: begin
                add_a      = 8'(upper_edge ? band_low : band_high);
                add_b      = BRACKET - 8'sd1;
                add_invert = upper_edge;
                add_carry  = upper_edge;
              end
              limit_step: begin
                add_a      = upper_edge ? 8'(band_low) : 8'(odd_value);
                add_b      = upper_edge ? 8'(odd_value) : 8'(band_low);
                add_invert = 1'b1;
                add_carry  = 1'b1;
              end
              default: begin
                add_a      = upper_edge ? 8'(band_high) : 8'(odd_value);
                add_b      = upper_edge ? 8'(odd_value) : 8'(band_high);
                add_invert = 1'b1;
                add_carry  = 1'b1;
              end
            endcase
        endcase
      BAND_SET: begin add_a = 8'(band_low); add_b = 8'(band_high); add_carry = upper_edge; end
      BAND_WAIT: begin
        add_a = 8'(probe);
        add_b = upper_edge ? -8'sd1 : 8'sd0;
        add_carry = !upper_edge;
      end
      default: ;
    endcase
  end

  // NEAREST CODE
  // reef_dac_scan presents the table one entry a cycle. The scan first sums the steps of the two
  // edges (S), then counts in one turn of the table the entries m whose middle (step m plus step
  // m + 1) lies below |S|, or at |S| for a negative S. For a table that rises with the magnitude,
  // as the characterised steps do, that count is the magnitude of the code whose step is nearest
  // S / 2, the lower code on a tie, which is what a walk through the table finds. The even
  // slicer's scan runs while the odd edges are measured.
  typedef enum logic [1:0] {SCAN_IDLE, SCAN_CAPTURE, SCAN_RUN} scan_state_t;

  scan_state_t        scan_state;
  logic               scan_odd;               // scanning for the odd slicer
  logic               scan_go;
  logic               got_low, got_high;
  logic               end_on_high;            // the high edge was taken last
  logic signed [12:0] edge_sum;               // S

  logic signed [6:0]  scan_low, scan_high;
  logic               match_low, match_high, take_low, take_high;
  logic [12:0]        scan_term;
  logic               scan_negate;
  logic signed [12:0] scan_sum;
  logic               count_up, count_down;
  logic signed [5:0]  scan_code, scan_next;

  assign scan_low   = scan_odd ? edge_low_odd : edge_low_even;
  assign scan_high  = scan_odd ? edge_high_odd : edge_high_even;
  assign match_low  = scan_low == (scan_low[6] ? dac_minus : signed'({2'b00, dac_index}));
  assign match_high = scan_high == (scan_high[6] ? dac_minus : signed'({2'b00, dac_index}));
  assign take_low   = match_low && !got_low;
  assign take_high  = match_high && !got_high && !take_low;   // one step a cycle

  assign scan_term   = (scan_state == SCAN_RUN) ? {2'b00, dac_middle}
                     : (take_low || take_high) ? {3'b000, dac_step} : '0;
  assign scan_negate = (scan_state == SCAN_RUN) ? !edge_sum[12] : take_low ? scan_low[6] : scan_high[6];

  assign scan_sum   = edge_sum + signed'(scan_negate ? ~scan_term : scan_term) + 13'(scan_negate);
  assign count_up   = !edge_sum[12] && !scan_sum[12] && scan_sum != '0;
  assign count_down = edge_sum[12] && (scan_sum[12] || scan_sum == '0);
  assign scan_code  = scan_odd ? odd_value : even_centre;
  assign scan_next  = scan_code + (count_down ? -6'sd1 : 6'sd1);

  // DRIVEN CODES
  // Values are two's complement inside and sign-magnitude on the outputs.
  function automatic logic [5:0] to_code(input logic signed [5:0] value);
    return {value[5], value[5] ? 5'(-value) : value[4:0]};
  endfunction

  logic density;
  logic signed [5:0] drive_even, drive_odd;

  assign density    = state == DENSITY || state == FIX_EVEN || state == FIX_ODD;
  assign drive_even = density ? 6'(probe_even) : (state == BAND_WAIT && !band_index[1]) ? probe : even_value;
  assign drive_odd  = density ? 6'(probe_odd) : (state == BAND_WAIT && band_index[1]) ? probe : odd_value;
  assign trim_even  = to_code(drive_even);
  assign trim_odd   = to_code(drive_odd);

  // SEARCH
  logic even_found;
  logic odd_found;

  assign even_found = (low_even != 7'sd32) && (high_even != -7'sd32);
  assign odd_found  = (low_odd != 7'sd32) && (high_odd != -7'sd32);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state       <= IDLE;
      upper       <= 1'b0;
      stage       <= '0;
      measure     <= 1'b0;
      done        <= 1'b0;
      fail        <= 1'b0;
      low_even    <= '0;
      high_even   <= '0;
      low_odd     <= '0;
      high_odd    <= '0;
      even_value  <= '0;
      odd_value   <= '0;
      even_centre <= '0;
      probe       <= '0;
      band_low    <= '0;
      band_high   <= '0;
      band_index  <= '0;
      band_edges  <= '0;
      even_at_end <= 1'b0;
      scan_go     <= 1'b0;
    end else begin
      measure <= 1'b0;
      done    <= 1'b0;
      scan_go <= 1'b0;
      if (cancel) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE:
            if (start) begin
              upper     <= 1'b0;
              stage     <= 6'b100000;
              low_even  <= -7'sd32;
              high_even <= -7'sd32;
              low_odd   <= -7'sd32;
              high_odd  <= -7'sd32;
              fail      <= 1'b0;
              measure   <= 1'b1;
              state     <= DENSITY;
            end else if (start_band) begin
              band_index <= '0;
              stage      <= 6'b100000;
              state      <= BAND_START;
            end

          // DENSITY SEARCH
          // The next probe follows from the bounds alone, so it is measured at once.
          DENSITY:
            if (measure_done) begin
              if (!upper) begin
                if (ones_even > EVEN_MOST) low_even <= probe_even;
                if (ones_odd > ODD_MOST)   low_odd  <= probe_odd;
              end else begin
                if (ones_even >= LEAST)    high_even <= probe_even;
                if (ones_odd >= LEAST)     high_odd  <= probe_odd;
              end
              stage <= stage >> 1;
              if (stage[0]) begin
                stage <= 6'b100000;
                upper <= 1'b1;
                if (upper) state <= SUM_EVEN;
                else       state <= FIX_EVEN;
              end
              if (!stage[0] || !upper)
                measure <= 1'b1;
            end

          // The first s_high measurement is already running.
          FIX_EVEN: begin
            low_even <= 7'(add_sum);
            state    <= FIX_ODD;
          end

          FIX_ODD: begin
            low_odd <= 7'(add_sum);
            state   <= DENSITY;
          end

          // trained value (s_low + s_high) / 2, rounded toward zero
          SUM_EVEN: begin
            band_low <= 7'(add_sum);
            state    <= HALF_EVEN;
          end

          HALF_EVEN: begin
            even_value <= even_found ? 6'(add_sum) : 6'sd0;
            state      <= SUM_ODD;
          end

          SUM_ODD: begin
            band_low <= 7'(add_sum);
            state    <= HALF_ODD;
          end

          HALF_ODD: begin
            odd_value <= odd_found ? 6'(add_sum) : 6'sd0;
            fail      <= !(even_found && odd_found);
            done      <= 1'b1;
            state     <= IDLE;
          end

          // BAND EDGES
          // Each edge is the last passing code. The trained value passes at the eye centre, so the
          // even edges are searched between it and the range end, at most 31 codes away. The odd
          // edges are searched within BRACKET of the even ones moved by the difference of the
          // trained values, because both slicers see the same eye.
          BAND_START: begin
            stage <= stage >> 1;
            state <= BAND_SET;
            case (band_index)
              2'd0: begin
                band_low  <= even_value[5] ? -7'sd31 : 7'(add_sum);
                band_high <= 7'(even_value);
              end
              2'd1: begin
                band_low  <= 7'(even_value);
                band_high <= (add_sum > 8'sd31) ? 7'sd31 : 7'(add_sum);
              end
              2'd2:
                if (even_at_end) begin
                  band_low  <= -7'sd31;
                  band_high <= 7'(odd_value);
                end else begin
                  case (1'b1)
                    shift_step: band_high <= 7'(add_sum);
                    guess_step: band_high <= add_clamped;
                    lower_step: band_low  <= (add_sum < -8'sd31) ? -7'sd31 : 7'(add_sum);
                    upper_step: band_high <= 7'(add_sum);
                    limit_step: if (add_sum[7]) band_low <= 7'(odd_value);
                    default: if (add_sum[7]) band_high <= 7'(odd_value);
                  endcase
                  if (!stage[0]) state <= BAND_START;
                end
              default:
                if (even_at_end) begin
                  band_low  <= 7'(odd_value);
                  band_high <= 7'sd31;
                end else begin
                  case (1'b1)
                    shift_step: band_low  <= 7'(add_sum);
                    guess_step: band_low  <= add_clamped;
                    lower_step: band_high <= (add_sum > 8'sd31) ? 7'sd31 : 7'(add_sum);
                    upper_step: band_low  <= 7'(add_sum);
                    limit_step: if (add_sum[7]) band_low <= 7'(odd_value);
                    default: if (add_sum[7]) band_high <= 7'(odd_value);
                  endcase
                  if (!stage[0]) state <= BAND_START;
                end
            endcase
          end

          BAND_SET:
            if (band_low == band_high) begin
              state <= BAND_EDGE;
            end else begin
              probe   <= 6'(add_sum >>> 1);
              measure <= 1'b1;
              state   <= BAND_WAIT;
            end

          BAND_WAIT:
            if (measure_done) begin
              if (band_index[0]) begin
                if (band_pass) band_low  <= 7'(probe);
                else           band_high <= 7'(add_sum);
              end else begin
                if (band_pass) band_high <= 7'(probe);
                else           band_low  <= 7'(add_sum);
              end
              state <= BAND_SET;
            end

          BAND_EDGE: begin
            band_edges[7 * band_index +: 7] <= band_index[0] ? band_low : band_high;
            band_index                      <= band_index + 2'd1;
            stage                           <= 6'b100000;
            state                           <= BAND_START;
            if (band_index == 2'd1) begin
              // An edge at a range end is no edge of the eye, so the slicer keeps its trained value.
              if (edge_low_even == -7'sd31 || band_low == 7'sd31) begin
                even_centre <= even_value;
                even_at_end <= 1'b1;
              end else begin
                even_at_end <= 1'b0;
                scan_go     <= 1'b1;
              end
            end else if (band_index == 2'd3) begin
              if (edge_low_odd == -7'sd31 || band_low == 7'sd31) state <= WAIT_ODD;
              else                                                state <= WAIT_EVEN;
            end
          end

          // The scanner is shared, so the odd slicer's scan waits for the even one's.
          WAIT_EVEN:
            if (scan_state == SCAN_IDLE && !scan_go) begin
              scan_go <= 1'b1;
              state   <= WAIT_ODD;
            end

          WAIT_ODD:
            if (scan_state == SCAN_IDLE && !scan_go)
              state <= BAND_RESULT;

          BAND_RESULT: begin
            even_value <= even_centre;
            done       <= 1'b1;
            state      <= IDLE;
          end

          default: state <= IDLE;
        endcase
      end

      // SCANNER WRITES
      if (!cancel && scan_state == SCAN_CAPTURE && (got_low || take_low) && (got_high || take_high)) begin
        if (scan_odd) odd_value   <= '0;
        else          even_centre <= '0;
      end
      if (!cancel && scan_state == SCAN_RUN && (count_up || count_down)) begin
        if (scan_odd) odd_value   <= scan_next;
        else          even_centre <= scan_next;
      end
    end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      scan_state    <= SCAN_IDLE;
      scan_odd      <= 1'b0;
      got_low       <= 1'b0;
      got_high      <= 1'b0;
      end_on_high   <= 1'b0;
      edge_sum      <= '0;
    end else if (cancel) begin
      scan_state <= SCAN_IDLE;
    end else begin
      case (scan_state)
        SCAN_IDLE:
          if (scan_go) begin
            scan_odd   <= band_index != 2'd2;
            got_low    <= 1'b0;
            got_high   <= 1'b0;
            edge_sum   <= '0;
            scan_state <= SCAN_CAPTURE;
          end

        SCAN_CAPTURE: begin
          edge_sum <= scan_sum;
          got_low  <= got_low | take_low;
          got_high <= got_high | take_high;
          if ((got_low || take_low) && (got_high || take_high)) begin
            end_on_high <= take_high;
            scan_state  <= SCAN_RUN;
          end
        end

        // one turn of the table, until the edge taken last comes round again
        SCAN_RUN:
          if (end_on_high ? match_high : match_low)
            scan_state <= SCAN_IDLE;

        default: scan_state <= SCAN_IDLE;
      endcase
    end

endmodule
