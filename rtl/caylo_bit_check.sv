// PRBS7 window check of one slicer's own bits, four a receive word.
module caylo_bit_check (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] bits,       // this slicer's decisions, oldest in bit 0, taken half a cycle ago
  input  logic       clear,      // start a window
  input  logic       count,      // this word belongs to the window
  output logic [7:0] ones,
  output logic       error,
  output logic       zero        // the checker state was all zero
);
  logic [6:0] history;           // last 7 bits, newest in bit 0
  logic [6:0] history_next;
  logic       mismatch;

  // WORD TERMS, ONE CYCLE LATE
  // bits arrive half a cycle before the edge that uses them, too late for the ones adder, so each
  // word's count and mismatch are registered first and summed a cycle later. ones, error and zero
  // are the sums with the registered word in, which is what the registers held before.
  logic [2:0] word_ones;
  logic       word_mismatch;
  logic       word_clear;
  logic       word_count;
  logic [7:0] ones_sum;
  logic       error_sum;
  logic       zero_sum;

  // Every m-sequence decimated by four is the same sequence, so each slicer checks x^7 + x^6 + 1 alone.
  // four steps of the recursion written out, since a function loop runs slowly in simulation
  assign history_next = {history[2:0], bits[0], bits[1], bits[2], bits[3]};
  assign mismatch     = (bits[0] ^ history[6] ^ history[5]) | (bits[1] ^ history[5] ^ history[4])
                      | (bits[2] ^ history[4] ^ history[3]) | (bits[3] ^ history[3] ^ history[2]);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history       <= '0;
      word_ones     <= '0;
      word_mismatch <= 1'b0;
      word_clear    <= 1'b0;
      word_count    <= 1'b0;
    end else begin
      history       <= history_next;
      word_ones     <= 3'(bits[0]) + 3'(bits[1]) + 3'(bits[2]) + 3'(bits[3]);
      word_mismatch <= mismatch;
      word_clear    <= clear;
      word_count    <= count;
    end

  // SUMS
  // history already holds the registered word, so the all-zero test reads it directly.
  always_comb begin
    ones  = ones_sum;
    error = error_sum;
    zero  = zero_sum;
    if (word_clear) begin
      ones  = '0;
      error = 1'b0;
      zero  = 1'b0;
    end else if (word_count) begin
      ones  = ones_sum + 8'(word_ones);
      error = error_sum | word_mismatch;
      zero  = zero_sum | (history == '0);
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ones_sum  <= '0;
      error_sum <= 1'b0;
      zero_sum  <= 1'b0;
    end else begin
      ones_sum  <= ones;
      error_sum <= error;
      zero_sum  <= zero;
    end
endmodule
