// Shared reader that presents the trim DAC table to every lane, one entry a cycle in turn.
module reef_dac_scan (
  input  logic              clk,
  input  logic              reset_n,
  input  logic [319:0]      dac_table,      // trim step m at bits 10m+9 .. 10m, in 0.5 mV
  output logic [4:0]        index,          // magnitude of the entry on step
  output logic signed [6:0] minus_index,    // -index, for matching negative codes
  output logic [9:0]        step,
  output logic [10:0]       middle          // step + next step, all ones after entry 31
);

  logic [4:0] next_index;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) next_index <= '0;
    else          next_index <= next_index + 5'd1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      index       <= '0;
      minus_index <= '0;
      step        <= '0;
      middle      <= '0;
    end else begin
      index       <= next_index;
      minus_index <= -signed'({2'b00, next_index});
      step        <= dac_table[10 * next_index +: 10];
      middle      <= (next_index == 5'd31) ? '1
                   : 11'(dac_table[10 * next_index +: 10]) + 11'(dac_table[10 * (next_index + 5'd1) +: 10]);
    end

endmodule
