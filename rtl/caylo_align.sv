// Slice-wide word phase, alignment send and alignment of the mapped lanes' receive words.
module caylo_align #(
  parameter int LANES = 16,
  parameter int REACH = 4                 // words of skew between lanes that alignment takes up
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             data,
  input  logic             far,            // the far end's host sets what arrives
  input  logic             send,
  input  logic             arm,
  input  logic             recentre,       // the far end's data resumes behind a new alignment word
  input  logic [LANES-1:0] mapped,
  input  logic [LANES-1:0] seen,
  input  logic [LANES-1:0] flag,
  output logic             word_phase,
  output logic             tx_ready,
  output logic             lane_send,      // high with word_phase
  output logic             lane_arm,
  output logic             lane_go,
  output logic             lane_fail,
  output logic             rx_valid,
  output logic [31:0]      status,
  output logic [LANES-1:0] flags
);
  localparam logic [1:0] S_IDLE    = 2'd0;
  localparam logic [1:0] S_ARMED   = 2'd1;
  localparam logic [1:0] S_ALIGNED = 2'd2;
  localparam logic [1:0] S_FAILED  = 2'd3;

  logic [1:0] state;
  logic       send_pending;
  logic [1:0] send_words;         // alignment and idle words still to go out
  logic [2:0] blank;              // cycles until the lanes' flags reflect an arm
  logic [3:0] spread;             // cycles since the first lane saw its word
  logic       seen_all;
  logic       seen_any;
  logic       flag_any;
  logic       go_late;
  logic       aligned;
  logic       data_late;          // DATA or FAR as the lanes see them
  logic       timing;             // the latency count runs
  logic       timing_armed;       // waiting for the first word taken after an alignment send
  logic [7:0] latency;

  assign tx_ready = word_phase && send_words == '0;
  assign status   = {16'b0, latency, 5'b0, state == S_ARMED, state == S_FAILED, state == S_ALIGNED};

  // WORD PHASE AND SEND
  // The alignment word leaves on every lane in the word cycle that lane_send marks, and two idle
  // words follow it, so that the far end's lanes can step back without losing a user word.
  // tx_ready stays low for those three words.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      word_phase   <= 1'b0;
      send_pending <= 1'b0;
      send_words   <= '0;
      lane_send    <= 1'b0;
    end else begin
      word_phase <= ~word_phase;
      lane_send  <= 1'b0;
      if (send) send_pending <= 1'b1;
      if ((send || send_pending) && !word_phase) begin
        send_pending <= 1'b0;
        lane_send    <= 1'b1;
        send_words   <= 2'd3;
      end else if (word_phase && send_words != '0) begin
        send_words <= send_words - 2'd1;
      end
    end

  // ALIGNMENT
  // A go must follow the latest lane's word by a fixed number of cycles, because each lane steps its
  // read pointer back by that count.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      seen_all  <= 1'b0;
      seen_any  <= 1'b0;
      flag_any  <= 1'b0;
      flags     <= '0;
      state     <= S_IDLE;
      blank     <= '0;
      spread    <= '0;
      lane_arm  <= 1'b0;
      lane_go   <= 1'b0;
      lane_fail <= 1'b0;
      go_late   <= 1'b0;
      aligned   <= 1'b0;
      data_late <= 1'b0;
      rx_valid  <= 1'b0;
    end else begin
      seen_all  <= &(seen | ~mapped);
      seen_any  <= |(seen & mapped);
      flag_any  <= |(flag & mapped);
      flags     <= flag & mapped;
      lane_arm  <= arm;
      lane_go   <= 1'b0;
      lane_fail <= 1'b0;
      go_late   <= lane_go;
      data_late <= data || far;
      if (blank != '0) blank <= blank - 3'd1;

      if (recentre) begin
        state   <= S_IDLE;
        aligned <= 1'b0;
      end else if (arm) begin
        state   <= S_ARMED;
        blank   <= 3'd4;
        spread  <= '0;
        aligned <= 1'b0;
      end else if (state == S_ARMED && blank == '0) begin
        // a lane that names another data lane flags itself, and the others are not to blame
        if (flag_any) begin
          state <= S_FAILED;
        end else if (seen_all) begin
          state   <= S_ALIGNED;
          lane_go <= 1'b1;
        end else if (seen_any) begin
          if (spread == 4'(2 * REACH)) begin
            state     <= S_FAILED;
            lane_fail <= 1'b1;
          end else begin
            spread <= spread + 4'd1;
          end
        end
      end

      // the lanes take the go a cycle after it leaves here
      if (go_late) aligned <= 1'b1;

      // the lanes read their FIFOs in the cycles after word_phase
      rx_valid <= !word_phase && aligned && data_late;
    end

  // LATENCY
  // From the cycle the first user word after an alignment send is taken to the cycle it leaves on
  // rx_word. It reads true only where this slice receives its own words.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      timing       <= 1'b0;
      timing_armed <= 1'b0;
      latency      <= '0;
    end else begin
      if (lane_send) begin
        timing       <= 1'b0;
        timing_armed <= 1'b1;
      end else if (timing_armed && tx_ready) begin
        timing_armed <= 1'b0;
        timing       <= 1'b1;
        latency      <= 8'd1;
      end else if (timing) begin
        if (rx_valid)              timing  <= 1'b0;
        else if (latency != '1)    latency <= latency + 8'd1;
      end
    end
endmodule
