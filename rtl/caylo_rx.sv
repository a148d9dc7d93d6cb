// Receive word clock domain of one lane: gearbox, PRBS checks and the request engine.
module caylo_rx (
  input  logic        rx_clk,
  input  logic        rst_n,          // asynchronous, released here on rx_clk
  input  logic [15:0] rx_data,

  // REQUEST FROM CLK_1G
  // Held steady by the sender from the req toggle until ack follows it.
  input  logic        req,
  input  logic [1:0]  op,             // 0 window, 1 marker, 2 word check, 3 counter snapshot
  input  logic [4:0]  slip,
  input  logic        phase,
  input  logic        poly31,
  input  logic        check_enable,
  input  logic        clear,
  output logic        ack,
  output logic        alive,          // toggles on every rx_clk edge

  // RESULTS
  // Stable from the ack toggle until the next request.
  output logic [31:0] ones,           // slicer s at [8s +: 8]
  output logic [3:0]  pass,
  output logic        marker_found,
  output logic        words_clean,
  output logic [31:0] error_hold,
  output logic [31:0] word_hold,

  // WORDS
  output logic [31:0] word,           // the gearbox's next word at the locked slip
  output logic        word_valid
);
  localparam logic [1:0]  OP_WINDOW = 2'd0;
  localparam logic [1:0]  OP_MARKER = 2'd1;
  localparam logic [1:0]  OP_SNAP   = 2'd3;
  localparam logic [31:0] MARKER    = 32'hD5A9_1D4C;

  localparam logic [1:0] S_IDLE  = 2'd0;
  localparam logic [1:0] S_FLUSH = 2'd1;
  localparam logic [1:0] S_RUN   = 2'd2;
  localparam logic [1:0] S_DONE  = 2'd3;

  logic        rst_rx_n;
  logic [15:0] rx_taken;         // rx_data on the falling edge after its launch
  logic        req_sync;
  logic [63:0] history;          // last four words, oldest bit in bit 0
  logic        half;
  logic        word_enable;
  logic [31:0] gear_word;
  logic        gear_valid;

  logic [1:0]  state;
  logic [6:0]  count;
  logic [1:0]  op_q;
  logic [4:0]  slip_q;
  logic        phase_q;
  logic        poly_q;
  logic        check_q;
  logic        level_q;
  logic        restart;
  logic [2:0]  marker_hits;
  logic        dirty;
  logic        compared;
  logic [5:0]  guard;            // checked words still to skip after a restart
  logic        check_late;       // check_q a cycle late, in step with the word check's results
  logic        snap_due;         // a snapshot waits a cycle for the word check's last result
  logic        snap_guard;
  logic        snap_clear;

  logic [3:0][7:0] slicer_ones;
  logic [3:0]      slicer_error;
  logic [3:0]      slicer_zero;
  logic            checked;
  logic [5:0]      word_errors;
  logic [31:0]     error_count;
  logic [31:0]     word_count;
  logic [6:0]      error_low;        // low six bits of the count plus the new errors
  logic [25:0]     error_high;
  logic            error_full;
  logic            error_top;        // the upper 26 bits are all ones
  logic [12:0]     error_next_low;   // bits 18:6 of the count plus one
  logic [12:0]     error_next_high;  // bits 31:19 of the count plus one
  logic            error_carry;      // bits 18:6 of the count are all ones
  logic [12:0]     word_next_low;    // the same terms of the word count
  logic [12:0]     word_next_high;
  logic            word_carry;
  logic            word_top;

  caylo_reset_sync reset_sync (.clk(rx_clk), .rst_n(rst_n), .rst_sync_n(rst_rx_n));
  caylo_sync req_sync_bit (.clk(rx_clk), .rst_n(rst_rx_n), .d(req), .q(req_sync));

  // ACTIVITY TOGGLE
  always_ff @(posedge rx_clk or negedge rst_rx_n)
    if (!rst_rx_n) alive <= 1'b0;
    else           alive <= ~alive;

  // RECEIVE WORD
  // The deserializer launches rx_data just after rx_clk rises, so the word is taken on the falling
  // edge, half a period from either change, whatever the insertion delay of this domain's tree.
  // Everything after it works on the rising edge as before, and only wires or a few gates lie on
  // the half-cycle paths from here.
  always_ff @(negedge rx_clk)
    rx_taken <= rx_data;

  // GEARBOX 16:32
  // The word enable fires every other cycle, phase picks which one, and slip picks the bit offset.
  assign word_enable = (half == phase_q);

  always_ff @(posedge rx_clk or negedge rst_rx_n)
    if (!rst_rx_n) begin
      history    <= '0;
      half       <= 1'b0;
      gear_word  <= '0;
      gear_valid <= 1'b0;
    end else begin
      history    <= {rx_taken, history[63:16]};
      half       <= ~half;
      gear_valid <= word_enable;
      if (word_enable) gear_word <= history[{1'b0, slip_q} +: 32];
    end

  // the receive FIFO takes the word as the gearbox does, a cycle ahead of gear_word
  assign word       = history[{1'b0, slip_q} +: 32];
  assign word_valid = word_enable;

  // SLICER WINDOWS
  for (genvar s = 0; s < 4; s++) begin : slicer
    caylo_bit_check check (
      .clk  (rx_clk),
      .rst_n(rst_rx_n),
      .bits ({rx_taken[12 + s], rx_taken[8 + s], rx_taken[4 + s], rx_taken[s]}),
      .clear(state == S_FLUSH),
      .count(state == S_RUN && op_q == OP_WINDOW),
      .ones (slicer_ones[s]),
      .error(slicer_error[s]),
      .zero (slicer_zero[s])
    );
  end

  // WHOLE-WORD CHECK
  caylo_word_check word_check (
    .clk    (rx_clk),
    .rst_n  (rst_rx_n),
    .restart(restart),
    .poly31 (poly_q),
    .valid  (gear_valid),
    .word   (gear_word),
    .checked(checked),
    .errors (word_errors)
  );

  // COUNTER SUMS
  // The new errors (32 at most) or the new word go into the low six bits, and their carry takes
  // the upper bits incremented a cycle ahead. A carry leaves at most 31 in the low bits and a
  // clear leaves 0, so no carry follows a change of the upper bits at once and the registered
  // upper terms are always settled when a carry uses them.
  assign error_low  = {1'b0, error_count[5:0]} + {1'b0, word_errors};
  assign error_full = error_low[6] && error_top;
  assign error_high = {error_carry ? error_next_high : error_count[31:19], error_next_low};

  always_ff @(posedge rx_clk) begin
    error_next_low  <= error_count[18:6] + 13'd1;
    error_next_high <= error_count[31:19] + 13'd1;
    error_carry     <= &error_count[18:6];
    error_top       <= &error_count[31:6];
    word_next_low   <= word_count[18:6] + 13'd1;
    word_next_high  <= word_count[31:19] + 13'd1;
    word_carry      <= &word_count[18:6];
    word_top        <= &word_count[31:6];
  end

  // REQUEST ENGINE
  always_ff @(posedge rx_clk or negedge rst_rx_n)
    if (!rst_rx_n) begin
      state        <= S_IDLE;
      count        <= '0;
      op_q         <= OP_WINDOW;
      slip_q       <= '0;
      phase_q      <= 1'b0;
      poly_q       <= 1'b0;
      check_q      <= 1'b0;
      level_q      <= 1'b0;
      restart      <= 1'b0;
      marker_hits      <= '0;
      dirty        <= 1'b0;
      compared     <= 1'b0;
      guard        <= '0;
      check_late   <= 1'b0;
      snap_due     <= 1'b0;
      snap_guard   <= 1'b0;
      snap_clear   <= 1'b0;
      ack          <= 1'b0;
      ones         <= '0;
      pass         <= '0;
      marker_found <= 1'b0;
      words_clean  <= 1'b0;
      error_hold   <= '0;
      word_hold    <= '0;
      error_count  <= '0;
      word_count   <= '0;
    end else begin
      restart    <= 1'b0;
      check_late <= check_q;

      // error counters
      // Words of the old pattern are still in the link when CHECK is set or the polynomial
      // changes, so the first 32 checked words after that are not counted. The word check
      // reports a cycle after it takes a word, so the counters follow CHECK and the snapshot
      // a cycle late as well and count exactly the words they counted before.
      if (check_late && checked) begin
        if (guard != '0) begin
          guard <= guard - 6'd1;
        end else begin
          if (error_full)        error_count <= '1;
          else if (error_low[6]) error_count <= {error_high, error_low[5:0]};
          else                   error_count <= {error_count[31:6], error_low[5:0]};
          if (&word_count[5:0]) begin
            if (!word_top)
              word_count <= {word_carry ? word_next_high : word_count[31:19], word_next_low, 6'd0};
          end else begin
            word_count[5:0] <= word_count[5:0] + 6'd1;
          end
        end
      end

      case (state)
        S_IDLE:
          if (snap_due) begin
            snap_due   <= 1'b0;
            if (snap_guard) guard <= 6'd32;
            error_hold <= error_count;
            word_hold  <= word_count;
            if (snap_clear) begin
              error_count <= '0;
              word_count  <= '0;
            end
            ack <= level_q;
          end else if (req_sync != ack) begin
            op_q    <= op;
            slip_q  <= slip;
            phase_q <= phase;
            poly_q  <= poly31;
            check_q <= check_enable;
            level_q <= req_sync;
            if (op == OP_SNAP) begin
              // snapshots run back to back, so the checker keeps its lock unless its setup changed
              restart    <= (poly31 != poly_q || (check_enable && !check_q));
              snap_guard <= (poly31 != poly_q || (check_enable && !check_q));
              snap_clear <= clear;
              snap_due   <= 1'b1;
            end else begin
              restart  <= 1'b1;
              marker_hits  <= '0;
              dirty    <= 1'b0;
              compared <= 1'b0;
              state    <= S_FLUSH;
              count    <= (op == OP_WINDOW) ? 7'd1 : 7'd3;
            end
          end

        S_FLUSH: begin
          count <= count - 7'd1;
          if (count == '0) begin
            state <= S_RUN;
            case (op_q)
              OP_WINDOW: count <= 7'd31;
              OP_MARKER: count <= 7'd7;
              default:   count <= 7'd68;   // one more for the word check's compare stage
            endcase
          end
        end

        S_RUN: begin
          count <= count - 7'd1;
          if (op_q == OP_MARKER && gear_valid && gear_word == MARKER) marker_hits <= marker_hits + 3'd1;
          if (checked) begin
            compared <= 1'b1;
            if (word_errors != '0) dirty <= 1'b1;
          end
          if (count == '0) state <= S_DONE;
        end

        default: begin
          for (int s = 0; s < 4; s++) begin
            ones[8*s +: 8] <= slicer_ones[s];
            pass[s]        <= !slicer_error[s] && !slicer_zero[s]
                              && slicer_ones[s] >= 8'd32 && slicer_ones[s] <= 8'd96;
          end
          marker_found <= (marker_hits >= 3'd3);
          words_clean  <= compared && !dirty && !(checked && word_errors != '0);
          ack          <= level_q;
          state        <= S_IDLE;
        end
      endcase
    end
endmodule
