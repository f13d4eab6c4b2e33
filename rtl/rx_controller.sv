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
  typedef enum logic [1:0] {IDLE, SIGN, TRIAL, DONE} search_t;

  localparam int CAL_PERIODS = 4;

  search_t    search;
  frame_t     frame;
  logic       side;
  logic       sign_decision;
  logic [4:0] magnitude;
  logic [4:0] trial_bit;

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

  assign calibrating = (search == SIGN) || (search == TRIAL);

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

  // majority over the decisions of one step
  logic [7:0] vote_target, vote_count, ones;
  logic [8:0] total;
  logic       step_done, majority;

  always_comb
    unique case (votes)
      2'd0:    vote_target = 8'd1;
      2'd1:    vote_target = 8'd15;
      2'd2:    vote_target = 8'd63;
      default: vote_target = 8'd255;
    endcase

  assign step_done = sample && (vote_count == vote_target - 8'd1);
  assign total     = {1'b0, ones} + {8'd0, cmp};
  assign majority  = {total, 1'b0} > {2'b00, vote_target};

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

  // successive approximation of the cancellation code

  always_ff @(posedge clk or posedge rst_q)
    if (rst_q) begin
      search        <= IDLE;
      side          <= 1'b0;
      sign_decision <= 1'b0;
      magnitude     <= '0;
      trial_bit     <= '0;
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
            if (majority != sign_decision)
              magnitude <= (magnitude & ~trial_bit) | (trial_bit >> 1);
            else
              magnitude <= magnitude | (trial_bit >> 1);
            trial_bit <= trial_bit >> 1;
            if (trial_bit[0])
              search <= DONE;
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

  // the half unit on the other line rounds the search to the nearest step
  assign bits_a = side ? 5'd0 : magnitude;
  assign bits_b = side ? magnitude : 5'd0;
  assign half_a = (search == TRIAL) && side;
  assign half_b = (search == TRIAL) && !side;

endmodule
