// One lane of the slice: transmit pattern and FIFO, receive engine and FIFO, delay codes and training.
module caylo_lane (
  input  logic        clk_1g,
  input  logic        tx_clk,           // the serializer's own clock
  input  logic        rst_n,            // raw slice reset, synchronised here for each clock
  input  logic [3:0]  lane_id,          // seeds the transmit patterns, so that neighbours differ

  // CONTROL
  input  logic [1:0]  pattern,
  input  logic        check,
  input  logic        enable,
  input  logic        clear,
  input  logic        train_start,
  input  logic        recentre_start,
  input  logic        scan_start,
  input  logic [1:0]  scan_slicer,
  input  logic [1:0]  scan_delay_stride,
  input  logic [1:0]  scan_ref_stride,
  input  logic        ref_write,
  input  logic        delay_write,
  input  logic [23:0] write_data,
  input  logic [3:0]  read_field,
  input  logic [3:0]  read_lane,        // with read_page, the lane whose field is read
  input  logic        read_page,

  // DATA PATH
  input  logic [31:0] tx_word,
  input  logic        word_phase,       // the slice's word phase: tx_word is taken
  input  logic        data,
  input  logic        far,
  input  logic        align_send,       // with word_phase
  input  logic        align_arm,
  input  logic        align_go,
  input  logic        align_fail,
  output logic [31:0] rx_word,
  output logic        align_seen,
  output logic        align_flag,

  // ANALOG BOUNDARY
  output logic [15:0] tx_data,
  input  logic        rx_clk,
  input  logic [15:0] rx_data,
  output logic [23:0] ref_code,
  output logic [11:0] delay_code,

  // STATUS
  output logic        training,
  output logic        scanning,
  output logic        trained,
  output logic        flagged,

  // CHAIN
  // The lanes of a row pass read data and map rows along, each ORing in its own, so that the
  // register block sees one bus from every chain.
  input  logic [31:0] read_in,
  output logic [31:0] read_out,
  input  logic [19:0] map_in,           // {write, address, data}
  output logic [19:0] map_out
);
  logic [1:0]      tx_pattern;
  logic            tx_override;
  logic [1:0]      tx_select;

  logic            rst_1g_n;
  logic [15:0]     word;

  logic [1:0]      pattern_q;
  logic            check_q;
  logic            enable_q;
  logic            clear_q;
  logic            train_start_q;
  logic            recentre_start_q;
  logic            scan_start_q;
  logic [1:0]      scan_slicer_q;
  logic [1:0]      scan_delay_stride_q;
  logic [1:0]      scan_ref_stride_q;
  logic            ref_write_q;
  logic            delay_write_q;
  logic [23:0]     write_data_q;
  logic [3:0]      read_field_q;
  logic            read_here_q;
  logic [31:0]     tx_word_q;
  logic            word_phase_q;
  logic            data_q;
  logic            far_q;
  logic            align_send_q;
  logic            align_arm_q;
  logic            align_go_q;
  logic            align_fail_q;
  logic            own_pattern;      // the sequencer sends its own pattern in a loopback
  logic [4:0]      data_lane;
  logic [31:0]     rx_gear_word;
  logic            rx_gear_valid;
  logic            aligned;
  logic            align_missing;
  logic            align_late;
  logic            align_wrong;
  logic [4:0]      align_number;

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
  logic            lane_training;
  logic            lane_scanning;
  logic            lane_trained;
  logic            lane_flagged;
  logic            lane_recentring;
  logic            lane_recentred;
  logic            lane_retrained;
  logic [31:0]     drift;
  logic [23:0]     edges;
  logic            lane_map_write;
  logic [5:0]      lane_map_address;
  logic [12:0]     lane_map_data;
  logic [31:0]     read_data;
  logic            map_write;
  logic [5:0]      map_address;
  logic [12:0]     map_data;
  logic [31:0]     status;
  logic [31:0]     errors;
  logic [31:0]     words;
  logic            busy;

  assign busy        = lane_training | lane_scanning | lane_recentring;
  assign own_pattern = tx_override && !far_q;
  assign tx_select   = own_pattern ? tx_pattern : pattern_q;
  assign data_lane   = {1'b0, lane_id};

  // RESETS
  // Each lane releases its own reset on each clock, so no reset net crosses the slice.
  caylo_reset_sync reset_1g (.clk(clk_1g), .rst_n(rst_n), .rst_sync_n(rst_1g_n));

  // INPUT REGISTERS
  // Every input from the register block is taken at the macro edge, so that the wire across the
  // row of lanes has nearly a whole cycle.
  always_ff @(posedge clk_1g or negedge rst_1g_n)
    if (!rst_1g_n) begin
      pattern_q           <= '0;
      check_q             <= 1'b0;
      enable_q            <= 1'b0;
      clear_q             <= 1'b0;
      train_start_q       <= 1'b0;
      recentre_start_q    <= 1'b0;
      scan_start_q        <= 1'b0;
      scan_slicer_q       <= '0;
      scan_delay_stride_q <= '0;
      scan_ref_stride_q   <= '0;
      ref_write_q         <= 1'b0;
      delay_write_q       <= 1'b0;
      word_phase_q        <= 1'b0;
      data_q              <= 1'b0;
      far_q               <= 1'b0;
      align_send_q        <= 1'b0;
      align_arm_q         <= 1'b0;
      align_go_q          <= 1'b0;
      align_fail_q        <= 1'b0;
    end else begin
      pattern_q           <= pattern;
      check_q             <= check;
      enable_q            <= enable;
      clear_q             <= clear;
      train_start_q       <= train_start;
      recentre_start_q    <= recentre_start;
      scan_start_q        <= scan_start;
      scan_slicer_q       <= scan_slicer;
      scan_delay_stride_q <= scan_delay_stride;
      scan_ref_stride_q   <= scan_ref_stride;
      ref_write_q         <= ref_write;
      delay_write_q       <= delay_write;
      word_phase_q        <= word_phase;
      data_q              <= data;
      far_q               <= far;
      align_send_q        <= align_send;
      align_arm_q         <= align_arm;
      align_go_q          <= align_go;
      align_fail_q        <= align_fail;
    end

  always_ff @(posedge clk_1g) begin
    write_data_q <= write_data;
    tx_word_q    <= tx_word;
    read_field_q <= read_field;
    read_here_q  <= read_page && read_lane == lane_id;
  end

  // TRANSMIT
  caylo_tx tx (
    .clk_1g   (clk_1g),
    .rst_1g_n (rst_1g_n),
    .seed7    (7'(lane_id)),
    .seed31   (31'(lane_id) << 11),
    .pattern  (tx_select),
    .data     (data_q && !own_pattern),
    .load     (word_phase_q),
    .user_word(tx_word_q),
    .align    (align_send_q),
    .data_lane(data_lane),
    .word     (word)
  );

  caylo_tx_fifo fifo (
    .clk_1g  (clk_1g),
    .rst_1g_n(rst_1g_n),
    .word    (word),
    .tx_clk  (tx_clk),
    .tx_data (tx_data)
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
    .word_hold   (word_hold),
    .word        (rx_gear_word),
    .word_valid  (rx_gear_valid)
  );

  caylo_rx_fifo rx_fifo (
    .rx_clk       (rx_clk),
    .rst_n        (rst_n),
    .word         (rx_gear_word),
    .word_valid   (rx_gear_valid),
    .clk_1g       (clk_1g),
    .rst_1g_n     (rst_1g_n),
    .read         (word_phase_q),
    .release_words(data_q || far_q),
    .arm          (align_arm_q),
    .go           (align_go_q),
    .fail         (align_fail_q),
    .data_lane    (data_lane),
    .rx_word      (rx_word),
    .seen         (align_seen),
    .flag         (align_flag),
    .aligned      (aligned),
    .missing      (align_missing),
    .late         (align_late),
    .wrong_lane   (align_wrong),
    .number       (align_number)
  );

  caylo_rx_port port (
    .clk            (clk_1g),
    .rst_n          (rst_1g_n),
    .start          (port_start),
    .start_op       (port_op),
    .snapshots      (!busy),
    .clear          (clear_q),
    .poly31         (!busy && pattern_q == 2'd1),
    .check_enable   (!busy && check_q && enable_q),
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
    .train_start      (train_start_q),
    .recentre_start   (recentre_start_q),
    .far              (far_q),
    .scan_start       (scan_start_q),
    .scan_slicer      (scan_slicer_q),
    .scan_delay_stride(scan_delay_stride_q),
    .scan_ref_stride  (scan_ref_stride_q),
    .ref_write        (ref_write_q),
    .delay_write      (delay_write_q),
    .write_data       (write_data_q),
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
    .training         (lane_training),
    .scanning         (lane_scanning),
    .trained          (lane_trained),
    .flagged          (lane_flagged),
    .flags            (flags),
    .untrimmable      (untrimmable),
    .recentring       (lane_recentring),
    .recentred        (lane_recentred),
    .retrained        (lane_retrained),
    .drift            (drift),
    .edges            (edges),
    .map_write        (lane_map_write),
    .map_address      (lane_map_address),
    .map_data         (lane_map_data)
  );

  assign status = {3'b0, lane_retrained, lane_recentred, lane_recentring, phase, slip, untrimmable, flags, 2'b0,
                   active, busy, lane_trained, step};

  // OUTPUT REGISTERS
  always_ff @(posedge clk_1g or negedge rst_1g_n)
    if (!rst_1g_n) begin
      training  <= 1'b0;
      scanning  <= 1'b0;
      trained   <= 1'b0;
      flagged   <= 1'b0;
      map_write <= 1'b0;
    end else begin
      training  <= lane_training | lane_recentring;
      scanning  <= lane_scanning;
      trained   <= lane_trained;
      flagged   <= lane_flagged;
      map_write <= lane_map_write;
    end

  // Read data and map rows stay zero unless this lane was read or writes a row, so that the chain
  // can OR them.
  always_ff @(posedge clk_1g) begin
    map_address <= lane_map_write ? lane_map_address : '0;
    map_data    <= lane_map_write ? lane_map_data : '0;
    if (!read_here_q) read_data <= '0;
    else
      case (read_field_q)
        4'd0:    read_data <= status;
        4'd1:    read_data <= 32'(refs);
        4'd2:    read_data <= 32'(delay_code);
        4'd3:    read_data <= errors;
        4'd4:    read_data <= words;
        4'd5:    read_data <= {19'b0, align_wrong, align_late, align_missing, aligned, align_seen, 3'b0,
                               align_number};
        4'd6:    read_data <= drift;
        4'd7:    read_data <= 32'(edges);
        default: read_data <= '0;
      endcase
  end

  // CHAIN
  assign read_out = read_in | read_data;
  assign map_out  = map_in | {map_write, map_address, map_data};
endmodule
