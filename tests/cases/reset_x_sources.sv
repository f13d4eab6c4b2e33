// stand-in controller for the reset test: every output comes from a register with reset, unless
// UNRESET_VALID leaves valid's register out of the reset or FLOATING_CODE leaves code[2] undriven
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
  output tri   [5:0] code
);

  logic [5:0] code_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) code_q <= '0;
    else        code_q <= code_in ^ {5'd0, cmp ^ rate ^ cal_en ^ ^len ^ ^votes ^ ^delay};

  assign {tx, chop, cph, int_rst, int_os, int_cal, int_hold, cmp_clk} = {8{code_q[0]}};
  assign {bits_a, half_a, bits_b, half_b, cal_done} = {13{code_q[1]}};

`ifdef UNRESET_VALID
  always_ff @(posedge clk) valid <= cmp;
`else
  assign valid = code_q[2];
`endif

  assign code[5:3] = code_q[5:3];
  assign code[1:0] = code_q[1:0];
`ifndef FLOATING_CODE
  assign code[2] = code_q[2];
`endif

endmodule
