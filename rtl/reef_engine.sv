// Search engine shared by the lanes: deskew sweep and edges, density trim, refine and band search.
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
  input  logic [LANES-1:0]     result_soon,     // held, or held within two enable edges
  input  logic [LANES-1:0]     errors_even,     // the window had an even error
  input  logic [LANES-1:0]     errors_odd,
  input  logic [LANES-1:0]     window_fail,
  input  logic [LANES*6-1:0]   density,         // reef_pkg::density_t of each lane's last window
  output logic [LANES-1:0]     measure,         // start a measurement, one enable edge
  output logic                 measure_pair,    // two windows, with measure
  output logic                 measure_long,    // three windows, with measure
  output logic [LANES-1:0]     consume,         // result taken, with the write of the visit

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

  localparam int LANE_BITS = $clog2(LANES);

  typedef enum logic [3:0] {
    IDLE, DESKEW_INIT, SWEEP, PICK, SEARCH_WAIT, AFTER, VERIFY, TRIM_INIT, DENSITY,
    REFINE_INIT, BAND_START, BAND_WAIT, BAND_EDGE, NEAREST, DONE
  } mode_t;

  typedef enum logic [2:0] {
    EYE_LEFT, EYE_RIGHT, CROSS_RIGHT, CROSS_LEFT, REFINE_LEFT, REFINE_RIGHT
  } target_t;

  // LANE STATE
  // Kept with a reset: what drives the lane and what the register block reads.
  typedef struct packed {
    mode_t             mode;
    logic              failed;
    logic [6:0]        deskew;
    logic [5:0]        trim_even;     // sign and magnitude, as driven
    logic [5:0]        trim_odd;
    logic [6:0]        left;
    logic [6:0]        right;
    logic [6:0]        crossing;
    logic signed [5:0] value_even;
    logic signed [5:0] value_odd;
    logic signed [6:0] edge_low_even;
    logic signed [6:0] edge_high_even;
    logic signed [6:0] edge_low_odd;
    logic signed [6:0] edge_high_odd;
  } kept_t;

  // the leading fields of kept_t, stored with a reset
  typedef struct packed {
    mode_t      mode;
    logic       failed;
    logic [6:0] deskew;
    logic [5:0] trim_even;
    logic [5:0] trim_odd;
  } control_t;

  localparam int RESULT_BITS = $bits(kept_t) - $bits(control_t);   // left to the band edges

  // Scratch, set up on entry to each search. The words serve several searches in turn (names at
  // the top of the next-state block). Its values never reach a pin before they are set, yet it
  // takes a reset: without one, the kit's cell models carry X from it through the next-state
  // logic into the trim codes at the first retry of a gate-level simulation (gate bench).
  typedef struct packed {
    target_t    target;
    logic [1:0] attempt;
    logic [6:0] word0;
    logic [6:0] word1;
    logic [6:0] word2;
    logic [6:0] word3;
    logic [6:0] word4;
    logic [6:0] word5;
    logic [6:0] next;              // {found, index} of the passing code after the best run
    logic [5:0] run_start;
    logic [5:0] run_end;
    logic       run_found;
    logic       awaiting;
    logic       seen_even;
    logic       seen_odd;
  } scratch_t;

  kept_t    [LANES-1:0] kept;      // assembled from the two stores below
  scratch_t [LANES-1:0] scratch;

  // next state of the visited lane
  kept_t    after;
  scratch_t later;
  logic     issue, issue_pair, issue_long;

  // VISIT
  // A visit takes a lane through two stages of one enable period each. At an enable edge the lane
  // is picked, and its state is read into the engine until the next edge. From that edge its next
  // state is made from the copy and the lane's result, and it is written back at the edge after,
  // where the lane's next measurement starts. A lane is picked one edge before its result is
  // latched, so the write comes at the same edge as when the state was read in one stage. Each
  // stage holds one lane, so one visit starts every enable period, and the paths of each stage are
  // two-period paths.
  // Each stage's lane is held both as a number, the base of the rotation, and one-hot, which
  // selects the lane's state and result through AND-OR trees rather than binary multiplexers.
  logic                 read_valid, visit_valid;
  logic [LANE_BITS-1:0] read_lane;
  logic [LANES-1:0]     read_one, visit_one;   // zero when the stage is empty
  logic [LANES-1:0]     wanted;
  logic [LANES-1:0]     candidates;

  function automatic logic waits(input mode_t mode);
    return mode == SWEEP || mode == SEARCH_WAIT || mode == VERIFY || mode == DENSITY || mode == BAND_WAIT;
  endfunction

  for (genvar l = 0; l < LANES; l++) begin : wants
    assign wanted[l] = search[l] && kept[l].mode != IDLE && kept[l].mode != DONE
                       && (!waits(kept[l].mode) || result_soon[l]);
  end

  // A lane in either stage is not picked: its stored state is not yet its own.
  assign candidates = wanted & ~read_one & ~visit_one;

  // Round robin from the lane after the last one picked: the lowest candidate above it, or else
  // the lowest candidate.
  function automatic logic [LANES-1:0] lowest(input logic [LANES-1:0] lanes);
    logic [LANES-1:0] one;
    logic             below;
    below = 1'b0;
    for (int l = 0; l < LANES; l++) begin
      one[l] = lanes[l] && !below;
      below  = below || lanes[l];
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

  logic                 pick_valid;
  logic [LANES-1:0]     pick_one, after_last, later_candidates;

  assign after_last       = ~((LANES'(2) << read_lane) - LANES'(1));
  assign later_candidates = candidates & after_last;
  assign pick_valid       = candidates != '0;
  assign pick_one         = (later_candidates != '0) ? lowest(later_candidates) : lowest(candidates);

  // READ OF THE PICKED LANE
  kept_t    now, read_kept;
  scratch_t work, read_scratch;

  always_comb begin
    read_kept    = '0;
    read_scratch = '0;
    for (int l = 0; l < LANES; l++) begin
      read_kept    = read_kept | (kept[l] & {$bits(kept_t){read_one[l]}});
      read_scratch = read_scratch | (scratch[l] & {$bits(scratch_t){read_one[l]}});
    end
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      read_valid  <= 1'b0;
      read_lane   <= '0;
      read_one    <= '0;
      visit_valid <= 1'b0;
      visit_one   <= '0;
      now         <= '0;
      work        <= '0;
    end else if (enable) begin
      read_valid  <= pick_valid;
      read_one    <= pick_one;
      if (pick_valid) read_lane <= number(pick_one);
      visit_valid <= read_valid;
      visit_one   <= read_one;
      now         <= read_kept;
      work        <= read_scratch;
    end

  // RESULT OF THE VISITED LANE
  logic              result_held;
  logic              result_even_error, result_odd_error, result_window_fail;
  density_t          result_density;

  always_comb begin
    result_held        = 1'b0;
    result_even_error  = 1'b0;
    result_odd_error   = 1'b0;
    result_window_fail = 1'b0;
    result_density     = '0;
    for (int l = 0; l < LANES; l++) begin
      result_held        = result_held || (visit_one[l] && result_ready[l]);
      result_even_error  = result_even_error || (visit_one[l] && errors_even[l]);
      result_odd_error   = result_odd_error || (visit_one[l] && errors_odd[l]);
      result_window_fail = result_window_fail || (visit_one[l] && window_fail[l]);
      result_density     = result_density | (density[6*l +: 6] & {6{visit_one[l]}});
    end
  end

  logic pass, pass_even, pass_odd;

  assign pass      = !result_even_error && !result_odd_error && !result_window_fail;
  assign pass_even = !result_even_error && result_density.enough_even && !result_density.high_even;
  assign pass_odd  = !result_odd_error && result_density.enough_odd && !result_density.high_odd;

  // TRIM DAC TABLE
  // Two entries are read in a visit: the steps of both band edges, or a table middle.
  logic [4:0] table_index_a, table_index_b;
  logic [9:0] table_step_a, table_step_b;


  // CODES
  function automatic logic [5:0] to_code(input logic signed [5:0] value);
    return {value[5], value[5] ? 5'(-value) : value[4:0]};
  endfunction

  function automatic logic signed [5:0] from_code(input logic [5:0] code);
    return code[5] ? -signed'({1'b0, code[4:0]}) : signed'({1'b0, code[4:0]});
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

  // NEXT STATE OF THE VISITED LANE

  // names of the scratch words, by search
  // sweep:   word0 {in_run, start}, word1 {last found, last index}, word2 {before found, before index},
  //          word3 even dense count, word4 odd dense count, word5 {previous found, previous index}
  // edges:   word0 low, word1 high (word5, next, run_end kept from the sweep)
  // density: word0 low even, word1 high even, word2 low odd, word3 high odd, word4 {upper, stage}
  // band:    word0 low, word1 high, word2 {sum found, even centre},
  //          word4 {k found, odd wanted, pending, odd, at end, index},
  //          {word3, word5[5:0]} the edge sum S, run_start the count k of the table search
  logic [6:0]        middle, centre, found_edge;
  logic [7:0]        middle_sum;
  logic              last_pass;
  logic [5:0]        index;
  logic [6:0]        length_here, best_length;
  logic signed [6:0] low_even, high_even, low_odd, high_odd, probe_even, probe_odd;
  logic [2:0]        stage;
  logic              upper;
  logic [1:0]        band_index;
  logic              near_odd, near_pending, odd_wanted, band_upper;
  logic signed [6:0] band_low, band_high, band_probe, guess_low, guess_high;
  logic signed [12:0] edge_sum;
  logic signed [7:0] band_sum, band_width;
  logic [4:0]        near_code;
  logic              even_found, odd_found;
  logic signed [6:0] found;
  logic [10:0]       table_middle;
  logic [11:0]       sum_size;
  logic              counted;

  assign centre = 7'((8'(now.left) + 8'(now.right)) >> 1);

  // The entries a visit reads, chosen ahead of the next-state logic.
  logic       step_visit;

  assign step_visit    = work.word4[4] && (now.mode == NEAREST
                         || (now.mode == BAND_WAIT && work.word4[1]));

  logic signed [6:0] sum_low, sum_high;

  assign sum_low  = work.word4[3] ? now.edge_low_odd : now.edge_low_even;
  assign sum_high = work.word4[3] ? now.edge_high_odd : now.edge_high_even;

  always_comb begin
    if (!work.word2[6]) begin
      table_index_a = magnitude(sum_low);
      table_index_b = magnitude(sum_high);
    end else begin
      table_index_a = work.run_start[4:0];
      table_index_b = work.run_start[4:0] + 5'd1;
    end
  end

  // count of table steps m = 1 .. 31 with 2 step(m) below |S|, or at |S| for a negative S
  logic signed [12:0] stored_sum;
  logic [11:0]        stored_size;
  logic [4:0]         below_count;

  assign stored_sum  = signed'({work.word3, work.word5[5:0]});
  assign stored_size = stored_sum[12] ? 12'(-stored_sum) : 12'(stored_sum);

  // The 31 comparisons are counted by a tree of adders, five levels deep, not one after another.
  logic [31:0] below;

  always_comb begin
    below[0] = 1'b0;
    for (int m = 1; m < 32; m++)
      below[m] = stored_sum[12] ? {1'b0, dac_table[10 * m +: 10], 1'b0} <= stored_size
                                : {1'b0, dac_table[10 * m +: 10], 1'b0} < stored_size;
  end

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

  assign below_count = 5'(count32(below));   // at most 31

  assign table_step_a = dac_table[10 * table_index_a +: 10];
  assign table_step_b = dac_table[10 * table_index_b +: 10];

  always_comb begin
    after      = now;
    later      = work;
    issue      = 1'b0;
    issue_pair = 1'b0;
    issue_long = 1'b0;

    // common views
    last_pass   = work.target == EYE_RIGHT || work.target == CROSS_LEFT || work.target == REFINE_RIGHT;
    index       = now.deskew[6:1];
    length_here = 7'(index) - 7'(work.word0[5:0]);
    best_length = 7'(work.run_end) - 7'(work.run_start) + 7'd1;
    low_even    = signed'(work.word0);
    high_even   = signed'(work.word1);
    low_odd     = signed'(work.word2);
    high_odd    = signed'(work.word3);
    stage       = work.word4[2:0];
    upper       = work.word4[3];
    band_index  = work.word4[1:0];
    near_odd    = work.word4[3];
    near_pending = work.word4[4];
    odd_wanted  = work.word4[5];
    band_upper  = band_index[0];
    band_low    = signed'(work.word0);
    band_high   = signed'(work.word1);
    edge_sum    = signed'({work.word3, work.word5[5:0]});

    middle_sum    = '0;
    middle        = '0;
    probe_even    = '0;
    probe_odd     = '0;
    band_probe    = '0;
    band_sum      = '0;
    band_width    = '0;
    guess_low     = '0;
    guess_high    = '0;
    near_code     = '0;
    found_edge    = '0;
    even_found    = 1'b0;
    odd_found     = 1'b0;
    found         = '0;
    table_middle  = '0;
    sum_size      = '0;
    counted       = 1'b0;

    case (now.mode)
      // SWEEP OF EVEN CODES
      SWEEP: begin
        // dense counts: windows with more ones than zeros
        if (result_density.dense_even) later.word3 = work.word3 + 7'd1;
        if (result_density.dense_odd)  later.word4 = work.word4 + 7'd1;
        if (pass_even) later.seen_even = 1'b1;
        if (pass_odd)  later.seen_odd  = 1'b1;

        // Widest run of passing swept codes with a failing code on both sides, the lowest on a
        // tie, and the nearest passing swept code beyond each of its ends.
        if (pass) begin
          later.word1 = {1'b1, index};
          if (!work.word0[6]) begin
            later.word0 = {1'b1, index};
            later.word2 = work.word1;
          end
          if (work.awaiting) begin
            later.next     = {1'b1, index};
            later.awaiting = 1'b0;
          end
        end else if (work.word0[6]) begin
          later.word0[6] = 1'b0;
          if (work.word0[5:0] != 6'd0 && (!work.run_found || length_here > best_length)) begin
            later.run_found = 1'b1;
            later.run_start = work.word0[5:0];
            later.run_end   = index - 6'd1;
            later.word5     = work.word2;
            later.next      = '0;
            later.awaiting  = 1'b1;
          end
        end

        if (index == 6'd63) begin
          after.mode = PICK;
        end else begin
          after.deskew = {index + 6'd1, 1'b0};
          issue        = 1'b1;
        end
      end

      DESKEW_INIT, PICK: begin
        if (now.mode == PICK && work.run_found) begin
          later.target = EYE_LEFT;
          later.word0  = {work.run_start - 6'd1, 1'b1};
          later.word1  = {work.run_start, 1'b0};
          after.mode   = SEARCH_WAIT;   // settled below
        end else if (now.mode == PICK && (work.attempt == 2'd2 || (work.seen_even && work.seen_odd))) begin
          after.failed = 1'b1;
          after.mode   = DONE;
        end else begin
          if (now.mode == PICK) begin
            if (!work.seen_even) after.trim_even = next_retry(now.trim_even, work.word3 > 7'd32);
            if (!work.seen_odd)  after.trim_odd  = next_retry(now.trim_odd, work.word4 > 7'd32);
            later.attempt = work.attempt + 2'd1;
          end else begin
            // results cleared, trims to zero
            after[RESULT_BITS-1:0] = '0;
            after.trim_even = '0;
            after.trim_odd  = '0;
            later.attempt   = '0;
          end
          later.word0     = '0;
          later.word1     = '0;
          later.word3     = '0;
          later.word4     = '0;
          later.run_found = 1'b0;
          later.awaiting  = 1'b0;
          later.next      = '0;
          later.seen_even = 1'b0;
          later.seen_odd  = 1'b0;
          after.deskew    = '0;
          after.mode      = SWEEP;
          issue           = 1'b1;
        end
      end

      // BINARY SEARCH FOR ONE EDGE
      SEARCH_WAIT:
        if (last_pass) begin
          if (pass) later.word0 = now.deskew;
          else      later.word1 = now.deskew - 7'd1;
        end else begin
          if (pass) later.word1 = now.deskew;
          else      later.word0 = now.deskew + 7'd1;
        end

      REFINE_INIT: begin
        later.target = REFINE_LEFT;
        later.word0  = (now.left < 7'd4) ? 7'd0 : now.left - 7'd4;
        later.word1  = centre;
        after.mode   = SEARCH_WAIT;
      end

      // The refined centre must be clean before the band search.
      VERIFY:
        if (pass) begin
          later.word4 = '0;
          after.mode  = BAND_START;
        end else begin
          after.failed = 1'b1;
          after.mode   = DONE;
        end

      // DENSITY SEARCH ON THE CROSSING
      TRIM_INIT: begin
        later.word0     = -7'sd32;
        later.word1     = -7'sd32;
        later.word2     = -7'sd32;
        later.word3     = -7'sd32;
        later.word4     = {4'b0000, 3'd5};
        after.deskew    = now.crossing;
        after.trim_even = 6'd0;
        after.trim_odd  = 6'd0;
        after.mode      = DENSITY;
        issue           = 1'b1;
      end

      DENSITY: begin
        probe_even = with_bit(upper ? high_even : low_even, stage);
        probe_odd  = with_bit(upper ? high_odd : low_odd, stage);
        if (!upper) begin
          if (result_density.high_even) low_even = probe_even;
          if (result_density.high_odd)  low_odd  = probe_odd;
        end else begin
          if (result_density.enough_even) high_even = probe_even;
          if (result_density.enough_odd)  high_odd  = probe_odd;
        end

        if (stage != 3'd0) begin
          stage = stage - 3'd1;
        end else if (!upper) begin
          // The lower bound searched from -31: add that code back.
          low_even = low_even + 7'sd1;
          low_odd  = low_odd + 7'sd1;
          upper    = 1'b1;
          stage    = 3'd5;
        end

        later.word0 = low_even;
        later.word1 = high_even;
        later.word2 = low_odd;
        later.word3 = high_odd;
        later.word4 = {3'b000, upper, stage};

        if (work.word4[3] && work.word4[2:0] == 3'd0) begin
          // trained value (s_low + s_high) / 2, rounded toward zero
          even_found = low_even != 7'sd32 && high_even != -7'sd32;
          odd_found  = low_odd != 7'sd32 && high_odd != -7'sd32;
          after.value_even = even_found ? half_toward_zero(8'(low_even) + 8'(high_even)) : 6'sd0;
          after.value_odd  = odd_found ? half_toward_zero(8'(low_odd) + 8'(high_odd)) : 6'sd0;
          after.trim_even  = to_code(after.value_even);
          after.trim_odd   = to_code(after.value_odd);
          after.deskew     = centre;
          after.failed     = !(even_found && odd_found);
          after.mode       = DONE;
        end else begin
          after.trim_even = to_code(6'(with_bit(upper ? high_even : low_even, stage)));
          after.trim_odd  = to_code(6'(with_bit(upper ? high_odd : low_odd, stage)));
          issue           = 1'b1;
        end
      end

      BAND_WAIT: begin
        band_probe = 7'(from_code(band_index[1] ? now.trim_odd : now.trim_even));
        if (band_upper) begin
          if (band_index[1] ? pass_odd : pass_even) band_low  = band_probe;
          else                                      band_high = band_probe - 7'sd1;
        end else begin
          if (band_index[1] ? pass_odd : pass_even) band_high = band_probe;
          else                                      band_low  = band_probe + 7'sd1;
        end
        later.word0 = band_low;
        later.word1 = band_high;
      end

      // The odd search waits for the even one, which shares its registers.
      NEAREST:
        if (!near_pending && odd_wanted && !near_odd) begin
          later.word2[6] = 1'b0;
          later.word4[3] = 1'b1;
          later.word4[4] = 1'b1;
          later.word4[6] = 1'b0;
        end

      default: ;
    endcase

    // NEAREST CODE
    // The code whose threshold lies nearest the middle of the band edges in mV. With S the sum of
    // the edges' signed steps, its magnitude is the count of table middles (step m plus step m + 1)
    // below |S|, or at |S| for a negative S. For a table that rises with the magnitude, as the
    // characterised steps do, that count is k, the last m with twice its step below |S| (at |S|),
    // plus one if the middle of k and k + 1 is also below. A visit finds k, the next one the code.
    // They are taken in NEAREST visits and in the visits of the odd band search, so the even
    // slicer's code is found while the odd edges are measured.
    if (step_visit) begin
      sum_size = edge_sum[12] ? 12'(-edge_sum) : 12'(edge_sum);
      if (!work.word2[6]) begin
        edge_sum         = 13'(sum_low[6] ? -signed'({3'b000, table_step_a}) : signed'({3'b000, table_step_a}))
                         + 13'(sum_high[6] ? -signed'({3'b000, table_step_b}) : signed'({3'b000, table_step_b}));
        later.word3      = edge_sum[12:6];
        later.word5[5:0] = edge_sum[5:0];
        later.word2[6]   = 1'b1;
      end else if (!work.word4[6]) begin
        later.run_start = {1'b0, below_count};
        later.word4[6]  = 1'b1;
      end else begin
        table_middle = 11'(table_step_a) + 11'(table_step_b);
        counted      = work.run_start[4:0] != 5'd31
                       && (edge_sum[12] ? 12'(table_middle) <= sum_size : 12'(table_middle) < sum_size);
        near_code    = work.run_start[4:0] + 5'(counted);
        later.word4[4] = 1'b0;
        if (near_odd) after.value_odd = edge_sum[12] ? -signed'({1'b0, near_code}) : signed'({1'b0, near_code});
        else          later.word2     = {1'b0, 6'(edge_sum[12] ? -signed'({1'b0, near_code}) : signed'({1'b0, near_code}))};
      end
    end

    // TARGETS
    // A search that has ended takes its next target in the same visit.
    if (after.mode == SEARCH_WAIT && later.word0 == later.word1)
      after.mode = AFTER;

    found_edge = later.word0;
    if (after.mode == AFTER) begin
      case (later.target)
        EYE_LEFT: begin
          after.left   = found_edge;
          later.target = EYE_RIGHT;
          later.word0  = {work.run_end, 1'b0};
          later.word1  = {work.run_end, 1'b1};
          after.mode   = SEARCH_WAIT;
        end

        EYE_RIGHT: begin
          after.right = found_edge;
          if (work.next[6]) begin
            later.target = CROSS_RIGHT;
            later.word0  = {work.next[5:0] - 6'd1, 1'b1};
            later.word1  = {work.next[5:0], 1'b0};
            after.mode   = SEARCH_WAIT;
          end else if (work.word5[6]) begin
            later.target = CROSS_LEFT;
            later.word0  = {work.word5[5:0], 1'b0};
            later.word1  = {work.word5[5:0], 1'b1};
            after.mode   = SEARCH_WAIT;
          end else begin
            // Neither error run ends inside the range: take the longer one up to the range end.
            after.crossing = (7'd127 - found_edge >= now.left) ? 7'd64 + (found_edge >> 1) : (now.left - 7'd1) >> 1;
            after.deskew   = 7'((8'(now.left) + 8'(found_edge)) >> 1);
            after.mode     = DONE;
          end
        end

        CROSS_RIGHT, CROSS_LEFT: begin
          after.crossing = (later.target == CROSS_RIGHT) ? 7'((8'(now.right) + 8'(found_edge)) >> 1)
                                                        : 7'((8'(found_edge) + 8'(now.left)) >> 1);
          after.deskew   = centre;
          after.mode     = DONE;
        end

        REFINE_LEFT: begin
          after.left   = found_edge;
          later.target = REFINE_RIGHT;
          later.word0  = centre;
          later.word1  = (now.right > 7'd123) ? 7'd127 : now.right + 7'd4;
          after.mode   = SEARCH_WAIT;
        end

        default: begin
          after.right  = found_edge;
          after.deskew = 7'((8'(now.left) + 8'(found_edge)) >> 1);
          after.mode   = VERIFY;
          issue        = 1'b1;
        end
      endcase
    end

    // SEARCH STEP
    // After new bounds, the next probe, or the end of the target's search.
    if (after.mode == SEARCH_WAIT) begin
      middle_sum = 8'(later.word0) + 8'(later.word1)
                 + ((later.target == EYE_RIGHT || later.target == CROSS_LEFT || later.target == REFINE_RIGHT) ? 8'd1 : 8'd0);
      middle     = 7'(middle_sum >> 1);
      if (later.word0 == later.word1) begin
        after.mode = AFTER;
      end else begin
        after.deskew = middle;
        issue        = 1'b1;
      end
    end

    // EDGE ENDS
    // An edge ends in the visit of its last measurement, which also sets up the next edge.
    if (after.mode == BAND_WAIT && later.word0 == later.word1)
      after.mode = BAND_EDGE;

    if (after.mode == BAND_EDGE) begin
      found = signed'(later.word0);
      case (later.word4[1:0])
        2'd0: after.edge_low_even  = found;
        2'd1: after.edge_high_even = found;
        2'd2: after.edge_low_odd   = found;
        default: after.edge_high_odd = found;
      endcase
      after.mode = BAND_START;

      // An edge at a range end is no edge of the eye, so the slicer keeps its trained value.
      if (later.word4[1:0] == 2'd1) begin
        if (now.edge_low_even == -7'sd31 || found == 7'sd31) begin
          later.word2[5:0] = now.value_even;
          later.word4[2]   = 1'b1;
        end else begin
          later.word2[6] = 1'b0;
          later.word4[2] = 1'b0;
          later.word4[3] = 1'b0;
          later.word4[4] = 1'b1;
          later.word4[6] = 1'b0;
        end
      end else if (later.word4[1:0] == 2'd3) begin
        later.word4[5] = !(now.edge_low_odd == -7'sd31 || found == 7'sd31);
        after.mode     = NEAREST;
        if (later.word4[5] && !later.word4[4]) begin
          later.word2[6] = 1'b0;
          later.word4[3] = 1'b1;
          later.word4[4] = 1'b1;
          later.word4[6] = 1'b0;
        end
      end
      later.word4[1:0] = later.word4[1:0] + 2'd1;
    end

    // BAND EDGES
    // Each edge is the last passing code. The even edges lie between the trained value and the
    // range end, at most 31 codes away. The odd edges lie near the even ones moved by the
    // difference of the trained values, because both slicers see the same eye. The bounds of an
    // edge are set in the visit that ends the edge before it.
    if (after.mode == BAND_START) begin
      guess_low  = clamp31(8'(now.edge_low_even) + 8'(now.value_odd) - 8'(now.value_even));
      guess_high = clamp31(8'(now.edge_high_even) + 8'(now.value_odd) - 8'(now.value_even));
      case (later.word4[1:0])
        2'd0: begin
          band_low  = now.value_even[5] ? -7'sd31 : 7'(now.value_even) - 7'sd31;
          band_high = 7'(now.value_even);
        end
        2'd1: begin
          band_low  = 7'(now.value_even);
          band_high = now.value_even[5] ? 7'(now.value_even) + 7'sd31 : 7'sd31;
        end
        2'd2:
          if (later.word4[2]) begin
            band_low  = -7'sd31;
            band_high = 7'(now.value_odd);
          end else begin
            band_low  = (guess_low - 7'sd4 < -7'sd31) ? -7'sd31 : guess_low - 7'sd4;
            band_high = guess_low + 7'sd3;
            if (7'(now.value_odd) < band_low)  band_low  = 7'(now.value_odd);
            if (7'(now.value_odd) < band_high) band_high = 7'(now.value_odd);
          end
        default:
          if (later.word4[2]) begin
            band_low  = 7'(now.value_odd);
            band_high = 7'sd31;
          end else begin
            band_low  = guess_high - 7'sd3;
            band_high = (guess_high + 7'sd4 > 7'sd31) ? 7'sd31 : guess_high + 7'sd4;
            if (band_low < 7'(now.value_odd))  band_low  = 7'(now.value_odd);
            if (band_high < 7'(now.value_odd)) band_high = 7'(now.value_odd);
          end
      endcase
      later.word0 = band_low;
      later.word1 = band_high;
      after.mode  = BAND_WAIT;   // settled below
    end

    if (after.mode == BAND_WAIT) begin
      band_sum   = 8'(signed'(later.word0)) + 8'(signed'(later.word1)) + (later.word4[0] ? 8'sd1 : 8'sd0);
      band_probe = 7'(band_sum >>> 1);
      if (later.word0 == later.word1) begin
        after.mode = BAND_EDGE;
      end else begin
        if (later.word4[1]) begin
          after.trim_even = to_code(now.value_even);
          after.trim_odd  = to_code(6'(band_probe));
        end else begin
          after.trim_even = to_code(6'(band_probe));
          after.trim_odd  = to_code(now.value_odd);
        end
        // Within three codes of the edge a probe passes or fails by a margin that noise can
        // cross, so it counts a third window.
        band_width = 8'(signed'(later.word1)) - 8'(signed'(later.word0));
        issue      = 1'b1;
        issue_pair = 1'b1;
        issue_long = band_width <= 8'sd3;
      end
    end

    // the lane's trained codes once both slicers are done
    if (after.mode == NEAREST && !later.word4[4] && (!later.word4[5] || later.word4[3])) begin
      after.value_even = signed'(later.word2[5:0]);
      after.trim_even  = to_code(signed'(later.word2[5:0]));
      after.trim_odd   = to_code(after.value_odd);
      after.mode       = DONE;
    end
  end

  // WRITE BACK
  // A lane whose step has ended is idle, whatever its visit gives. A lane enters its search at the
  // first enable edge of the step.
  function automatic mode_t entry(input logic [2:0] step_now);
    case (step_now)
      STEP_DESKEW: return DESKEW_INIT;
      STEP_TRIM:   return TRIM_INIT;
      STEP_REFINE: return REFINE_INIT;
      default:     return DONE;
    endcase
  endfunction

  // A lane whose measurement restarted after it was picked has no result yet: the visit writes
  // nothing, and the lane is picked again when the result comes.
  logic write_back;
  assign write_back = enable && visit_valid && (!waits(now.mode) || result_held);

  for (genvar l = 0; l < LANES; l++) begin : lanes
    logic visited;
    assign visited = write_back && visit_one[l];

    // Mode and codes are reset. The results are written only in visits and are cleared by the
    // first visit of a training, so they need no reset and are read as valid from then on.
    control_t control;
    logic [RESULT_BITS-1:0] results;

    assign kept[l] = {control, results};

    always_ff @(posedge clk or negedge reset_n)
      if (!reset_n) begin
        control          <= '0;
        results_valid[l] <= 1'b0;
      end else if (enable) begin
        if (visited) begin
          control <= after[$bits(kept_t)-1:RESULT_BITS];
          if (now.mode == DESKEW_INIT) results_valid[l] <= 1'b1;
        end
        if (zero_codes[l]) begin
          control.deskew    <= '0;
          control.trim_even <= '0;
          control.trim_odd  <= '0;
        end
        if (!search[l]) begin
          control.mode   <= IDLE;
          control.failed <= 1'b0;
        end else if (control.mode == IDLE) begin
          control.mode <= entry(step);
        end
      end

    always_ff @(posedge clk)
      if (visited) results <= after[RESULT_BITS-1:0];

    always_ff @(posedge clk or negedge reset_n)
      if (!reset_n)     scratch[l] <= '0;
      else if (visited) scratch[l] <= later;

    assign measure[l] = visited && issue;
    assign consume[l] = visited;
    assign done[l]    = kept[l].mode == DONE;
    assign failed[l]  = kept[l].failed;

    assign deskew[7*l +: 7]       = kept[l].deskew;
    assign trim_even[6*l +: 6]    = kept[l].trim_even;
    assign trim_odd[6*l +: 6]     = kept[l].trim_odd;
    assign eye[21*l +: 21]        = {kept[l].crossing, kept[l].right, kept[l].left};
    assign trim_values[12*l +: 12] = {kept[l].value_odd, kept[l].value_even};
    assign band_edges[28*l +: 28] = {kept[l].edge_high_odd, kept[l].edge_low_odd, kept[l].edge_high_even,
                                     kept[l].edge_low_even};
  end

  assign measure_pair = issue_pair;
  assign measure_long = issue_long;

endmodule
