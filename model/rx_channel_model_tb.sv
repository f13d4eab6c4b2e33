`timescale 1ns / 1ps

module rx_channel_model_tb;

  logic       clk = 0, rst_n = 0;
  logic       tx, chop, cph, int_rst, int_os, int_cal, int_hold, cmp_clk, cmp;
  logic [4:0] bits_a, bits_b;
  logic       half_a, half_b, valid, cal_done;
  logic [5:0] code;
  real        out_p, out_n, cm_a_ff, cm_b_ff, vcom;
  real        touch_ff;
  int         len, delay, lead, cal_en, cycles;

  initial begin
    touch_ff = 0.0;
    len = 2;
    delay = 3;
    lead = 2;
    cal_en = 0;
    if ($value$plusargs("touch_ff=%f", touch_ff)) ;
    if ($value$plusargs("len=%d", len)) ;
    if ($value$plusargs("delay=%d", delay)) ;
    if ($value$plusargs("lead=%d", lead)) ;
    if ($value$plusargs("cal_en=%d", cal_en)) ;
    cm_a_ff = 2000.0;
    cm_b_ff = 2000.0 - touch_ff;
    vcom = 0.0;
  end

  always #19.53125 clk = ~clk;
  initial #100 rst_n = 1;

  rx_controller controller (
    .clk, .rst_n, .rate(1'b1), .len(len[1:0]), .cal_en(cal_en[0]), .votes(2'd0), .code_in(6'd0),
    .delay(delay[1:0]), .cmp, .tx, .chop, .cph, .int_rst, .int_os, .int_cal, .int_hold, .cmp_clk,
    .bits_a, .half_a, .bits_b, .half_b, .valid, .cal_done, .code
  );

  rx_channel_model channel (
    .clk, .tx, .chop, .cph, .int_rst, .int_os, .int_cal, .int_hold, .cmp_clk, .bits_a, .bits_b,
    .half_a, .half_b, .lead(lead[2:0]), .cm_a_ff, .cm_b_ff, .vcom, .out_p, .out_n, .cmp
  );

  // an ordinary frame is read 1 us after valid, a calibration step at its first strobe
  initial begin
    cycles = 0;
    if (cal_en != 0) begin
      @(posedge cmp_clk);
      $display("step_v = %.9g", out_p - out_n);
    end else begin
      @(posedge valid);
      #1000;
      $display("out_v = %.9g", out_p - out_n);
    end
    $finish;
  end

  // a run limit in clk cycles
  always @(posedge clk) begin
    cycles++;
    if (cycles > 20000) $fatal(1, "rx_channel_model_tb: no result after %0d cycles", cycles);
  end

endmodule
