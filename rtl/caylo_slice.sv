// CAYLO slice logic: sixteen lanes and their register block.
module caylo_slice #(parameter int LANES = 16) (
  input  logic                clk_1g,
  input  logic [LANES-1:0]    tx_clk,       // each lane's serializer clock
  input  logic                rst_n,
  input  logic                reg_write,
  input  logic                reg_read,
  input  logic [11:0]         reg_addr,
  input  logic [31:0]         reg_wdata,
  output logic [31:0]         reg_rdata,
  output logic                reg_rvalid,
  output logic [LANES*16-1:0] tx_data,
  input  logic [LANES-1:0]    rx_clk,
  input  logic [LANES*16-1:0] rx_data,
  output logic [LANES*24-1:0] ref_code,
  output logic [LANES*12-1:0] delay_code,
  input  logic [LANES*32-1:0] tx_word,
  output logic                tx_ready,
  output logic [LANES*32-1:0] rx_word,
  output logic                rx_valid
);
  localparam int ROW = 8;                    // lanes a row, in the order flow/macros.tcl places them

  logic                rst_1g_n;

  logic [1:0]          pattern;
  logic                check;
  logic [LANES-1:0]    lane_enable;
  logic [3:0]          scan_lane;
  logic [1:0]          scan_slicer;
  logic [1:0]          scan_delay_stride;
  logic [1:0]          scan_ref_stride;
  logic                train_start;
  logic                recentre_start;
  logic [LANES-1:0]    scan_start;
  logic                clear;
  logic [LANES-1:0]    ref_write;
  logic [LANES-1:0]    delay_write;
  logic [23:0]         write_data;
  logic                data;
  logic                far;
  logic                align_send;
  logic                align_arm;
  logic                word_phase;
  logic                lane_send;
  logic                lane_arm;
  logic                lane_go;
  logic                lane_fail;
  logic [31:0]         align_status;
  logic [LANES-1:0]    align_flags;

  // lane outputs are nets, since each lane drives its own slice of the buses
  wire  [LANES-1:0]    training;
  wire  [LANES-1:0]    scanning;
  wire  [LANES-1:0]    trained;
  wire  [LANES-1:0]    flagged;
  wire  [LANES-1:0][31:0] read_chain;       // each lane's chain output
  wire  [LANES-1:0][19:0] map_chain;
  wire  [LANES-1:0][31:0] read_link;        // and its input
  wire  [LANES-1:0][19:0] map_link;
  wire  [LANES-1:0]       tail;
  wire  [LANES-1:0]       align_seen;
  wire  [LANES-1:0]       align_flag;

  caylo_reset_sync reset_1g (.clk(clk_1g), .rst_n(rst_n), .rst_sync_n(rst_1g_n));

  // LANES
  // Each row is two chains of abutting lanes that pass read data and map rows towards the middle
  // of the row, where the register block takes the chains' ends. The lanes of the right half are
  // mirrored, so their chain output faces left.
  for (genvar k = 0; k < LANES; k++) begin : lanes
    localparam int  COLUMN = k % ROW;
    localparam bit  LEFT   = COLUMN < ROW / 2;
    localparam bit  HEAD   = LEFT ? COLUMN == 0 : COLUMN == ROW - 1 || k == LANES - 1;
    localparam int  FROM   = LEFT ? k - 1 : k + 1;

    assign tail[k] = LEFT ? COLUMN == ROW / 2 - 1 || k == LANES - 1 : COLUMN == ROW / 2;

    if (HEAD) begin : head
      assign read_link[k] = '0;
      assign map_link[k]  = '0;
    end else begin : link
      assign read_link[k] = read_chain[FROM];
      assign map_link[k]  = map_chain[FROM];
    end

    caylo_lane lane_logic (
      .clk_1g           (clk_1g),
      .tx_clk           (tx_clk[k]),
      .rst_n            (rst_n),
      .lane_id          (4'(k)),
      .pattern          (pattern),
      .check            (check),
      .enable           (lane_enable[k]),
      .clear            (clear),
      .train_start      (train_start && lane_enable[k]),
      .recentre_start   (recentre_start && lane_enable[k]),
      .scan_start       (scan_start[k]),
      .scan_slicer      (scan_slicer),
      .scan_delay_stride(scan_delay_stride),
      .scan_ref_stride  (scan_ref_stride),
      .ref_write        (ref_write[k]),
      .delay_write      (delay_write[k]),
      .write_data       (write_data),
      .read_field       (reg_addr[3:0]),
      .read_lane        (reg_addr[7:4]),
      .read_page        (reg_addr[11:8] == 4'h1),
      .tx_data          (tx_data[16*k +: 16]),
      .rx_clk           (rx_clk[k]),
      .rx_data          (rx_data[16*k +: 16]),
      .ref_code         (ref_code[24*k +: 24]),
      .delay_code       (delay_code[12*k +: 12]),
      .tx_word          (tx_word[32*k +: 32]),
      .word_phase       (word_phase),
      .data             (data),
      .far              (far),
      .align_send       (lane_send),
      .align_arm        (lane_arm),
      .align_go         (lane_go),
      .align_fail       (lane_fail),
      .rx_word          (rx_word[32*k +: 32]),
      .align_seen       (align_seen[k]),
      .align_flag       (align_flag[k]),
      .training         (training[k]),
      .scanning         (scanning[k]),
      .trained          (trained[k]),
      .flagged          (flagged[k]),
      .read_in          (read_link[k]),
      .read_out         (read_chain[k]),
      .map_in           (map_link[k]),
      .map_out          (map_chain[k])
    );
  end

  logic [31:0] lane_read;
  logic [19:0] map_any;

  always_comb begin
    lane_read = '0;
    map_any   = '0;
    for (int j = 0; j < LANES; j++)
      if (tail[j]) begin
        lane_read = lane_read | read_chain[j];
        map_any   = map_any | map_chain[j];
      end
  end

  // SCAN MAP WRITE
  // Only the scanning lane writes map rows, and every other lane holds its map outputs at zero, so
  // the chains' ends carry the rows and no lane select crosses the row. The rows are registered
  // before the map's write decode. scan_busy takes the same stage, so the scan still cannot read as
  // done before its last map write has landed.
  logic        map_write_reg;
  logic [5:0]  map_address_reg;
  logic [12:0] map_data_reg;
  logic        scan_busy_reg;

  always_ff @(posedge clk_1g or negedge rst_1g_n)
    if (!rst_1g_n) begin
      map_write_reg <= 1'b0;
      scan_busy_reg <= 1'b0;
    end else begin
      map_write_reg <= map_any[19];
      scan_busy_reg <= |scanning;
    end

  always_ff @(posedge clk_1g) begin
    map_address_reg <= map_any[18:13];
    map_data_reg    <= map_any[12:0];
  end

  // ALIGNMENT
  caylo_align #(.LANES(LANES)) align (
    .clk       (clk_1g),
    .rst_n     (rst_1g_n),
    .data      (data),
    .far       (far),
    .send      (align_send),
    .arm       (align_arm),
    .recentre  (recentre_start),
    .mapped    (lane_enable),
    .seen      (align_seen),
    .flag      (align_flag),
    .word_phase(word_phase),
    .tx_ready  (tx_ready),
    .lane_send (lane_send),
    .lane_arm  (lane_arm),
    .lane_go   (lane_go),
    .lane_fail (lane_fail),
    .rx_valid  (rx_valid),
    .status    (align_status),
    .flags     (align_flags)
  );

  // REGISTERS
  caylo_regs #(.LANES(LANES)) regs (
    .clk              (clk_1g),
    .rst_n            (rst_1g_n),
    .reg_write        (reg_write),
    .reg_read         (reg_read),
    .reg_addr         (reg_addr),
    .reg_wdata        (reg_wdata),
    .reg_rdata        (reg_rdata),
    .reg_rvalid       (reg_rvalid),
    .pattern          (pattern),
    .check            (check),
    .data             (data),
    .far              (far),
    .align_send       (align_send),
    .align_arm        (align_arm),
    .lane_enable      (lane_enable),
    .scan_lane        (scan_lane),
    .scan_slicer      (scan_slicer),
    .scan_delay_stride(scan_delay_stride),
    .scan_ref_stride  (scan_ref_stride),
    .train_start      (train_start),
    .recentre_start   (recentre_start),
    .scan_start       (scan_start),
    .clear            (clear),
    .ref_write        (ref_write),
    .delay_write      (delay_write),
    .write_data       (write_data),
    .lane_read        (lane_read),
    .training         (training),
    .trained          (trained),
    .flagged          (flagged),
    .scan_busy        (scan_busy_reg),
    .align_status     (align_status),
    .align_flags      (align_flags),
    .map_write        (map_write_reg),
    .map_address      (map_address_reg),
    .map_data         (map_data_reg)
  );
endmodule
