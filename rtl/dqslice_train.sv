// Training sequence, data code and coarse taps, and the phase generator reset in burst gaps.
module dqslice_train (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              retrain,
  input  logic              clear,
  input  logic              rd_en,
  input  logic              idle,
  input  logic              word_valid,
  input  logic signed [6:0] vote,
  input  logic        [5:0] transitions,
  input  logic        [7:0] master_code,
  input  logic              master_limit,
  input  logic              zone,
  input  logic        [7:0] per_ui_min,
  input  logic        [7:0] per_ui_max,
  input  logic              align_tog,
  input  logic              align_found,
  input  logic        [4:0] align_offset,
  input  logic              step_up,
  input  logic              step_down,
  input  logic              pinned,
  input  logic              data_override,
  input  logic        [7:0] data_target,
  input  logic              tap_override,
  input  logic        [2:0] tap_target_d,
  input  logic        [2:0] tap_target_e,
  input  logic              edge_override,
  input  logic        [7:0] edge_target,
  output logic        [7:0] data_code,
  output logic        [7:0] edge_code,
  output logic              home,
  output logic        [2:0] sel_d,
  output logic        [2:0] sel_e,
  output logic              pg_rst,
  output logic        [7:0] per_ui,
  output logic              clamp,
  output logic        [4:0] bit_offset,
  output logic              align_req,
  output logic              tracking,
  output logic              block_up,
  output logic              block_down,
  output logic              trained,
  output logic              locked,
  output logic              cal_fail,
  output logic              drift_flag,
  output logic        [7:0] code_min,
  output logic        [7:0] code_max,
  output logic        [7:0] coarse_step,
  output logic        [3:0] state_code
);

  `include "dqslice_params.svh"

  typedef enum logic [3:0] {
    HOME   = 4'd0,
    LOCK   = 4'd1,
    SWEEP  = 4'd2,
    NEXT   = 4'd3,
    CHOOSE = 4'd4,
    MOVE   = 4'd5,
    SETTLE = 4'd6,
    ALIGN  = 4'd7,
    TRACK  = 4'd8,
    FAIL   = 4'd9
  } state_t;

  state_t state;
  assign state_code = state;

  logic [7:0] offset;

  logic counted;
  assign counted = word_valid && (transitions != '0);

  // GAPS
  // taps change and pg_rst pulses once in every gap, that is while no burst is announced and
  // rclk has stopped. pg_rst is a plain register, so it never makes a runt: it ends on the
  // first word edge that sees rd_en, one word after rd_en rises at most.
  logic [2:0] tap_goal_d, tap_goal_e;
  logic [2:0] tap;
  logic       gap_used;
  logic [3:0] pulse_left;

  assign tap_goal_d = tap_override ? tap_target_d : tap;
  assign tap_goal_e = tap_override ? tap_target_e : tap;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel_d      <= '0;
      sel_e      <= '0;
      gap_used   <= 1'b0;
      pulse_left <= '0;
      pg_rst     <= 1'b0;
    end else begin
      if (rd_en) begin
        gap_used   <= 1'b0;
        pulse_left <= '0;
        pg_rst     <= 1'b0;
      end else if (idle && !gap_used) begin
        gap_used   <= 1'b1;
        pulse_left <= 4'(PG_RST_WORDS - 1);
        pg_rst     <= 1'b1;
        sel_d      <= tap_goal_d;
        sel_e      <= tap_goal_e;
      end else if (pulse_left != '0) begin
        pulse_left <= pulse_left - 1'b1;
      end else begin
        pg_rst     <= 1'b0;
      end
    end
  end

  // SWEEP RECORD
  logic [7:0]        centre_code [8];
  logic [7:0]        cross_code  [8];
  logic [7:0]        centre_ok, cross_ok;
  logic signed [9:0] total;
  logic [3:0]        words;
  logic              settled, settled_positive;
  logic [7:0]        settled_code;
  logic [3:0]        settle;
  logic              run_positive;
  logic [2:0]        run_length;
  logic [7:0]        run_code;
  logic              upward;
  logic [3:0]        scan;
  logic [2:0]        scan_tap;
  logic [2:0]        scan_before;
  logic              best_ok;
  logic [2:0]        best_tap;
  logic [7:0]        best_code;
  logic [3:0]        tries;
  logic              align_seen;
  logic [16:0]       timer;

  // window of centres that keep the drift room below and the master within range
  logic [8:0] window_low, window_high;
  logic       window_open;
  assign window_open = 9'(per_ui) + 9'(2 * DRIFT_ROOM) <= 9'(FINE_MAX);
  assign window_low  = 9'(DRIFT_ROOM);
  assign window_high = 9'(FINE_MAX) - 9'(per_ui) - 9'(DRIFT_ROOM);

  logic signed [9:0] total_next;
  logic              verdict, positive, negative, flip;
  logic              same_run, confirmed;
  logic [2:0]        length_next;
  logic [7:0]        flip_code;
  logic [8:0]        flip_sum;
  logic [7:0]        flip_mid;
  logic              centre_flip, cross_flip;
  logic              top_reached, bottom_reached;

  always_comb begin
    total_next     = total + 10'(vote);
    verdict        = counted && (settle == '0) && (words + 1'b1 >= 4'(SWEEP_WORDS));
    // a sum counts only from SWEEP_MIN_VOTES on, and a sign only once it holds for SWEEP_CONFIRM
    // verdicts, so the random votes of a sampler sitting on a crossing make no flip
    positive       = total_next >= 10'(SWEEP_MIN_VOTES);
    negative       = total_next <= -10'(SWEEP_MIN_VOTES);
    same_run       = (run_length != '0) && (positive == run_positive);
    length_next    = same_run ? run_length + 1'b1 : 3'd1;
    flip_code      = same_run ? run_code : data_code;
    confirmed      = verdict && (positive || negative) && (length_next >= 3'(SWEEP_CONFIRM));
    flip           = confirmed && settled && (positive != settled_positive);
    // the flip lies between the last code of the old sign and the first of the new
    flip_sum       = 9'(settled_code) + 9'(flip_code);
    flip_mid       = 8'(flip_sum >> 1);
    // a vote going from up to down with rising code has the edge samplers on a crossing and the
    // data samplers centred; from down to up the data samplers sit on a crossing
    centre_flip    = flip && (upward ? negative : positive);
    cross_flip     = flip && (upward ? positive : negative);
    top_reached    = (9'(data_code) + 9'(per_ui) >= 9'(FINE_MAX)) || (master_code == 8'(FINE_MAX));
    bottom_reached = (data_code == 8'd0);
  end

  // margin of a centre inside the window, plus one, and 0 outside it
  function automatic logic [8:0] fit(input logic [7:0] code, input logic [8:0] low,
                                     input logic [8:0] high, input logic usable);
    logic [8:0] below, above;
    below = 9'(code) - low;
    above = high - 9'(code);
    if (!usable || 9'(code) < low || 9'(code) > high) return '0;
    return ((below < above) ? below : above) + 1'b1;
  endfunction

  logic [8:0] scan_fit, flip_fit, kept_fit;

  assign scan_tap    = scan[2:0];
  assign scan_before = scan[2:0] - 3'd1;
  assign scan_fit    = centre_ok[scan_tap]
                       ? fit(centre_code[scan_tap], window_low, window_high, window_open) : '0;
  assign flip_fit    = fit(flip_mid, window_low, window_high, window_open);
  assign kept_fit    = fit(centre_code[tap], window_low, window_high, window_open);

  // COARSE STEP
  // a tap's flip as the code of a centre, a crossing counting N/2 further; a higher tap shows
  // the same flip at a lower code, so the step is the difference of two neighbours modulo N
  function automatic logic [8:0] as_centre(input logic centre_seen, input logic [7:0] centre,
                                           input logic [7:0] crossing, input logic [7:0] n);
    return centre_seen ? 9'(centre) : 9'(crossing) + 9'(n >> 1);
  endfunction

  function automatic logic [7:0] modulo(input logic signed [10:0] value, input logic [7:0] n);
    logic signed [10:0] rest;
    rest = value;
    // flips lie below 256 - N, so |value| stays under 8 N for N of MIN_PER_UI or more
    for (int i = 0; i < 8; i++) begin
      if (rest < 0)                rest = rest + 11'(n);
      else if (rest >= 11'(n))     rest = rest - 11'(n);
    end
    return 8'(rest);
  endfunction

  logic [8:0] feature_tap, feature_before;
  logic       features_seen;
  logic [7:0] step_guess;

  assign feature_tap    = as_centre(centre_ok[scan_tap], centre_code[scan_tap],
                                    cross_code[scan_tap], per_ui);
  assign feature_before = as_centre(centre_ok[scan_before], centre_code[scan_before],
                                    cross_code[scan_before], per_ui);
  assign features_seen  = (centre_ok[scan_tap] || cross_ok[scan_tap])
                          && (centre_ok[scan_before] || cross_ok[scan_before]);
  assign step_guess     = modulo(11'(feature_before) - 11'(feature_tap), per_ui);

  // TRAINING SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= HOME;
      tap           <= '0;
      per_ui        <= '0;
      clamp         <= 1'b0;
      bit_offset    <= '0;
      total         <= '0;
      words         <= '0;
      settled       <= 1'b0;
      settled_positive <= 1'b0;
      settled_code  <= '0;
      settle        <= '0;
      run_positive  <= 1'b0;
      run_length    <= '0;
      run_code      <= '0;
      upward        <= 1'b1;
      scan          <= '0;
      best_ok       <= 1'b0;
      best_tap      <= '0;
      best_code     <= '0;
      coarse_step   <= '0;
      tries         <= '0;
      align_seen    <= 1'b0;
      timer         <= '0;
      centre_ok     <= '0;
      cross_ok      <= '0;
      for (int t = 0; t < 8; t++) begin
        centre_code[t] <= '0;
        cross_code[t]  <= '0;
      end
    end else if (retrain) begin
      state      <= HOME;
      tap        <= '0;
      clamp      <= 1'b0;
      bit_offset <= '0;
      timer      <= '0;
      centre_ok  <= '0;
      cross_ok   <= '0;
    end else begin
      align_seen <= align_tog;
      if (state != TRACK && state != FAIL) begin
        timer <= timer + 1'b1;
        if (timer >= 17'(SWEEP_TIMEOUT_WORDS - 1)) state <= FAIL;
      end

      case (state)
        HOME: begin
          tap <= '0;
          if (data_code == 8'd0 && sel_d == 3'd0 && master_code == 8'(MASTER_START)
              && offset == 8'(MASTER_START / 2)) begin
            state <= LOCK;
            words <= '0;
            total <= '0;
          end
        end

        // master lock at data code 0: N is taken a while after the master reaches the zone
        // between the flip points, and only inside its bounds
        LOCK: begin
          if (master_code == 8'(FINE_MAX)) begin
            state <= FAIL;
          end else if (counted && zone) begin
            total <= total + 1'b1;
            if (total >= 10'(MASTER_LOCK_WORDS - 1)) begin
              if (master_code < per_ui_min || master_code > per_ui_max) begin
                state <= FAIL;
              end else begin
                per_ui        <= master_code;
                clamp         <= 1'b1;
                state         <= SWEEP;
                upward        <= 1'b1;
                total         <= '0;
                words         <= '0;
                settled       <= 1'b0;
                run_length    <= '0;
              end
            end
          end
        end

        // words sampled before the last step are still on their way, so each step waits for
        // SWEEP_SETTLE words before its votes count
        SWEEP: begin
          if (settle != '0) begin
            if (word_valid) settle <= settle - 1'b1;
          end else if (counted) begin
            total <= total_next;
            words <= words + 1'b1;
          end
          if (verdict) begin
            total  <= '0;
            words  <= '0;
            settle <= 4'(SWEEP_SETTLE);
            if (positive || negative) begin
              run_positive <= positive;
              run_length   <= (length_next >= 3'(SWEEP_CONFIRM)) ? 3'(SWEEP_CONFIRM) : length_next;
              run_code     <= flip_code;
            end
            if (confirmed) begin
              settled          <= 1'b1;
              settled_positive <= positive;
              settled_code     <= data_code;
            end else if (settled && (positive || negative) && positive == settled_positive) begin
              settled_code     <= data_code;
            end
            // a tap can show several centres; the lowest inside the window is kept, since it
            // leaves the least strobe delay unmatched by the DQ path
            if (centre_flip && (!centre_ok[tap] || (flip_fit != '0
                                && (kept_fit == '0 || flip_mid < centre_code[tap])))) begin
              centre_ok[tap]   <= 1'b1;
              centre_code[tap] <= flip_mid;
            end
            if (cross_flip && !cross_ok[tap]) begin
              cross_ok[tap]   <= 1'b1;
              cross_code[tap] <= flip_mid;
            end
            if ((upward && top_reached) || (!upward && bottom_reached)) begin
              if (tap == 3'(TAP_MAX)) begin
                state       <= CHOOSE;
                scan        <= '0;
                best_ok     <= 1'b0;
                coarse_step <= '0;
              end else begin
                state  <= NEXT;
                tap    <= tap + 1'b1;
                upward <= !upward;
              end
            end
          end
        end

        NEXT: begin
          if (sel_d == tap) begin
            state      <= SWEEP;
            total      <= '0;
            words      <= '0;
            settle     <= 4'(SWEEP_SETTLE);
            settled    <= 1'b0;
            run_length <= '0;
          end
        end

        // one tap a word: the lowest tap with a centre inside the window
        CHOOSE: begin
          if (!scan[3]) begin
            if (scan_fit != '0 && !best_ok) begin
              best_ok     <= 1'b1;
              best_tap    <= scan_tap;
              best_code   <= centre_code[scan_tap];
            end
            if (scan != 4'd0 && coarse_step == '0 && features_seen)
              coarse_step <= step_guess;
            scan <= scan + 1'b1;
          end else if (best_ok) begin
            state <= MOVE;
            tap   <= best_tap;
          end else begin
            state <= FAIL;
          end
        end

        MOVE: begin
          if (data_code == best_code && sel_d == tap) begin
            state <= SETTLE;
            total <= '0;
          end
        end

        // the master and edge codes lag the move, so the loops run a while before the codes
        // are taken as trained
        SETTLE: begin
          if (counted) begin
            total <= total + 1'b1;
            if (total >= 10'(SETTLE_WORDS - 1)) begin
              state <= ALIGN;
              tries <= '0;
            end
          end
        end

        ALIGN: begin
          if (align_tog != align_seen) begin
            if (align_found) begin
              bit_offset <= align_offset;
              state      <= TRACK;
            end else if (tries >= 4'(ALIGN_TRIES - 1)) begin
              state <= FAIL;
            end else begin
              tries <= tries + 1'b1;
            end
          end
        end

        default: ;
      endcase
    end
  end

  // DATA CODE
  // at most one unit a word whatever moves it
  logic [7:0] ramp_goal;
  logic       ramp;
  logic       data_up, data_down;

  always_comb begin
    ramp      = 1'b0;
    ramp_goal = data_code;
    if (data_override) begin
      ramp      = 1'b1;
      ramp_goal = data_target;
    end else if (state == HOME) begin
      ramp      = 1'b1;
      ramp_goal = 8'd0;
    end else if (state == MOVE) begin
      ramp      = 1'b1;
      ramp_goal = best_code;
    end
  end

  assign tracking   = (state == SETTLE || state == ALIGN || state == TRACK) && !data_override;
  assign block_up   = (data_code == 8'(FINE_MAX)) || (master_code == 8'(FINE_MAX));
  assign block_down = (data_code == 8'd0) || (master_code == 8'd0);

  always_comb begin
    data_up   = 1'b0;
    data_down = 1'b0;
    if (ramp) begin
      data_up   = (data_code < ramp_goal);
      data_down = (data_code > ramp_goal);
    end else if (state == SWEEP && verdict && !retrain) begin
      data_up   = upward && !top_reached;
      data_down = !upward && !bottom_reached;
    end else if (tracking) begin
      data_up   = step_up && !block_up;
      data_down = step_down && !block_down && !(step_up && !block_up);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)         data_code <= '0;
    else if (data_up)   data_code <= data_code + 1'b1;
    else if (data_down) data_code <= data_code - 1'b1;
  end

  // EDGE CODE
  // the data code plus an offset: every data move carries the edge code in the same word, and
  // the offset follows half of master minus data only on counted words. The offset waits a word
  // when the data code moves its way, so the edge code still moves one unit a word.
  logic [7:0] offset_goal;
  logic [8:0] edge_sum;
  logic       offset_up, offset_down;

  // HOME takes the offset back to half the master's start code with the master
  logic offset_free;

  always_comb begin
    offset_free = edge_override || (state == HOME);
    if (edge_override)
      offset_goal = (edge_target > data_code) ? edge_target - data_code : 8'd0;
    else if (state == HOME)
      offset_goal = 8'(MASTER_START / 2);
    else
      offset_goal = (master_code > data_code) ? 8'((master_code - data_code) >> 1) : 8'd0;
    offset_up   = (offset_free || counted) && (offset < offset_goal) && !data_up;
    offset_down = (offset_free || counted) && (offset > offset_goal) && !data_down;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)           offset <= 8'(MASTER_START / 2);
    else if (offset_up)   offset <= offset + 1'b1;
    else if (offset_down) offset <= offset - 1'b1;
  end

  assign edge_sum  = 9'(data_code) + 9'(offset);
  assign edge_code = edge_sum[8] ? 8'(FINE_MAX) : edge_sum[7:0];
  assign home      = (state == HOME);

  // STATUS
  assign trained   = (state == TRACK);
  assign locked    = clamp && (state != FAIL);
  assign cal_fail  = (state == FAIL);
  assign align_req = (state == ALIGN);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      drift_flag <= 1'b0;
      code_min   <= 8'hFF;
      code_max   <= 8'h00;
    end else if (clear || retrain || state != TRACK) begin
      drift_flag <= 1'b0;
      code_min   <= data_code;
      code_max   <= data_code;
    end else begin
      if (pinned || master_limit) drift_flag <= 1'b1;
      if (data_code < code_min) code_min <= data_code;
      if (data_code > code_max) code_max <= data_code;
    end
  end

endmodule
