// Testbench wrapper that clocks one or two caylo_slice ends and carries their receive words from cocotb.
`timescale 1ps / 1ps

module caylo_bench #(
  parameter int LANES = 16,
  parameter int BATCH = 4,      // receive words in one bank
  parameter int ENDS  = 1       // 1 loopback, 2 slices facing each other
) ();

  // BENCH CLOCK
  logic clk_1g = 1'b0;

  always #500 clk_1g = ~clk_1g;

  // ENDS
  // cocotb joins the ends through the link model: in loopback the one end's tx_data feeds its own
  // receivers, with two ends each end's tx_data feeds the other's.
  for (genvar e = 0; e < ENDS; e++) begin : ends
    caylo_bench_end #(.LANES(LANES), .BATCH(BATCH)) bench_end (.clk_1g(clk_1g));
  end

endmodule


module caylo_bench_end #(
  parameter int LANES = 16,
  parameter int BATCH = 4
) (
  input logic clk_1g
);

  // DRIVEN FROM COCOTB
  // rst_n starts unknown, so that cocotb's first write is a falling edge for every asynchronous
  // reset, whether or not its clock runs.
  logic        rst_n;
  logic        reg_write = 1'b0;
  logic        reg_read = 1'b0;
  logic [11:0] reg_addr = '0;
  logic [31:0] reg_wdata = '0;

  // SLICE
  logic [31:0]          reg_rdata;
  logic                 reg_rvalid;
  logic [LANES*16-1:0]  tx_data;
  logic [LANES-1:0]     tx_clk;
  logic [LANES-1:0]     rx_clk;
  logic [LANES*16-1:0]  rx_data;
  logic [LANES*24-1:0]  ref_code;
  logic [LANES*12-1:0]  delay_code;
  logic [LANES*32-1:0]  tx_word = '0;
  logic                 tx_ready;
  logic [LANES*32-1:0]  rx_word;
  logic                 rx_valid;

  caylo_slice #(.LANES(LANES)) slice (
    .clk_1g, .tx_clk, .rst_n,
    .reg_write, .reg_read, .reg_addr, .reg_wdata, .reg_rdata, .reg_rvalid,
    .tx_data, .rx_clk, .rx_data, .ref_code, .delay_code,
    .tx_word, .tx_ready, .rx_word, .rx_valid
  );

  // RECEIVE WORD CLOCKS
  // Each word clock keeps its own period and absorbs a phase change in the low half that
  // follows it, the way a delay line moves an edge that is already running. Its words come from
  // two banks of BATCH words, each launched RX_LAUNCH after a rising edge, as the deserializer
  // launches it, and counted as read on the falling edge that follows, where the logic takes it.
  // cocotb refills a bank as soon as it has been read, so the model is read up to 2 * BATCH words
  // ahead of the receive clock, which its latency covers.
  localparam int RX_LAUNCH = 25;  // ps, inside the 10 to 45 ps that the flow times rx_data for

  for (genvar k = 0; k < LANES; k++) begin : lane
    logic [9:0]  tx_phase = 10'd250;  // serializer clock after clk_1g, ps
    logic        tx_clock = 1'b0;

    assign tx_clk[k] = tx_clock;

    // SERIALIZER CLOCK
    // cocotb takes tx_data on clk_1g, which sees each word once for any phase of this clock.
    always @(clk_1g) tx_clock <= #(tx_phase) clk_1g;

    logic [16*BATCH-1:0] bank [2];
    logic [15:0] word = '0;
    logic [9:0]  phase = '0;     // rising edge after clk_1g, ps
    logic        run = 1'b0;     // low stops the word clock
    logic        clock = 1'b0;
    logic        drained = 1'b0; // toggles when a bank has been read out
    logic        reading = 1'b0;
    logic [31:0] edges = '0;     // falling edges since time 0
    int          slot = 0;

    assign rx_data[16*k +: 16] = word;
    assign rx_clk[k] = clock;

    initial begin
      bank[0] = '0;
      bank[1] = '0;
    end

    always @(posedge clock)
      word <= #(RX_LAUNCH) bank[reading][16*slot +: 16];

    always @(negedge clock) begin
      edges = edges + 1;
      if (slot == BATCH - 1) begin
        slot = 0;
        reading = ~reading;
        drained = ~drained;
      end else begin
        slot = slot + 1;
      end
    end

    initial begin : generator
      int now;
      int shift;
      forever begin
        wait (run);
        @(posedge clk_1g);
        now = int'(phase);
        #(now);
        while (run) begin
          clock = 1'b1;
          #500;
          clock = 1'b0;
          shift = ((int'(phase) - now + 1500) % 1000) - 500;
          now = int'(phase);
          #(500 + shift);
        end
      end
    end
  end

endmodule
