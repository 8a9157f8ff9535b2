// Search engine shared by the lanes: every lane holds its next codes for each outcome of its measurement, and a pipeline prepares them while the measurement runs.
module reef_engine #(parameter int LANES = 16) (
  input  logic                 clk,
  input  logic                 reset_n,
  input  logic                 enable,          // 125 MHz enable, high one logic_clk cycle in two
  input  logic [2:0]           step,            // held while any lane searches
  input  logic [LANES-1:0]     search,          // lane is in a search step
  input  logic [LANES-1:0]     zero_codes,      // lane is in its release
  input  logic [319:0]         dac_table,       // trim step m at bits 10m+9 .. 10m, in 0.5 mV

  // MEASUREMENTS
  input  logic [LANES-1:0]     result_ready,    // result held
  input  logic [LANES-1:0]     errors_even,     // the window had an even error
  input  logic [LANES-1:0]     errors_odd,
  input  logic [LANES-1:0]     window_fail,
  input  logic [LANES*6-1:0]   density,         // reef_pkg::density_t of each lane's last window
  output logic [LANES-1:0]     measure,         // start a measurement, one enable edge
  output logic [LANES*2-1:0]   measure_windows, // 127-bit windows less one, with measure
  output logic [LANES-1:0]     consume,         // result taken

  // PER LANE
  output logic [LANES-1:0]     done,
  output logic [LANES-1:0]     failed,
  output logic [LANES*7-1:0]   deskew,
  output logic [LANES*6-1:0]   trim_even,       // sign and magnitude
  output logic [LANES*6-1:0]   trim_odd,
  output logic [LANES*21-1:0]  eye,             // {crossing, right, left}
  output logic [LANES*12-1:0]  trim_values,     // {odd, even} from the density search
  output logic [LANES*28-1:0]  band_edges,      // {high odd, low odd, high even, low even}
  output logic [LANES-1:0]     results_valid    // results cleared by a training since reset
);

  import reef_pkg::*;

  // The lanes' search levels come from flops that load every cycle. Taken again on the enable, they
  // leave every path behind them two periods long. A level holds for a whole step.
  logic [LANES-1:0] searching;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)     searching <= '0;
    else if (enable) searching <= search;

  localparam int LANE_BITS = $clog2(LANES);

  // MODES
  // A lane in a measuring mode has a measurement running and takes its result. A lane in a
  // passing mode has none, and needs one pass of the pipeline to go on.
  typedef enum logic [3:0] {
    IDLE, START, SWEEP, PICK, EDGE, EDGE_END, VERIFY, DENSITY,
    BAND_SETUP, BAND, NEAR_SUM, NEAR_COUNT, NEAR_CODE, DONE
  } mode_t;

  typedef enum logic [2:0] {
    EYE_LEFT, EYE_RIGHT, CROSS_RIGHT, CROSS_LEFT, REFINE_LEFT, REFINE_RIGHT
  } target_t;

  // Which flags of a result choose the next codes.
  typedef enum logic [2:0] {
    BY_PASS, BY_HIGH, BY_ENOUGH, BY_EVEN, BY_ODD
  } judge_t;

  // SEARCH STATE
  // One view a search. The edge searches take run_end, next and prior from the sweep, so these
  // lie at the same bits in both views.
  typedef struct packed {
    logic [5:0] run_end;      // last swept index of the widest run
    logic [6:0] next;         // {found, index} first passing swept code after it
    logic [6:0] prior;       // {found, index} last passing swept code before it
    logic [1:0] attempt;
    logic [5:0] index;        // swept code / 2
    logic       in_run;
    logic [5:0] start;        // of the run under way
    logic [6:0] last;         // {found, index} last passing swept code
    logic [6:0] previous;     // last, when the run under way started
    logic [6:0] dense_even;   // windows with more ones than zeros
    logic [6:0] dense_odd;
    logic       run_found;
    logic [5:0] run_start;
    logic       awaiting;     // next not found yet
    logic       seen_even;    // the slicer passed somewhere
    logic       seen_odd;
  } sweep_t;

  localparam int STATE_BITS = $bits(sweep_t);

  typedef struct packed {
    logic [5:0] run_end;
    logic [6:0] next;
    logic [6:0] prior;
    target_t    target;
    logic [6:0] low;          // the edge lies in low .. high
    logic [6:0] high;
    logic [STATE_BITS-38:0] unused;
  } edge_t;

  typedef struct packed {
    logic signed [6:0] low_even;   // successive approximations of -32 + u
    logic signed [6:0] high_even;
    logic signed [6:0] low_odd;
    logic signed [6:0] high_odd;
    logic              upper;      // on the high bounds
    logic [2:0]        stage;      // bit of u under test
    logic [STATE_BITS-33:0] unused;
  } density_state_t;

  typedef enum logic [1:0] {
    NO_STEP, SUM_STEP, COUNT_STEP, CODE_STEP
  } near_step_t;

  typedef struct packed {
    logic [1:0]         index;       // low even, high even, low odd, high odd
    logic               even_kept;   // an even edge at a range end: the trained value stays
    logic               odd_kept;
    logic               near_odd;    // nearest code of the odd slicer
    logic signed [6:0]  low;         // the edge lies in low .. high
    logic signed [6:0]  high;
    logic signed [12:0] sum;         // of the edges' signed table steps
    logic [4:0]         count;       // table middles below |sum|
    near_step_t         even_step;   // of the even slicer's nearest code, run beside the odd edges
    logic               even_done;
    logic signed [5:0]  even_code;
    logic [STATE_BITS-47:0] unused;
  } band_t;

  typedef union packed {
    sweep_t         sweep;
    edge_t          edges;
    density_state_t dens;
    band_t          band;
  } search_t;

  // LANE STATE
  typedef struct packed {
    logic [6:0]        deskew;
    logic [5:0]        trim_even;     // sign and magnitude, as driven
    logic [5:0]        trim_odd;
  } codes_t;

  typedef struct packed {
    logic [6:0]        left;
    logic [6:0]        right;
    logic [6:0]        crossing;
    logic signed [5:0] value_even;
    logic signed [5:0] value_odd;
    logic signed [6:0] edge_low_even;
    logic signed [6:0] edge_high_even;
    logic signed [6:0] edge_low_odd;
    logic signed [6:0] edge_high_odd;
  } results_t;

  // Next codes for each outcome of the running measurement. The deskew searches change the
  // deskew code and the trim searches the trim codes, so one pair of fields serves both.
  typedef struct packed {
    judge_t            judge;
    logic [1:0]        go;            // a measurement follows
    logic [1:0]        triple;          // with three windows, else two in the band search
    logic [1:0][6:0]   first;         // deskew, or the even trim
    logic [1:0][5:0]   second;        // the odd trim
  } next_t;

  // Outcome of the last result: the deciding pass, each slicer's flag, and the dense flags that
  // the sweep counts.
  typedef struct packed {
    logic decide;
    logic even;
    logic odd;
    logic dense_even;
    logic dense_odd;
  } outcome_t;

  typedef struct packed {
    mode_t    mode;
    logic     failed;
    codes_t   codes;
    search_t  state;
    outcome_t outcome;
  } stored_t;

  typedef struct packed {
    stored_t  stored;
    results_t results;
  } lane_t;


  lane_t    [LANES-1:0] lane;
  logic     [LANES-1:0] queued;        // waits for a pass

  function automatic logic measuring(input mode_t mode);
    return mode == SWEEP || mode == EDGE || mode == VERIFY || mode == DENSITY || mode == BAND;
  endfunction

  function automatic logic [1:0] windows_of(input judge_t judge, input logic [1:0] triple, input logic decide);
    if (judge == BY_EVEN || judge == BY_ODD) return triple[decide] ? 2'd2 : 2'd1;
    return 2'd0;
  endfunction

  // CODES
  function automatic logic [5:0] to_code(input logic signed [5:0] value);
    return {value[5], value[5] ? 5'(-value) : value[4:0]};
  endfunction

  function automatic logic [4:0] magnitude(input logic signed [6:0] value);
    return value[6] ? 5'(-value) : value[4:0];
  endfunction

  // A slicer that never passed in the sweep is tried at +-h/2, first on the side its ones point to.
  function automatic logic [5:0] next_retry(input logic [5:0] current, input logic dense);
    if (current == 6'd0) return dense ? 6'b010000 : 6'b110000;
    return {!current[5], current[4:0]};
  endfunction

  // Density probes: both bounds are successive approximations of -32 + u, and a probe sets bit
  // `stage` of u.
  function automatic logic signed [6:0] with_bit(input logic signed [6:0] value, input logic [2:0] stage);
    logic [5:0] mask;
    mask = 6'd1 << stage;
    return {mask[5] ? 2'b00 : value[6:5], value[4:0] | mask[4:0]};
  endfunction

  function automatic logic signed [5:0] half_toward_zero(input logic signed [7:0] sum);
    return 6'((sum >>> 1) + 8'(sum[7] & sum[0]));
  endfunction

  function automatic logic signed [6:0] clamp31(input logic signed [7:0] value);
    return (value > 8'sd31) ? 7'sd31 : (value < -8'sd31) ? -7'sd31 : 7'(value);
  endfunction

  function automatic logic [6:0] middle(input logic [6:0] low, input logic [6:0] high, input logic up);
    return 7'((8'(low) + 8'(high) + 8'(up)) >> 1);
  endfunction

  function automatic logic signed [6:0] band_middle(input logic signed [6:0] low, input logic signed [6:0] high,
                                                    input logic up);
    logic signed [7:0] sum;
    sum = 8'(low) + 8'(high) + (up ? 8'sd1 : 8'sd0);
    return 7'(sum >>> 1);
  endfunction

  // The edge searches after EYE_RIGHT, CROSS_LEFT and REFINE_RIGHT look for the last passing code,
  // the others for the first.
  function automatic logic last_passing(input target_t target);
    return target == EYE_RIGHT || target == CROSS_LEFT || target == REFINE_RIGHT;
  endfunction

  // MEASUREMENT RESULTS
  // At its result a lane whose next codes are ready takes them and starts its next measurement
  // in the same enable edge. Take, pick and write-back are acted on at enable edges only, and the
  // enable is kept out of their logic, which stays on two-period paths. A result that comes before its next codes waits for them.
  logic [LANES-1:0] take;
  logic [LANES-1:0] pick_one;          // lane entering the pipeline, zero for none
  logic [LANES-1:0] read_one, update_one, bounds_one, probe_one;   // lane in each stage
  lane_t            after;             // the lane in the update stage, updated
  logic [LANES-1:0] write_one;         // lane written by the pipeline, zero for none
  lane_t            written;
  next_t            written_next;
  logic             written_queue, written_start;
  logic             recirculate;        // the written lane goes straight back to the read stage
  logic [1:0]       written_windows;

  for (genvar l = 0; l < LANES; l++) begin : lanes
    stored_t  stored;
    results_t results;
    next_t    next;                   // codes for each outcome of the running measurement
    logic     ready_next;             // next holds them
    density_t flags;
    logic     pass, pass_even, pass_odd;
    outcome_t outcome;
    logic     decide, chosen_even, chosen_odd, go;

    assign lane[l]   = {stored, results};
    assign flags     = density_t'(density[6*l +: 6]);
    assign pass      = !errors_even[l] && !errors_odd[l] && !window_fail[l];
    assign pass_even = !errors_even[l] && flags.enough_even && !flags.high_even;
    assign pass_odd  = !errors_odd[l] && flags.enough_odd && !flags.high_odd;

    always_comb begin
      case (next.judge)
        BY_HIGH:   outcome = {1'b0, flags.high_even, flags.high_odd, flags.dense_even, flags.dense_odd};
        BY_ENOUGH: outcome = {1'b0, flags.enough_even, flags.enough_odd, flags.dense_even, flags.dense_odd};
        BY_EVEN:   outcome = {pass_even, pass_even, pass_odd, flags.dense_even, flags.dense_odd};
        BY_ODD:    outcome = {pass_odd, pass_even, pass_odd, flags.dense_even, flags.dense_odd};
        default:   outcome = {pass, pass_even, pass_odd, flags.dense_even, flags.dense_odd};
      endcase
    end

    assign decide      = outcome.decide;
    assign chosen_even = outcome.even;
    assign chosen_odd  = outcome.odd;
    // The density search goes on whatever either slicer gives.
    assign go          = (next.judge == BY_HIGH || next.judge == BY_ENOUGH) ? next.go[0] : decide ? next.go[1] : next.go[0];
    assign take[l]     = searching[l] && measuring(stored.mode) && result_ready[l] && ready_next;

    always_ff @(posedge clk or negedge reset_n)
      if (!reset_n) begin
        stored           <= '0;
        next             <= '0;
        ready_next       <= 1'b0;
        queued[l]        <= 1'b0;
        results_valid[l] <= 1'b0;
      end else if (enable) begin
        if (take[l]) begin
          stored.outcome <= outcome;
          ready_next     <= 1'b0;
          queued[l]      <= 1'b1;
          if (go)
            case (next.judge)
              BY_PASS: stored.codes.deskew <= decide ? next.first[1] : next.first[0];
              BY_EVEN: stored.codes.trim_even <= decide ? next.first[1][5:0] : next.first[0][5:0];
              BY_ODD:  stored.codes.trim_odd <= decide ? next.second[1] : next.second[0];
              default: begin
                stored.codes.trim_even <= chosen_even ? next.first[1][5:0] : next.first[0][5:0];
                stored.codes.trim_odd  <= chosen_odd ? next.second[1] : next.second[0];
              end
            endcase
        end

        if (pick_one[l])
          queued[l] <= 1'b0;

        if (write_one[l]) begin
          stored.mode   <= written.stored.mode;
          stored.failed <= written.stored.failed;
          stored.codes  <= written.stored.codes;
          stored.state  <= written.stored.state;
          next          <= written_next;
          ready_next    <= measuring(written.stored.mode);
          queued[l]     <= 1'b0;
          if (stored.mode == START && written.stored.mode == SWEEP) results_valid[l] <= 1'b1;
        end

        if (zero_codes[l])
          stored.codes <= '0;

        // A lane leaves its search at once when its step ends, and whatever it was waiting for is
        // dropped with it: its pass through the pipeline, its next codes and its result.
        if (!searching[l]) begin
          stored.mode   <= IDLE;
          stored.failed <= 1'b0;
          ready_next    <= 1'b0;
          queued[l]     <= 1'b0;
        end else if (stored.mode == IDLE) begin
          stored.mode <= START;
          queued[l]   <= 1'b1;
        end
      end

    // Results are written only by the pipeline and cleared at the start of a deskew step, so they
    // need no reset and are read as valid from then on.
    always_ff @(posedge clk)
      if (enable && write_one[l]) results <= written.results;

    assign measure[l]                = take[l] ? go : write_one[l] && written_start;
    assign measure_windows[2*l +: 2] = take[l] ? windows_of(next.judge, next.triple, decide) : written_windows;
    assign consume[l]                = take[l];

    assign done[l]                 = stored.mode == DONE;
    assign failed[l]               = stored.failed;
    assign deskew[7*l +: 7]        = stored.codes.deskew;
    assign trim_even[6*l +: 6]     = stored.codes.trim_even;
    assign trim_odd[6*l +: 6]      = stored.codes.trim_odd;
    assign eye[21*l +: 21]         = {results.crossing, results.right, results.left};
    assign trim_values[12*l +: 12] = {results.value_odd, results.value_even};
    assign band_edges[28*l +: 28]  = {results.edge_high_odd, results.edge_low_odd, results.edge_high_even,
                                      results.edge_low_even};
  end

  // PIPELINE
  // A lane that waits for a pass enters it at an enable edge, chosen in rotation. Its state is
  // read in the first stage, updated by its outcome in the second, and its next codes for both
  // outcomes of the measurement that then runs are found in the third and fourth, at whose end
  // they are written back. Each stage holds one lane and passes it on at every enable edge. A
  // lane held in the pipeline is not picked again, and a lane that leaves its search is dropped
  // from every stage.
  logic [LANE_BITS-1:0] last_pick;
  logic [LANES-1:0]     candidates, after_last, later_candidates, held;

  function automatic logic [LANES-1:0] lowest(input logic [LANES-1:0] requests);
    logic [LANES-1:0] one;
    logic             below;
    below = 1'b0;
    for (int l = 0; l < LANES; l++) begin
      one[l] = requests[l] && !below;
      below  = below || requests[l];
    end
    return one;
  endfunction

  function automatic logic [LANE_BITS-1:0] number(input logic [LANES-1:0] one);
    logic [LANE_BITS-1:0] value;
    value = '0;
    for (int l = 0; l < LANES; l++)
      if (one[l]) value = value | LANE_BITS'(l);
    return value;
  endfunction

  assign held             = read_one | update_one | bounds_one | probe_one;
  assign candidates       = queued & searching & ~held;
  assign after_last       = ~((LANES'(2) << last_pick) - LANES'(1));
  assign later_candidates = candidates & after_last;
  assign pick_one         = recirculate ? '0 : (later_candidates != '0) ? lowest(later_candidates) : lowest(candidates);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      read_one   <= '0;
      update_one <= '0;
      bounds_one <= '0;
      probe_one  <= '0;
      last_pick  <= '0;
    end else if (enable) begin
      read_one   <= recirculate ? write_one : pick_one;
      update_one <= read_one & searching;
      bounds_one <= update_one & searching;
      probe_one  <= bounds_one & searching;
      if (pick_one != '0) last_pick <= number(pick_one);
    end

  assign write_one = probe_one & searching;

  // A lane whose write-back leaves it in a passing mode goes straight back to the read stage, ahead
  // of any lane that waits for a pick.
  assign recirculate = write_one != '0 && written_queue;

  // READ
  lane_t read_lane, now;
  logic  [2:0] now_step;

  always_comb begin
    read_lane = '0;
    for (int l = 0; l < LANES; l++)
      read_lane = read_lane | (lane[l] & {$bits(lane_t){read_one[l]}});
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      now      <= '0;
      now_step <= '0;
    end else if (enable) begin
      now      <= read_lane;
      now_step <= step;
    end

  // UPDATE
  // The outcome of the last result moves the bounds of the search. A search that ends, and every
  // step that needs no measurement, is taken in a pass of its own.
  logic   fresh;          // a measurement starts at the write-back
  logic   band_ended, edge_ended, density_ended;
  sweep_t sweep_in, sweep_out;
  edge_t  edge_in, edge_out;
  density_state_t dens_in, dens_out;
  band_t  band_in, band_out;

  // nearest code from the table
  logic [4:0]         table_index_a, table_index_b;
  logic [9:0]         table_step_a, table_step_b;
  logic signed [6:0]  near_low, near_high;
  logic [11:0]        sum_size;
  logic [31:0]        below;
  logic [4:0]         below_count;
  logic [10:0]        table_middle;
  logic [4:0]         near_code;
  logic signed [5:0]  near_value;

  function automatic logic [5:0] count32(input logic [31:0] bits);
    logic [1:0] pairs [16];
    logic [2:0] quads [8];
    logic [3:0] octets [4];
    logic [4:0] halves [2];
    for (int i = 0; i < 16; i++) pairs[i]  = 2'(bits[2*i]) + 2'(bits[2*i+1]);
    for (int i = 0; i < 8; i++)  quads[i]  = 3'(pairs[2*i]) + 3'(pairs[2*i+1]);
    for (int i = 0; i < 4; i++)  octets[i] = 4'(quads[2*i]) + 4'(quads[2*i+1]);
    for (int i = 0; i < 2; i++)  halves[i] = 5'(octets[2*i]) + 5'(octets[2*i+1]);
    return 6'(halves[0]) + 6'(halves[1]);
  endfunction

  // The even slicer's steps also run in the passes of the odd band search.
  near_step_t near_step;
  logic       near_odd;

  always_comb begin
    case (now.stored.mode)
      NEAR_SUM:            near_step = SUM_STEP;
      NEAR_COUNT:          near_step = COUNT_STEP;
      NEAR_CODE:           near_step = CODE_STEP;
      BAND, BAND_SETUP:    near_step = now.stored.state.band.even_step;
      default:             near_step = NO_STEP;
    endcase
  end

  assign near_odd  = (now.stored.mode == NEAR_SUM || now.stored.mode == NEAR_COUNT || now.stored.mode == NEAR_CODE)
                     && now.stored.state.band.near_odd;
  assign near_low  = near_odd ? now.results.edge_low_odd : now.results.edge_low_even;
  assign near_high = near_odd ? now.results.edge_high_odd : now.results.edge_high_even;
  assign sum_size  = now.stored.state.band.sum[12] ? 12'(-now.stored.state.band.sum) : 12'(now.stored.state.band.sum);

  always_comb begin
    if (near_step == SUM_STEP) begin
      table_index_a = magnitude(near_low);
      table_index_b = magnitude(near_high);
    end else begin
      table_index_a = now.stored.state.band.count;
      table_index_b = now.stored.state.band.count + 5'd1;
    end
  end

  assign table_step_a = dac_table[10 * table_index_a +: 10];
  assign table_step_b = dac_table[10 * table_index_b +: 10];

  // count of table steps m = 1 .. 31 with 2 step(m) below |S|, or at |S| for a negative S
  always_comb begin
    below[0] = 1'b0;
    for (int m = 1; m < 32; m++)
      below[m] = now.stored.state.band.sum[12] ? {1'b0, dac_table[10 * m +: 10], 1'b0} <= sum_size
                                        : {1'b0, dac_table[10 * m +: 10], 1'b0} < sum_size;
  end

  assign below_count  = 5'(count32(below));
  assign table_middle = 11'(table_step_a) + 11'(table_step_b);
  assign near_code    = now.stored.state.band.count + 5'(now.stored.state.band.count != 5'd31
                        && (now.stored.state.band.sum[12] ? 12'(table_middle) <= sum_size : 12'(table_middle) < sum_size));
  assign near_value   = now.stored.state.band.sum[12] ? -signed'({1'b0, near_code}) : signed'({1'b0, near_code});

  logic [6:0] centre, length_here, best_length, edge_measured;
  logic [5:0] index;
  logic signed [6:0] probe_even, probe_odd, band_measured;
  logic [6:0]        found;
  logic              even_found, odd_found;
  logic signed [6:0] guess_low, guess_high;

  assign centre = 7'((8'(now.results.left) + 8'(now.results.right)) >> 1);

  always_comb begin
    after      = now;
    fresh      = 1'b0;
    band_ended = 1'b0;
    edge_ended = 1'b0;
    density_ended = 1'b0;
    sweep_in  = now.stored.state.sweep;
    edge_in   = now.stored.state.edges;
    dens_in   = now.stored.state.dens;
    band_in   = now.stored.state.band;
    sweep_out = sweep_in;
    edge_out  = edge_in;
    dens_out  = dens_in;
    band_out  = band_in;

    index       = sweep_in.index;
    length_here = 7'(index) - 7'(sweep_in.start);
    best_length = 7'(sweep_in.run_end) - 7'(sweep_in.run_start) + 7'd1;
    probe_even  = with_bit(dens_in.upper ? dens_in.high_even : dens_in.low_even, dens_in.stage);
    probe_odd   = with_bit(dens_in.upper ? dens_in.high_odd : dens_in.low_odd, dens_in.stage);
    band_measured = band_middle(band_in.low, band_in.high, band_in.index[0]);
    edge_measured = middle(edge_in.low, edge_in.high, last_passing(edge_in.target));
    even_found  = 1'b0;
    odd_found   = 1'b0;
    guess_low   = clamp31(8'(now.results.edge_low_even) + 8'(now.results.value_odd) - 8'(now.results.value_even));
    guess_high  = clamp31(8'(now.results.edge_high_even) + 8'(now.results.value_odd) - 8'(now.results.value_even));

    case (now.stored.mode)
      // STEP ENTRY
      START:
        case (now_step)
          STEP_DESKEW: begin
            after.results     = '0;
            after.stored.codes       = '0;
            sweep_out         = '0;
            after.stored.mode        = SWEEP;
            fresh             = 1'b1;
          end
          STEP_TRIM: begin
            dens_out           = '0;
            dens_out.low_even  = -7'sd32;
            dens_out.high_even = -7'sd32;
            dens_out.low_odd   = -7'sd32;
            dens_out.high_odd  = -7'sd32;
            dens_out.stage     = 3'd5;
            after.stored.codes        = {now.results.crossing, 6'd0, 6'd0};
            after.stored.mode         = DENSITY;
            fresh              = 1'b1;
          end
          STEP_REFINE: begin
            edge_out.target = REFINE_LEFT;
            edge_out.low    = (now.results.left < 7'd4) ? 7'd0 : now.results.left - 7'd4;
            edge_out.high   = centre;
            after.stored.mode      = EDGE;
            fresh           = 1'b1;
          end
          default: after.stored.mode = DONE;
        endcase

      // SWEEP OF EVEN CODES
      // Widest run of passing swept codes with a failing code on both sides, the lowest on a tie,
      // and the nearest passing swept code beyond each of its ends.
      SWEEP: begin
        if (now.stored.outcome.dense_even) sweep_out.dense_even = sweep_in.dense_even + 7'd1;
        if (now.stored.outcome.dense_odd)  sweep_out.dense_odd  = sweep_in.dense_odd + 7'd1;
        if (now.stored.outcome.even) sweep_out.seen_even = 1'b1;
        if (now.stored.outcome.odd)  sweep_out.seen_odd  = 1'b1;

        if (now.stored.outcome.decide) begin
          sweep_out.last = {1'b1, index};
          if (!sweep_in.in_run) begin
            sweep_out.in_run   = 1'b1;
            sweep_out.start    = index;
            sweep_out.previous = sweep_in.last;
          end
          if (sweep_in.awaiting) begin
            sweep_out.next     = {1'b1, index};
            sweep_out.awaiting = 1'b0;
          end
        end else if (sweep_in.in_run) begin
          sweep_out.in_run = 1'b0;
          if (sweep_in.start != 6'd0 && (!sweep_in.run_found || length_here > best_length)) begin
            sweep_out.run_found = 1'b1;
            sweep_out.run_start = sweep_in.start;
            sweep_out.run_end   = index - 6'd1;
            sweep_out.prior    = sweep_in.previous;
            sweep_out.next      = '0;
            sweep_out.awaiting  = 1'b1;
          end
        end

        if (index == 6'd63) after.stored.mode = PICK;
        else                sweep_out.index = index + 6'd1;
      end

      PICK:
        if (sweep_in.run_found) begin
          edge_out.target = EYE_LEFT;
          edge_out.low    = {sweep_in.run_start - 6'd1, 1'b1};
          edge_out.high   = {sweep_in.run_start, 1'b0};
          after.stored.mode      = EDGE;
          fresh           = 1'b1;
        end else if (sweep_in.attempt == 2'd2 || (sweep_in.seen_even && sweep_in.seen_odd)) begin
          after.stored.failed = 1'b1;
          after.stored.mode   = DONE;
        end else begin
          if (!sweep_in.seen_even) after.stored.codes.trim_even = next_retry(now.stored.codes.trim_even, sweep_in.dense_even > 7'd32);
          if (!sweep_in.seen_odd)  after.stored.codes.trim_odd  = next_retry(now.stored.codes.trim_odd, sweep_in.dense_odd > 7'd32);
          sweep_out         = '0;
          sweep_out.attempt = sweep_in.attempt + 2'd1;
          after.stored.codes.deskew = '0;
          after.stored.mode         = SWEEP;
          fresh              = 1'b1;
        end

      // BINARY SEARCH FOR ONE DESKEW EDGE
      // The lane's deskew code has moved on to the next probe already, so the probe is found again
      // from the bounds.
      EDGE: begin
        if (last_passing(edge_in.target)) begin
          if (now.stored.outcome.decide) edge_out.low  = edge_measured;
          else                           edge_out.high = edge_measured - 7'd1;
        end else begin
          if (now.stored.outcome.decide) edge_out.high = edge_measured;
          else                           edge_out.low  = edge_measured + 7'd1;
        end
        edge_ended = edge_out.low == edge_out.high;
      end

      EDGE_END:
        edge_ended = 1'b1;

      // The refined centre must be clean before the band search.
      VERIFY:
        if (now.stored.outcome.decide) begin
          band_out   = '0;
          after.stored.mode = BAND_SETUP;
        end else begin
          after.stored.failed = 1'b1;
          after.stored.mode   = DONE;
        end

      // DENSITY SEARCH ON THE CROSSING
      DENSITY: begin
        if (!dens_in.upper) begin
          if (now.stored.outcome.even) dens_out.low_even = probe_even;
          if (now.stored.outcome.odd)  dens_out.low_odd  = probe_odd;
        end else begin
          if (now.stored.outcome.even) dens_out.high_even = probe_even;
          if (now.stored.outcome.odd)  dens_out.high_odd  = probe_odd;
        end

        if (dens_in.stage != 3'd0) begin
          dens_out.stage = dens_in.stage - 3'd1;
        end else if (!dens_in.upper) begin
          // The lower bound searched from -31: add that code back.
          dens_out.low_even = dens_out.low_even + 7'sd1;
          dens_out.low_odd  = dens_out.low_odd + 7'sd1;
          dens_out.upper    = 1'b1;
          dens_out.stage    = 3'd5;
        end else begin
          density_ended = 1'b1;
        end
      end

      // BAND EDGES
      // Each edge is the last passing code. The even edges lie between the trained value and the
      // range end, at most 31 codes away. The odd edges lie near the even ones moved by the
      // difference of the trained values, because both slicers see the same eye.
      BAND_SETUP: begin
        case (band_in.index)
          2'd0: begin
            band_out.low  = now.results.value_even[5] ? -7'sd31 : 7'(now.results.value_even) - 7'sd31;
            band_out.high = 7'(now.results.value_even);
          end
          2'd1: begin
            band_out.low  = 7'(now.results.value_even);
            band_out.high = now.results.value_even[5] ? 7'(now.results.value_even) + 7'sd31 : 7'sd31;
          end
          2'd2:
            if (band_in.even_kept) begin
              band_out.low  = -7'sd31;
              band_out.high = 7'(now.results.value_odd);
            end else begin
              band_out.low  = (guess_low - 7'sd4 < -7'sd31) ? -7'sd31 : guess_low - 7'sd4;
              band_out.high = guess_low + 7'sd3;
              if (7'(now.results.value_odd) < band_out.low)  band_out.low  = 7'(now.results.value_odd);
              if (7'(now.results.value_odd) < band_out.high) band_out.high = 7'(now.results.value_odd);
            end
          default:
            if (band_in.even_kept) begin
              band_out.low  = 7'(now.results.value_odd);
              band_out.high = 7'sd31;
            end else begin
              band_out.low  = guess_high - 7'sd3;
              band_out.high = (guess_high + 7'sd4 > 7'sd31) ? 7'sd31 : guess_high + 7'sd4;
              if (band_out.low < 7'(now.results.value_odd))  band_out.low  = 7'(now.results.value_odd);
              if (band_out.high < 7'(now.results.value_odd)) band_out.high = 7'(now.results.value_odd);
            end
        endcase
        after.stored.codes.trim_even = to_code(now.results.value_even);
        after.stored.codes.trim_odd  = to_code(now.results.value_odd);
        if (band_out.low == band_out.high) begin
          band_ended = 1'b1;
        end else begin
          after.stored.mode = BAND;
          fresh             = 1'b1;
        end
      end

      BAND: begin
        if (band_in.index[0]) begin
          if (now.stored.outcome.decide) band_out.low  = band_measured;
          else                    band_out.high = band_measured - 7'sd1;
        end else begin
          if (now.stored.outcome.decide) band_out.high = band_measured;
          else                    band_out.low  = band_measured + 7'sd1;
        end
        if (band_out.low == band_out.high) band_ended = 1'b1;
      end

      // NEAREST CODE
      // The code whose threshold lies nearest the middle of the band edges in mV. With S the sum
      // of the edges' signed steps, its magnitude is the count of table middles (step m plus step
      // m + 1) below |S|, or at |S| for a negative S. For a table that rises with the magnitude, as
      // the characterised steps do, that count is k, the last m with twice its step below |S| (at
      // |S|), plus one if the middle of k and k + 1 is also below.
      NEAR_SUM:
        after.stored.mode = NEAR_COUNT;

      NEAR_COUNT:
        after.stored.mode = NEAR_CODE;

      NEAR_CODE: begin
        if (band_in.near_odd) after.results.value_odd  = near_value;
        else                  after.results.value_even = near_value;
        if (!band_in.near_odd && !band_in.odd_kept) begin
          band_out.near_odd = 1'b1;
          after.stored.mode        = NEAR_SUM;
        end else begin
          after.stored.codes.trim_even = to_code(after.results.value_even);
          after.stored.codes.trim_odd  = to_code(after.results.value_odd);
          after.stored.mode            = DONE;
        end
      end

      default: ;
    endcase

    // DENSITY SEARCH ENDED
    // trained value (s_low + s_high) / 2, rounded toward zero
    if (density_ended) begin
      even_found = dens_out.low_even != 7'sd32 && dens_out.high_even != -7'sd32;
      odd_found  = dens_out.low_odd != 7'sd32 && dens_out.high_odd != -7'sd32;
      after.results.value_even = even_found ? half_toward_zero(8'(dens_out.low_even) + 8'(dens_out.high_even)) : 6'sd0;
      after.results.value_odd  = odd_found ? half_toward_zero(8'(dens_out.low_odd) + 8'(dens_out.high_odd)) : 6'sd0;
      after.stored.codes.trim_even    = to_code(after.results.value_even);
      after.stored.codes.trim_odd     = to_code(after.results.value_odd);
      after.stored.codes.deskew       = centre;
      after.stored.failed             = !(even_found && odd_found);
      after.stored.mode               = DONE;
    end

    // EDGE FOUND
    // A search that ends with its last measurement's result takes its next target in the same pass.
    found = edge_out.low;
    if (edge_ended)
      case (edge_in.target)
        EYE_LEFT: begin
          after.results.left = found;
          edge_out.target    = EYE_RIGHT;
          edge_out.low       = {edge_in.run_end, 1'b0};
          edge_out.high      = {edge_in.run_end, 1'b1};
          after.stored.mode         = EDGE;
          fresh              = 1'b1;
        end

        EYE_RIGHT: begin
          after.results.right = found;
          if (edge_in.next[6]) begin
            edge_out.target = CROSS_RIGHT;
            edge_out.low    = {edge_in.next[5:0] - 6'd1, 1'b1};
            edge_out.high   = {edge_in.next[5:0], 1'b0};
            after.stored.mode      = EDGE;
            fresh           = 1'b1;
          end else if (edge_in.prior[6]) begin
            edge_out.target = CROSS_LEFT;
            edge_out.low    = {edge_in.prior[5:0], 1'b0};
            edge_out.high   = {edge_in.prior[5:0], 1'b1};
            after.stored.mode      = EDGE;
            fresh           = 1'b1;
          end else begin
            // Neither error run ends inside the range: take the longer one up to the range end.
            after.results.crossing = (7'd127 - found >= now.results.left) ? 7'd64 + (found >> 1)
                                                                            : (now.results.left - 7'd1) >> 1;
            after.stored.codes.deskew     = 7'((8'(now.results.left) + 8'(found)) >> 1);
            after.stored.mode             = DONE;
          end
        end

        CROSS_RIGHT, CROSS_LEFT: begin
          after.results.crossing = (edge_in.target == CROSS_RIGHT) ? 7'((8'(now.results.right) + 8'(found)) >> 1)
                                                                   : 7'((8'(found) + 8'(now.results.left)) >> 1);
          after.stored.codes.deskew     = centre;
          after.stored.mode             = DONE;
        end

        REFINE_LEFT: begin
          after.results.left = found;
          edge_out.target    = REFINE_RIGHT;
          edge_out.low       = centre;
          edge_out.high      = (now.results.right > 7'd123) ? 7'd127 : now.results.right + 7'd4;
          after.stored.mode         = EDGE;
          fresh              = 1'b1;
        end

        default: begin
          after.results.right = found;
          after.stored.codes.deskew  = 7'((8'(now.results.left) + 8'(found)) >> 1);
          after.stored.mode          = VERIFY;
          fresh               = 1'b1;
        end
      endcase

    // NEAREST CODE STEPS
    case (near_step)
      SUM_STEP:
        band_out.sum = 13'(near_low[6] ? -signed'({3'b000, table_step_a}) : signed'({3'b000, table_step_a}))
                     + 13'(near_high[6] ? -signed'({3'b000, table_step_b}) : signed'({3'b000, table_step_b}));
      COUNT_STEP:
        band_out.count = below_count;
      default: ;
    endcase
    if (now.stored.mode == BAND || now.stored.mode == BAND_SETUP)
      case (band_in.even_step)
        SUM_STEP:   band_out.even_step = COUNT_STEP;
        COUNT_STEP: band_out.even_step = CODE_STEP;
        CODE_STEP: begin
          band_out.even_step = NO_STEP;
          band_out.even_done = 1'b1;
          band_out.even_code = near_value;
        end
        default: ;
      endcase

    // BAND EDGE FOUND
    // An edge at a range end is no edge of the eye, so the slicer keeps its trained value.
    if (band_ended) begin
      case (band_in.index)
        2'd0: after.results.edge_low_even  = band_out.low;
        2'd1: after.results.edge_high_even = band_out.low;
        2'd2: after.results.edge_low_odd   = band_out.low;
        default: after.results.edge_high_odd = band_out.low;
      endcase
      if (band_in.index == 2'd1) begin
        band_out.even_kept = now.results.edge_low_even == -7'sd31 || band_out.low == 7'sd31;
        if (!band_out.even_kept) band_out.even_step = SUM_STEP;
      end
      // The odd edges are set up from the even slicer's trained value, so its nearest code takes
      // its place only now. Should its steps not have ended, they start again on their own.
      if (band_in.index == 2'd3) begin
        band_out.odd_kept  = now.results.edge_low_odd == -7'sd31 || band_out.low == 7'sd31;
        band_out.near_odd  = band_in.even_kept || band_out.even_done;
        band_out.even_step = NO_STEP;
        if (band_out.even_done) after.results.value_even = band_out.even_code;
        if (band_out.near_odd && band_out.odd_kept) begin
          after.stored.codes.trim_even = to_code(after.results.value_even);
          after.stored.codes.trim_odd  = to_code(now.results.value_odd);
          after.stored.mode            = DONE;
        end else begin
          after.stored.mode = NEAR_SUM;
        end
      end else begin
        after.stored.mode = BAND_SETUP;
      end
      band_out.index = band_in.index + 2'd1;
    end

    // A search whose bounds meet at its start needs no measurement.
    if (fresh && after.stored.mode == EDGE && edge_out.low == edge_out.high) begin
      after.stored.mode = EDGE_END;
      fresh             = 1'b0;
    end

    case (now.stored.mode)
      START:         after.stored.state = (now_step == STEP_DESKEW) ? search_t'(sweep_out)
                                 : (now_step == STEP_TRIM) ? search_t'(dens_out) : search_t'(edge_out);
      SWEEP:         after.stored.state = search_t'(sweep_out);
      PICK:          after.stored.state = (after.stored.mode == EDGE) ? search_t'(edge_out) : search_t'(sweep_out);
      EDGE, EDGE_END: after.stored.state = search_t'(edge_out);
      DENSITY: after.stored.state = search_t'(dens_out);
      default:       after.stored.state = search_t'(band_out);
    endcase
  end

  lane_t   updated;
  logic  updated_fresh;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      updated       <= '0;
      updated_fresh <= 1'b0;
    end else if (enable) begin
      updated       <= after;
      updated_fresh <= fresh;
    end

  // PROBE AND NEXT BOUNDS
  // The probe of the measurement that runs after the write-back, and the bounds of its search
  // after either outcome.
  logic [6:0]        edge_probe;
  logic signed [6:0] band_now;
  logic [6:0]        edge_low_next [2], edge_high_next [2];
  logic [6:0]        band_low_next [2], band_high_next [2];
  assign edge_probe = middle(updated.stored.state.edges.low, updated.stored.state.edges.high, last_passing(updated.stored.state.edges.target));
  assign band_now   = band_middle(updated.stored.state.band.low, updated.stored.state.band.high, updated.stored.state.band.index[0]);

  always_comb begin
    for (int outcome = 0; outcome < 2; outcome++) begin
      edge_low_next[outcome]  = updated.stored.state.edges.low;
      edge_high_next[outcome] = updated.stored.state.edges.high;
      if (last_passing(updated.stored.state.edges.target)) begin
        if (outcome == 1) edge_low_next[outcome]  = edge_probe;
        else              edge_high_next[outcome] = edge_probe - 7'd1;
      end else begin
        if (outcome == 1) edge_high_next[outcome] = edge_probe;
        else              edge_low_next[outcome]  = edge_probe + 7'd1;
      end

      band_low_next[outcome]  = updated.stored.state.band.low;
      band_high_next[outcome] = updated.stored.state.band.high;
      if (updated.stored.state.band.index[0]) begin
        if (outcome == 1) band_low_next[outcome]  = band_now;
        else              band_high_next[outcome] = band_now - 7'sd1;
      end else begin
        if (outcome == 1) band_high_next[outcome] = band_now;
        else              band_low_next[outcome]  = band_now + 7'sd1;
      end
    end
  end

  lane_t           bounded;
  logic            bounded_fresh;
  logic [6:0]      bounded_probe;        // deskew code of an edge probe, or the band probe
  logic [6:0]      bounded_low [2], bounded_high [2];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      bounded       <= '0;
      bounded_fresh <= 1'b0;
      bounded_probe <= '0;
      for (int outcome = 0; outcome < 2; outcome++) begin
        bounded_low[outcome]  <= '0;
        bounded_high[outcome] <= '0;
      end
    end else if (enable) begin
      bounded       <= updated;
      bounded_fresh <= updated_fresh;
      bounded_probe <= (updated.stored.mode == BAND) ? band_now : edge_probe;
      for (int outcome = 0; outcome < 2; outcome++) begin
        bounded_low[outcome]  <= (updated.stored.mode == BAND) ? band_low_next[outcome] : edge_low_next[outcome];
        bounded_high[outcome] <= (updated.stored.mode == BAND) ? band_high_next[outcome] : edge_high_next[outcome];
      end
    end

  // NEXT CODES
  logic band_odd;
  logic       next_go [2], next_triple [2];
  logic [6:0] next_first [2];
  logic [5:0] next_second [2];
  logic signed [6:0] even_bound, odd_bound, even_probe, odd_probe;
  logic signed [5:0] next_band_probe;
  logic [2:0]        next_stage;

  assign band_odd = bounded.stored.state.band.index[1];

  always_comb begin
    written         = bounded;
    written_next    = '0;
    written_queue   = !measuring(bounded.stored.mode) && bounded.stored.mode != DONE;
    written_start   = bounded_fresh;
    written_windows = 2'd0;
    even_bound      = '0;
    odd_bound       = '0;
    even_probe      = '0;
    odd_probe       = '0;
    next_stage      = '0;
    next_band_probe = '0;
    for (int outcome = 0; outcome < 2; outcome++) begin
      next_go[outcome]     = 1'b0;
      next_triple[outcome] = 1'b0;
      next_first[outcome]  = '0;
      next_second[outcome] = '0;
    end

    case (bounded.stored.mode)
      SWEEP: begin
        written_next.judge = BY_PASS;
        for (int outcome = 0; outcome < 2; outcome++) begin
          next_go[outcome]    = bounded.stored.state.sweep.index != 6'd63;
          next_first[outcome] = {bounded.stored.state.sweep.index + 6'd1, 1'b0};
        end
      end

      EDGE: begin
        written_next.judge = BY_PASS;
        if (bounded_fresh) written.stored.codes.deskew = bounded_probe;
        for (int outcome = 0; outcome < 2; outcome++) begin
          next_go[outcome]    = bounded_low[outcome] != bounded_high[outcome];
          next_first[outcome] = middle(bounded_low[outcome], bounded_high[outcome],
                                               last_passing(bounded.stored.state.edges.target));
        end
      end

      VERIFY:
        written_next.judge = BY_PASS;

      DENSITY: begin
        if (bounded.stored.state.dens.upper) written_next.judge = BY_ENOUGH;
        else                                written_next.judge = BY_HIGH;
        for (int outcome = 0; outcome < 2; outcome++) begin
          even_probe = with_bit(bounded.stored.state.dens.upper ? bounded.stored.state.dens.high_even : bounded.stored.state.dens.low_even, bounded.stored.state.dens.stage);
          odd_probe  = with_bit(bounded.stored.state.dens.upper ? bounded.stored.state.dens.high_odd : bounded.stored.state.dens.low_odd, bounded.stored.state.dens.stage);
          even_bound = (outcome == 1) ? even_probe : (bounded.stored.state.dens.upper ? bounded.stored.state.dens.high_even : bounded.stored.state.dens.low_even);
          odd_bound  = (outcome == 1) ? odd_probe : (bounded.stored.state.dens.upper ? bounded.stored.state.dens.high_odd : bounded.stored.state.dens.low_odd);
          next_stage = bounded.stored.state.dens.stage - 3'd1;
          if (bounded.stored.state.dens.stage == 3'd0) begin
            // the lower bounds are done: the high bounds start from their reset value
            next_stage = 3'd5;
            even_bound = bounded.stored.state.dens.high_even;
            odd_bound  = bounded.stored.state.dens.high_odd;
          end
          next_go[outcome]     = !(bounded.stored.state.dens.upper && bounded.stored.state.dens.stage == 3'd0);
          next_first[outcome]  = {1'b0, to_code(6'(with_bit(even_bound, next_stage)))};
          next_second[outcome] = to_code(6'(with_bit(odd_bound, next_stage)));
        end
        if (bounded_fresh) begin
          written.stored.codes.trim_even = to_code(6'(with_bit(bounded.stored.state.dens.low_even, bounded.stored.state.dens.stage)));
          written.stored.codes.trim_odd  = to_code(6'(with_bit(bounded.stored.state.dens.low_odd, bounded.stored.state.dens.stage)));
        end
      end

      BAND: begin
        if (band_odd) written_next.judge = BY_ODD;
        else          written_next.judge = BY_EVEN;
        if (bounded_fresh) begin
          if (band_odd) written.stored.codes.trim_odd  = to_code(6'(bounded_probe));
          else          written.stored.codes.trim_even = to_code(6'(bounded_probe));
          written_windows = (7'(bounded.stored.state.band.high) - 7'(bounded.stored.state.band.low) <= 7'd3) ? 2'd2 : 2'd1;
        end
        for (int outcome = 0; outcome < 2; outcome++) begin
          next_band_probe = 6'(band_middle(bounded_low[outcome], bounded_high[outcome], bounded.stored.state.band.index[0]));
          next_go[outcome]     = bounded_low[outcome] != bounded_high[outcome];
          // Within three codes of the edge a probe passes or fails by a margin that noise can
          // cross, so it counts a third window.
          next_triple[outcome]   = 8'(signed'(bounded_high[outcome])) - 8'(signed'(bounded_low[outcome])) <= 8'sd3;
          next_first[outcome]  = {1'b0, to_code(6'(next_band_probe))};
          next_second[outcome] = to_code(6'(next_band_probe));
        end
      end

      default: ;
    endcase

    written_next.go     = {next_go[1], next_go[0]};
    written_next.triple = {next_triple[1], next_triple[0]};
    written_next.first  = {next_first[1], next_first[0]};
    written_next.second = {next_second[1], next_second[0]};
  end

endmodule
