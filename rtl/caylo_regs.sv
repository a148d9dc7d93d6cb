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

  // CONTROL
  output logic [1:0]          pattern,
  output logic                check,
  output logic [LANES-1:0]    lane_enable,
  output logic [3:0]          scan_lane,
  output logic [1:0]          scan_slicer,
  output logic [1:0]          scan_delay_stride,
  output logic [1:0]          scan_ref_stride,
  output logic                train_start,
  output logic                scan_start,
  output logic                clear,
  output logic [LANES-1:0]    ref_write,
  output logic [LANES-1:0]    delay_write,

  // LANE STATUS
  input  logic [LANES*32-1:0] status,
  input  logic [LANES*24-1:0] ref_code,
  input  logic [LANES*12-1:0] delay_code,
  input  logic [LANES*32-1:0] errors,
  input  logic [LANES*32-1:0] words,
  input  logic [LANES-1:0]    training,
  input  logic [LANES-1:0]    trained,
  input  logic [LANES-1:0]    flagged,
  input  logic                scan_busy,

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
  logic [31:0]       read_data;
  logic [3:0]        page;
  logic [7:0]        offset;
  logic [3:0]        lane;
  logic [3:0]        field;
  logic [5:0]        map_index;
  logic              lane_hit;
  logic              map_hit;

  assign page      = reg_addr[11:8];
  assign offset    = reg_addr[7:0];
  assign lane      = reg_addr[7:4];
  assign field     = reg_addr[3:0];
  assign map_index = reg_addr[5:0];
  assign lane_hit  = (page == 4'h1) && (int'(lane) < LANES);
  assign map_hit   = (page == 4'h4) && (offset[7:6] == 2'b00);

  // WRITES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pattern           <= '0;
      check             <= 1'b0;
      lane_enable       <= '1;
      scan_lane         <= '0;
      scan_slicer       <= '0;
      scan_delay_stride <= '0;
      scan_ref_stride   <= '0;
      train_start       <= 1'b0;
      scan_start        <= 1'b0;
      clear             <= 1'b0;
      ref_write         <= '0;
      delay_write       <= '0;
    end else begin
      train_start <= 1'b0;
      scan_start  <= 1'b0;
      clear       <= 1'b0;
      ref_write   <= '0;
      delay_write <= '0;
      if (reg_write) begin
        case (reg_addr)
          12'h001: begin
            train_start <= reg_wdata[0];
            scan_start  <= reg_wdata[1];
            pattern     <= reg_wdata[3:2];
            clear       <= reg_wdata[4];
            check       <= reg_wdata[5];
          end
          12'h002: lane_enable <= reg_wdata[LANES-1:0];
          12'h003: begin
            scan_lane         <= reg_wdata[3:0];
            scan_slicer       <= reg_wdata[5:4];
            scan_delay_stride <= reg_wdata[7:6];
            scan_ref_stride   <= reg_wdata[9:8];
          end
          default: ;
        endcase
        if (lane_hit && field == 4'd1) ref_write[lane]   <= 1'b1;
        if (lane_hit && field == 4'd2) delay_write[lane] <= 1'b1;
      end
    end

  // SCAN MAP
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      map_valid <= '0;
      scan_map  <= '0;
      scan_done <= 1'b0;
      scan_seen <= 1'b0;
    end else begin
      scan_seen <= scan_busy;
      if (scan_start) begin
        map_valid <= '0;
        scan_done <= 1'b0;
      end else if (scan_seen && !scan_busy) begin
        scan_done <= 1'b1;
      end
      if (map_write) begin
        map_valid[map_address] <= 1'b1;
        scan_map[map_address]  <= map_data;
      end
    end

  // READS
  always_comb begin
    read_data = '0;
    if (page == 4'h0) begin
      case (offset)
        8'h00: read_data = ID;
        8'h01: read_data = {26'b0, check, 1'b0, pattern, 2'b0};
        8'h02: read_data = 32'(lane_enable);
        8'h03: read_data = {22'b0, scan_ref_stride, scan_delay_stride, scan_slicer, scan_lane};
        8'h04: read_data = 32'(trained);
        8'h05: read_data = 32'(flagged);
        8'h06: read_data = {14'b0, scan_done, scan_busy, 16'(training)};
        default: ;
      endcase
    end else if (lane_hit) begin
      case (field)
        4'd0: read_data = status[32*lane +: 32];
        4'd1: read_data = 32'(ref_code[24*lane +: 24]);
        4'd2: read_data = 32'(delay_code[12*lane +: 12]);
        4'd3: read_data = errors[32*lane +: 32];
        4'd4: read_data = words[32*lane +: 32];
        default: ;
      endcase
    end else if (map_hit) begin
      read_data = map_valid[map_index] ? 32'(scan_map[map_index]) : 32'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)        reg_rdata <= '0;
    else if (reg_read) reg_rdata <= read_data;
endmodule
