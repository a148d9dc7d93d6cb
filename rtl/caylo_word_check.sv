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
  logic [30:0]     state;
  logic            locked;
  logic [31:0]     next7;
  logic [31:0]     next31;
  logic [31:0]     expected;
  logic            zero;

  logic            compare;         // a locked word waits in byte_errors
  logic            reseed;          // a locked word hit the all-zero state
  logic [31:0]     difference;
  logic [3:0][3:0] byte_count;
  logic [3:0][3:0] byte_errors;
  logic [5:0]      count;

  caylo_prbs_step prbs (
    .state7 (state[6:0]),
    .state31(state),
    .word7  (next7),
    .word31 (next31)
  );

  // EXPECTED WORD
  // Registered a cycle after each state or polynomial change. Words come every other cycle. A
  // phase change comes with a restart, which swallows the one word that can follow another, so
  // the expected word has always settled when it is used.
  always_ff @(posedge clk) expected <= poly31 ? next31 : next7;

  assign zero       = poly31 ? (state == '0) : (state[6:0] == '0);
  assign difference = word ^ expected;
  assign count      = 6'(byte_errors[0]) + 6'(byte_errors[1]) + 6'(byte_errors[2]) + 6'(byte_errors[3]);

  // Icarus miscounts $countones of a part-select indexed by a loop variable, so each byte has
  // its own elaborated count.
  for (genvar b = 0; b < 4; b++) begin : bytes
    assign byte_count[b] = 4'($countones(difference[8*b +: 8]));
  end

  // LOCK AND COMPARE
  // Once locked the state runs free, so a bit error is counted once and not three times.
  // The byte counts are registered, and their sum and the lock decision follow a cycle later,
  // still ahead of the next word.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= '0;
      locked      <= 1'b0;
      compare     <= 1'b0;
      reseed      <= 1'b0;
      byte_errors <= '0;
      checked     <= 1'b0;
      errors      <= '0;
    end else begin
      compare <= 1'b0;
      reseed  <= 1'b0;
      checked <= 1'b0;

      // compare
      // A word taken just before a restart is still reported, as it was taken before it.
      if (compare) begin
        if (count > 6'd8) locked <= 1'b0;
        checked <= 1'b1;
        errors  <= count;
      end else if (reseed) begin
        checked <= 1'b1;
        errors  <= 6'd32;
      end
      if (restart) locked <= 1'b0;

      // take a word
      if (!restart && valid) begin
        if (!locked || zero) begin
          state  <= poly31 ? word[31:1] : {24'b0, word[31:25]};
          locked <= 1'b1;
          reseed <= locked;
        end else begin
          state   <= poly31 ? expected[31:1] : {24'b0, expected[31:25]};
          compare <= 1'b1;
          byte_errors <= byte_count;
        end
      end
    end
endmodule
