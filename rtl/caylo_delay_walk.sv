// Delay code that walks to its target one step at a time.
module caylo_delay_walk #(
  parameter int GAP = 12            // clk_1g cycles between steps
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [5:0] target,
  output logic [5:0] code,
  output logic       idle
);
  logic [3:0] wait_count;
  logic       ready;
  logic [5:0] code_up;
  logic [5:0] code_down;

  assign ready = (wait_count == 4'(GAP - 1));
  assign idle  = (code == target);

  // NEIGHBOUR CODES
  // Both neighbours are registered a cycle after each step, so the compare with the target does
  // not feed an adder. A GAP of 2 or more leaves them settled by the next step.
  always_ff @(posedge clk) begin
    code_up   <= code + 6'd1;
    code_down <= code - 6'd1;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code       <= '0;
      wait_count <= 4'(GAP - 1);
    end else if (!ready) begin
      wait_count <= wait_count + 4'd1;
    end else if (code != target) begin
      code       <= (target > code) ? code_up : code_down;
      wait_count <= '0;
    end

`ifndef SYNTHESIS
  // ONE-STEP RULE
  // A code that jumps or steps sooner than 8 word clocks can cut a clock phase in the line short.
  logic [5:0] code_seen;
  int         cycles_seen;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code_seen   <= '0;
      cycles_seen <= 1000;
    end else begin
      if (cycles_seen < 1000) cycles_seen <= cycles_seen + 1;
      if (code != code_seen) begin
        if (cycles_seen < 8)
          $error("delay code %0d -> %0d after %0d cycles, fewer than 8", code_seen, code, cycles_seen);
        if (code != code_seen + 6'd1 && code != code_seen - 6'd1)
          $error("delay code %0d -> %0d is more than one step", code_seen, code);
        code_seen   <= code;
        cycles_seen <= 1;
      end
    end
`endif
endmodule
