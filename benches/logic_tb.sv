`timescale 1ns / 1fs

module logic_tb;

  localparam real CLK_HALF_NS = 19.53125;
  localparam int  FAST_PERIOD = 64;
  localparam int  SLOW_PERIOD = 256;
  localparam int  STEPS       = 6;

  // controller inputs
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       rate = 1'b1;
  logic [1:0] len = 2'd0;
  logic       cal_en = 1'b0;
  logic [1:0] votes = 2'd0;
  logic [5:0] code_in = '0;
  logic [1:0] delay = 2'd3;
  logic [2:0] lead = 3'd2;

  // controller outputs
  logic       tx, chop, cph, int_rst, int_os, int_cal, int_hold, cmp_clk;
  logic [4:0] bits_a, bits_b;
  logic       half_a, half_b, valid, cal_done;
  logic [5:0] code;
  logic       cmp;

  // panel
  real cm_a_ff = 2000.0;
  real cm_b_ff = 2000.0;
  real vcom = 0.0;
  real out_p, out_n;

  always #(CLK_HALF_NS) clk = ~clk;

  rx_controller controller (
    .clk, .rst_n, .rate, .len, .cal_en, .votes, .code_in, .delay, .cmp,
    .tx, .chop, .cph, .int_rst, .int_os, .int_cal, .int_hold, .cmp_clk,
    .bits_a, .half_a, .bits_b, .half_b, .valid, .cal_done, .code
  );

  // the bench can hold the array at a code of its own to read the model's weights
  bit         forcing = 1'b0;
  logic [4:0] forced_bits_a = '0, forced_bits_b = '0;
  logic       forced_half_a = 1'b0, forced_half_b = 1'b0;
  logic [4:0] array_bits_a, array_bits_b;
  logic       array_half_a, array_half_b;

  assign array_bits_a = forcing ? forced_bits_a : bits_a;
  assign array_bits_b = forcing ? forced_bits_b : bits_b;
  assign array_half_a = forcing ? forced_half_a : half_a;
  assign array_half_b = forcing ? forced_half_b : half_b;

  rx_channel_model channel (
    .clk, .tx, .chop, .cph, .int_rst, .int_os, .int_cal, .int_hold, .cmp_clk,
    .bits_a(array_bits_a), .bits_b(array_bits_b), .half_a(array_half_a), .half_b(array_half_b), .lead,
    .cm_a_ff, .cm_b_ff, .vcom, .out_p, .out_n, .cmp
  );

  // bookkeeping
  string test = "setup";
  int    checks = 0;
  int    failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", test, what);
    end
  endtask

  // cancellation weights in fF of baseline at the comparator, read from the model
  real weight_a[5], weight_b[5];
  real half_a_ff, half_b_ff, offset_ff, tie_ff, gain_v_per_ff, cmp_offset_v;

  function automatic real array_ff(input logic side, input int magnitude);
    real sum = 0.0;
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if (magnitude[bit_index])
        sum += side ? weight_b[bit_index] : weight_a[bit_index];
    return sum;
  endfunction

  // the baseline rounded to a code step: the half unit on the other line moves every trial
  // threshold down by its weight, so code m is kept from W(m) - H upwards
  function automatic void rounded_code(input real baseline_ff, output logic [5:0] best,
                                       output logic [5:0] other, output bit tie);
    real   seen, edge_ff, half_ff;
    logic  side;
    int    magnitude;

    seen = baseline_ff + offset_ff;
    side = (seen > 0.0) ? 1'b0 : 1'b1;
    half_ff = side ? half_a_ff : half_b_ff;
    magnitude = 0;
    tie = 1'b0;
    for (int m = 1; m < 32; m++)
      if (array_ff(side, m) - half_ff < (seen < 0.0 ? -seen : seen))
        magnitude = m;
    best = {side, 5'(magnitude)};
    other = best;

    // within tie_ff of a threshold either neighbour is right
    for (int m = 1; m < 32; m++) begin
      edge_ff = array_ff(side, m) - half_ff;
      if ((seen < 0.0 ? -seen : seen) - edge_ff < tie_ff && edge_ff - (seen < 0.0 ? -seen : seen) < tie_ff) begin
        tie = 1'b1;
        other = {side, 5'(magnitude == m ? m - 1 : m)};
      end
    end
    if (seen < tie_ff && seen > -tie_ff) begin
      tie = 1'b1;
      other = {~side, 5'(magnitude)};
    end
  endfunction

  // clock count and samples between edges
  longint edges = 0;
  always @(posedge clk) edges <= edges + 1;

  // decisions of each search step, and the refinement's uncounted warm-up and averaged run
  int    vote_count, track_warm, track_length;
  always_comb
    case (votes)
      2'd0:    begin vote_count = 1;  track_warm = 0;   track_length = 2;    end
      2'd1:    begin vote_count = 15; track_warm = 8;   track_length = 64;   end
      2'd2:    begin vote_count = 15; track_warm = 16;  track_length = 256;  end
      default: begin vote_count = 15; track_warm = 32;  track_length = 1024; end
    endcase

  // monitor state
  longint release_at = -1;
  bit     running = 1'b0;
  bit     tx_started;
  logic   tx_seen[8];
  logic   prev_tx, prev_chop, prev_int_rst, prev_int_hold, prev_cmp_clk, prev_cal_done, prev_valid;
  longint chop_rises[$];
  longint tx_rises[$];
  longint tx_falls[$];
  int     phase_errors;
  int     reset_value_errors;

  // frames
  longint window_start, reset_start, hold_start;
  int     window_chops;
  bit     window_open, reset_open, hold_open, window_clean, window_cal;
  bit     os_was_high;
  int     window_length_seen[int];
  bit     first_frame_pending;

  // preload
  bit         preload;
  logic [5:0] preload_code;
  int         preload_errors;
  int         code_changes;

  // search tracker
  bit         tracking;
  int         step, step_votes, step_ones, strobes, strobe_age;
  bit         sign_decision, done;
  logic       side;
  logic [4:0] magnitude, trial_bit;
  logic [5:0] tracked_code;
  int         level, level_sum, track_count;
  bit         trial_mismatch;
  int         trial_errors;
  int         mixed_steps;

  // warm-up record
  int warm_first_rise, warm_reset_start, warm_tx_before, warm_period;

  function automatic bit chop_rose_at(input longint at);
    foreach (chop_rises[i]) if (chop_rises[i] == at) return 1'b1;
    return 1'b0;
  endfunction

  task automatic reset_tracker();
    step = 0;
    step_votes = 0;
    step_ones = 0;
    strobes = 0;
    strobe_age = -1;
    sign_decision = 1'b0;
    done = 1'b0;
    side = 1'b0;
    magnitude = '0;
    trial_bit = '0;
    tracked_code = '0;
    level = 0;
    level_sum = 0;
    track_count = 0;
    trial_mismatch = 1'b0;
  endtask

  function automatic logic [5:0] code_of(input int value);
    return {value < 0, 5'(value < 0 ? -value : value)};
  endfunction

  // the refinement's mean code, rounded down
  function automatic int floor_mean(input int sum, input int count);
    return (sum >= 0) ? sum / count : -((-sum + count - 1) / count);
  endfunction

  task automatic take_vote(input logic decision);
    logic majority;

    // refinement: one decision moves the signed code by one
    if (step == STEPS) begin
      if (track_count >= track_warm)
        level_sum += level;
      track_count++;
      if (track_count == track_warm + track_length) begin
        done = 1'b1;
        tracked_code = (floor_mean(level_sum, track_length) == 0) ? {side, 5'd0}
                                                                  : code_of(floor_mean(level_sum, track_length));
      end else if (decision)
        level = (level == 31) ? level : level + 1;
      else
        level = (level == -31) ? level : level - 1;
      return;
    end

    step_votes++;
    step_ones += int'(decision);
    if (step_votes < vote_count)
      return;
    majority = (2 * step_ones > vote_count);
    if (step_ones != 0 && step_ones != step_votes)
      mixed_steps++;
    if (step == 0) begin
      sign_decision = majority;
      side = ~majority;
      trial_bit = 5'b10000;
      magnitude = 5'b10000;
    end else begin
      if (majority != sign_decision)
        magnitude &= ~trial_bit;
      trial_bit >>= 1;
      magnitude |= trial_bit;
    end
    step++;
    step_votes = 0;
    step_ones = 0;
    if (step == STEPS)
      level = side ? -int'(magnitude) : int'(magnitude);
  endtask

  always @(negedge clk) begin
    int         expected_period, expected_periods;
    logic       expected_chop, expected_cph;
    logic [4:0] want_a, want_b;
    logic       want_half_a, want_half_b;

    if (!rst_n) begin
      // every output at its reset value one sample after rst_n falls
      if (running)
        reset_value_errors += int'(!(tx === 1'b0 && chop === 1'b0 && cph === 1'b0 && int_rst === 1'b1 &&
          int_os === 1'b1 && int_hold === 1'b1 && int_cal === 1'b0 && cmp_clk === 1'b0 && bits_a === 5'd0 &&
          bits_b === 5'd0 && half_a === 1'b0 && half_b === 1'b0 && valid === 1'b0 && cal_done === 1'b0 &&
          code === 6'd0));
      running = 1'b0;
      release_at = -1;
    end else begin
      if (release_at < 0) begin
        release_at = edges;
        running = 1'b1;
        tx_started = 1'b0;
        foreach (tx_seen[i]) tx_seen[i] = 1'b0;
        prev_tx = 1'b0;
        prev_chop = 1'b0;
        prev_int_rst = 1'b1;
        prev_int_hold = 1'b1;
        prev_cmp_clk = 1'b0;
        prev_cal_done = 1'b0;
        prev_valid = 1'b0;
        chop_rises.delete();
        tx_rises.delete();
        tx_falls.delete();
        window_open = 1'b0;
        reset_open = 1'b0;
        hold_open = 1'b0;
        first_frame_pending = 1'b1;
        preload_code = code_in;
        reset_tracker();
      end

      expected_period = (int_cal || rate) ? FAST_PERIOD : SLOW_PERIOD;

      // chopper delay and cancellation rail
      expected_chop = (delay == 2'd0) ? tx : tx_seen[delay - 1];
      if (tx && !prev_tx) tx_started = 1'b1;
      expected_cph = tx_started ? ~prev_chop : 1'b0;
      if (chop !== expected_chop || cph !== expected_cph)
        phase_errors++;
      if (tx && !prev_tx) tx_rises.push_back(edges);
      if (!tx && prev_tx) tx_falls.push_back(edges);
      if (chop && !prev_chop) chop_rises.push_back(edges);
      if (chop && !prev_chop && window_open) window_chops++;

      // reset period, window and hold, each on chopper rising edges
      if (int_rst && !prev_int_rst) begin
        reset_open = 1'b1;
        reset_start = edges;
        os_was_high = int_os;
        check(chop && !prev_chop, $sformatf("reset period starts %0d clk after a chopper rise", edges - chop_rises[$]));
        if (hold_open)
          check(edges - hold_start == expected_period,
                $sformatf("hold of %0d clk, expected one period of %0d", edges - hold_start, expected_period));
        hold_open = 1'b0;
      end
      if (int_rst && reset_open && int_os) os_was_high = 1'b1;

      if (!int_rst && prev_int_rst) begin
        if (reset_open)
          check(edges - reset_start == expected_period,
                $sformatf("reset period of %0d clk, expected %0d", edges - reset_start, expected_period));
        check(!int_os && (os_was_high || first_frame_pending), "offset sampling did not end inside the reset period");

        // warm-up: one whole tx period at this frame's rate ahead of its reset period
        if (first_frame_pending) begin
          longint start_at, edge_at;
          int rises_ahead;
          start_at = edges - expected_period;
          edge_at = start_at - delay;
          rises_ahead = 0;
          foreach (tx_rises[i]) if (tx_rises[i] < edge_at) rises_ahead++;
          warm_first_rise = tx_rises.size() > 0 ? int'(tx_rises[0] - release_at) : -1;
          warm_reset_start = int'(start_at - release_at);
          warm_tx_before = rises_ahead;
          warm_period = expected_period;
          check(chop_rose_at(start_at),
                $sformatf("first reset period at +%0d clk does not start on a chopper rise", start_at - release_at));
          check(rises_ahead == 1 && tx_rises[0] == edge_at - expected_period,
                $sformatf("first frame (period %0d clk, delay %0d): tx rose at +%0d, reset period at +%0d, %0d tx rises before its edge instead of one whole period",
                          expected_period, delay, warm_first_rise, warm_reset_start, rises_ahead));
          if (tx_rises.size() > 0 && tx_falls.size() > 0)
            check(tx_falls[0] - tx_rises[0] == expected_period / 2,
                  $sformatf("first tx high for %0d clk, expected %0d", tx_falls[0] - tx_rises[0], expected_period / 2));
          else
            check(1'b0, "no tx edge before the first frame");
        end
        first_frame_pending = 1'b0;
        reset_open = 1'b0;
      end

      if (!int_hold && prev_int_hold) begin
        check(!int_rst && chop && !prev_chop, "window does not open on a chopper rise with the reset released");
        window_open = 1'b1;
        window_start = edges;
        window_chops = 0;
        window_cal = int_cal;
        window_clean = 1'b1;
        trial_mismatch = 1'b0;
      end
      if (window_open && (int_rst || int_os)) window_clean = 1'b0;

      if (int_hold && !prev_int_hold && window_open) begin
        expected_periods = window_cal ? 4 : (8 << len);
        check(edges - window_start == longint'(expected_periods * expected_period) && window_chops == expected_periods &&
              chop && !prev_chop,
              $sformatf("window of %0d clk and %0d chopper rises, expected %0d periods of %0d clk",
                        edges - window_start, window_chops, expected_periods, expected_period));
        check(window_clean, "int_rst or int_os high inside a window");
        if (!window_cal) begin
          window_length_seen[expected_periods]++;
          check(valid && !prev_valid, "valid does not rise at the end of a frame");
        end
        if (window_cal && tracking)
          check(!trial_mismatch, $sformatf("step %0d: the cancellation presented while integrating differs from the search's own", step));
        window_open = 1'b0;
        hold_open = 1'b1;
        hold_start = edges;
      end

      // search tracker: code presented in each step, votes taken as the comparator decided them
      if (tracking && int_cal && !int_hold && !done) begin
        if (step == STEPS) begin
          want_a = (level > 0) ? 5'(level) : 5'd0;
          want_b = (level < 0) ? 5'(-level) : 5'd0;
          want_half_a = 1'b0;
          want_half_b = 1'b1;
        end else begin
          want_a = (step == 0 || side) ? 5'd0 : magnitude;
          want_b = (step == 0 || !side) ? 5'd0 : magnitude;
          want_half_a = step > 0 && side;
          want_half_b = step > 0 && !side;
        end
        if (bits_a !== want_a || bits_b !== want_b || half_a !== want_half_a || half_b !== want_half_b)
          trial_mismatch = 1'b1;
      end
      if (tracking && cmp_clk && !prev_cmp_clk) begin
        strobes++;
        check(int_hold && !int_rst && int_cal && !done, "comparator strobe outside a calibration hold");
        strobe_age = 0;
      end else if (strobe_age >= 0)
        strobe_age++;
      if (tracking && strobe_age == 2) begin
        take_vote(cmp);
        strobe_age = -1;
      end
      if (tracking && cal_done && !prev_cal_done) begin
        check(done && code === tracked_code && !int_cal,
              $sformatf("search ended with code %0d, the decisions give %0d (%0d steps taken)",
                        code, tracked_code, step));
        check(strobes == STEPS * vote_count + track_warm + track_length,
              $sformatf("%0d comparator strobes, expected %0d", strobes, STEPS * vote_count + track_warm + track_length));
      end
      if (tracking && done && cal_done)
        if (bits_a !== (code[5] ? 5'd0 : code[4:0]) || bits_b !== (code[5] ? code[4:0] : 5'd0) || half_a || half_b)
          trial_errors++;

      // preload: code_in is taken at the end of each reset period and held through the frame
      if (preload) begin
        if (!int_rst && prev_int_rst && edges - release_at > 3) begin
          if (preload_code !== code_in) code_changes++;
          preload_code = code_in;
        end
        if (edges - release_at > 3)
          if (code !== preload_code || bits_a !== (preload_code[5] ? 5'd0 : preload_code[4:0]) ||
              bits_b !== (preload_code[5] ? preload_code[4:0] : 5'd0) || half_a || half_b || int_cal ||
              !cal_done || cmp_clk)
            preload_errors++;
      end

      for (int i = 7; i > 0; i--) tx_seen[i] = tx_seen[i - 1];
      tx_seen[0] = tx;
      prev_tx = tx;
      prev_chop = chop;
      prev_int_rst = int_rst;
      prev_int_hold = int_hold;
      prev_cmp_clk = cmp_clk;
      prev_cal_done = cal_done;
      prev_valid = valid;
    end
  end

  // test steps; inputs change a quarter period after the sampling edge
  longint progress_at = 0;
  longint watchdog_clk = 2_000_000;

  task automatic drive_point();
    @(negedge clk);
    #(CLK_HALF_NS / 2);
    progress_at = edges;
  endtask

  task automatic enter_reset();
    drive_point();
    rst_n = 1'b0;
  endtask

  task automatic leave_reset(input int low_cycles = 8);
    repeat (low_cycles) drive_point();
    rst_n = 1'b1;
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) @(negedge clk);
    #(CLK_HALF_NS / 2);
  endtask

  task automatic begin_test(input string name);
    test = name;
    phase_errors = 0;
    reset_value_errors = 0;
    preload_errors = 0;
    trial_errors = 0;
    mixed_steps = 0;
    code_changes = 0;
    window_length_seen.delete();
  endtask

  task automatic end_test();
    check(phase_errors == 0, $sformatf("%0d clk with chop or cph off their tx edges", phase_errors));
    check(reset_value_errors == 0, $sformatf("%0d resets with an output off its reset value", reset_value_errors));
    check(trial_errors == 0, $sformatf("%0d clk after the search with the array off its code", trial_errors));
  endtask

  task automatic wait_cal_done(input int limit_periods);
    int waited = 0;
    while (!cal_done && waited < limit_periods * FAST_PERIOD) begin
      @(negedge clk);
      waited++;
    end
    #(CLK_HALF_NS / 2);
    check(cal_done, $sformatf("no cal_done within %0d periods", limit_periods));
  endtask

  // waits for a number of rising (or falling) edges of one output, polled at the sampling edge
  task automatic wait_output(input string name, input bit rising, input int count, input int limit_clk);
    logic now_value, last_value;
    int   seen = 0;
    int   waited = 0;
    last_value = output_value(name);
    while (seen < count && waited < limit_clk) begin
      @(negedge clk);
      waited++;
      now_value = output_value(name);
      if (now_value === rising && last_value === !rising) seen++;
      last_value = now_value;
    end
    #(CLK_HALF_NS / 2);
    check(seen == count, $sformatf("%0d of %0d %s edges of %s within %0d clk", seen, count,
                                   rising ? "rising" : "falling", name, limit_clk));
  endtask

  function automatic logic output_value(input string name);
    case (name)
      "valid":    return valid;
      "int_hold": return int_hold;
      "int_rst":  return int_rst;
      "cmp_clk":  return cmp_clk;
      default:    return 1'bx;
    endcase
  endfunction

  task automatic set_baseline(input real baseline_ff);
    cm_a_ff = 2000.0;
    cm_b_ff = 2000.0 - baseline_ff;
  endtask

  function automatic int search_periods(input int count);
    return 2 + (STEPS * count + track_warm + track_length) * 6 + 4;
  endfunction

  function automatic string code_name(input logic [5:0] value);
    return $sformatf("%s%0d", value[5] ? "b" : "a", value[4:0]);
  endfunction

  // one calibration: with spread 0 the code must be the rounded baseline, with a positive spread it may
  // stand that many steps off, and with a negative one only the decisions are followed
  task automatic calibrate(input real baseline_ff, input logic [1:0] vote_setting, input int spread,
                           output logic [5:0] found);
    logic [5:0] best, other;
    bit         tie;
    int         found_signed, best_signed;

    enter_reset();
    set_baseline(baseline_ff);
    cal_en = 1'b1;
    votes = vote_setting;
    rate = 1'b1;
    tracking = 1'b1;
    preload = 1'b0;
    leave_reset();
    wait_cal_done(search_periods(vote_count));
    found = code;
    rounded_code(baseline_ff, best, other, tie);
    found_signed = code[5] ? -int'(code[4:0]) : int'(code[4:0]);
    best_signed = best[5] ? -int'(best[4:0]) : int'(best[4:0]);
    if (spread == 0)
      check(code === best || (tie && code === other),
            $sformatf("baseline %0.2f fF, %0d votes a step: code %s, the rounded baseline gives %s%s", baseline_ff, vote_count,
                      code_name(code), code_name(best), tie ? {" or ", code_name(other)} : ""));
    else if (spread > 0)
      check(found_signed - best_signed <= spread && best_signed - found_signed <= spread,
            $sformatf("baseline %0.2f fF, %0d votes with noise: code %s, rounded baseline %s, %0d steps allowed",
                      baseline_ff, vote_count, code_name(code), code_name(best), spread));
    $display("calibration %s: baseline %0.2f fF, %0d votes a step and %0d decisions averaged, code %s, rounded baseline %s%s",
             test, baseline_ff, vote_count, track_length, code_name(code), code_name(best),
             tie ? {" or ", code_name(other)} : "");

    // the array holds the code in the frames that follow
    idle(3 * FAST_PERIOD);
    check(code === found && cal_done, "code moved after the search");
  endtask

  // the model's weights as the comparator sees them: the array is held at one setting for two
  // calibration steps each and the second step's output is read at its strobe. The first step
  // after a change of code reads a little off the second because the model keeps state from step
  // to step, so the largest such difference is taken as the margin within which either neighbouring
  // code is right. Settings 16 and 18 repeat the search's largest step (code 0 to 16 and the half unit).
  localparam int SETTINGS = 19;

  task automatic measure_weights();
    real        baseline_of[SETTINGS];
    logic [4:0] a_of[SETTINGS], b_of[SETTINGS];
    logic       ha_of[SETTINGS], hb_of[SETTINGS];
    real        reading[SETTINGS], first_reading[SETTINGS];
    real        curvature, memory_ff;

    begin_test("weights");
    foreach (reading[i]) begin
      baseline_of[i] = 0.0;
      a_of[i] = '0;
      b_of[i] = '0;
      ha_of[i] = 1'b0;
      hb_of[i] = 1'b0;
    end
    baseline_of[1] = 100.0;
    baseline_of[2] = -100.0;
    for (int k = 0; k < 5; k++) begin
      a_of[3 + k] = 5'(1 << k);
      b_of[8 + k] = 5'(1 << k);
    end
    ha_of[13] = 1'b1;
    hb_of[14] = 1'b1;
    a_of[16] = 5'd16;
    hb_of[16] = 1'b1;
    b_of[18] = 5'd16;
    ha_of[18] = 1'b1;

    enter_reset();
    cal_en = 1'b1;
    votes = 2'd1;
    rate = 1'b1;
    delay = 2'd3;
    tracking = 1'b0;
    preload = 1'b0;
    forcing = 1'b1;
    set_baseline(baseline_of[0]);
    {forced_bits_a, forced_bits_b, forced_half_a, forced_half_b} = '0;
    leave_reset();
    for (int i = 0; i < SETTINGS; i++)
      for (int repeat_step = 0; repeat_step < 2; repeat_step++) begin
        wait_output("cmp_clk", 1'b1, 1, 8 * FAST_PERIOD);
        if (repeat_step == 0) first_reading[i] = out_p - out_n;
        else reading[i] = out_p - out_n;
        if (repeat_step == 1 && i < SETTINGS - 1) begin
          set_baseline(baseline_of[i + 1]);
          forced_bits_a = a_of[i + 1];
          forced_bits_b = b_of[i + 1];
          forced_half_a = ha_of[i + 1];
          forced_half_b = hb_of[i + 1];
        end
      end
    forcing = 1'b0;

    gain_v_per_ff = (reading[1] - reading[2]) / 200.0;
    curvature = (reading[1] + reading[2] - 2.0 * reading[0]) / 2.0 / gain_v_per_ff;
    for (int k = 0; k < 5; k++) begin
      weight_a[k] = (reading[0] - reading[3 + k]) / gain_v_per_ff;
      weight_b[k] = (reading[8 + k] - reading[0]) / gain_v_per_ff;
    end
    half_a_ff = (reading[0] - reading[13]) / gain_v_per_ff;
    half_b_ff = (reading[14] - reading[0]) / gain_v_per_ff;
    offset_ff = (reading[0] + cmp_offset_v) / gain_v_per_ff;
    memory_ff = 0.0;
    for (int i = 4; i < SETTINGS; i++)
      if ((first_reading[i] - reading[i]) / gain_v_per_ff > memory_ff)
        memory_ff = (first_reading[i] - reading[i]) / gain_v_per_ff;
      else if ((reading[i] - first_reading[i]) / gain_v_per_ff > memory_ff)
        memory_ff = (reading[i] - first_reading[i]) / gain_v_per_ff;
    if (memory_ff > tie_ff) tie_ff = memory_ff;

    $display("model step gain %0.4f mV/fF, offset %0.3f fF, curvature %0.4f fF at 100 fF", 1000.0 * gain_v_per_ff,
             offset_ff, curvature);
    $display("model weights a: %0.3f %0.3f %0.3f %0.3f %0.3f, half %0.3f fF", weight_a[0], weight_a[1], weight_a[2],
             weight_a[3], weight_a[4], half_a_ff);
    $display("model weights b: %0.3f %0.3f %0.3f %0.3f %0.3f, half %0.3f fF", weight_b[0], weight_b[1], weight_b[2],
             weight_b[3], weight_b[4], half_b_ff);
    $display("model memory: a step after a change of code reads up to %0.3f fF off the next, tie margin %0.3f fF",
             memory_ff, tie_ff);

    // a touch on line b must read positive, and the array must reach past 100 fF of baseline
    check(gain_v_per_ff > 0.0, "a lower cm on line b does not give a positive step output");
    check(array_ff(1'b0, 31) > 100.0 && array_ff(1'b1, 31) > 100.0, "the array does not span 100 fF");
    check(tie_ff < 0.1 * weight_a[0], $sformatf("tie margin %0.3f fF is over a tenth of a code step", tie_ff));
    end_test();
  endtask

  // groups
  task automatic group_sweep();
    real        baselines[] = '{-100.0, -60.0, -7.0, 0.0, 7.0, 60.0, 100.0};
    logic [5:0] found;

    begin_test("baselines");
    delay = 2'd3;
    foreach (baselines[i]) calibrate(baselines[i], 2'd0, 0, found);
    end_test();

    begin_test("sweep");
    for (int step_ff = -100; step_ff <= 100; step_ff++)
      calibrate(real'(step_ff), 2'd0, 0, found);
    end_test();

    begin_test("votes_noiseless");
    calibrate(-83.0, 2'd1, 0, found);
    calibrate(41.0, 2'd2, 0, found);
    calibrate(97.0, 2'd3, 0, found);
    calibrate(-22.0, 2'd3, 0, found);
    end_test();
  endtask

  task automatic group_noise();
    logic [5:0] found;
    real        near_ff;
    int         spreads[4] = '{-1, 2, 1, 1};

    // one fF above the threshold of code a9, so the votes decide
    near_ff = array_ff(1'b0, 9) - half_b_ff - offset_ff + 1.0;
    begin_test("votes_noise");
    delay = 2'd3;
    for (int setting = 0; setting < 4; setting++) begin
      mixed_steps = 0;
      calibrate(near_ff, 2'(setting), spreads[setting], found);
      if (setting > 0)
        check(mixed_steps > 0, $sformatf("%0d votes: no step saw both decisions, so the noise never reached the vote",
                                         vote_count));
    end
    calibrate(-57.0, 2'd3, 1, found);
    calibrate(23.0, 2'd2, 1, found);
    calibrate(-71.0, 2'd1, 2, found);
    calibrate(64.0, 2'd0, -1, found);
    end_test();
  endtask

  task automatic group_preload();
    logic [5:0] codes[] = '{6'd0, 6'd21, 6'd42, 6'd63, 6'd32, 6'd31, 6'd1, 6'd48};
    begin_test("preload");
    foreach (codes[i]) begin
      enter_reset();
      tracking = 1'b0;
      cal_en = 1'b0;
      rate = 1'b1;
      len = 2'd0;
      delay = 2'd3;
      set_baseline(30.0);
      code_in = codes[i];
      preload = 1'b1;
      leave_reset();
      idle(4 * FAST_PERIOD);
      check(code === codes[i] && cal_done, $sformatf("preloaded code %0d reads %0d", codes[i], code));

      // a new code_in in the middle of a window waits for the next reset period
      wait_output("int_hold", 1'b0, 1, 40 * FAST_PERIOD);
      idle(100);
      code_in = ~codes[i];
      idle(2);
      check(code === codes[i], $sformatf("code followed code_in inside a window (%0d to %0d)", codes[i], code));
      wait_output("int_rst", 1'b0, 1, 40 * FAST_PERIOD);
      check(code === ~codes[i], $sformatf("code %0d after the next reset period, code_in %0d", code, ~codes[i]));
      idle(FAST_PERIOD);
    end
    check(code_changes == codes.size(), $sformatf("%0d code changes seen, expected %0d", code_changes, codes.size()));
    check(preload_errors == 0, $sformatf("%0d clk with the code or array off the preloaded code", preload_errors));
    preload = 1'b0;
    end_test();
  endtask

  task automatic group_windows();
    int frames;
    begin_test("windows");
    for (int rate_setting = 1; rate_setting >= 0; rate_setting--)
      for (int delay_setting = 0; delay_setting < 4; delay_setting++)
        for (int len_setting = 0; len_setting < 4; len_setting++) begin
          enter_reset();
          tracking = 1'b0;
          preload = 1'b0;
          cal_en = 1'b0;
          code_in = 6'd0;
          set_baseline(0.0);
          rate = rate_setting[0];
          delay = delay_setting[1:0];
          len = len_setting[1:0];
          window_length_seen.delete();
          leave_reset();
          wait_output("valid", 1'b1, 2, 3 * 70 * SLOW_PERIOD);
          idle(1);
          frames = window_length_seen.exists(8 << len_setting) ? window_length_seen[8 << len_setting] : 0;
          check(frames == 2 && window_length_seen.size() == 1,
                $sformatf("rate %0d delay %0d len %0d: %0d whole windows of %0d periods seen",
                          rate_setting, delay_setting, len_setting, frames, 8 << len_setting));
        end
    end_test();
  endtask

  task automatic group_warmup();
    begin_test("warmup");
    for (int calibrating = 0; calibrating < 2; calibrating++)
      for (int rate_setting = 0; rate_setting < 2; rate_setting++)
        for (int delay_setting = 0; delay_setting < 4; delay_setting++) begin
          enter_reset();
          tracking = 1'b0;
          preload = 1'b0;
          code_in = 6'd0;
          len = 2'd0;
          set_baseline(0.0);
          cal_en = calibrating[0];
          rate = rate_setting[0];
          delay = delay_setting[1:0];
          votes = 2'd0;
          leave_reset();
          wait_output("int_rst", 1'b0, 1, 4 * SLOW_PERIOD);
          $display("warm-up cal_en %0d rate %0d delay %0d: tx first rises at +%0d clk, first reset period at +%0d clk, %0d tx rise(s) ahead of its edge, period %0d clk",
                   calibrating, rate_setting, delay_setting, warm_first_rise, warm_reset_start, warm_tx_before, warm_period);
        end
    end_test();
  endtask

  task automatic group_reset();
    logic [5:0] undisturbed, best, other;
    bit         tie;
    real        baseline_ff;
    int         cut_strobes[] = '{3, 28, 75, 110};
    int         cut_clk[] = '{5, 0, 300, 100};

    // halfway between the thresholds of codes b9 and b10, so the memory of earlier steps cannot decide it
    baseline_ff = -(array_ff(1'b1, 9) + array_ff(1'b1, 10)) / 2.0 + half_a_ff - offset_ff;

    begin_test("reset");
    delay = 2'd3;
    calibrate(baseline_ff, 2'd1, 0, undisturbed);

    // a reset inside the sign step, on a strobe late in the first trial with most of its votes
    // for dropping the bit, inside a later trial's window and inside the refinement
    foreach (cut_strobes[i]) begin
      enter_reset();
      set_baseline(baseline_ff);
      cal_en = 1'b1;
      votes = 2'd1;
      tracking = 1'b1;
      leave_reset();
      wait_output("cmp_clk", 1'b1, cut_strobes[i], search_periods(vote_count) * FAST_PERIOD);
      idle(cut_clk[i]);
      check(!cal_done && int_cal, "search over before the reset");
      enter_reset();
      leave_reset(3 + i);
      wait_cal_done(search_periods(vote_count));
      check(code === undisturbed, $sformatf("reset after %0d strobes: code %s, undisturbed %s", cut_strobes[i],
                                            code_name(code), code_name(undisturbed)));
      idle(FAST_PERIOD);
    end
    rounded_code(baseline_ff, best, other, tie);
    check(undisturbed === best && best === 6'b101001, $sformatf("undisturbed code %s, rounded baseline %s, expected b9",
                                                             code_name(undisturbed), code_name(best)));
    end_test();
  endtask

  always @(negedge clk)
    if (edges - progress_at > watchdog_clk) begin
      check(1'b0, $sformatf("no progress for %0d clk", watchdog_clk));
      $display("checks = %0d", checks);
      $display("failed = %0d", failures);
      $finish;
    end

  initial begin
    string group;

    tracking = 1'b0;
    preload = 1'b0;
    tie_ff = 0.05;
    if (!$value$plusargs("group=%s", group)) $fatal(1, "no +group");
    if (!$value$plusargs("cmp_offset_v=%f", cmp_offset_v)) $fatal(1, "no +cmp_offset_v");
    if ($value$plusargs("tie_ff=%f", tie_ff)) ;

    case (group)
      "sweep":   begin measure_weights(); group_sweep(); end
      "noise":   begin measure_weights(); group_noise(); end
      "preload": group_preload();
      "windows": group_windows();
      "warmup":  group_warmup();
      "reset":   begin measure_weights(); group_reset(); end
      default:   $fatal(1, "unknown group %s", group);
    endcase

    $display("checks = %0d", checks);
    $display("failed = %0d", failures);
    $finish;
  end

endmodule
