`timescale 1ns / 1fs

// frames of the channel model for the records too long for CI; every result is one `point` line
module model_records_tb;

  localparam real CLK_HALF_NS = 19.53125;
  localparam real CLK_NS = 2.0 * CLK_HALF_NS;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       rate = 1'b1;
  logic [1:0] len = 2'd2;
  logic       cal_en = 1'b0;
  logic [1:0] votes = 2'd0;
  logic [5:0] code_in = '0;
  logic [1:0] delay = 2'd3;
  logic [2:0] lead = 3'd2;

  logic       tx, chop, cph, int_rst, int_os, int_cal, int_hold, cmp_clk;
  logic [4:0] bits_a, bits_b;
  logic       half_a, half_b, valid, cal_done;
  logic [5:0] code;
  logic       cmp;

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

  // a sequencer of its own runs Tx periods of any whole number of clk cycles
  bit   own = 1'b0;
  logic own_tx = 1'b0, own_chop = 1'b0, own_rst = 1'b1, own_hold = 1'b0;
  logic model_tx, model_chop, model_cph, model_rst, model_os, model_cal, model_hold, model_cmp_clk;
  logic [4:0] model_bits_a, model_bits_b;
  logic model_half_a, model_half_b;

  assign model_tx      = own ? own_tx : tx;
  assign model_chop    = own ? own_chop : chop;
  assign model_cph     = own ? 1'b0 : cph;
  assign model_rst     = own ? own_rst : int_rst;
  assign model_os      = own ? own_rst : int_os;
  assign model_cal     = own ? 1'b0 : int_cal;
  assign model_hold    = own ? own_hold : int_hold;
  assign model_cmp_clk = own ? 1'b0 : cmp_clk;
  assign model_bits_a  = own ? 5'd0 : bits_a;
  assign model_bits_b  = own ? 5'd0 : bits_b;
  assign model_half_a  = own ? 1'b0 : half_a;
  assign model_half_b  = own ? 1'b0 : half_b;

  rx_channel_model channel (
    .clk, .tx(model_tx), .chop(model_chop), .cph(model_cph), .int_rst(model_rst), .int_os(model_os),
    .int_cal(model_cal), .int_hold(model_hold), .cmp_clk(model_cmp_clk),
    .bits_a(model_bits_a), .bits_b(model_bits_b), .half_a(model_half_a), .half_b(model_half_b), .lead,
    .cm_a_ff, .cm_b_ff, .vcom, .out_p, .out_n, .cmp
  );

  // display pulse: 1 V, 50 % duty between the half-amplitude points, 1 us edges
  real display_hz = 0.0;
  real display_start_ns = 0.0;
  localparam real DISPLAY_EDGE_NS = 1000.0;

  always @(negedge clk) begin
    real period_ns, t;
    if (display_hz <= 0.0 || $realtime < display_start_ns)
      vcom = 0.0;
    else begin
      period_ns = 1.0e9 / display_hz;
      t = $realtime - display_start_ns;
      t = t - period_ns * $floor(t / period_ns);
      if (t < DISPLAY_EDGE_NS) vcom = t / DISPLAY_EDGE_NS;
      else if (t < period_ns / 2.0) vcom = 1.0;
      else if (t < period_ns / 2.0 + DISPLAY_EDGE_NS) vcom = 1.0 - (t - period_ns / 2.0) / DISPLAY_EDGE_NS;
      else vcom = 0.0;
    end
  end

  task automatic drive_point();
    @(negedge clk);
    #(CLK_HALF_NS / 2);
  endtask

  task automatic set_touch(input real touch_ff);
    cm_a_ff = 2000.0;
    cm_b_ff = 2000.0 - touch_ff;
  endtask

  task automatic power_up();
    drive_point();
    rst_n = 1'b0;
    repeat (8) drive_point();
    rst_n = 1'b1;
  endtask

  // waits for the end of a frame, polled so that a stuck controller ends the run
  task automatic frame_end(output real value);
    int waited = 0;
    while (valid || waited == 0) begin
      @(negedge clk);
      waited++;
      if (waited > 80 * 256) $fatal(1, "no frame end within %0d clk", waited);
      if (!valid) break;
    end
    while (!valid) begin
      @(negedge clk);
      waited++;
      if (waited > 80 * 256) $fatal(1, "no frame end within %0d clk", waited);
    end

    // the output holds through the hold period
    repeat (2) @(negedge clk);
    value = out_p - out_n;
  endtask

  // the output of the frame after the next, so the model has a whole frame to forget the last setting
  task automatic settled_frame(output real value, output int swing_count);
    real skipped;
    int  flags_before;
    frame_end(skipped);
    flags_before = channel.swing_flags;
    frame_end(value);
    swing_count = channel.swing_flags - flags_before;
  endtask

  task automatic start_frames(input logic rate_setting, input logic [1:0] len_setting);
    cal_en = 1'b0;
    code_in = 6'd0;
    rate = rate_setting;
    len = len_setting;
    delay = 2'd3;
    power_up();
  endtask

  // output against touch, every fF step
  task automatic record_linearity();
    real value;
    int  flags;
    start_frames(1'b1, 2'd2);
    for (int touch = 0; touch <= 300; touch++) begin
      set_touch(real'(touch));
      settled_frame(value, flags);
      $display("point touch_ff=%0d out_v=%.9g swing=%0d", touch, value, flags);
    end
  endtask

  // gain per fF and the largest touch that keeps the integrator kept its swing, each window and rate
  task automatic record_windows();
    real low, high, zero_v, hundred_v, value;
    int  flags, kept, clipped, middle;
    for (int rate_setting = 1; rate_setting >= 0; rate_setting--)
      for (int len_setting = 0; len_setting < 4; len_setting++) begin
        start_frames(rate_setting[0], len_setting[1:0]);
        set_touch(0.0);
        settled_frame(zero_v, flags);
        set_touch(100.0);
        settled_frame(hundred_v, flags);

        // bisection in whole fF up to the whole of Cm
        kept = 0;
        clipped = 2001;
        set_touch(2000.0);
        settled_frame(value, flags);
        if (flags == 0) kept = 2000;
        while (clipped - kept > 1 && kept < 2000) begin
          middle = (kept + clipped) / 2;
          set_touch(real'(middle));
          settled_frame(value, flags);
          if (flags == 0) kept = middle;
          else clipped = middle;
        end
        $display("point rate=%0d periods=%0d zero_v=%.9g touch100_v=%.9g full_scale_ff=%0d limited_by_cm=%0d",
                 rate_setting, 8 << len_setting, zero_v, hundred_v, kept, kept == 2000);
      end
  endtask

  // display shift at each display rate and phase, a 300 fF touch over 32 periods
  task automatic record_display();
    real rates_khz[$], value, quiet_v, zero_v, period_ns;
    int  flags;
    string list;

    if (!$value$plusargs("display_khz=%s", list)) $fatal(1, "no +display_khz");
    split_list(list, rates_khz);
    for (int rate_setting = 1; rate_setting >= 0; rate_setting--) begin
      display_hz = 0.0;
      start_frames(rate_setting[0], 2'd2);
      set_touch(0.0);
      settled_frame(zero_v, flags);
      set_touch(300.0);
      settled_frame(quiet_v, flags);
      $display("point tx_khz=%0d display_khz=0 phase=0 zero_v=%.9g out_v=%.9g", rate_setting ? 400 : 100, zero_v, quiet_v);
      foreach (rates_khz[i]) begin
        if (!rate_setting && rates_khz[i] != 100.0) continue;
        period_ns = 1.0e6 / rates_khz[i];
        for (int phase = 0; phase < 4; phase++) begin
          display_hz = 0.0;
          start_frames(rate_setting[0], 2'd2);
          display_start_ns = $realtime + phase * period_ns / 4.0;
          display_hz = rates_khz[i] * 1.0e3;
          settled_frame(value, flags);
          $display("point tx_khz=%0d display_khz=%.6g phase=%0d out_v=%.9g swing=%0d", rate_setting ? 400 : 100,
                   rates_khz[i], phase, value, flags);
        end
      end
    end
    display_hz = 0.0;
  endtask

  task automatic split_list(input string list, output real values[$]);
    int  start = 0;
    real number;
    values.delete();
    for (int i = 0; i <= list.len(); i++)
      if (i == list.len() || list[i] == ",") begin
        if ($sscanf(list.substr(start, i - 1), "%f", number) != 1) $fatal(1, "bad number in %s", list);
        values.push_back(number);
        start = i + 1;
      end
  endtask

  // charge over 8 periods after 2 settling periods, from rest, at Tx periods of whole clk cycles
  task automatic own_frame(input int period_clk, output real value);
    own = 1'b1;
    own_tx = 1'b0;
    own_chop = 1'b0;
    own_rst = 1'b1;
    own_hold = 1'b0;
    repeat (2000) @(posedge clk);
    for (int cycle = 0; cycle < 10 * period_clk + 3; cycle++) begin
      @(posedge clk);
      own_tx <= (cycle % period_clk) < period_clk / 2;
      own_chop <= cycle >= 3 && ((cycle - 3) % period_clk) < period_clk / 2;
      own_rst <= cycle < 2 * period_clk + 3;
    end
    @(posedge clk);
    own_hold <= 1'b1;
    repeat (4) @(posedge clk);
    value = out_p - out_n;
    own_rst <= 1'b1;
    own_hold <= 1'b0;
    own_tx <= 1'b0;
    own_chop <= 1'b0;
    @(posedge clk);
  endtask

  task automatic record_settling();
    int  periods[] = '{256, 200, 160, 128, 112, 100, 90, 80, 76, 72, 70, 68, 66, 64, 62, 60, 58, 56, 54, 52};
    real zero_v, touch_v;
    rst_n = 1'b0;
    // each touch runs twice and the second is read, so no state of the last setting is left
    foreach (periods[i]) begin
      set_touch(0.0);
      repeat (2) own_frame(periods[i], zero_v);
      set_touch(300.0);
      repeat (2) own_frame(periods[i], touch_v);
      $display("point period_clk=%0d tx_khz=%.6g zero_v=%.9g touch_v=%.9g", periods[i], 25.6e3 / periods[i],
               zero_v, touch_v);
    end
    own = 1'b0;
  endtask

  // power-up calibrations over the baselines, each read from the second 8-period frame after it; the baselines
  // are a +baselines list or every whole fF from +low_ff to +high_ff
  task automatic record_calibration();
    real value, gain_zero, plus_v, minus_v;
    int  flags, low_ff, high_ff;
    string vote_list, baseline_list;
    real vote_settings[$], baselines[$];

    if ($value$plusargs("baselines=%s", baseline_list))
      split_list(baseline_list, baselines);
    else if ($value$plusargs("low_ff=%d", low_ff) && $value$plusargs("high_ff=%d", high_ff))
      for (int step = low_ff; step <= high_ff; step++) baselines.push_back(real'(step));
    else
      $fatal(1, "no +baselines, and no +low_ff or +high_ff");
    if (!$value$plusargs("votes=%s", vote_list)) $fatal(1, "no +votes");
    split_list(vote_list, vote_settings);

    // gain per fF from frames at code 0
    start_frames(1'b1, 2'd0);
    set_touch(100.0);
    settled_frame(plus_v, flags);
    set_touch(-100.0);
    settled_frame(minus_v, flags);
    $display("point gain plus_v=%.9g minus_v=%.9g", plus_v, minus_v);

    foreach (vote_settings[v])
      foreach (baselines[b]) begin
        drive_point();
        rst_n = 1'b0;
        set_touch(baselines[b]);
        cal_en = 1'b1;
        rate = 1'b1;
        len = 2'd0;
        delay = 2'd3;
        votes = 2'(int'(vote_settings[v]));
        repeat (8) drive_point();
        rst_n = 1'b1;
        fork
          wait (cal_done);
          begin
            #(700_000 * CLK_NS);
            $fatal(1, "no cal_done within 700000 clk");
          end
        join_any
        disable fork;
        @(negedge clk);
        settled_frame(value, flags);
        $display("point votes=%0d baseline_ff=%.6g code=%0d out_v=%.9g swing=%0d", votes == 2'd0 ? 1 : votes == 2'd1 ? 15 :
                 votes == 2'd2 ? 63 : 255, baselines[b], code[5] ? -int'(code[4:0]) : int'(code[4:0]), value, flags);
      end
  endtask

  initial begin
    string record;
    if (!$value$plusargs("record=%s", record)) $fatal(1, "no +record");
    case (record)
      "linearity":   record_linearity();
      "windows":     record_windows();
      "display":     record_display();
      "settling":    record_settling();
      "calibration": record_calibration();
      default:       $fatal(1, "unknown record %s", record);
    endcase
    $display("done");
    $finish;
  end

endmodule
