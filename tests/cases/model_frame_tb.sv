`timescale 1ns / 1ps

// a plain frame sequencer around the channel model: one period of reset and offset sampling,
// `periods` Tx periods of integration with the chopper `delay` cycles behind Tx, then hold
module model_frame_tb;

  logic clk = 0;
  logic tx = 0, chop = 0, int_rst = 1, int_os = 1, int_hold = 0, cmp;
  logic [4:0] bits = 0;
  real  out_p, out_n, cm_a_ff, cm_b_ff, vcom;
  real  touch_ff;
  int   periods, delay, cycle;
  logic [7:0] history = 0;

  initial begin
    touch_ff = 0.0;
    periods = 32;
    delay = 0;
    if ($value$plusargs("touch_ff=%f", touch_ff)) ;
    if ($value$plusargs("periods=%d", periods)) ;
    if ($value$plusargs("delay=%d", delay)) ;
    cm_a_ff = 2000.0;
    cm_b_ff = 2000.0 - touch_ff;
    vcom = 0.0;
    cycle = 0;
  end

  always #19.53125 clk = ~clk;

  always @(posedge clk) begin
    cycle <= cycle + 1;
    tx <= (cycle % 64) < 32;
    history <= {history[6:0], tx};
    chop <= (delay == 0) ? ((cycle % 64) < 32) : history[delay - 1];
    int_rst <= cycle < 64 + delay;
    int_os <= cycle < 62 + delay;
    int_hold <= cycle >= 64 * (periods + 1) + delay;
    if (cycle == 64 * (periods + 2)) begin
      $display("out_v = %.9g", out_p - out_n);
      $finish;
    end
  end

  rx_channel_model channel (
    .clk, .tx, .chop, .cph(1'b0), .int_rst, .int_os, .int_cal(1'b0), .int_hold, .cmp_clk(1'b0),
    .bits_a(bits), .bits_b(bits), .half_a(1'b0), .half_b(1'b0), .lead(3'd0), .cm_a_ff, .cm_b_ff, .vcom,
    .out_p, .out_n, .cmp
  );

endmodule
