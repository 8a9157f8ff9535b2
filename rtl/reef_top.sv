// REEF receive logic for LANES data lanes.
module reef_top #(parameter int LANES = 16) (
  input  logic                 host_clk,
  input  logic                 host_reset_n,
  input  logic [7:0]           reg_address,
  input  logic                 reg_write,
  input  logic [31:0]          reg_write_data,
  output logic [31:0]          reg_read_data,
  input  logic                 logic_clk,
  input  logic                 clock_present,
  input  logic [LANES-1:0]     lane_word_clk,
  input  logic [LANES*8-1:0]   lane_word,
  output logic [LANES*7-1:0]   lane_deskew,
  output logic [LANES*6-1:0]   lane_trim_even,
  output logic [LANES*6-1:0]   lane_trim_odd,
  output logic [LANES-1:0]     lane_div_reset,
  output logic [1:0]           far_pattern,
  output logic [LANES*16-1:0]  rx_word,
  output logic                 rx_valid,
  output logic                 train_done,
  output logic [LANES-1:0]     lane_trained,
  output logic [LANES-1:0]     lane_failed,
  output logic                 clock_lost
);

  assign reg_read_data  = '0;
  assign lane_deskew    = '0;
  assign lane_trim_even = '0;
  assign lane_trim_odd  = '0;
  assign lane_div_reset = '1;
  assign far_pattern    = 2'd1;
  assign rx_word        = '0;
  assign rx_valid       = 1'b0;
  assign train_done     = 1'b0;
  assign lane_trained   = '0;
  assign lane_failed    = '0;
  assign clock_lost     = ~clock_present;

  logic unused;
  assign unused = ^{host_clk, host_reset_n, reg_address, reg_write, reg_write_data, logic_clk, lane_word_clk, lane_word};

endmodule
