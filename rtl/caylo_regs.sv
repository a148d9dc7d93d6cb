// Register block of the slice with the margin scan map, on the 1 GHz clock.
module caylo_regs #(
  parameter int LANES = 16
) (
  input  logic                clk,
  input  logic                rst_n,

  // REGISTER PORT
  input  logic                reg_write,
  input  logic                reg_read,
  input  logic [11:0]         reg_addr,
  input  logic [31:0]         reg_wdata,
  output logic [31:0]         reg_rdata,
  output logic                reg_rvalid,

  // CONTROL
  output logic [1:0]          pattern,
  output logic                check,
  output logic                data,
  output logic                far,
  output logic                align_send,
  output logic                align_arm,
  output logic [LANES-1:0]    lane_enable,
  output logic [3:0]          scan_lane,
  output logic [1:0]          scan_slicer,
  output logic [1:0]          scan_delay_stride,
  output logic [1:0]          scan_ref_stride,
  output logic                train_start,
  output logic                recentre_start,
  output logic [LANES-1:0]    scan_start,         // to the lane that SCAN_CONFIG names
  output logic                clear,
  output logic [LANES-1:0]    ref_write,
  output logic [LANES-1:0]    delay_write,
  output logic [23:0]         write_data,

  // LANE STATUS
  input  logic [31:0]         lane_read,          // the read lane's field, a cycle after its address
  input  logic [LANES-1:0]    training,
  input  logic [LANES-1:0]    trained,
  input  logic [LANES-1:0]    flagged,
  input  logic                scan_busy,
  input  logic [31:0]         align_status,
  input  logic [LANES-1:0]    align_flags,

  // SCAN MAP WRITE
  input  logic                map_write,
  input  logic [5:0]          map_address,
  input  logic [12:0]         map_data
);
  localparam logic [31:0] ID = 32'hCA71_0001;

  logic [63:0]       map_valid;
  logic [63:0][12:0] scan_map;
  logic              scan_done;
  logic              scan_seen;
  logic              busy;
  logic              lanes_busy;                 // a lane trained or scanned a cycle ago
  logic [2:0]        starting;                   // a start is still on its way to the lanes

  logic              write_control;              // write stage, a flag for each target
  logic              write_enable;
  logic              write_config;
  logic              write_reference;
  logic              write_delay;
  logic [3:0]        write_lane;
  logic [31:0]       write_word;

  logic              request_valid;      // read stage 0
  logic [8:0]        request_slice;      // a flag for each slice register
  logic [63:0]       request_row;        // a flag for each scan map row
  logic [31:0]       slice_field;        // read stage 1
  logic [12:0]       map_field;
  logic              field_valid;

  assign busy = lanes_busy || (starting != '0);

  // WRITE STAGE
  // A write is decoded at the port into a flag for its target and applied a cycle later, so that
  // neither the port nor the decode has to reach across the row of lanes in the same cycle.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      write_control   <= 1'b0;
      write_enable    <= 1'b0;
      write_config    <= 1'b0;
      write_reference <= 1'b0;
      write_delay     <= 1'b0;
    end else begin
      write_control   <= reg_write && reg_addr == 12'h001;
      write_enable    <= reg_write && reg_addr == 12'h002;
      write_config    <= reg_write && reg_addr == 12'h003;
      write_reference <= reg_write && reg_addr[11:8] == 4'h1 && int'(reg_addr[7:4]) < LANES
                         && reg_addr[3:0] == 4'd1;
      write_delay     <= reg_write && reg_addr[11:8] == 4'h1 && int'(reg_addr[7:4]) < LANES
                         && reg_addr[3:0] == 4'd2;
    end

  always_ff @(posedge clk)
    if (reg_write) begin
      write_lane <= reg_addr[7:4];
      write_word <= reg_wdata;
    end

  // WRITES
  // Slice-wide fields keep their value while any lane trains or scans, and for the cycles a start
  // takes to show as busy, since a lane reads them throughout its run.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pattern           <= '0;
      check             <= 1'b0;
      data              <= 1'b0;
      far               <= 1'b0;
      align_send        <= 1'b0;
      align_arm         <= 1'b0;
      lane_enable       <= '1;
      scan_lane         <= '0;
      scan_slicer       <= '0;
      scan_delay_stride <= '0;
      scan_ref_stride   <= '0;
      train_start       <= 1'b0;
      recentre_start    <= 1'b0;
      scan_start        <= '0;
      clear             <= 1'b0;
      ref_write         <= '0;
      delay_write       <= '0;
      starting          <= '0;
      lanes_busy        <= 1'b0;
    end else begin
      lanes_busy  <= (|training) || scan_busy;
      train_start <= 1'b0;
      recentre_start <= 1'b0;
      scan_start  <= '0;
      clear       <= 1'b0;
      align_send  <= 1'b0;
      align_arm   <= 1'b0;
      ref_write   <= '0;
      delay_write <= '0;
      if (starting != '0) starting <= starting - 3'd1;
      if (write_control) begin
        train_start <= write_word[0];
        recentre_start <= write_word[10];
        scan_start[scan_lane] <= write_word[1];
        clear       <= write_word[4];
        align_send  <= write_word[8];
        align_arm   <= write_word[9];
        if (write_word[0] || write_word[1] || write_word[10]) starting <= '1;

        // With FAR the lanes train on the far end, so the transmit side may change under them.
        if (!busy) begin
          pattern <= write_word[3:2];
          check   <= write_word[5];
          data    <= write_word[6];
          far     <= write_word[7];
        end else if (write_word[7]) begin
          pattern <= write_word[3:2];
          data    <= write_word[6];
        end
      end
      if (write_enable) lane_enable <= write_word[LANES-1:0];
      if (write_config && !busy) begin
        scan_lane         <= write_word[3:0];
        scan_slicer       <= write_word[5:4];
        scan_delay_stride <= write_word[7:6];
        scan_ref_stride   <= write_word[9:8];
      end
      if (write_reference) ref_write[write_lane]   <= 1'b1;
      if (write_delay)     delay_write[write_lane] <= 1'b1;
    end

  // WRITE DATA
  // Registered beside the strobes, so that the next write cannot change it under them.
  always_ff @(posedge clk)
    if (write_reference || write_delay) write_data <= write_word[23:0];

  // SCAN MAP
  // Only the valid bits are reset, so that the reset net stays short and the map reads zero
  // until a scan writes it.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      map_valid <= '0;
      scan_done <= 1'b0;
      scan_seen <= 1'b0;
    end else begin
      scan_seen <= scan_busy;
      if (scan_start != '0) begin
        map_valid <= '0;
        scan_done <= 1'b0;
      end else if (scan_seen && !scan_busy) begin
        scan_done <= 1'b1;
      end
      if (map_write) map_valid[map_address] <= 1'b1;
    end

  always_ff @(posedge clk)
    if (map_write) scan_map[map_address] <= map_data;

  // READ REQUEST
  // Each lane takes the lane and field numbers from the port in the same cycle and puts its field
  // on the read chain when it was named, so that only registered data crosses the row of lanes. The slice registers and the map's rows
  // are decoded here into flags, which keeps the field select of the next stage shallow: each row's
  // flag drives that row's 14 gates alone, where a binary row number fanned out across the map.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) request_valid <= 1'b0;
    else        request_valid <= reg_read;

  always_ff @(posedge clk)
    if (reg_read) begin
      for (int k = 0; k < 9; k++) request_slice[k] <= reg_addr == 12'(k);
      for (int r = 0; r < 64; r++) request_row[r] <= reg_addr[11:6] == 6'b010000 && int'(reg_addr[5:0]) == r;
    end

  // FIELD SELECT
  logic [12:0] map_any;

  always_comb begin
    map_any = '0;
    for (int r = 0; r < 64; r++)
      if (request_row[r] && map_valid[r]) map_any = map_any | scan_map[r];
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) field_valid <= 1'b0;
    else        field_valid <= request_valid;

  always_ff @(posedge clk)
    if (request_valid) begin
      slice_field <= ({32{request_slice[0]}} & ID)
                   | ({32{request_slice[1]}} & {24'b0, far, data, check, 1'b0, pattern, 2'b0})
                   | ({32{request_slice[2]}} & 32'(lane_enable))
                   | ({32{request_slice[3]}} & {22'b0, scan_ref_stride, scan_delay_stride, scan_slicer, scan_lane})
                   | ({32{request_slice[4]}} & 32'(trained))
                   | ({32{request_slice[5]}} & 32'(flagged))
                   | ({32{request_slice[6]}} & {14'b0, scan_done, scan_busy, 16'(training)})
                   | ({32{request_slice[7]}} & align_status)
                   | ({32{request_slice[8]}} & 32'(align_flags));
      map_field   <= map_any;
    end

  // READ DATA
  // Each field is zero unless its kind of register was read, and the read chain carries zero unless
  // a lane was named, so the three are ORed.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reg_rdata  <= '0;
      reg_rvalid <= 1'b0;
    end else begin
      reg_rvalid <= field_valid;
      if (field_valid) reg_rdata <= lane_read | 32'(map_field) | slice_field;
    end
endmodule
