// Self-seeding PRBS7 and PRBS31 checker on whole 32-bit receive words.
module caylo_word_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,      // drop the lock and seed from the next word
  input  logic        poly31,       // 0 PRBS7, 1 PRBS31
  input  logic        valid,
  input  logic [31:0] word,         // oldest bit in bit 0
  output logic        checked,      // a word was compared on the last cycle
  output logic [5:0]  errors        // its bit errors, 32 for an all-zero state
);
  logic [30:0] state;
  logic        locked;
  logic [31:0] next7;
  logic [31:0] next31;
  logic [31:0] expected;
  logic        zero;
  logic [5:0]  count;

  caylo_prbs_step prbs (
    .state7 (state[6:0]),
    .state31(state),
    .word7  (next7),
    .word31 (next31)
  );

  assign expected = poly31 ? next31 : next7;
  assign zero     = poly31 ? (state == '0) : (state[6:0] == '0);

  assign count = 6'($countones(word ^ expected));

  // LOCK AND COMPARE
  // Once locked the state runs free, so a bit error is counted once and not three times.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state   <= '0;
      locked  <= 1'b0;
      checked <= 1'b0;
      errors  <= '0;
    end else begin
      checked <= 1'b0;
      if (restart) begin
        locked <= 1'b0;
      end else if (valid) begin
        if (!locked || zero) begin
          state   <= poly31 ? word[31:1] : {24'b0, word[31:25]};
          locked  <= 1'b1;
          checked <= locked;
          errors  <= locked ? 6'd32 : 6'd0;
        end else begin
          state   <= poly31 ? expected[31:1] : {24'b0, expected[31:25]};
          locked  <= (count <= 6'd8);
          checked <= 1'b1;
          errors  <= count;
        end
      end
    end
endmodule
