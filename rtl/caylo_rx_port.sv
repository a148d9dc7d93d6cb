// Clock-domain port between a lane's sequencer and its receive engine, with bounded waits.
module caylo_rx_port #(
  parameter int WAIT_CYCLES = 255   // longest wait for an acknowledge
) (
  input  logic        clk,
  input  logic        rst_n,

  // SEQUENCER SIDE
  input  logic        start,
  input  logic [1:0]  start_op,
  input  logic        snapshots,      // refresh the counters while the sequencer is idle
  input  logic        clear,          // clear the counters at the next snapshot
  input  logic        poly31,
  input  logic        check_enable,
  output logic        ready,
  output logic        done,
  output logic        timeout,
  output logic        active,         // the receive word clock is running
  output logic [31:0] errors,
  output logic [31:0] words,
  output logic [31:0] ones,           // results of the last window, marker or word request
  output logic [3:0]  pass,
  output logic        marker_found,
  output logic        words_clean,

  // RECEIVE ENGINE SIDE
  output logic        req,
  output logic [1:0]  req_op,
  output logic        req_poly31,
  output logic        req_check,
  output logic        req_clear,
  input  logic        ack,
  input  logic        alive,
  input  logic [31:0] error_hold,
  input  logic [31:0] word_hold,
  input  logic [31:0] rx_ones,
  input  logic [3:0]  rx_pass,
  input  logic        rx_marker_found,
  input  logic        rx_words_clean
);
  localparam logic [1:0] OP_SNAP = 2'd3;

  logic       ack_sync;
  logic       alive_sync;
  logic       alive_seen;
  logic [3:0] quiet;
  logic       waiting;
  logic       stale;           // a request timed out and is still unanswered
  logic [7:0] wait_count;
  logic       clear_pending;

  caylo_sync ack_bit   (.clk(clk), .rst_n(rst_n), .d(ack),   .q(ack_sync));
  caylo_sync alive_bit (.clk(clk), .rst_n(rst_n), .d(alive), .q(alive_sync));

  // ACTIVITY DETECTOR
  assign active = (quiet < 4'd8);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      alive_seen <= 1'b0;
      quiet      <= 4'd15;
    end else begin
      alive_seen <= alive_sync;
      if (alive_sync != alive_seen) quiet <= '0;
      else if (quiet != 4'd15)      quiet <= quiet + 4'd1;
    end

  // HANDSHAKE
  // Every bus from the engine is held from its ack toggle until the next request, so it is
  // captured here on clk_1g and the sequencer computes only on the captured copy.
  // After a time-out no new request is sent until the engine has answered the old one, because
  // a second toggle would bring req back to the stale ack level and look answered.
  assign ready = !waiting;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      req           <= 1'b0;
      req_op        <= OP_SNAP;
      req_poly31    <= 1'b0;
      req_check     <= 1'b0;
      req_clear     <= 1'b0;
      waiting       <= 1'b0;
      stale         <= 1'b0;
      wait_count    <= '0;
      clear_pending <= 1'b0;
      done          <= 1'b0;
      timeout       <= 1'b0;
      errors        <= '0;
      words         <= '0;
      ones          <= '0;
      pass          <= '0;
      marker_found  <= 1'b0;
      words_clean   <= 1'b0;
    end else begin
      done    <= 1'b0;
      timeout <= 1'b0;
      if (clear) clear_pending <= 1'b1;

      if (stale) begin
        if (start)           timeout <= 1'b1;
        if (ack_sync == req) stale   <= 1'b0;
      end else if (!waiting) begin
        if (start || snapshots) begin
          req        <= ~req;
          req_op     <= start ? start_op : OP_SNAP;
          req_poly31 <= poly31;
          req_check  <= check_enable;
          req_clear  <= !start && (clear_pending || clear);
          waiting    <= 1'b1;
          wait_count <= '0;
        end
      end else if (ack_sync == req) begin
        waiting <= 1'b0;
        if (req_op == OP_SNAP) begin
          errors <= error_hold;
          words  <= word_hold;
          if (req_clear && !clear) clear_pending <= 1'b0;
        end else begin
          ones         <= rx_ones;
          pass         <= rx_pass;
          marker_found <= rx_marker_found;
          words_clean  <= rx_words_clean;
          done         <= 1'b1;
        end
      end else if (wait_count == 8'(WAIT_CYCLES)) begin
        waiting <= 1'b0;
        stale   <= 1'b1;
        if (req_op != OP_SNAP) timeout <= 1'b1;
      end else begin
        wait_count <= wait_count + 8'd1;
      end
    end
endmodule
