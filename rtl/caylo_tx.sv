// Transmit pattern on 32-bit words at 500 MHz and the 32:16 gearbox to the 1 GHz word.
module caylo_tx (
  input  logic        clk_500,
  input  logic        rst_500_n,
  input  logic        clk_1g,
  input  logic        rst_1g_n,
  input  logic [6:0]  seed7,      // PRBS7 state after reset is 7'h7F ^ seed7
  input  logic [30:0] seed31,     // PRBS31 state after reset is 31'h7FFF_FFFF ^ seed31
  input  logic        middle,     // this clk_1g cycle ends half-way through a clk_500 cycle
  input  logic [1:0]  pattern,    // 0 PRBS7, 1 PRBS31, 2 marker, 3 idle
  output logic [15:0] tx_data
);
  localparam logic [31:0] MARKER = 32'hD5A9_1D4C;

  logic [6:0]  state7;
  logic [30:0] state31;
  logic [31:0] step7;
  logic [31:0] step31;
  logic [31:0] seed_word7;
  logic [31:0] seed_word31;
  logic [31:0] next7;
  logic [31:0] next31;
  logic [31:0] word;
  logic [15:0] upper;

  // PATTERN STATE
  // The registers hold the PRBS state XOR the lane's seed, so that they reset to a constant and every
  // lane is the same module. The step is linear, so the state's next word is step(held) ^ step(seed).
  caylo_prbs_step prbs (
    .state7 (state7),
    .state31(state31),
    .word7  (step7),
    .word31 (step31)
  );

  caylo_prbs_step seed_step (
    .state7 (seed7),
    .state31(seed31),
    .word7  (seed_word7),
    .word31 (seed_word31)
  );

  assign next7  = step7 ^ seed_word7;
  assign next31 = step31 ^ seed_word31;

  // WORD GENERATOR
  always_ff @(posedge clk_500 or negedge rst_500_n)
    if (!rst_500_n) begin
      state7  <= 7'h7F;
      state31 <= 31'h7FFF_FFFF;
      word    <= '0;
    end else begin
      state7  <= next7[31:25] ^ seed7;
      state31 <= next31[31:1] ^ seed31;
      case (pattern)
        2'd0:    word <= next7;
        2'd1:    word <= next31;
        2'd2:    word <= MARKER;
        default: word <= '0;
      endcase
    end

  // GEARBOX 32:16
  // The word is read only at the mid-cycle edge, a whole clk_1g period after clk_500 launched it.
  always_ff @(posedge clk_1g or negedge rst_1g_n)
    if (!rst_1g_n) begin
      tx_data <= '0;
      upper   <= '0;
    end else if (middle) begin
      tx_data <= word[15:0];
      upper   <= word[31:16];
    end else begin
      tx_data <= upper;
    end
endmodule
