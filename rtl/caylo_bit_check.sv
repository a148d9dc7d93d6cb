// PRBS7 window check of one slicer's own bits, four a receive word.
module caylo_bit_check (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] bits,       // this slicer's decisions, oldest in bit 0
  input  logic       clear,      // start a window
  input  logic       count,      // this word belongs to the window
  output logic [7:0] ones,
  output logic       error,
  output logic       zero        // the checker state was all zero
);
  logic [6:0] history;           // last 7 bits, newest in bit 0
  logic [6:0] history_next;
  logic       mismatch;

  // Every m-sequence decimated by four is the same sequence, so each slicer checks x^7 + x^6 + 1 alone.
  // four steps of the recursion written out, since a function loop runs slowly in simulation
  assign history_next = {history[2:0], bits[0], bits[1], bits[2], bits[3]};
  assign mismatch     = (bits[0] ^ history[6] ^ history[5]) | (bits[1] ^ history[5] ^ history[4])
                      | (bits[2] ^ history[4] ^ history[3]) | (bits[3] ^ history[3] ^ history[2]);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= '0;
      ones    <= '0;
      error   <= 1'b0;
      zero    <= 1'b0;
    end else begin
      history <= history_next;
      if (clear) begin
        ones  <= '0;
        error <= 1'b0;
        zero  <= 1'b0;
      end else if (count) begin
        ones  <= ones + 8'(bits[0]) + 8'(bits[1]) + 8'(bits[2]) + 8'(bits[3]);
        error <= error | mismatch;
        zero  <= zero | (history_next == '0);
      end
    end
endmodule
