// One lane of the slice: transmit pattern, receive engine, delay codes and training.
module caylo_lane (
  input  logic        clk_1g,
  input  logic        clk_500,
  input  logic        rst_n,            // raw slice reset, synchronised here for each clock
  input  logic        middle,
  input  logic [3:0]  lane_id,          // seeds the transmit patterns, so that neighbours differ

  // CONTROL
  input  logic [1:0]  pattern,
  input  logic        check,
  input  logic        enable,
  input  logic        clear,
  input  logic        train_start,
  input  logic        scan_start,
  input  logic [1:0]  scan_slicer,
  input  logic [1:0]  scan_delay_stride,
  input  logic [1:0]  scan_ref_stride,
  input  logic        ref_write,
  input  logic        delay_write,
  input  logic [23:0] write_data,

  // ANALOG BOUNDARY
  output logic [15:0] tx_data,
  input  logic        rx_clk,
  input  logic [15:0] rx_data,
  output logic [23:0] ref_code,
  output logic [11:0] delay_code,

  // STATUS
  output logic [31:0] status,
  output logic [31:0] errors,
  output logic [31:0] words,
  output logic        training,
  output logic        scanning,
  output logic        trained,
  output logic        flagged,
  output logic        map_write,
  output logic [5:0]  map_address,
  output logic [12:0] map_data
);
  logic [1:0]      tx_pattern;
  logic            tx_override;
  logic [1:0]      tx_select;

  logic            rst_1g_n;
  logic            rst_500_n;

  logic            req;
  logic [1:0]      req_op;
  logic            req_poly31;
  logic            req_check;
  logic            req_clear;
  logic            ack;
  logic            alive;
  logic [31:0]     rx_ones;
  logic [3:0]      rx_pass;
  logic            rx_marker_found;
  logic            rx_words_clean;
  logic [31:0]     ones;
  logic [3:0]      pass;
  logic            marker_found;
  logic            words_clean;
  logic [31:0]     error_hold;
  logic [31:0]     word_hold;

  logic            port_start;
  logic [1:0]      port_op;
  logic            port_ready;
  logic            port_done;
  logic            port_timeout;
  logic            active;

  logic [3:0][5:0] refs;
  logic [5:0]      target_i;
  logic [5:0]      target_q;
  logic [5:0]      delay_i;
  logic [5:0]      delay_q;
  logic            idle_i;
  logic            idle_q;
  logic [4:0]      slip;
  logic            phase;
  logic [2:0]      step;
  logic [7:0]      flags;
  logic [3:0]      untrimmable;
  logic            busy;

  assign busy      = training | scanning;
  assign tx_select = tx_override ? tx_pattern : pattern;

  // RESETS
  // Each lane releases its own reset on each clock, so no reset net crosses the slice.
  caylo_reset_sync reset_1g  (.clk(clk_1g),  .rst_n(rst_n), .rst_sync_n(rst_1g_n));
  caylo_reset_sync reset_500 (.clk(clk_500), .rst_n(rst_n), .rst_sync_n(rst_500_n));

  // TRANSMIT
  caylo_tx tx (
    .clk_500  (clk_500),
    .rst_500_n(rst_500_n),
    .clk_1g   (clk_1g),
    .rst_1g_n (rst_1g_n),
    .seed7    (7'(lane_id)),
    .seed31   (31'(lane_id) << 11),
    .middle   (middle),
    .pattern  (tx_select),
    .tx_data  (tx_data)
  );

  // RECEIVE
  caylo_rx rx (
    .rx_clk      (rx_clk),
    .rst_n       (rst_n),
    .rx_data     (rx_data),
    .req         (req),
    .op          (req_op),
    .slip        (slip),
    .phase       (phase),
    .poly31      (req_poly31),
    .check_enable(req_check),
    .clear       (req_clear),
    .ack         (ack),
    .alive       (alive),
    .ones        (rx_ones),
    .pass        (rx_pass),
    .marker_found(rx_marker_found),
    .words_clean (rx_words_clean),
    .error_hold  (error_hold),
    .word_hold   (word_hold)
  );

  caylo_rx_port port (
    .clk            (clk_1g),
    .rst_n          (rst_1g_n),
    .start          (port_start),
    .start_op       (port_op),
    .snapshots      (!busy),
    .clear          (clear),
    .poly31         (!busy && pattern == 2'd1),
    .check_enable   (!busy && check && enable),
    .ready          (port_ready),
    .done           (port_done),
    .timeout        (port_timeout),
    .active         (active),
    .errors         (errors),
    .words          (words),
    .ones           (ones),
    .pass           (pass),
    .marker_found   (marker_found),
    .words_clean    (words_clean),
    .req            (req),
    .req_op         (req_op),
    .req_poly31     (req_poly31),
    .req_check      (req_check),
    .req_clear      (req_clear),
    .ack            (ack),
    .alive          (alive),
    .error_hold     (error_hold),
    .word_hold      (word_hold),
    .rx_ones        (rx_ones),
    .rx_pass        (rx_pass),
    .rx_marker_found(rx_marker_found),
    .rx_words_clean (rx_words_clean)
  );

  // DELAY CODES
  caylo_delay_walk walk_i (.clk(clk_1g), .rst_n(rst_1g_n), .target(target_i), .code(delay_i), .idle(idle_i));
  caylo_delay_walk walk_q (.clk(clk_1g), .rst_n(rst_1g_n), .target(target_q), .code(delay_q), .idle(idle_q));

  assign delay_code = {delay_q, delay_i};
  assign ref_code   = refs;

  // TRAINING
  caylo_train train (
    .clk              (clk_1g),
    .rst_n            (rst_1g_n),
    .train_start      (train_start),
    .scan_start       (scan_start),
    .scan_slicer      (scan_slicer),
    .scan_delay_stride(scan_delay_stride),
    .scan_ref_stride  (scan_ref_stride),
    .ref_write        (ref_write),
    .delay_write      (delay_write),
    .write_data       (write_data),
    .port_ready       (port_ready),
    .port_done        (port_done),
    .port_timeout     (port_timeout),
    .ones             (ones),
    .pass             (pass),
    .marker_found     (marker_found),
    .words_clean      (words_clean),
    .port_start       (port_start),
    .port_op          (port_op),
    .ref_code         (refs),
    .target_i         (target_i),
    .target_q         (target_q),
    .walk_idle        (idle_i && idle_q),
    .slip             (slip),
    .phase            (phase),
    .tx_override      (tx_override),
    .tx_pattern       (tx_pattern),
    .step             (step),
    .training         (training),
    .scanning         (scanning),
    .trained          (trained),
    .flagged          (flagged),
    .flags            (flags),
    .untrimmable      (untrimmable),
    .map_write        (map_write),
    .map_address      (map_address),
    .map_data         (map_data)
  );

  assign status = {6'b0, phase, slip, untrimmable, flags, 2'b0, active, busy, trained, step};
endmodule
