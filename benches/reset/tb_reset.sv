// Reset testbench of the slice that counts unknown output bits after reset.
`timescale 1ps/1ps
module tb_reset;
  localparam int LANES      = 16;
  localparam int RESET_HOLD = 40;     // clk_1g cycles with rst_n low
  localparam int RUN_CYCLES = 400;    // clk_1g cycles after the release

  logic                clk_1g = 1'b0;
  logic                rst_n = 1'b0;
  logic                reg_write = 1'b0;
  logic                reg_read = 1'b0;
  logic [11:0]         reg_addr = '0;
  logic [31:0]         reg_wdata = '0;
  logic [31:0]         reg_rdata;
  logic                reg_rvalid;
  logic [LANES*16-1:0] tx_data;
  logic [LANES-1:0]    tx_clk = '0;
  logic [LANES-1:0]    rx_clk = '0;
  logic [LANES*16-1:0] rx_data = '0;
  logic [LANES*24-1:0] ref_code;
  logic [LANES*12-1:0] delay_code;
  logic [LANES*32-1:0] tx_word = '0;
  logic                tx_ready;
  logic [LANES*32-1:0] rx_word;
  logic                rx_valid;

  caylo_slice #(.LANES(LANES)) dut (.*);

  // CLOCKS
  // Lanes 3 and 12 have no receive clock at all, lane 7 stops high half-way through reset. The
  // serializer clocks take phases spread over one period.
  always #500  clk_1g  = ~clk_1g;

  for (genvar k = 0; k < LANES; k++) begin : tx
    always @(clk_1g) tx_clk[k] <= #(61 * k) clk_1g;
  end

  for (genvar k = 0; k < LANES; k++) begin : rx
    if (k != 3 && k != 12) begin : running
      initial begin
        #(137 * k);
        forever begin
          #500 rx_clk[k] = 1'b1;
          if (k == 7 && $time > 20000) break;
          #25 rx_data[16*k +: 16] = $urandom;
          #475 rx_clk[k] = 1'b0;
        end
      end
    end
  end

  // COUNT
  int unknowns;
  int outputs;

  task automatic count(input logic value);
    outputs++;
    if (value === 1'bx || value === 1'bz) unknowns++;
  endtask

  initial begin
    repeat (RESET_HOLD) @(posedge clk_1g);
    #200 rst_n = 1'b1;
    repeat (RUN_CYCLES) @(posedge clk_1g);
    #100;
    unknowns = 0;
    outputs  = 0;
    foreach (tx_data[i])    count(tx_data[i]);
    foreach (reg_rdata[i])  count(reg_rdata[i]);
    count(reg_rvalid);
    foreach (ref_code[i])   count(ref_code[i]);
    foreach (delay_code[i]) count(delay_code[i]);
    foreach (rx_word[i])    count(rx_word[i]);
    count(rx_valid);
    count(tx_ready);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_outputs = %0d", outputs);
    $finish;
  end
endmodule
