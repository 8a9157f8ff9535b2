// PRBS7 checker on 16-bit words with even and odd error counts and a ones-count window check.
module reef_prbs7 (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        enable,       // 125 MHz enable, with each new word
  input  logic        cancel,
  input  logic        start,        // taken at an enable edge
  input  logic [7:0]  settle,       // logic_clk cycles before the seed word
  input  logic [2:0]  windows,      // 127-bit windows to count, 0 counts as 1
  input  logic        running,      // the elastic buffer delivers words
  input  logic        swap,         // odd bit slip: word bit 0 is the even slicer's
  input  logic [15:0] data,         // bit 0 first in time
  output logic        busy,
  output logic        ready,        // result held until the next start or consume
  input  logic        consume,
  output logic [7:0]  errors_even,  // saturating
  output logic [7:0]  errors_odd,
  output reef_pkg::density_t density,   // of the last window, once ready
  output logic        window_fail
);

  import reef_pkg::*;

  localparam logic [15:0] LAST_WORD = 16'h7FFF;   // 127 bits: seven words and 15 bits
  localparam int ONES_MIN = 56;
  localparam int ONES_MAX = 72;

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT} state_t;

  state_t     state;
  logic [7:0] wait_count;
  logic [6:0] generator;
  logic [2:0] word_index;
  logic [1:0] window_index;
  logic [1:0] window_last;
  logic [6:0] ones_even;     // last window, of 63 bits, once ready
  logic [6:0] ones_odd;      // last window, of 64 bits, once ready

  function automatic logic [3:0] count8(input logic [7:0] value);
    logic [1:0] pairs [4];
    logic [2:0] quads [2];
    for (int i = 0; i < 4; i++) pairs[i] = 2'(value[2*i]) + 2'(value[2*i+1]);
    for (int i = 0; i < 2; i++) quads[i] = 3'(pairs[2*i]) + 3'(pairs[2*i+1]);
    return 4'(quads[0]) + 4'(quads[1]);
  endfunction

  // ones of the even-numbered and of the odd-numbered bits of a word
  function automatic logic [7:0] count_halves(input logic [15:0] value);
    logic [7:0] first, second;
    for (int i = 0; i < 8; i++) begin
      first[i]  = value[2*i];
      second[i] = value[2*i+1];
    end
    return {count8(second), count8(first)};
  endfunction

  function automatic logic [7:0] add_saturating(input logic [7:0] total, input logic [3:0] increment);
    logic [8:0] sum;
    sum = {1'b0, total} + 9'(increment);
    return sum[8] ? 8'hFF : sum[7:0];
  endfunction

  // CURRENT WORD
  logic [7:0]  predicted_first;
  logic [15:0] predicted, word_mask, difference;
  logic [7:0]  error_halves, one_halves;
  logic [3:0]  new_errors_even, new_errors_odd, new_ones_even, new_ones_odd;
  logic [6:0]  window_ones_even, window_ones_odd;
  logic [7:0]  window_ones;

  assign predicted_first  = prbs7_next(generator);
  assign predicted        = {prbs7_next(predicted_first[7:1]), predicted_first};
  assign word_mask        = (word_index == 3'd7) ? LAST_WORD : 16'hFFFF;
  assign difference       = (data ^ predicted) & word_mask;
  assign error_halves     = count_halves(difference);
  assign one_halves       = count_halves(data & word_mask);

  // Bit 0 of a word is the odd slicer's unless swapped.
  assign {new_errors_even, new_errors_odd} = swap ? {error_halves[3:0], error_halves[7:4]} : error_halves;
  assign {new_ones_even, new_ones_odd}     = swap ? {one_halves[3:0], one_halves[7:4]} : one_halves;
  assign window_ones_even = ones_even + 7'(new_ones_even);
  assign window_ones_odd  = ones_odd + 7'(new_ones_odd);
  assign window_ones      = 8'(window_ones_even) + 8'(window_ones_odd);

  assign busy      = state != IDLE;

  // SEQUENCE
  // Settling counts only while the buffer delivers words, so a buffer restart after a word-clock
  // slip sends the measurement back to its settling.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state        <= IDLE;
      wait_count   <= '0;
      generator    <= '0;
      word_index   <= '0;
      window_index <= '0;
      window_last  <= '0;
      ready        <= 1'b0;
      errors_even  <= '0;
      errors_odd   <= '0;
      ones_even    <= '0;
      ones_odd     <= '0;
      density      <= '0;
      window_fail  <= 1'b0;
    end else if (enable) begin
      if (consume) ready <= 1'b0;
      if (cancel) begin
        state <= IDLE;
        ready <= 1'b0;
      end else if (start || (state != IDLE && !running)) begin
        // A buffer restart sends the measurement back to its settling.
        if (start) begin
          ready       <= 1'b0;
          window_last <= (windows == 3'd0) ? 2'd0 : 2'(windows - 3'd1);
        end
        state        <= SETTLE;
        wait_count   <= settle;
        window_index <= '0;
        word_index   <= '0;
        ones_even    <= '0;
        ones_odd     <= '0;
        errors_even  <= '0;
        errors_odd   <= '0;
        window_fail  <= 1'b0;
      end else begin
        case (state)
          IDLE: ;

          SETTLE:
            if (wait_count <= 8'd2) begin
              generator <= data[15:9];
              state     <= COUNT;
            end else begin
              wait_count <= wait_count - 8'd2;
            end

          COUNT: begin
            generator   <= predicted[15:9];
            errors_even <= add_saturating(errors_even, new_errors_even);
            errors_odd  <= add_saturating(errors_odd, new_errors_odd);
            word_index  <= word_index + 3'd1;
            if (word_index == 3'd7) begin
              if (window_ones < 8'(ONES_MIN) || window_ones > 8'(ONES_MAX))
                window_fail <= 1'b1;
              window_index <= window_index + 2'd1;
              if (window_index == window_last) begin
                ones_even <= window_ones_even;
                ones_odd  <= window_ones_odd;
                density   <= density_of(window_ones_even, window_ones_odd);
                state     <= IDLE;
                ready     <= 1'b1;
              end else begin
                ones_even <= '0;
                ones_odd  <= '0;
              end
            end else begin
              ones_even <= window_ones_even;
              ones_odd  <= window_ones_odd;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end

endmodule
