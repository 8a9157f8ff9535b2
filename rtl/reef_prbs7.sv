// PRBS7 checker with even and odd error counts and a ones-count window check.
module reef_prbs7 (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        cancel,
  input  logic        start,
  input  logic [7:0]  settle,       // cycles before the seed word
  input  logic [2:0]  windows,      // 127-bit windows to count, 0 counts as 1
  input  logic [7:0]  data,         // bit 0 first in time
  output logic        done,
  output logic [7:0]  errors_even,  // saturating
  output logic [7:0]  errors_odd,
  output logic [6:0]  ones_even,    // last window, of 63 bits, once done
  output logic [6:0]  ones_odd,     // last window, of 64 bits, once done
  output logic        window_fail
);

  import reef_pkg::prbs7_next;

  localparam logic [7:0] EVEN_BITS = 8'hAA;
  localparam logic [7:0] ODD_BITS  = 8'h55;
  localparam int ONES_MIN = 56;
  localparam int ONES_MAX = 72;

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT} state_t;

  state_t      state;
  logic [7:0]  wait_count;
  logic [6:0]  generator;
  logic [3:0]  word_index;
  logic [2:0]  window_index;
  logic [2:0]  window_last;

  function automatic logic [2:0] count4(input logic [7:0] value, input logic [7:0] mask);
    logic [7:0] masked;
    masked = value & mask;
    return 3'(masked[0]) + 3'(masked[1]) + 3'(masked[2]) + 3'(masked[3])
         + 3'(masked[4]) + 3'(masked[5]) + 3'(masked[6]) + 3'(masked[7]);
  endfunction

  function automatic logic [7:0] add_saturating(input logic [7:0] total, input logic [2:0] increment);
    logic [8:0] sum;
    sum = {1'b0, total} + 9'(increment);
    return sum[8] ? 8'hFF : sum[7:0];
  endfunction

  // CURRENT WORD
  logic [7:0] predicted;
  logic [7:0] word_mask;
  logic [7:0] difference;
  logic [2:0] new_errors_even;
  logic [2:0] new_errors_odd;
  logic [6:0] window_ones_even;
  logic [6:0] window_ones_odd;
  logic [7:0] window_ones;

  assign predicted        = prbs7_next(generator);
  assign word_mask        = (word_index == 4'd15) ? 8'h7F : 8'hFF;
  assign difference       = (data ^ predicted) & word_mask;
  assign new_errors_even  = count4(difference, EVEN_BITS);
  assign new_errors_odd   = count4(difference, ODD_BITS);
  assign window_ones_even = ones_even + 7'(count4(data & word_mask, EVEN_BITS));
  assign window_ones_odd  = ones_odd + 7'(count4(data & word_mask, ODD_BITS));
  assign window_ones      = 8'(window_ones_even) + 8'(window_ones_odd);

  // SEQUENCE
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state         <= IDLE;
      wait_count    <= '0;
      generator     <= '0;
      word_index    <= '0;
      window_index  <= '0;
      window_last   <= '0;
      done          <= 1'b0;
      errors_even   <= '0;
      errors_odd    <= '0;
      ones_even     <= '0;
      ones_odd      <= '0;
      window_fail   <= 1'b0;
    end else begin
      done <= 1'b0;
      if (cancel) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE:
            if (start) begin
              state         <= SETTLE;
              wait_count    <= settle;
              window_last   <= (windows == 3'd0) ? 3'd0 : windows - 3'd1;
              window_index  <= '0;
              word_index    <= '0;
              ones_even     <= '0;
              ones_odd      <= '0;
              errors_even   <= '0;
              errors_odd    <= '0;
              window_fail   <= 1'b0;
            end

          SETTLE:
            if (wait_count == 8'd0) begin
              generator <= data[7:1];
              state     <= COUNT;
            end else begin
              wait_count <= wait_count - 8'd1;
            end

          COUNT: begin
            generator   <= predicted[7:1];
            errors_even <= add_saturating(errors_even, new_errors_even);
            errors_odd  <= add_saturating(errors_odd, new_errors_odd);
            word_index  <= word_index + 4'd1;
            if (word_index == 4'd15) begin
              if (window_ones < 8'(ONES_MIN) || window_ones > 8'(ONES_MAX))
                window_fail <= 1'b1;
              window_index <= window_index + 3'd1;
              if (window_index == window_last) begin
                ones_even <= window_ones_even;
                ones_odd  <= window_ones_odd;
                state     <= IDLE;
                done      <= 1'b1;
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
