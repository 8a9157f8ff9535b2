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
  input  logic                 capture,
  input  logic [LANES*32-1:0]  lane_codes,     // held by the lanes while captured
  input  logic [LANES*32-1:0]  lane_errors,
  input  logic [LANES*32-1:0]  lane_eye,
  input  logic [LANES*32-1:0]  lane_trim,
  input  logic [LANES*32-1:0]  lane_band_near,
  input  logic [LANES*32-1:0]  lane_band_far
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
  localparam logic [7:0] BAND_BASE    = 8'h80;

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
      timeouts <= TIMEOUT_RESET;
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
      end
    end

  // LANE COPIES
  logic [LANES*32-1:0] codes_copy;
  logic [LANES*32-1:0] errors_copy;
  logic [LANES*32-1:0] eye_copy;
  logic [LANES*32-1:0] trim_copy;
  logic [LANES*32-1:0] band_near_copy;
  logic [LANES*32-1:0] band_far_copy;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      codes_copy  <= '0;
      errors_copy <= '0;
      eye_copy    <= '0;
      trim_copy   <= '0;
      band_near_copy  <= '0;
      band_far_copy <= '0;
    end else if (capture) begin
      codes_copy  <= lane_codes;
      errors_copy <= lane_errors;
      eye_copy    <= lane_eye;
      trim_copy   <= lane_trim;
      band_near_copy  <= lane_band_near;
      band_far_copy <= lane_band_far;
    end

  // READS
  always_comb begin
    read_data = '0;
    case (address)
      STATUS:       read_data[6:0] = {step, lost_in_training, clock_lost, train_done, busy};
      LANE_ENABLE:  read_data[LANES-1:0] = enable;
      LANE_TRAINED: read_data[LANES-1:0] = lane_trained;
      LANE_FAILED:  read_data[LANES-1:0] = lane_failed;
      TRAIN_TIME:   read_data = train_time;
      SETTLE:       read_data[7:0] = settle;
      default: begin
        for (int n = 0; n < 7; n++)
          if (address == TIMEOUT_BASE + 8'(n))
            read_data[15:0] = timeouts[16*n +: 16];
        for (int l = 0; l < LANES; l++) begin
          if (address == LANE_BASE + 8'(4 * l))
            read_data = codes_copy[32*l +: 32];
          if (address == LANE_BASE + 8'(4 * l + 1))
            read_data = errors_copy[32*l +: 32];
          if (address == LANE_BASE + 8'(4 * l + 2))
            read_data = eye_copy[32*l +: 32] | {5'd0, failed_step[3*l +: 3], 24'd0};
          if (address == LANE_BASE + 8'(4 * l + 3))
            read_data = trim_copy[32*l +: 32];
          if (address == BAND_BASE + 8'(2 * l))
            read_data = band_near_copy[32*l +: 32];
          if (address == BAND_BASE + 8'(2 * l + 1))
            read_data = band_far_copy[32*l +: 32];
        end
      end
    endcase
  end

endmodule
