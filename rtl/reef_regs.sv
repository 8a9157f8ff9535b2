// Register block on host_clk.
module reef_regs #(parameter int LANES = 16) (
  input  logic                 clk,
  input  logic                 reset_n,
  input  logic [7:0]           address,
  input  logic                 write,
  input  logic [31:0]          write_data,
  output logic [31:0]          read_data,

  // CONTROL
  output logic                 start,
  output logic                 retrain,
  output logic [LANES-1:0]     enable,
  output logic [7:0]           settle,
  output logic [7*16-1:0]      timeouts,

  // STATUS
  input  logic                 busy,
  input  logic                 train_done,
  input  logic                 clock_lost,
  input  logic                 lost_in_training,
  input  logic [2:0]           step,
  input  logic [LANES-1:0]     lane_trained,
  input  logic [LANES-1:0]     lane_failed,
  input  logic [31:0]          train_time,
  input  logic [LANES*3-1:0]   failed_step,

  // LANE RESULTS
  input  logic [LANES*32-1:0]  lane_codes,     // logic_clk registers, static while busy is low
  input  logic [LANES*32-1:0]  lane_errors,
  input  logic [LANES*32-1:0]  lane_eye,
  input  logic [LANES*32-1:0]  lane_trim,
  input  logic [LANES*32-1:0]  lane_band,
  input  logic [LANES-1:0]     results_valid,  // eye, trim and band words read as 0 before
  output logic [319:0]         dac_table       // held while a training runs
);

  localparam logic [7:0] CONTROL      = 8'h00;
  localparam logic [7:0] STATUS       = 8'h01;
  localparam logic [7:0] LANE_ENABLE  = 8'h02;
  localparam logic [7:0] LANE_TRAINED = 8'h03;
  localparam logic [7:0] LANE_FAILED  = 8'h04;
  localparam logic [7:0] TRAIN_TIME   = 8'h05;
  localparam logic [7:0] SETTLE       = 8'h06;
  localparam logic [7:0] TIMEOUT_BASE = 8'h08;
  localparam logic [7:0] LANE_BASE    = 8'h40;
  localparam logic [7:0] DAC_BASE     = 8'h20;
  localparam logic [7:0] BAND_BASE    = 8'h80;

  // Threshold step of each trim magnitude in 0.5 mV, the mean of both signs, from the slicer
  // characterised on the schematic at tt (model/params/tt.txt). Entry 0 is not used.
  localparam logic [319:0] DAC_RESET = {
    10'd645, 10'd617, 10'd594, 10'd563, 10'd552, 10'd523, 10'd500, 10'd470,
    10'd452, 10'd423, 10'd400, 10'd373, 10'd361, 10'd336, 10'd313, 10'd291,
    10'd264, 10'd241, 10'd220, 10'd198, 10'd189, 10'd169, 10'd148, 10'd128,
    10'd116, 10'd97,  10'd78,  10'd59,  10'd53,  10'd34,  10'd17,  10'd0
  };

  localparam logic [7*16-1:0] TIMEOUT_RESET = {
    16'd200,    // check
    16'd200,    // align
    16'd100,    // recentre
    16'd1000,   // refine and band search
    16'd400,    // trim
    16'd3000,   // deskew
    16'd100     // release
  };

  // WRITES
  logic unused_write_data;
  assign unused_write_data = ^write_data[31:16];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      start    <= 1'b0;
      retrain  <= 1'b0;
      enable   <= '1;
      settle   <= 8'd16;
      timeouts  <= TIMEOUT_RESET;
      dac_table <= DAC_RESET;
    end else begin
      start   <= write && address == CONTROL && write_data[0];
      retrain <= write && address == CONTROL && write_data[1];
      if (write) begin
        if (address == LANE_ENABLE)
          enable <= write_data[LANES-1:0];
        if (address == SETTLE)
          settle <= write_data[7:0];
        for (int n = 0; n < 7; n++)
          if (address == TIMEOUT_BASE + 8'(n))
            timeouts[16*n +: 16] <= write_data[15:0];
        for (int m = 1; m < 32; m++)
          if (address == DAC_BASE + 8'(m))
            dac_table[10*m +: 10] <= write_data[9:0];
      end
    end

  // READS
  // One lane is selected first, then its word, so the multiplexer is not built once a register.
  localparam int LANE_BITS = $clog2(LANES);

  logic [LANE_BITS-1:0] lane, band_lane;
  logic [31:0]          lane_word;

  assign lane      = LANE_BITS'(address[7:2] - LANE_BASE[7:2]);
  assign band_lane = LANE_BITS'(address - BAND_BASE);

  always_comb begin
    case (address[1:0])
      2'd0:    lane_word = lane_codes[32*lane +: 32];
      2'd1:    lane_word = lane_errors[32*lane +: 32];
      2'd2:    lane_word = (results_valid[lane] ? lane_eye[32*lane +: 32] : '0)
                           | {5'd0, failed_step[3*lane +: 3], 24'd0};
      default: lane_word = results_valid[lane] ? lane_trim[32*lane +: 32] : '0;
    endcase
  end

  logic [31:0] read_word;

  always_comb begin
    read_word = '0;
    case (address)
      STATUS:       read_word[6:0] = {step, lost_in_training, clock_lost, train_done, busy};
      LANE_ENABLE:  read_word[LANES-1:0] = enable;
      LANE_TRAINED: read_word[LANES-1:0] = lane_trained;
      LANE_FAILED:  read_word[LANES-1:0] = lane_failed;
      TRAIN_TIME:   read_word = train_time;
      SETTLE:       read_word[7:0] = settle;
      default: begin
        for (int n = 0; n < 7; n++)
          if (address == TIMEOUT_BASE + 8'(n))
            read_word[15:0] = timeouts[16*n +: 16];
        for (int m = 1; m < 32; m++)
          if (address == DAC_BASE + 8'(m))
            read_word[9:0] = dac_table[10*m +: 10];
        if (address >= LANE_BASE && address < LANE_BASE + 8'(4 * LANES))
          read_word = lane_word;
        if (address >= BAND_BASE && address < BAND_BASE + 8'(LANES))
          read_word = results_valid[band_lane] ? lane_band[32*band_lane +: 32] : '0;
      end
    endcase
  end

  // READ DATA REGISTER
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) read_data <= '0;
    else          read_data <= read_word;

endmodule
