// Next 32 bits of PRBS7 and PRBS31 from their last bits, oldest bit in bit 0.
module caylo_prbs_step (
  input  logic [6:0]  state7,    // last 7 bits, oldest in bit 0
  input  logic [30:0] state31,   // last 31 bits, oldest in bit 0
  output logic [31:0] word7,
  output logic [31:0] word31
);
  // x^7 + x^6 + 1 and x^31 + x^28 + 1, as b[n] = b[n-7] ^ b[n-6] and b[n] = b[n-31] ^ b[n-28]
  function automatic logic [31:0] extend7(input logic [6:0] seed);
    logic [38:0] bits;
    bits = {32'b0, seed};
    for (int i = 0; i < 32; i++) bits[i + 7] = bits[i] ^ bits[i + 1];
    return bits[38:7];
  endfunction

  function automatic logic [31:0] extend31(input logic [30:0] seed);
    logic [62:0] bits;
    bits = {32'b0, seed};
    for (int i = 0; i < 32; i++) bits[i + 31] = bits[i] ^ bits[i + 3];
    return bits[62:31];
  endfunction

  assign word7  = extend7(state7);
  assign word31 = extend31(state31);
endmodule
