`timescale 1ns / 1ps

module reset_tb;

  localparam int RESET_CYCLES = 16;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       rate = 1'bx;
  logic [1:0] len = 'x;
  logic       cal_en = 1'bx;
  logic [1:0] votes = 'x;
  logic [5:0] code_in = 'x;
  logic [1:0] delay = 'x;
  logic       cmp = 1'bx;

  logic       tx, chop, cph, int_rst, int_os, int_cal, int_hold, cmp_clk;
  logic [4:0] bits_a, bits_b;
  logic       half_a, half_b, valid, cal_done;
  logic [5:0] code;

  rx_controller controller (.*);

  always #19.531 clk = ~clk;

  // every output bit in one vector, named for the log
  localparam int WIDTH = 28;
  logic [WIDTH-1:0] outputs;
  assign outputs = {tx, chop, cph, int_rst, int_os, int_cal, int_hold, cmp_clk,
                    bits_a, half_a, bits_b, half_b, valid, cal_done, code};
  string names [WIDTH] = '{"tx", "chop", "cph", "int_rst", "int_os", "int_cal", "int_hold", "cmp_clk",
                           "bits_a[4]", "bits_a[3]", "bits_a[2]", "bits_a[1]", "bits_a[0]", "half_a",
                           "bits_b[4]", "bits_b[3]", "bits_b[2]", "bits_b[1]", "bits_b[0]", "half_b",
                           "valid", "cal_done", "code[5]", "code[4]", "code[3]", "code[2]", "code[1]", "code[0]"};

  // rst_n falls from unknown, so the asynchronous reset acts before the first clock edge
  int unknown = 0;
  int samples = 0;
  initial begin
    $timeformat(-9, 1, " ns", 0);
    #1 rst_n = 1'b0;
    repeat (RESET_CYCLES) begin
      @(negedge clk);
      samples++;
      for (int i = 0; i < WIDTH; i++)
        if (outputs[WIDTH-1-i] !== 1'b0 && outputs[WIDTH-1-i] !== 1'b1) begin
          unknown++;
          $display("%t: %s is %b", $time, names[i], outputs[WIDTH-1-i]);
        end
    end
    $display("reset: %0d output bits sampled at %0d falling clk edges in reset", WIDTH, samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
