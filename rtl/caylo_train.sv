// Training sequencer and margin scan of one lane, on the always-present 1 GHz clock.
module caylo_train #(
  parameter int SETTLE         = 16,     // clk_1g cycles from a code change to the first word of its window
  parameter int PATTERN_SETTLE = 48,     // clk_1g cycles for a new transmit pattern to reach the checkers
  parameter int STEP_LIMIT     = 16383,  // clk_1g cycles allowed for one training step
  parameter int EDGE_REACH     = 28,     // codes a re-centre walks an edge before it retrains, a UI and more
  parameter int PROBE_STEP     = 8,      // codes either side of the centre that a re-centre also tries
  parameter int PATTERN_WAIT   = 128     // windows a re-centre waits for PRBS7 before it flags
) (
  input  logic            clk,
  input  logic            rst_n,

  // CONTROL
  input  logic            train_start,
  input  logic            recentre_start,
  input  logic            far,                 // the far end's host sets what arrives
  input  logic            scan_start,
  input  logic [1:0]      scan_slicer,
  input  logic [1:0]      scan_delay_stride,   // log2 of the delay code stride
  input  logic [1:0]      scan_ref_stride,     // log2 of the reference code stride
  input  logic            ref_write,
  input  logic            delay_write,
  input  logic [23:0]     write_data,

  // RECEIVE PORT
  input  logic            port_ready,
  input  logic            port_done,
  input  logic            port_timeout,
  input  logic [31:0]     ones,                // slicer s at [8s +: 8]
  input  logic [3:0]      pass,
  input  logic            marker_found,
  input  logic            words_clean,
  output logic            port_start,
  output logic [1:0]      port_op,

  // CODES
  output logic [3:0][5:0] ref_code,
  output logic [5:0]      target_i,
  output logic [5:0]      target_q,
  input  logic            walk_idle,           // both delay codes are at their targets
  output logic [4:0]      slip,
  output logic            phase,

  // TRANSMIT
  output logic            tx_override,
  output logic [1:0]      tx_pattern,

  // STATUS
  output logic [2:0]      step,
  output logic            training,
  output logic            scanning,
  output logic            trained,
  output logic            flagged,
  output logic [7:0]      flags,               // signal, trim, I, Q, centre, word lock, time-out, clock lost
  output logic [3:0]      untrimmable,
  output logic            recentring,
  output logic            recentred,
  output logic            retrained,           // the last re-centre fell back to training
  output logic [31:0]     drift,               // windows, mean reference, Q and I change
  output logic [23:0]     edges,               // Q high, Q low, I high, I low

  // SCAN MAP
  output logic            map_write,
  output logic [5:0]      map_address,
  output logic [12:0]     map_data
);
  localparam logic [2:0] S_IDLE    = 3'd0;
  localparam logic [2:0] S_WALK    = 3'd1;
  localparam logic [2:0] S_SETTLE  = 3'd2;
  localparam logic [2:0] S_MEASURE = 3'd3;
  localparam logic [2:0] S_CENTRE  = 3'd4;
  localparam logic [2:0] S_RETURN  = 3'd5;
  localparam logic [2:0] S_FINISH  = 3'd6;
  localparam logic [2:0] S_DECIDE  = 3'd7;

  localparam logic [2:0] STEP_SIGNAL = 3'd1;
  localparam logic [2:0] STEP_TRIM   = 3'd2;
  localparam logic [2:0] STEP_I      = 3'd3;
  localparam logic [2:0] STEP_Q      = 3'd4;
  localparam logic [2:0] STEP_CENTRE = 3'd5;
  localparam logic [2:0] STEP_LOCK   = 3'd6;
  localparam logic [2:0] STEP_DONE   = 3'd7;

  localparam int F_SIGNAL  = 0;
  localparam int F_TRIM    = 1;
  localparam int F_ISWEEP  = 2;
  localparam int F_QSEARCH = 3;
  localparam int F_CENTRE  = 4;
  localparam int F_LOCK    = 5;
  localparam int F_TIMEOUT = 6;
  localparam int F_CLOCK   = 7;

  localparam logic [1:0] OP_WINDOW = 2'd0;
  localparam logic [1:0] OP_MARKER = 2'd1;
  localparam logic [1:0] OP_WORDS  = 2'd2;

  localparam logic [1:0] PAT_PRBS7  = 2'd0;
  localparam logic [1:0] PAT_MARKER = 2'd2;

  localparam logic [1:0] P_START = 2'd0;      // no crossing seen yet
  localparam logic [1:0] P_GAP   = 2'd1;      // in a crossing
  localparam logic [1:0] P_OPEN  = 2'd2;      // in an opening

  // The request, its synchroniser and the two flushed words take 8 to 9 more cycles.
  localparam int REQUEST_AT = SETTLE - 8;

  // Cycles that S_DECIDE and S_CENTRE wait for the sweep and centre pipelines to fill from
  // registers that no longer change. Each is the pipeline depth plus one.
  localparam logic [2:0] DECIDE_WAIT = 3'd5;
  localparam logic [2:0] CENTRE_WAIT = 3'd7;

  localparam logic [2:0] R_CHECK        = 3'd0;   // re-centre phases
  localparam logic [2:0] R_DELAY_LOW    = 3'd1;
  localparam logic [2:0] R_DELAY_HIGH   = 3'd2;
  localparam logic [2:0] R_DELAY_CENTRE = 3'd3;
  localparam logic [2:0] R_REF_LOW      = 3'd4;
  localparam logic [2:0] R_REF_HIGH     = 3'd5;
  localparam logic [2:0] R_REF_CENTRE   = 3'd6;
  localparam logic [2:0] R_FINISH       = 3'd7;

  localparam logic [5:0] MID_SCALE   = 6'd32;
  localparam logic [7:0] TRIM_HIGH   = 8'd80;   // 50 % of 128 plus 1/8 of the window
  localparam logic [7:0] TRIM_LOW    = 8'd48;
  localparam logic [7:0] SIGNAL_LOW  = 8'd26;   // 20 % and 80 % of 128
  localparam logic [7:0] SIGNAL_HIGH = 8'd102;

  logic [2:0]       state;
  logic [2:0]       hold;                   // pipeline cycles still to wait
  logic [5:0]       settle_count;
  logic             settle_short;
  logic             settle_long;            // the transmit pattern has just changed
  logic [13:0]      step_timer;
  logic             step_expired;           // step_timer is at STEP_LIMIT
  logic [6:0]       step_timer_high;        // upper bits of step_timer plus one
  logic [2:0]       step_seen;
  logic [5:0]       code;

  // per-slicer search, shared by the threshold trim and the eye-centre trim
  logic [3:0][5:0]  edge_low;
  logic [3:0][5:0]  edge_high;
  logic [3:0]       seen_low;
  logic [3:0]       seen_high;
  logic [3:0][5:0]  start_code;
  logic [3:0]       walk_down;
  logic [3:0][1:0]  fails;
  logic [3:0]       slicer_done;

  // delay sweep
  logic [1:0]       sweep_phase;
  logic [1:0]       sweep_fails;
  logic [5:0]       open_start;
  logic [5:0]       open_end;
  logic             open_clipped;           // the opening began at the first code swept
  logic [6:0]       width_i;
  logic             best_found;
  logic [5:0]       best_centre;
  logic [6:0]       best_distance;
  logic [6:0]       best_width;
  logic [5:0]       best_low;
  logic [5:0]       best_high;
  logic             best_clip_low;
  logic             best_clip_high;

  // stored delay edges, the last passing code at each side of the chosen openings
  logic [5:0]       edge_i_low;
  logic [5:0]       edge_i_high;
  logic [5:0]       edge_q_low;
  logic [5:0]       edge_q_high;
  logic             clip_q_low;             // the Q opening runs to an end of the line
  logic             clip_q_high;

  // re-centre
  logic             recentre_active;
  logic             recentre_pending;
  logic             fallback;               // training that a re-centre started
  logic [2:0]       rphase;
  logic [7:0]       windows;
  logic [5:0]       old_i;
  logic [5:0]       old_q;
  logic [7:0]       old_ref_sum;
  logic [1:0]       probe;                  // the code pair being tried: centre, first, second
  logic [5:0]       probe_first_i;          // PROBE_STEP from the centre towards mid-scale
  logic [5:0]       probe_first_q;
  logic [5:0]       probe_second_i;         // PROBE_STEP from the centre away from mid-scale
  logic [5:0]       probe_second_q;
  logic             clip_i_low;             // the I opening runs to an end of the line
  logic             clip_i_high;
  logic [5:0]       start_i;                // the passing codes that both delay walks start from
  logic [5:0]       start_q;
  logic [3:0][5:0]  walk_code;
  logic [3:0][5:0]  walk_edge;
  logic [3:0]       walk_decided;
  logic [3:0]       walk_inward;
  logic [3:0]       walk_done;
  logic [3:0]       walk_lost;
  logic [3:0]       walk_clip;
  logic [3:0][4:0]  walk_steps;

  logic             lock_found;
  logic             train_active;
  logic             train_pending;          // TRAIN arrived while the lane was scanning
  logic             scan_active;
  logic             scan_pending;           // SCAN arrived while the lane was training

  // margin scan
  logic [1:0]       scan_sel;
  logic [3:0]       scan_ref_step;
  logic [3:0]       scan_delay_step;
  logic [5:0]       home_ref;
  logic [5:0]       home_delay;
  logic [5:0]       scan_delay;
  logic             row_up;
  logic             row_any;
  logic [5:0]       row_low;
  logic [5:0]       row_high;

  logic [3:0][7:0]  slicer_ones;

  assign training   = train_active | train_pending;
  assign recentring = recentre_active | recentre_pending;
  assign scanning = scan_active | scan_pending;

  for (genvar s = 0; s < 4; s++) begin : unpack
    assign slicer_ones[s] = ones[8*s +: 8];
  end

  // PIPELINES
  // The registers below carry no reset. They are refilled from sequencer registers on every cycle
  // of the states that wait on them, and read only after that wait. They hold still in the other
  // states, which spares the simulator most of their work.
  logic pipe_on;
  logic decide_go;                          // S_DECIDE's wait ends: the window's decision is taken now

  assign pipe_on = (state == S_DECIDE) || (state == S_CENTRE) || (state == S_RETURN);

  // SIGNAL CHECK AND TRIM EDGES
  logic       signal_seen;
  logic       trim_complete;
  logic [3:0] trim_high;                  // window at or above TRIM_HIGH
  logic [3:0] trim_low;                   // window at or below TRIM_LOW

  always_ff @(posedge clk) if (pipe_on) begin
    signal_seen   <= 1'b0;
    trim_complete <= 1'b1;
    for (int s = 0; s < 4; s++) begin
      if (slicer_ones[s] >= SIGNAL_LOW && slicer_ones[s] <= SIGNAL_HIGH) signal_seen <= 1'b1;
      if (!seen_high[s] && slicer_ones[s] > TRIM_LOW) trim_complete <= 1'b0;
      trim_high[s] <= (slicer_ones[s] >= TRIM_HIGH);
      trim_low[s]  <= (slicer_ones[s] <= TRIM_LOW);
    end
  end

  // CENTRE OF EACH REFERENCE
  // A slicer that sees one edge only takes the mean opening of those that see both, toward the
  // hidden end, and is untrimmable only when that centre falls outside the DAC.
  // Six stages: visible edges and widths, pair sums, total, scaled terms, half opening, centre.
  logic [3:0]       visible_low;
  logic [3:0]       visible_high;
  logic [3:0]       both_edges;
  logic [3:0][7:0]  width;
  logic [3:0]       centre_narrow;
  logic [2:0]       both_count;
  logic [1:0][7:0]  pair_sum;
  logic [7:0]       opening_sum;
  logic [12:0]      scaled_high;            // 40 times the opening sum
  logic [12:0]      scaled_low;             // 3 times the opening sum plus 128
  logic [5:0]       half_one;
  logic [5:0]       half_two;
  logic [5:0]       half_opening;
  logic [3:0][5:0]  centre;
  logic [3:0]       centre_bad;

  always_ff @(posedge clk) if (pipe_on) begin
    for (int s = 0; s < 4; s++) begin
      if (step == STEP_TRIM) begin
        visible_low[s]  <= seen_low[s];
        visible_high[s] <= seen_high[s];
        both_edges[s]   <= seen_low[s] && seen_high[s];
        centre_narrow[s] <= seen_low[s] && seen_high[s] && (edge_high[s] - edge_low[s] < 6'd7);
      end else begin
        visible_low[s]  <= seen_low[s] && edge_low[s] != 6'd0;
        visible_high[s] <= seen_low[s] && edge_high[s] != 6'd63;
        both_edges[s]   <= seen_low[s] && edge_low[s] != 6'd0 && edge_high[s] != 6'd63;
        centre_narrow[s] <= seen_low[s] && edge_low[s] != 6'd0 && edge_high[s] != 6'd63
                            && (edge_high[s] - edge_low[s] < 6'd7);
      end
      width[s] <= 8'(edge_high[s] - edge_low[s]);
    end

    both_count <= 3'(both_edges[0]) + 3'(both_edges[1]) + 3'(both_edges[2]) + 3'(both_edges[3]);
    for (int p = 0; p < 2; p++)
      pair_sum[p] <= (both_edges[2*p] ? width[2*p] : 8'd0) + (both_edges[2*p + 1] ? width[2*p + 1] : 8'd0);

    opening_sum <= pair_sum[0] + pair_sum[1];

    // 43/256 stands for 1/6, rounded to nearest
    scaled_high <= (13'(opening_sum) << 5) + (13'(opening_sum) << 3);
    scaled_low  <= (13'(opening_sum) << 1) + 13'(opening_sum) + 13'd128;
    half_one    <= 6'((opening_sum + 8'd1) >> 1);
    half_two    <= 6'((opening_sum + 8'd2) >> 2);

    case (both_count)
      3'd1:    half_opening <= half_one;
      3'd2:    half_opening <= half_two;
      3'd3:    half_opening <= 6'((scaled_high + scaled_low) >> 8);
      default: half_opening <= '0;
    endcase

    for (int s = 0; s < 4; s++) begin
      centre[s]     <= ref_code[s];
      centre_bad[s] <= 1'b1;
      if (both_edges[s]) begin
        centre[s]     <= 6'((7'(edge_low[s]) + 7'(edge_high[s])) >> 1);
        centre_bad[s] <= 1'b0;
      end else if (visible_high[s]) begin
        centre[s]     <= edge_high[s] - half_opening;
        centre_bad[s] <= (both_count == '0) || (half_opening > edge_high[s]);
      end else if (visible_low[s]) begin
        centre[s]     <= edge_low[s] + half_opening;
        centre_bad[s] <= (both_count == '0) || (7'(edge_low[s]) + 7'(half_opening) > 7'd63);
      end
    end
  end

  // EYE-CENTRE SEARCH
  // Each reference walks up from its trimmed code until two windows fail in a row, then down.
  logic [3:0][5:0] fine_ref;
  logic [3:0][5:0] fine_low;
  logic [3:0][5:0] fine_high;
  logic [3:0]      fine_found;
  logic [3:0]      fine_down;
  logic [3:0][1:0] fine_fails;
  logic [3:0]      fine_done;
  logic [3:0][5:0] fine_ref_q;
  logic [3:0][5:0] fine_low_q;
  logic [3:0][5:0] fine_high_q;
  logic [3:0]      fine_found_q;
  logic [3:0]      fine_down_q;
  logic [3:0][1:0] fine_fails_q;
  logic [3:0]      fine_done_q;

  always_ff @(posedge clk) if (pipe_on) begin
    fine_ref_q   <= fine_ref;
    fine_low_q   <= fine_low;
    fine_high_q  <= fine_high;
    fine_found_q <= fine_found;
    fine_down_q  <= fine_down;
    fine_fails_q <= fine_fails;
    fine_done_q  <= fine_done;
  end

  always_comb begin
    for (int s = 0; s < 4; s++) begin
      fine_ref[s]   = ref_code[s];
      fine_low[s]   = edge_low[s];
      fine_high[s]  = edge_high[s];
      fine_found[s] = seen_low[s];
      fine_down[s]  = walk_down[s];
      fine_fails[s] = fails[s];
      fine_done[s]  = slicer_done[s];
      if (!slicer_done[s]) begin
        if (pass[s]) begin
          fine_found[s] = 1'b1;
          fine_fails[s] = '0;
          if (!seen_low[s] || ref_code[s] < edge_low[s])  fine_low[s]  = ref_code[s];
          if (!seen_low[s] || ref_code[s] > edge_high[s]) fine_high[s] = ref_code[s];
        end else if (fails[s] != 2'd2) begin
          fine_fails[s] = fails[s] + 2'd1;
        end
        if (!walk_down[s]) begin
          if (fine_fails[s] == 2'd2 || ref_code[s] == 6'd63) begin
            if (start_code[s] == 6'd0) begin
              fine_done[s] = 1'b1;
            end else begin
              fine_down[s]  = 1'b1;
              fine_fails[s] = '0;
              fine_ref[s]   = start_code[s] - 6'd1;
            end
          end else begin
            fine_ref[s] = ref_code[s] + 6'd1;
          end
        end else if (fine_fails[s] == 2'd2 || ref_code[s] == 6'd0) begin
          fine_done[s] = 1'b1;
        end else begin
          fine_ref[s] = ref_code[s] - 6'd1;
        end
      end
    end
  end

  // DELAY SWEEP
  // A crossing is called after two failing codes in a row, and an opening counts from 8 codes.
  // Four stages: sweep update, opening and its estimate, distance to the I code, comparison.
  logic            pair_pass;
  logic [1:0]      sweep_phase_next;
  logic [1:0]      sweep_fails_next;
  logic [5:0]      open_start_next;
  logic [5:0]      open_end_next;
  logic            open_clipped_next;
  logic            opening_closed;
  logic [1:0]      sweep_phase_q;
  logic [1:0]      sweep_fails_q;
  logic [5:0]      open_start_q;
  logic [5:0]      open_end_q;
  logic            open_clipped_q;
  logic            opening_closed_q;
  logic            opening_at_end;
  logic            code_last;              // the sweep or trim code is at 63
  logic [5:0]      code_next;
  logic [6:0]      opening_width;
  logic            candidate;
  logic            candidate_complete;
  logic [5:0]      estimate;
  logic [6:0]      estimate_low;
  logic [6:0]      estimate_high;
  logic [6:0]      distance;
  logic            estimate_above;         // estimate at or above the aim
  logic            better;                 // a candidate nearer the aim than the best so far
  logic [5:0]      aim;                    // mid-scale for I, the I code for Q
  logic            eligible;               // I takes only complete openings

  assign aim = (step == STEP_I) ? MID_SCALE : target_i;

  assign pair_pass = (step == STEP_I) ? (pass[0] && pass[2]) : (pass[1] && pass[3]);

  always_comb begin
    sweep_phase_next  = sweep_phase;
    sweep_fails_next  = pair_pass ? 2'd0 : (sweep_fails == 2'd2 ? 2'd2 : sweep_fails + 2'd1);
    open_start_next   = open_start;
    open_end_next     = open_end;
    open_clipped_next = open_clipped;
    opening_closed    = 1'b0;
    case (sweep_phase)
      P_START:
        if (pair_pass) begin
          sweep_phase_next  = P_OPEN;
          open_start_next   = code;
          open_end_next     = code;
          open_clipped_next = 1'b1;
        end else if (sweep_fails == 2'd1) begin
          sweep_phase_next = P_GAP;
        end
      P_GAP:
        if (pair_pass) begin
          sweep_phase_next  = P_OPEN;
          open_start_next   = code;
          open_end_next     = code;
          open_clipped_next = 1'b0;
        end
      default:
        if (pair_pass) begin
          open_end_next = code;
        end else if (sweep_fails == 2'd1) begin
          sweep_phase_next = P_GAP;
          opening_closed   = 1'b1;
        end
    endcase
  end

  always_ff @(posedge clk) if (pipe_on) begin
    sweep_phase_q    <= sweep_phase_next;
    sweep_fails_q    <= sweep_fails_next;
    open_start_q     <= open_start_next;
    open_end_q       <= open_end_next;
    open_clipped_q   <= open_clipped_next;
    opening_closed_q <= opening_closed;
    opening_at_end   <= (code == 6'd63) && (sweep_phase_next == P_OPEN);
    code_last        <= (code == 6'd63);
    code_next        <= code + 6'd1;
  end

  assign opening_width = 7'(open_end_q) - 7'(open_start_q) + 7'd1;
  assign estimate_low  = 7'(open_end_q) - 7'(width_i >> 1);
  assign estimate_high = 7'(open_start_q) + 7'(width_i >> 1);

  always_ff @(posedge clk) if (pipe_on) begin
    candidate          <= (opening_closed_q || opening_at_end) && opening_width >= 7'd8;
    candidate_complete <= !open_clipped_q && !opening_at_end;

    // an opening cut by an end of the line is centred from its visible edge with the I width
    if (open_clipped_q && !opening_at_end)
      estimate <= (estimate_low > 7'd63) ? 6'd0 : 6'(estimate_low);
    else if (opening_at_end && !open_clipped_q)
      estimate <= (estimate_high > 7'd63) ? 6'd63 : 6'(estimate_high);
    else
      estimate <= 6'((7'(open_start_q) + 7'(open_end_q)) >> 1);

    estimate_above <= (estimate >= aim);
    distance       <= (estimate >= aim) ? 7'(estimate - aim) : 7'(aim - estimate);
    eligible       <= candidate && (step != STEP_I || candidate_complete);

    better <= eligible && (!best_found || distance < best_distance);
  end

  // RE-CENTRE WALKS
  // An edge steps outward while its window passes and inward while it fails, and the edge is the
  // last passing code. Slots 0 and 1 walk I and Q outward from a passing pair, or all four walk the
  // references from their stored edges. Delay walks leave the stored edges alone because a drift
  // larger than the crossing between two openings (about 5 codes at tt) puts the trailing edge in
  // the neighbouring opening, where it passes and walks away; the references have one opening.
  logic            walk_low;               // walking the low edges, outward is down
  logic            walk_delays;
  logic [3:0]      walk_pass;
  logic [3:0][5:0] walk_code_next;
  logic [3:0][5:0] walk_edge_next;
  logic [3:0]      walk_decided_next;
  logic [3:0]      walk_inward_next;
  logic [3:0]      walk_done_next;
  logic [3:0]      walk_lost_next;
  logic [3:0]      walk_clip_next;
  logic [3:0][4:0] walk_steps_next;
  logic [3:0][5:0] walk_code_q;
  logic [3:0][5:0] walk_edge_q;
  logic [3:0]      walk_decided_q;
  logic [3:0]      walk_inward_q;
  logic [3:0]      walk_done_q;
  logic [3:0]      walk_lost_q;
  logic [3:0]      walk_clip_q;
  logic [3:0][4:0] walk_steps_q;
  logic            walk_start_failed_q;    // the first window of a delay walk failed at its start
  logic [3:0]      walk_inward_now;
  logic [3:0]      walk_outer_end;         // the code is at the end the walk moves out to
  logic [3:0]      walk_inner_end;

  assign walk_low    = (rphase == R_DELAY_LOW) || (rphase == R_REF_LOW);
  assign walk_delays = (rphase == R_DELAY_LOW) || (rphase == R_DELAY_HIGH);
  assign walk_pass   = walk_delays ? {2'b00, pass[1] && pass[3], pass[0] && pass[2]} : pass;

  always_comb begin
    for (int k = 0; k < 4; k++) begin
      walk_code_next[k]    = walk_code[k];
      walk_edge_next[k]    = walk_edge[k];
      walk_decided_next[k] = 1'b1;
      // a delay walk starts from a pair that has just passed, so a failing first window ends it there
      walk_inward_next[k]  = walk_decided[k] ? walk_inward[k] : (!walk_pass[k] && !walk_delays);
      walk_done_next[k]    = walk_done[k];
      walk_lost_next[k]    = walk_lost[k];
      walk_clip_next[k]    = walk_clip[k];
      walk_steps_next[k]   = walk_steps[k];
      walk_inward_now[k] = walk_inward_next[k];
      walk_outer_end[k]  = walk_low ? (walk_code[k] == 6'd0) : (walk_code[k] == 6'd63);
      walk_inner_end[k]  = walk_low ? (walk_code[k] == 6'd63) : (walk_code[k] == 6'd0);
      if (!walk_done[k]) begin
        if (walk_pass[k]) walk_edge_next[k] = walk_code[k];
        if (!walk_inward_now[k]) begin
          if (!walk_pass[k]) begin
            // back to the edge, so that a line that ends first stays beside its opening while
            // the other walks on
            walk_done_next[k] = 1'b1;
            walk_code_next[k] = walk_edge[k];
          end else if (walk_outer_end[k]) begin
            // a delay opening cut by an end of the line is kept and centred from its other edge;
            // a reference opening cut by an end of the DAC is lost
            walk_done_next[k] = 1'b1;
            walk_clip_next[k] = walk_delays;
            walk_lost_next[k] = !walk_delays;
          end else if (walk_steps[k] == 5'(EDGE_REACH)) begin
            walk_done_next[k] = 1'b1;
            walk_lost_next[k] = 1'b1;
          end else begin
            walk_code_next[k]  = walk_low ? walk_code[k] - 6'd1 : walk_code[k] + 6'd1;
            walk_steps_next[k] = walk_steps[k] + 5'd1;
          end
        end else if (walk_pass[k]) begin
          walk_done_next[k] = 1'b1;
        end else if (walk_inner_end[k] || walk_steps[k] == 5'(EDGE_REACH)) begin
          walk_done_next[k] = 1'b1;
          walk_lost_next[k] = 1'b1;
        end else begin
          walk_code_next[k]  = walk_low ? walk_code[k] + 6'd1 : walk_code[k] - 6'd1;
          walk_steps_next[k] = walk_steps[k] + 5'd1;
        end
      end
    end
  end

  always_ff @(posedge clk) if (pipe_on) begin
    walk_code_q    <= walk_code_next;
    walk_edge_q    <= walk_edge_next;
    walk_decided_q <= walk_decided_next;
    walk_inward_q  <= walk_inward_next;
    walk_done_q    <= walk_done_next;
    walk_lost_q    <= walk_lost_next;
    walk_clip_q    <= walk_clip_next;
    walk_steps_q   <= walk_steps_next;
    walk_start_failed_q <= walk_delays && !walk_decided[0] && !(walk_pass[0] && walk_pass[1]);
  end

  // RE-CENTRED CODES
  // An opening cut by an end of the line is centred from its other edge with the I width, the
  // trained one when the I opening is itself cut.
  logic [5:0]      probe_up_i;             // PROBE_STEP either side of the codes, held at the line's ends
  logic [5:0]      probe_up_q;
  logic [5:0]      probe_down_i;
  logic [5:0]      probe_down_q;
  logic [6:0]      rc_i_from_high;
  logic [6:0]      rc_i_from_low;
  logic [6:0]      rc_width_i;
  logic [6:0]      rc_q_from_high;
  logic [6:0]      rc_q_from_low;
  logic [5:0]      rc_centre_i;
  logic [5:0]      rc_centre_q;
  logic [3:0][5:0] rc_reference;
  logic [6:0]      ref_sum_low;
  logic [6:0]      ref_sum_high;
  logic [7:0]      ref_sum;
  logic [8:0]      ref_change;

  always_ff @(posedge clk) if (pipe_on) begin
    rc_width_i     <= (clip_i_low || clip_i_high) ? width_i : 7'(edge_i_high) - 7'(edge_i_low) + 7'd1;
    rc_i_from_high <= 7'(edge_i_high) - 7'(width_i >> 1);
    rc_i_from_low  <= 7'(edge_i_low) + 7'(width_i >> 1);
    if (clip_i_low && !clip_i_high)
      rc_centre_i <= rc_i_from_high[6] ? 6'd0 : 6'(rc_i_from_high);
    else if (clip_i_high && !clip_i_low)
      rc_centre_i <= (rc_i_from_low > 7'd63) ? 6'd63 : 6'(rc_i_from_low);
    else
      rc_centre_i <= 6'((7'(edge_i_low) + 7'(edge_i_high)) >> 1);
    rc_q_from_high <= 7'(edge_q_high) - 7'(rc_width_i >> 1);
    rc_q_from_low  <= 7'(edge_q_low) + 7'(rc_width_i >> 1);
    if (clip_q_low && !clip_q_high)
      rc_centre_q <= rc_q_from_high[6] ? 6'd0 : 6'(rc_q_from_high);
    else if (clip_q_high && !clip_q_low)
      rc_centre_q <= (rc_q_from_low > 7'd63) ? 6'd63 : 6'(rc_q_from_low);
    else
      rc_centre_q <= 6'((7'(edge_q_low) + 7'(edge_q_high)) >> 1);
    for (int s = 0; s < 4; s++)
      rc_reference[s] <= 6'((7'(edge_low[s]) + 7'(edge_high[s])) >> 1);
    // two stages, since four codes summed in one cycle missed setup at the slow library
    ref_sum_low  <= 7'(ref_code[0]) + 7'(ref_code[1]);
    ref_sum_high <= 7'(ref_code[2]) + 7'(ref_code[3]);
    ref_sum      <= 8'(ref_sum_low) + 8'(ref_sum_high);
    ref_change <= 9'(ref_sum) - 9'(old_ref_sum);
  end

  assign edges = {edge_q_high, edge_q_low, edge_i_high, edge_i_low};

  // the pair a waiting lane tries next: its own, the one towards mid-scale, the other, its own
  // again, so that the wait always ends on the lane's own codes
  logic [1:0] next_probe;
  logic [5:0] next_probe_i;
  logic [5:0] next_probe_q;

  always_comb
    case (probe)
      2'd0:    {next_probe, next_probe_q, next_probe_i} = {2'd1, probe_first_q, probe_first_i};
      2'd1:    {next_probe, next_probe_q, next_probe_i} = {2'd2, probe_second_q, probe_second_i};
      default: {next_probe, next_probe_q, next_probe_i} = {2'd0, old_q, old_i};
    endcase

  assign probe_up_i   = (target_i > 6'(63 - PROBE_STEP)) ? 6'd63 : target_i + 6'(PROBE_STEP);
  assign probe_up_q   = (target_q > 6'(63 - PROBE_STEP)) ? 6'd63 : target_q + 6'(PROBE_STEP);
  assign probe_down_i = (target_i < 6'(PROBE_STEP)) ? 6'd0 : target_i - 6'(PROBE_STEP);
  assign probe_down_q = (target_q < 6'(PROBE_STEP)) ? 6'd0 : target_q - 6'(PROBE_STEP);

  // MARGIN SCAN ROW
  logic        scan_pass;
  logic [5:0]  scan_ref;
  logic        row_any_next;
  logic [5:0]  row_low_next;
  logic [5:0]  row_high_next;
  logic [6:0]  scan_ref_up;
  logic [6:0]  scan_ref_down;
  logic [6:0]  scan_delay_next;

  logic        row_end;                  // the next reference code is off the DAC
  logic [5:0]  scan_ref_next;
  logic        ref_below;                // scanned reference under its home code
  logic        ref_above;
  logic [5:0]  scan_ref_increment;
  logic [5:0]  scan_ref_decrement;

  // Two stages: the scanned slicer's result and code, then the row update and the next code.
  always_ff @(posedge clk) if (pipe_on) begin
    scan_pass <= pass[scan_sel];
    scan_ref  <= ref_code[scan_sel];
  end

  assign scan_ref_up   = 7'(scan_ref) + 7'(scan_ref_step);
  assign scan_ref_down = 7'(scan_ref) - 7'(scan_ref_step);

  always_ff @(posedge clk) if (pipe_on) begin
    row_any_next    <= row_any | scan_pass;
    row_low_next    <= (scan_pass && (!row_any || scan_ref < row_low))  ? scan_ref : row_low;
    row_high_next   <= (scan_pass && (!row_any || scan_ref > row_high)) ? scan_ref : row_high;
    row_end         <= row_up ? scan_ref_up > 7'd63 : scan_ref_down[6];
    scan_ref_next   <= row_up ? scan_ref_up[5:0] : scan_ref_down[5:0];
    scan_delay_next <= 7'(scan_delay) + 7'(scan_delay_step);

    ref_below          <= (scan_ref < home_ref);
    ref_above          <= (scan_ref > home_ref);
    scan_ref_increment <= scan_ref + 6'd1;
    scan_ref_decrement <= scan_ref - 6'd1;
  end

  always_ff @(posedge clk) step_timer_high <= step_timer[13:7] + 7'd1;

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= S_IDLE;
      hold          <= '0;
      step          <= '0;
      step_seen     <= '0;
      step_timer    <= '0;
      step_expired  <= 1'b0;
      settle_count  <= '0;
      settle_short  <= 1'b0;
      settle_long   <= 1'b0;
      code          <= '0;
      train_active  <= 1'b0;
      train_pending <= 1'b0;
      scan_active   <= 1'b0;
      scan_pending  <= 1'b0;
      trained       <= 1'b0;
      flagged       <= 1'b0;
      flags         <= '0;
      untrimmable   <= '0;
      port_start    <= 1'b0;
      port_op       <= OP_WINDOW;
      ref_code      <= {4{6'd28}};
      target_i      <= '0;
      target_q      <= '0;
      slip          <= '0;
      phase         <= 1'b0;
      tx_override   <= 1'b0;
      tx_pattern    <= PAT_PRBS7;
      edge_low      <= '0;
      edge_high     <= '0;
      seen_low      <= '0;
      seen_high     <= '0;
      start_code    <= '0;
      walk_down     <= '0;
      fails         <= '0;
      slicer_done   <= '0;
      sweep_phase   <= P_START;
      sweep_fails   <= '0;
      open_start    <= '0;
      open_end      <= '0;
      open_clipped  <= 1'b0;
      width_i       <= '0;
      best_found    <= 1'b0;
      best_centre   <= '0;
      best_distance <= '0;
      best_width    <= '0;
      best_low      <= '0;
      best_high     <= '0;
      best_clip_low <= 1'b0;
      best_clip_high <= 1'b0;
      edge_i_low    <= '0;
      edge_i_high   <= '0;
      edge_q_low    <= '0;
      edge_q_high   <= '0;
      clip_q_low    <= 1'b0;
      clip_q_high   <= 1'b0;
      recentre_active  <= 1'b0;
      recentre_pending <= 1'b0;
      recentred     <= 1'b0;
      retrained     <= 1'b0;
      fallback      <= 1'b0;
      rphase        <= R_CHECK;
      windows       <= '0;
      old_i         <= '0;
      old_q         <= '0;
      old_ref_sum   <= '0;
      probe         <= '0;
      probe_first_i  <= '0;
      probe_first_q  <= '0;
      probe_second_i <= '0;
      probe_second_q <= '0;
      clip_i_low    <= 1'b0;
      clip_i_high   <= 1'b0;
      start_i       <= '0;
      start_q       <= '0;
      drift         <= '0;
      walk_code     <= '0;
      walk_edge     <= '0;
      walk_decided  <= '0;
      walk_inward   <= '0;
      walk_done     <= '0;
      walk_lost     <= '0;
      walk_clip     <= '0;
      walk_steps    <= '0;
      lock_found    <= 1'b0;
      scan_sel      <= '0;
      scan_ref_step <= 4'd1;
      scan_delay_step <= 4'd1;
      home_ref      <= '0;
      home_delay    <= '0;
      scan_delay    <= '0;
      row_up        <= 1'b1;
      row_any       <= 1'b0;
      row_low       <= '0;
      row_high      <= '0;
      map_write     <= 1'b0;
      map_address   <= '0;
      map_data      <= '0;
      decide_go     <= 1'b0;
    end else begin
      port_start <= 1'b0;
      map_write  <= 1'b0;
      // high for the one cycle in S_DECIDE with hold at zero, unless the step time-out takes it
      decide_go  <= (state == S_DECIDE) && (hold == 3'd1)
                    && !(step == step_seen && train_active && step_expired);
      if (train_start && !train_active) train_pending <= 1'b1;
      if (scan_start && !scan_active)   scan_pending  <= 1'b1;
      if (recentre_start && !recentre_active) recentre_pending <= 1'b1;

      case (state)
        S_IDLE: begin
          if (ref_write)
            for (int s = 0; s < 4; s++) ref_code[s] <= write_data[6*s +: 6];
          if (delay_write) begin
            target_i <= write_data[5:0];
            target_q <= write_data[11:6];
          end

          if (train_start || train_pending) begin
            train_pending <= 1'b0;
            train_active  <= 1'b1;
            trained       <= 1'b0;
            flagged       <= 1'b0;
            flags         <= '0;
            untrimmable   <= '0;
            step_timer    <= '0;
            step_expired  <= 1'b0;
            step          <= STEP_SIGNAL;
            ref_code      <= {4{6'd28}};
            tx_override   <= 1'b1;
            tx_pattern    <= PAT_PRBS7;
            settle_long   <= 1'b1;
            state         <= S_WALK;
          end else if (recentre_start || recentre_pending) begin
            // A lane without codes to start from trains instead.
            recentre_pending <= 1'b0;
            recentred        <= 1'b0;
            retrained        <= !trained;
            windows          <= '0;
            old_i            <= target_i;
            old_q            <= target_q;
            old_ref_sum      <= ref_sum;
            probe            <= '0;
            // the probe towards mid-scale first, whose opening leaves more drift room
            if (target_i < MID_SCALE) begin
              probe_first_i  <= probe_up_i;
              probe_first_q  <= probe_up_q;
              probe_second_i <= probe_down_i;
              probe_second_q <= probe_down_q;
            end else begin
              probe_first_i  <= probe_down_i;
              probe_first_q  <= probe_down_q;
              probe_second_i <= probe_up_i;
              probe_second_q <= probe_up_q;
            end
            if (!trained) begin
              fallback      <= 1'b1;
              train_pending <= 1'b1;
            end else begin
              recentre_active <= 1'b1;
              flags           <= '0;
              flagged         <= 1'b0;
              rphase          <= R_CHECK;
              settle_long     <= 1'b1;
              state           <= S_WALK;
            end
          end else if (scan_start || scan_pending) begin
            scan_pending    <= 1'b0;
            scan_active     <= 1'b1;
            scan_sel        <= scan_slicer;
            scan_ref_step   <= 4'd1 << scan_ref_stride;
            scan_delay_step <= 4'd1 << scan_delay_stride;
            home_ref        <= ref_code[scan_slicer];
            home_delay      <= scan_slicer[0] ? target_q : target_i;
            ref_code[scan_slicer] <= '0;
            if (scan_slicer[0]) target_q <= '0;
            else                target_i <= '0;
            scan_delay  <= '0;
            row_up      <= 1'b1;
            row_any     <= 1'b0;
            tx_override <= 1'b1;
            tx_pattern  <= PAT_PRBS7;
            settle_long <= 1'b1;
            state       <= S_WALK;
          end
        end

        S_WALK:
          if (walk_idle) begin
            settle_count <= '0;
            state        <= S_SETTLE;
          end

        S_SETTLE:
          if (settle_short || settle_count == 6'(settle_long ? PATTERN_SETTLE : REQUEST_AT)) begin
            if (port_ready) begin
              settle_short <= 1'b0;
              settle_long  <= 1'b0;
              port_start   <= 1'b1;
              port_op      <= (train_active && step == STEP_LOCK) ? (lock_found && !far ? OP_WORDS : OP_MARKER)
                                                              : OP_WINDOW;
              state        <= S_MEASURE;
            end
          end else begin
            settle_count <= settle_count + 6'd1;
          end

        S_MEASURE:
          if (port_timeout) begin
            flags[F_CLOCK]   <= 1'b1;
            flags[F_TIMEOUT] <= 1'b1;
            hold             <= 3'd2;
            state            <= scan_active ? S_RETURN : S_FINISH;
          end else if (port_done) begin
            hold  <= DECIDE_WAIT;
            state <= S_DECIDE;
          end

        S_DECIDE:
          // the decision itself runs below on decide_go, a register, so that the many codes it
          // sets do not hang on a decode of the state
          if (hold != '0) hold <= hold - 3'd1;


        S_CENTRE:
          if (hold != '0) begin
            hold <= hold - 3'd1;
          end else if (recentre_active) begin
            case (rphase)
              R_DELAY_CENTRE: begin
                target_i     <= rc_centre_i;
                target_q     <= rc_centre_q;
                walk_code    <= edge_low;
                walk_edge    <= edge_low;
                walk_decided <= '0;
                walk_inward  <= '0;
                walk_clip    <= '0;
                walk_done    <= '0;
                walk_steps   <= '0;
                ref_code     <= edge_low;
                rphase       <= R_REF_LOW;
                state        <= S_WALK;
              end
              R_REF_CENTRE: begin
                ref_code <= rc_reference;
                rphase   <= R_FINISH;
                hold     <= CENTRE_WAIT;
              end
              default: begin // R_FINISH
                drift           <= {windows, ref_change[8], ref_change[8:2], 8'(target_q) - 8'(old_q),
                                    8'(target_i) - 8'(old_i)};
                recentred       <= 1'b1;
                recentre_active <= 1'b0;
                state           <= S_IDLE;
              end
            endcase
          end else begin
            for (int s = 0; s < 4; s++)
              if (!centre_bad[s]) ref_code[s] <= centre[s];
            if (step == STEP_TRIM) begin
              untrimmable <= centre_bad;
              if (centre_bad != '0) begin
                flags[F_TRIM]    <= 1'b1;
                flags[F_TIMEOUT] <= 1'b1;
                state            <= S_FINISH;
              end else begin
                step         <= STEP_I;
                code         <= '0;
                target_i     <= '0;
                sweep_phase  <= P_START;
                sweep_fails  <= '0;
                best_found   <= 1'b0;
                state        <= S_WALK;
              end
            end else begin
              untrimmable <= centre_bad;
              if (centre_bad != '0 || centre_narrow != '0) begin
                flags[F_CENTRE] <= 1'b1;
                if (centre_bad != '0) flags[F_TIMEOUT] <= 1'b1;
                state <= S_FINISH;
              end else begin
                step        <= STEP_LOCK;
                slip        <= '0;
                phase       <= 1'b0;
                lock_found  <= 1'b0;
                tx_pattern  <= PAT_MARKER;
                settle_long <= 1'b1;
                state       <= S_WALK;
              end
            end
          end

        S_RETURN: begin
          // References also come back one step at a time. A step is taken every third cycle, so
          // the two-stage comparisons with the home code are fresh when they are used.
          if (scan_sel[0]) target_q <= home_delay;
          else             target_i <= home_delay;
          if (hold != '0) begin
            hold <= hold - 3'd1;
          end else begin
            hold <= 3'd2;
            if (ref_below)      ref_code[scan_sel] <= scan_ref_increment;
            else if (ref_above) ref_code[scan_sel] <= scan_ref_decrement;
            if (!ref_below && !ref_above && walk_idle
                && (scan_sel[0] ? target_q : target_i) == home_delay) begin
              scan_active <= 1'b0;
              tx_override <= 1'b0;
              state       <= S_IDLE;
            end
          end
        end

        default: begin // S_FINISH
          if (fallback)
            drift <= {windows, ref_change[8], ref_change[8:2], 8'(target_q) - 8'(old_q), 8'(target_i) - 8'(old_i)};
          fallback        <= 1'b0;
          recentre_active <= 1'b0;
          train_active    <= 1'b0;
          tx_override     <= 1'b0;
          trained      <= (flags == '0);
          flagged      <= (flags != '0);
          state        <= S_IDLE;
        end
      endcase

      // DECISION AFTER A WINDOW, the cycle after S_DECIDE's wait ends
      if (decide_go) begin
        if (recentre_active) begin
          // RE-CENTRE
          if (windows != 8'hFF) windows <= windows + 8'd1;
          if (rphase == R_CHECK) begin
            // The far end may still send data, so the lane waits for PRBS7. It tries its own
            // codes and PROBE_STEP either side, since a drift of half a UI puts its codes in a
            // crossing; the delay walks then start from the first pair where every slicer passes.
            if (&pass) begin
              old_ref_sum  <= ref_sum;
              start_i      <= target_i;
              start_q      <= target_q;
              rphase       <= R_DELAY_LOW;
              walk_code    <= {12'd0, target_q, target_i};
              walk_edge    <= {12'd0, target_q, target_i};
              walk_decided <= '0;
              walk_inward  <= '0;
              walk_lost    <= '0;
              walk_steps   <= '0;
              walk_clip    <= '0;
              walk_done    <= 4'b1100;
              state        <= S_WALK;
            end else if (windows >= 8'(PATTERN_WAIT - 1) && probe == 2'd0) begin
              drift           <= {(windows == 8'hFF) ? windows : windows + 8'd1, 24'd0};
              flags[F_SIGNAL] <= 1'b1;
              flagged         <= 1'b1;
              recentre_active <= 1'b0;
              state           <= S_IDLE;
            end else begin
              target_i <= next_probe_i;
              target_q <= next_probe_q;
              probe    <= next_probe;
              state <= S_WALK;
            end
          end else if (walk_start_failed_q) begin
            // the start no longer passes, so it lies on an edge and a walk from it would stop
            // there: the lane goes back to waiting and tries its next pair
            rphase <= R_CHECK;
            target_i <= next_probe_i;
            target_q <= next_probe_q;
            probe    <= next_probe;
            state <= S_WALK;
          end else begin
            walk_code    <= walk_code_q;
            walk_edge    <= walk_edge_q;
            walk_decided <= walk_decided_q;
            walk_inward  <= walk_inward_q;
            walk_done    <= walk_done_q;
            walk_lost    <= walk_lost_q;
            walk_clip    <= walk_clip_q;
            walk_steps   <= walk_steps_q;
            if (!(&walk_done_q)) begin
              if (walk_delays) begin
                target_i <= walk_code_q[0];
                target_q <= walk_code_q[1];
              end else begin
                ref_code <= walk_code_q;
              end
              state <= S_WALK;
            end else if (|walk_lost_q) begin
              recentre_active <= 1'b0;
              retrained       <= 1'b1;
              fallback        <= 1'b1;
              train_pending   <= 1'b1;
              state           <= S_IDLE;
            end else begin
              walk_decided <= '0;
              walk_inward  <= '0;
              walk_steps   <= '0;
              case (rphase)
                R_DELAY_LOW: begin
                  edge_i_low <= walk_edge_q[0];
                  edge_q_low <= walk_edge_q[1];
                  clip_i_low <= walk_clip_q[0];
                  clip_q_low <= walk_clip_q[1];
                  walk_code  <= {12'd0, start_q, start_i};
                  walk_edge  <= {12'd0, start_q, start_i};
                  walk_clip  <= '0;
                  walk_done  <= 4'b1100;
                  target_i   <= start_i;
                  target_q   <= start_q;
                  rphase     <= R_DELAY_HIGH;
                  state      <= S_WALK;
                end
                R_DELAY_HIGH: begin
                  edge_i_high <= walk_edge_q[0];
                  edge_q_high <= walk_edge_q[1];
                  clip_i_high <= walk_clip_q[0];
                  clip_q_high <= walk_clip_q[1];
                  rphase      <= R_DELAY_CENTRE;
                  hold        <= CENTRE_WAIT;
                  state       <= S_CENTRE;
                end
                R_REF_LOW: begin
                  edge_low  <= walk_edge_q;
                  walk_code <= edge_high;
                  walk_edge <= edge_high;
                  walk_clip <= '0;
                  walk_done <= '0;
                  ref_code  <= edge_high;
                  rphase    <= R_REF_HIGH;
                  state     <= S_WALK;
                end
                default: begin // R_REF_HIGH
                  edge_high <= walk_edge_q;
                  rphase    <= R_REF_CENTRE;
                  hold      <= CENTRE_WAIT;
                  state     <= S_CENTRE;
                end
              endcase
            end
          end
        end else if (scan_active) begin
          // MARGIN SCAN
          if (row_end) begin
            map_write   <= 1'b1;
            map_address <= scan_delay;
            map_data    <= row_any_next ? {1'b1, row_high_next, row_low_next} : 13'b0;
            row_any     <= 1'b0;
            row_up      <= !row_up;
            if (scan_delay_next > 7'd63) begin
              if (scan_sel[0]) target_q <= home_delay;
              else             target_i <= home_delay;
              hold  <= 3'd2;
              state <= S_RETURN;
            end else begin
              scan_delay <= scan_delay_next[5:0];
              if (scan_sel[0]) target_q <= scan_delay_next[5:0];
              else             target_i <= scan_delay_next[5:0];
              state <= S_WALK;
            end
          end else begin
            row_any  <= row_any_next;
            row_low  <= row_low_next;
            row_high <= row_high_next;
            ref_code[scan_sel] <= scan_ref_next;
            state <= S_WALK;
          end
        end else begin
          case (step)
            STEP_SIGNAL:
              if (!signal_seen) begin
                flags[F_SIGNAL] <= 1'b1;
                state           <= S_FINISH;
              end else begin
                step      <= STEP_TRIM;
                code      <= '0;
                ref_code  <= '0;
                seen_low  <= '0;
                seen_high <= '0;
                state     <= S_WALK;
              end

            STEP_TRIM: begin
              for (int s = 0; s < 4; s++)
                if (!seen_high[s]) begin
                  if (trim_high[s]) begin
                    edge_low[s] <= code;
                    seen_low[s] <= 1'b1;
                  end
                  if (trim_low[s]) begin
                    edge_high[s] <= code;
                    seen_high[s] <= 1'b1;
                  end
                end
              if (trim_complete || code_last) begin
                hold  <= CENTRE_WAIT;
                state <= S_CENTRE;
              end else begin
                code     <= code_next;
                ref_code <= {4{code_next}};
                state    <= S_WALK;
              end
            end

            STEP_I: begin
              sweep_phase  <= sweep_phase_q;
              sweep_fails  <= sweep_fails_q;
              open_start   <= open_start_q;
              open_end     <= open_end_q;
              open_clipped <= open_clipped_q;
              if (better) begin
                best_found    <= 1'b1;
                best_centre   <= estimate;
                best_distance <= distance;
                best_width    <= opening_width;
                best_low      <= open_start_q;
                best_high     <= open_end_q;
              end
              // the complete opening nearest mid-scale leaves drift room on both sides, and
              // complete openings further up only move away from it
              if ((candidate && candidate_complete && estimate_above) || code_last) begin
                if (better || best_found) begin
                  step        <= STEP_Q;
                  width_i     <= better ? opening_width : best_width;
                  target_i    <= better ? estimate : best_centre;
                  edge_i_low  <= better ? open_start_q : best_low;
                  edge_i_high <= better ? open_end_q : best_high;
                  clip_i_low  <= 1'b0;
                  clip_i_high <= 1'b0;
                  target_q    <= '0;
                  code        <= '0;
                  sweep_phase <= P_START;
                  sweep_fails <= '0;
                  best_found  <= 1'b0;
                  state       <= S_WALK;
                end else begin
                  flags[F_ISWEEP]  <= 1'b1;
                  flags[F_TIMEOUT] <= 1'b1;
                  state            <= S_FINISH;
                end
              end else begin
                code     <= code_next;
                target_i <= code_next;
                state    <= S_WALK;
              end
            end

            STEP_Q: begin
              sweep_phase  <= sweep_phase_q;
              sweep_fails  <= sweep_fails_q;
              open_start   <= open_start_q;
              open_end     <= open_end_q;
              open_clipped <= open_clipped_q;
              if (better) begin
                best_found     <= 1'b1;
                best_centre    <= estimate;
                best_distance  <= distance;
                best_low       <= open_start_q;
                best_high      <= open_end_q;
                best_clip_low  <= open_clipped_q;
                best_clip_high <= opening_at_end;
              end
              // openings further up only move away from the I code
              if ((candidate && estimate_above) || code_last) begin
                if (better) begin
                  step        <= STEP_CENTRE;
                  target_q    <= estimate;
                  edge_q_low  <= open_start_q;
                  edge_q_high <= open_end_q;
                  clip_q_low  <= open_clipped_q;
                  clip_q_high <= opening_at_end;
                end else if (best_found) begin
                  step        <= STEP_CENTRE;
                  target_q    <= best_centre;
                  edge_q_low  <= best_low;
                  edge_q_high <= best_high;
                  clip_q_low  <= best_clip_low;
                  clip_q_high <= best_clip_high;
                end else begin
                  flags[F_QSEARCH] <= 1'b1;
                  flags[F_TIMEOUT]  <= 1'b1;
                end
                start_code  <= ref_code;
                seen_low    <= '0;
                walk_down   <= '0;
                fails       <= '0;
                slicer_done <= '0;
                state       <= (candidate || best_found) ? S_WALK : S_FINISH;
              end else begin
                code     <= code_next;
                target_q <= code_next;
                state    <= S_WALK;
              end
            end

            STEP_CENTRE: begin
              ref_code    <= fine_ref_q;
              edge_low    <= fine_low_q;
              edge_high   <= fine_high_q;
              seen_low    <= fine_found_q;
              walk_down   <= fine_down_q;
              fails       <= fine_fails_q;
              slicer_done <= fine_done_q;
              hold        <= CENTRE_WAIT;
              state       <= (&fine_done_q) ? S_CENTRE : S_WALK;
            end

            default: // STEP_LOCK
              // The far end sends the marker until its host hears that this side has locked, so
              // a second marker window confirms the lock there.
              if (lock_found) begin
                if (far ? !marker_found : !words_clean) flags[F_LOCK] <= 1'b1;
                else                                    step <= STEP_DONE;
                state <= S_FINISH;
              end else if (marker_found) begin
                lock_found  <= 1'b1;
                tx_pattern  <= PAT_PRBS7;
                settle_long <= !far;
                state       <= S_WALK;
              end else if ({phase, slip} == 6'd63 && !far) begin
                flags[F_LOCK]    <= 1'b1;
                flags[F_TIMEOUT] <= 1'b1;
                state            <= S_FINISH;
              end else begin
                {phase, slip} <= {phase, slip} + 6'd1;
                settle_short  <= 1'b1;
                state         <= S_SETTLE;
              end
          endcase
        end
      end

      // STEP TIME-OUT
      if (step != step_seen) begin
        step_seen    <= step;
        step_timer   <= '0;
        step_expired <= 1'b0;
      end else if (train_active && state != S_IDLE && state != S_FINISH) begin
        if (step_expired) begin
          flags[step - 3'd1] <= 1'b1;
          flags[F_TIMEOUT]   <= 1'b1;
          state              <= S_FINISH;
        end else begin
          // the upper half takes its increment from a register, since it moves once in 128 cycles
          if (&step_timer[6:0]) step_timer <= {step_timer_high, 7'd0};
          else                  step_timer[6:0] <= step_timer[6:0] + 7'd1;
          step_expired <= (step_timer == 14'(STEP_LIMIT - 1));
        end
      end
    end
endmodule
