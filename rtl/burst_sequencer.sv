// ============================================================================
// burst_sequencer.sv : burst detection, binary search and CTLE calibration
// ============================================================================
module burst_sequencer
  import fanburst_pkg::*;
(
  input  logic              clock,
  input  logic              reset,
  input  logic              burst_start,

  // Settings
  input  logic              calibrate,
  input  logic [9:0]        timeout,
  input  logic [9:0]        timeout_next,
  input  logic [6:0]        detect_min_next,
  input  logic [3:0]        settle,
  input  logic [5:0]        cal_width,
  input  logic [3:0]        cal_words,
  input  logic [2:0]        channel_ctle,

  // Counts of the word four edges old, and the PRBS7 checker
  input  logic signed [6:0] net_votes,
  input  logic signed [6:0] edge_excess,
  input  logic [5:0]        data_count,
  input  logic [5:0]        edge_count,
  input  logic [5:0]        data_count_next,
  input  logic [5:0]        edge_count_next,
  input  logic signed [6:0] edge_excess_next,
  input  logic [6:0]        word_errors,
  input  logic              checked,

  // Loop filter
  input  logic [6:0]        c,
  input  logic [6:0]        f,
  input  logic              decision,
  output logic              track,
  output logic              fast,
  output logic              rescale,
  output logic              restart,
  output logic              load,
  output logic              step,
  output logic              search_negative,
  output logic              search_level,
  output logic              shift,
  output logic [6:0]        c_up,
  output logic [6:0]        c_down,
  output logic [6:0]        c_shift,
  output logic [6:0]        c_f,
  output logic [6:0]        c_up_f,
  output logic [6:0]        c_down_f,
  output logic [6:0]        c_shift_f,
  output logic              clear,

  // Results
  output state_t            state,
  output logic              locked,
  output logic              timed_out,
  output logic              cal_failed,
  output logic              cal_active,
  output logic [4:0]        cal_point,
  output logic [2:0]        ctle,
  output logic [47:0]       cal_result,
  output logic              table_write,
  output logic [2:0]        table_code
);

  // ------------------------------------------------------------------------
  // State
  // ------------------------------------------------------------------------
  logic [3:0] wait_count;
  logic [3:0] step_size;
  logic signed [7:0] search_votes;
  logic [10:0] words;
  logic        expired;
  logic [5:0] data_sum;
  logic [5:0] edge_sum;
  logic signed [6:0] excess_sum;
  logic       shifted;
  logic [1:0] lock_count;
  logic [3:0] fast_count;
  logic [2:0] since;
  logic       edges;
  logic [2:0] cal_code;
  logic [3:0] cal_wait;
  logic [3:0] cal_count;
  logic       cal_error;
  logic [5:0] run;
  logic [5:0] best_run;
  logic [5:0] best_width;
  logic [2:0] best_code;
  logic       code_done;

  state_t     n_state;
  logic [3:0] n_wait_count;
  logic [3:0] n_step_size;
  logic signed [7:0] n_search_votes;
  logic [10:0] n_words;
  logic [5:0] n_data_sum;
  logic [5:0] n_edge_sum;
  logic signed [6:0] n_excess_sum;
  logic       n_shifted;
  logic [1:0] n_lock_count;
  logic [3:0] n_fast_count;
  logic [2:0] n_since;
  logic       n_edges;
  logic       n_locked;
  logic       n_timed_out;
  logic       n_cal_failed;
  logic       n_cal_active;
  logic [2:0] n_ctle;
  logic [2:0] n_cal_code;
  logic [4:0] n_cal_point;
  logic [3:0] n_cal_wait;
  logic [3:0] n_cal_count;
  logic       n_cal_error;
  logic [5:0] n_run;
  logic [5:0] n_best_run;
  logic [5:0] n_best_width;
  logic [2:0] n_best_code;
  logic       n_code_done;
  logic [47:0] n_cal_result;

  logic       error;
  logic [5:0] longer;
  logic signed [7:0] search_total;
  logic [11:0] search_zero;
  logic       acting;
  logic       detect_ready;
  logic [11:0] edge_total;
  logic [11:0] edge_zero;
  logic [11:0] edge_margin;
  logic [11:0] data_margin;
  logic       edges_lead;
  logic       edges_enough;
  logic       data_enough;
  logic       reached;
  logic       n_edges_lead;
  logic       n_edges_enough;
  logic       n_data_enough;
  logic       n_reached;
  logic       reached_held;
  logic       reached_stepped;
  logic       reached_cleared;
  logic [3:0] settle_wait;
  logic       acquiring;
  logic       edges_now;

  // ------------------------------------------------------------------------
  // Loads
  // ------------------------------------------------------------------------
  // The counts arrive late in the cycle, so the loads that hang on them
  // (the search step's direction and the half-UI move) are flagged here
  // apart from the next state, and the code registers pick the load's
  // codes from the candidates below.
  assign acquiring    = !locked && !cal_active && (state == SEARCH || state == TRACK);
  assign acting       = !burst_start && !(acquiring && expired);

  // Search step on the sign of the votes
  assign search_total = 8'(prefix_sum(12'(search_votes), 12'(net_votes)));
  assign search_zero  = zero_sum(12'(search_votes), 12'(net_votes));
  assign step         = acting && state == SEARCH && wait_count == '0;
  assign search_negative = search_total[7];
  assign search_level    = &search_zero[7:0];

  // Half-UI move when edges flip more often than data
  assign detect_ready = acting && state == DETECT && !reached && wait_count == '0 && !shifted;
  assign shift        = detect_ready && edges_enough && edges_lead;

  // ------------------------------------------------------------------------
  // Next state
  // ------------------------------------------------------------------------
  always_comb begin
    n_state        = state;
    n_wait_count   = wait_count;
    n_step_size    = step_size;
    n_search_votes = search_votes;
    n_words        = words;
    n_reached      = reached_held;
    n_data_sum     = data_sum;
    n_edge_sum     = edge_sum;
    n_excess_sum   = excess_sum;
    n_shifted      = shifted;
    n_lock_count   = lock_count;
    n_fast_count   = fast_count;
    n_since        = since;
    n_edges        = edges;
    n_locked       = locked;
    n_timed_out    = timed_out;
    n_cal_failed   = cal_failed;
    n_cal_active   = cal_active;
    n_ctle         = ctle;
    n_cal_code     = cal_code;
    n_cal_point    = cal_point;
    n_cal_wait     = cal_wait;
    n_cal_count    = cal_count;
    n_cal_error    = cal_error;
    n_run          = run;
    n_best_run     = best_run;
    n_best_width   = best_width;
    n_best_code    = best_code;
    n_code_done    = code_done;
    n_cal_result   = cal_result;
    track          = 1'b0;
    fast           = 1'b0;
    rescale        = 1'b0;
    restart        = 1'b0;
    load           = 1'b0;
    clear          = 1'b0;
    table_write    = 1'b0;
    table_code     = best_code;
    error          = 1'b0;
    edges_now      = edges || data_count != '0;
    settle_wait    = (settle < 4'(SETTLE_MIN)) ? 4'(SETTLE_MIN) : settle;
    longer         = (best_run > run + 6'd1) ? best_run : run + 6'd1;

    if (burst_start) begin
      // Burst start
      n_state        = DETECT;
      n_words        = '0;
      n_reached      = reached_cleared;
      n_wait_count   = '0;
      n_search_votes = '0;
      n_data_sum     = '0;
      n_edge_sum     = '0;
      n_excess_sum   = '0;
      n_shifted      = 1'b0;
      n_locked       = 1'b0;
      n_timed_out    = 1'b0;
      n_cal_failed   = 1'b0;
      clear          = 1'b1;
      n_cal_active   = calibrate;
      n_cal_code     = '0;
      n_cal_point    = 5'd16;
      n_best_width   = '0;
      n_best_code    = '0;
      n_code_done    = 1'b0;
      n_ctle         = calibrate ? 3'd0 : channel_ctle;
    end else if (acquiring && expired) begin
      // Acquisition time-out, also after detection
      n_state     = TIMEOUT;
      n_timed_out = 1'b1;
    end else begin
      if (acquiring) begin
        n_words   = words + 11'd1;
        n_reached = reached_stepped;
      end

      case (state)

        // Preamble detection and time-out
        DETECT: begin
          if (reached) begin
            n_state     = TIMEOUT;
            n_timed_out = 1'b1;
          end else begin
            n_words   = words + 11'd1;
            n_reached = reached_stepped;
            if (wait_count != '0) begin
              n_wait_count = wait_count - 4'd1;
            end else begin
              n_data_sum = data_count;
              n_edge_sum   = edge_count;
              n_excess_sum = edge_excess;
              if (edges_enough && !shifted && edges_lead) begin
                // Edges toggle more often than data: the data samplers sit
                // nearer the crossing than the edge samplers, so move half a
                // UI. The edges have shown the burst, so the search starts
                // at once and its first step waits as after a search load.
                load           = 1'b1;
                n_shifted      = 1'b1;
                n_state        = SEARCH;
                n_step_size    = 4'(SEARCH_FIRST);
                n_wait_count   = settle_wait;
                n_search_votes = '0;
              end else if (data_enough) begin
                n_state        = SEARCH;
                n_step_size    = 4'(SEARCH_FIRST);
                n_wait_count   = 4'(SEARCH_VOTES - 1);
                n_search_votes = '0;
              end
            end
          end
        end

        // Binary search of 8, 4, 2, 1 codes
        SEARCH: begin
          // Each step votes on its last SEARCH_VOTES words
          if (wait_count < 4'(SEARCH_VOTES))
            n_search_votes = search_total;
          if (wait_count != '0) begin
            n_wait_count = wait_count - 4'd1;
          end else begin
            load           = 1'b1;
            n_search_votes = '0;
            n_wait_count   = settle_wait;
            if (step_size == 4'd1) begin
              // No wait here, so that tracking takes up drift at once. The
              // fast words that follow carry votes from before the last
              // step, so lock waits the latency after them.
              n_wait_count = '0;
              n_state      = TRACK;
              clear        = 1'b1;
              n_lock_count = '0;
              n_fast_count = '0;
              n_since      = '0;
              n_edges      = 1'b0;
            end else begin
              n_step_size = step_size >> 1;
            end
          end
        end

        // Tracking, lock count and offset sweep
        TRACK, SWEEP: begin
          if (wait_count != '0) begin
            n_wait_count = wait_count - 4'd1;
          end else begin
            track = 1'b1;

            // The first FAST_WORDS words decide every word, to catch up
            // the drift that builds up during the search before lock.
            fast = state == TRACK && !locked && fast_count < 4'(FAST_WORDS);
            if (fast)
              n_fast_count = fast_count + 4'd1;

            if (state == SWEEP) begin
              if (code_done) begin
                // Code done, a cycle after its last point
                n_code_done = 1'b0;
                n_cal_result[6 * cal_code +: 6] = best_run;
                if (best_run > best_width) begin
                  n_best_width = best_run;
                  n_best_code  = cal_code;
                end
                n_cal_point = 5'd16;
                if (cal_code != 3'd7) begin
                  n_cal_code   = cal_code + 3'd1;
                  n_ctle       = cal_code + 3'd1;
                  n_state      = SEARCH;
                  n_step_size  = 4'(SEARCH_FIRST);
                  n_wait_count = settle_wait;
                end else if (best_run >= cal_width || best_width >= cal_width) begin
                  n_ctle       = n_best_code;
                  table_write  = 1'b1;
                  table_code   = n_best_code;
                  n_cal_active = 1'b0;
                  n_words      = '0;
                  n_reached    = reached_cleared;
                  n_state      = SEARCH;
                  n_step_size  = 4'(SEARCH_FIRST);
                  n_wait_count = settle_wait;
                end else begin
                  n_cal_active = 1'b0;
                  n_cal_failed = 1'b1;
                  n_state      = FAILED;
                end
              end else if (cal_wait != '0) begin
                n_cal_wait = cal_wait - 4'd1;
              end else if (checked) begin
                error = cal_error | (word_errors != '0);
                if (5'(cal_count) + 5'd1 < 5'(cal_words)) begin
                  n_cal_count = cal_count + 4'd1;
                  n_cal_error = error;
                end else begin
                  n_cal_count = '0;
                  n_cal_error = 1'b0;
                  n_run       = error ? 6'd0 : run + 6'd1;
                  n_best_run  = error ? best_run : longer;
                  if (cal_point != 5'd31) begin
                    n_cal_point = cal_point + 5'd1;
                    n_cal_wait  = settle_wait;
                  end else begin
                    n_code_done = 1'b1;
                  end
                end
              end
            end else if (!locked && !fast) begin
              // The votes of the words sampled before the last fast word's
              // code was in force are dropped, and lock counts the
              // decisions after them that saw transitions.
              n_since = (since == 3'(LOCK_WAIT)) ? since : since + 3'd1;
              rescale = since == '0;
              restart = since == 3'(LOCK_WAIT - 1);
              n_edges = edges_now && !restart;
              if (decision) begin
                n_edges = 1'b0;
                if (since == 3'(LOCK_WAIT) && edges_now) begin
                  n_lock_count = lock_count + 2'd1;
                  if (lock_count + 2'd1 == 2'(LOCK_DECISIONS)) begin
                    if (cal_active) begin
                      n_state     = SWEEP;
                      n_cal_point = '0;
                      n_cal_wait  = settle_wait;
                      n_cal_count = '0;
                      n_cal_error = 1'b0;
                      n_run       = '0;
                      n_best_run  = '0;
                    end else begin
                      n_locked = 1'b1;
                    end
                  end
                end
              end
            end
          end
        end

        default: ;
      endcase
    end
  end

  // ------------------------------------------------------------------------
  // Detection compares
  // ------------------------------------------------------------------------
  // The detection compares (words against timeout, the flip totals against
  // detect_min and against each other) are made an edge ahead on the next
  // values of their operands and registered, so each flag always equals
  // its compare on the present values. The flip totals are compared
  // through their difference, and each against detect_min through one
  // carry-save level.
  assign reached_held    = words >= 11'(timeout_next);
  assign reached_stepped = 11'(words + 11'd1) >= 11'(timeout_next);
  assign reached_cleared = timeout_next == '0;
  assign edge_total      = prefix_sum(12'(n_excess_sum), 12'(edge_excess_next));
  assign edge_zero       = zero_sum(12'(n_excess_sum), 12'(edge_excess_next));
  assign edge_margin     = less_limit(n_edge_sum, edge_count_next, detect_min_next);
  assign data_margin     = less_limit(n_data_sum, data_count_next, detect_min_next);
  assign n_edges_lead    = !edge_total[7] && !(&edge_zero[7:0]);
  assign n_edges_enough  = !edge_margin[7];
  assign n_data_enough   = !data_margin[7];

  // Reset values are the compares on the counts' and settings' reset values
  always_ff @(posedge clock) begin
    if (reset) begin
      reached      <= 1'b0;
      edges_lead   <= 1'b0;
      edges_enough <= 1'(DETECT_RESET == 0);
      data_enough  <= 1'(DETECT_RESET == 0);
    end else begin
      reached      <= n_reached;
      edges_lead   <= n_edges_lead;
      edges_enough <= n_edges_enough;
      data_enough  <= n_data_enough;
    end
  end

  // ------------------------------------------------------------------------
  // Load candidates
  // ------------------------------------------------------------------------
  // c and step_size hold for a settle wait before a load takes these, so a
  // word's lag only shows when f is written in the word before a load, and
  // then the data interpolators take the f of that word.
  always_ff @(posedge clock) begin
    if (reset) begin
      c_up      <= '0;
      c_down    <= '0;
      c_shift   <= 7'(SHIFT_CODES);
      c_f       <= '0;
      c_up_f    <= '0;
      c_down_f  <= '0;
      c_shift_f <= 7'(SHIFT_CODES);
    end else begin
      c_up      <= c + 7'(step_size);
      c_down    <= c - 7'(step_size);
      c_shift   <= c + 7'(SHIFT_CODES);
      c_f       <= c + f;
      c_up_f    <= c + 7'(step_size) + f;
      c_down_f  <= c - 7'(step_size) + f;
      c_shift_f <= c + 7'(SHIFT_CODES) + f;
    end
  end

  // ------------------------------------------------------------------------
  // Registers
  // ------------------------------------------------------------------------
  // The time-out compare is registered, off the state's path, so the
  // acquisition time-out is taken a word after the count reaches it.
  always_ff @(posedge clock) begin
    if (reset || burst_start)
      expired <= 1'b0;
    else
      expired <= words >= 11'(timeout) + 11'(ACQUIRE_WORDS);
  end

  always_ff @(posedge clock) begin
    if (reset) begin
      state      <= IDLE;
      wait_count <= '0;
      step_size  <= '0;
      search_votes <= '0;
      words      <= '0;
      data_sum   <= '0;
      edge_sum   <= '0;
      excess_sum <= '0;
      shifted    <= 1'b0;
      lock_count <= '0;
      fast_count <= '0;
      since      <= '0;
      edges      <= 1'b0;
      locked     <= 1'b0;
      timed_out  <= 1'b0;
      cal_failed <= 1'b0;
      cal_active <= 1'b0;
      ctle       <= '0;
      cal_code   <= '0;
      cal_point  <= 5'd16;
      cal_wait   <= '0;
      cal_count  <= '0;
      cal_error  <= 1'b0;
      run        <= '0;
      best_run   <= '0;
      best_width <= '0;
      best_code  <= '0;
      code_done  <= 1'b0;
      cal_result <= '0;
    end else begin
      state      <= n_state;
      wait_count <= n_wait_count;
      step_size  <= n_step_size;
      search_votes <= n_search_votes;
      words      <= n_words;
      data_sum   <= n_data_sum;
      edge_sum   <= n_edge_sum;
      excess_sum <= n_excess_sum;
      shifted    <= n_shifted;
      lock_count <= n_lock_count;
      fast_count <= n_fast_count;
      since      <= n_since;
      edges      <= n_edges;
      locked     <= n_locked;
      timed_out  <= n_timed_out;
      cal_failed <= n_cal_failed;
      cal_active <= n_cal_active;
      ctle       <= n_ctle;
      cal_code   <= n_cal_code;
      cal_point  <= n_cal_point;
      cal_wait   <= n_cal_wait;
      cal_count  <= n_cal_count;
      cal_error  <= n_cal_error;
      run        <= n_run;
      best_run   <= n_best_run;
      best_width <= n_best_width;
      best_code  <= n_best_code;
      code_done  <= n_code_done;
      cal_result <= n_cal_result;
    end
  end

endmodule
