// Next 32 bits of PRBS7 and PRBS31 from their last bits, oldest bit in bit 0.
module caylo_prbs_step (
  input  logic [6:0]  state7,    // last 7 bits, oldest in bit 0
  input  logic [30:0] state31,   // last 31 bits, oldest in bit 0
  output logic [31:0] word7,
  output logic [31:0] word31
);
  // x^7 + x^6 + 1 and x^31 + x^28 + 1, as b[n] = b[n-7] ^ b[n-6] and b[n] = b[n-31] ^ b[n-28]
  // The recursion is written out in slices no wider than the shorter lag, so that each slice reads
  // only bits already made. A loop over single bits took most of the logic bench's simulation time.
  function logic [31:0] extend7(input logic [6:0] seed);
    logic [31:0] bits;
    bits[5:0]   = seed[5:0] ^ seed[6:1];
    bits[11:6]  = {bits[4:0], seed[6]} ^ bits[5:0];
    bits[17:12] = bits[10:5] ^ bits[11:6];
    bits[23:18] = bits[16:11] ^ bits[17:12];
    bits[29:24] = bits[22:17] ^ bits[23:18];
    bits[31:30] = bits[24:23] ^ bits[25:24];
    return bits;
  endfunction

  function logic [31:0] extend31(input logic [30:0] seed);
    logic [31:0] bits;
    bits[27:0]  = seed[27:0] ^ seed[30:3];
    bits[31:28] = {bits[0], seed[30:28]} ^ bits[3:0];
    return bits;
  endfunction

  assign word7  = extend7(state7);
  assign word31 = extend31(state31);
endmodule
