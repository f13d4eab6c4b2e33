module rx_controller (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       rate,
  input  logic [1:0] len,
  input  logic       cal_en,
  input  logic [1:0] votes,
  input  logic [5:0] code_in,
  input  logic [1:0] delay,
  input  logic       cmp,
  output logic       tx,
  output logic       chop,
  output logic       cph,
  output logic       int_rst,
  output logic       int_os,
  output logic       int_cal,
  output logic       int_hold,
  output logic       cmp_clk,
  output logic [4:0] bits_a,
  output logic       half_a,
  output logic [4:0] bits_b,
  output logic       half_b,
  output logic       valid,
  output logic       cal_done,
  output logic [5:0] code
);

  typedef enum logic [1:0] {RESET, INTEGRATE, HOLD} frame_t;
  typedef enum logic [2:0] {IDLE, SIGN, TRIAL, TRACK, DONE} search_t;

  localparam int CAL_PERIODS = 4;

  search_t    search;
  frame_t     frame;
  logic       side;
  logic       sign_decision;
  logic [4:0] magnitude;
  logic [4:0] trial_bit;

  // refinement: signed code, positive when line A is cancelled
  logic signed [6:0]  level;
  logic signed [16:0] level_sum;
  logic [10:0]        track_count;

  // reset release synchronised to clk
  logic [1:0] rst_sync;
  logic       rst_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  assign rst_q = ~rst_sync[1];

  // tx timing
  logic       fast;
  logic [7:0] phase, phase_next;
  logic [7:0] half_period;
  logic [3:0] tx_history;
  logic [4:0] tx_delayed;

  assign half_period = fast ? 8'd32 : 8'd128;
  assign phase_next  = (phase == 2 * half_period - 1) ? 8'd0 : phase + 8'd1;

  // tx rises on the first edge after reset, so the first chopper rise opens one whole warm-up
  // period at the first frame's rate and the second starts that frame's reset period
  always_ff @(posedge clk or posedge rst_q)
    if (rst_q) begin
      phase      <= 8'd63;
      tx         <= 1'b0;
      tx_history <= '0;
    end else begin
      phase      <= phase_next;
      tx         <= phase_next < half_period;
      tx_history <= {tx_history[2:0], tx};
    end

  // the chopper follows tx by `delay` cycles, the cancellation rail by one more
  logic [3:0] delay_select;
  assign delay_select = 4'b0001 << delay;
  assign tx_delayed   = {tx_history, tx};
  assign chop = |(delay_select & tx_delayed[3:0]);
  assign cph  = ~|(delay_select & tx_delayed[4:1]) && (search != IDLE);

  // period boundaries fall on the rising chopper edge
  logic [7:0] tick_phase, since_tick;
  logic       period_tick, os_release;
  assign tick_phase  = (delay == 2'd0) ? 2 * half_period - 1 : {6'd0, delay} - 8'd1;
  assign period_tick = (phase == tick_phase);
  assign os_release  = (since_tick == 2 * half_period - 2);

  always_ff @(posedge clk or posedge rst_q)
    if (rst_q)            since_tick <= '0;
    else if (period_tick) since_tick <= '0;
    else                  since_tick <= since_tick + 8'd1;

  // frame sequencer
  logic [6:0] periods_left;
  logic [6:0] window;
  logic [1:0] warm_up;
  logic       calibrating;

  assign calibrating = (search == SIGN) || (search == TRIAL) || (search == TRACK);

  always_comb
    unique case (len)
      2'd0:    window = 7'd8;
      2'd1:    window = 7'd16;
      2'd2:    window = 7'd32;
      default: window = 7'd64;
    endcase

  always_ff @(posedge clk or posedge rst_q)
    if (rst_q) begin
      frame        <= HOLD;
      periods_left <= '0;
      int_rst      <= 1'b1;
      int_os       <= 1'b1;
      int_hold     <= 1'b1;
      valid        <= 1'b0;
      fast         <= 1'b1;
      warm_up      <= 2'd2;
    end else begin
      if (frame == RESET && os_release)
        int_os <= 1'b0;
      if (period_tick) begin
        unique case (frame)
          RESET: begin
            frame        <= INTEGRATE;
            periods_left <= calibrating ? 7'(CAL_PERIODS) : window;
            int_rst      <= 1'b0;
            int_hold     <= 1'b0;
          end
          INTEGRATE: begin
            if (periods_left == 7'd1) begin
              frame    <= HOLD;
              int_hold <= 1'b1;
              valid    <= !calibrating;
            end
            periods_left <= periods_left - 7'd1;
          end
          // a whole hold period after reset lets the panel settle before the first frame
          default: begin
            fast <= calibrating || (search == IDLE && cal_en) || rate;
            if (warm_up != 2'd0)
              warm_up <= warm_up - 2'd1;
            if (warm_up <= 2'd1) begin
              frame   <= RESET;
              int_rst <= 1'b1;
              int_os  <= 1'b1;
              valid   <= 1'b0;
            end
          end
        endcase
      end
    end

  // comparator strobe in the middle of a calibration hold
  localparam logic [7:0] STROBE_ON  = 8'd8;
  localparam logic [7:0] STROBE_OFF = 8'd24;
  localparam logic [7:0] SAMPLE_AT  = 8'd20;

  logic strobe_on, strobe_off, sample;
  assign strobe_on  = calibrating && frame == HOLD && warm_up == 2'd0 && since_tick == STROBE_ON;
  assign strobe_off = since_tick == STROBE_OFF;
  assign sample     = calibrating && frame == HOLD && warm_up == 2'd0 && since_tick == SAMPLE_AT;

  always_ff @(posedge clk or posedge rst_q)
    if (rst_q)           cmp_clk <= 1'b0;
    else if (strobe_on)  cmp_clk <= 1'b1;
    else if (strobe_off) cmp_clk <= 1'b0;

  // majority over the decisions of one search step; the refinement takes single decisions, a warm-up
  // that it does not count and then a power-of-two run whose mean code is kept
  logic [7:0]  vote_target, vote_count, ones;
  logic [8:0]  total;
  logic        step_done, majority;
  logic [10:0] track_warm, track_last;
  logic [3:0]  track_shift;

  always_comb
    unique case (votes)
      2'd0:    begin vote_target = 8'd1;  track_warm = 11'd0;   track_shift = 4'd1;  end
      2'd1:    begin vote_target = 8'd15; track_warm = 11'd8;   track_shift = 4'd6;  end
      2'd2:    begin vote_target = 8'd15; track_warm = 11'd16;  track_shift = 4'd8;  end
      default: begin vote_target = 8'd15; track_warm = 11'd32;  track_shift = 4'd10; end
    endcase
  assign track_last = track_warm + (11'd1 << track_shift) - 11'd1;

  assign step_done = sample && (search == TRACK || vote_count == vote_target - 8'd1);
  assign total     = {1'b0, ones} + {8'd0, cmp};
  assign majority  = (search == TRACK) ? cmp : ({total, 1'b0} > {2'b00, vote_target});

  always_ff @(posedge clk or posedge rst_q)
    if (rst_q) begin
      vote_count <= '0;
      ones       <= '0;
    end else if (sample) begin
      if (step_done) begin
        vote_count <= '0;
        ones       <= '0;
      end else begin
        vote_count <= vote_count + 8'd1;
        ones       <= ones + {7'd0, cmp};
      end
    end

  // successive approximation of the cancellation code, then a refinement that steps the signed code by one
  // for each single decision and keeps the floor of its mean: with the half unit on line B the code dithers
  // around the baseline plus half a step, so the floor is the baseline rounded
  logic [4:0]         magnitude_found;
  logic signed [6:0]  level_next;
  logic signed [16:0] sum_next, level_mean;

  always_comb begin
    if (majority != sign_decision)
      magnitude_found = (magnitude & ~trial_bit) | (trial_bit >> 1);
    else
      magnitude_found = magnitude | (trial_bit >> 1);
    if (majority)
      level_next = (level == 7'sd31) ? level : level + 7'sd1;
    else
      level_next = (level == -7'sd31) ? level : level - 7'sd1;
    sum_next   = (track_count >= track_warm) ? level_sum + 17'(level) : level_sum;
    level_mean = sum_next >>> track_shift;
  end

  always_ff @(posedge clk or posedge rst_q)
    if (rst_q) begin
      search        <= IDLE;
      side          <= 1'b0;
      sign_decision <= 1'b0;
      magnitude     <= '0;
      trial_bit     <= '0;
      level         <= '0;
      level_sum     <= '0;
      track_count   <= '0;
    end else begin
      unique case (search)
        IDLE: begin
          if (cal_en) search <= SIGN;
          else        search <= DONE;
          side      <= cal_en ? 1'b0 : code_in[5];
          magnitude <= cal_en ? 5'd0 : code_in[4:0];
        end
        SIGN:
          if (step_done) begin
            // a positive output means line A couples more, so line A is cancelled
            sign_decision <= majority;
            side          <= ~majority;
            trial_bit     <= 5'b10000;
            magnitude     <= 5'b10000;
            search        <= TRIAL;
          end
        TRIAL:
          if (step_done) begin
            magnitude <= magnitude_found;
            trial_bit <= trial_bit >> 1;
            if (trial_bit[0]) begin
              level       <= side ? -7'(magnitude_found) : 7'(magnitude_found);
              level_sum   <= '0;
              track_count <= '0;
              search      <= TRACK;
            end
          end
        TRACK:
          if (step_done) begin
            level_sum   <= sum_next;
            track_count <= track_count + 11'd1;
            if (track_count == track_last) begin
              // a zero code keeps the side of the sign step
              side      <= (level_mean == 0) ? ~sign_decision : (level_mean < 0);
              magnitude <= (level_mean < 0) ? 5'(-level_mean) : 5'(level_mean);
              search    <= DONE;
            end else begin
              level     <= level_next;
              side      <= level_next < 0;
              magnitude <= (level_next < 0) ? 5'(-level_next) : 5'(level_next);
            end
          end
        default:
          if (!cal_en && frame == RESET && period_tick) begin
            side      <= code_in[5];
            magnitude <= code_in[4:0];
          end
      endcase
    end

  assign int_cal  = calibrating;
  assign cal_done = (search == DONE);
  assign code     = {side, magnitude};

  // the half unit on the other line rounds the search to the nearest step; in the refinement it stays on
  // line B whichever line is cancelled
  assign bits_a = side ? 5'd0 : magnitude;
  assign bits_b = side ? magnitude : 5'd0;
  assign half_a = (search == TRIAL) && side;
  assign half_b = ((search == TRIAL) && !side) || (search == TRACK);

endmodule
