// d_cosim top: vlnggen reorders ports, so every signal travels in one input and one output vector.
// d_cosim hands a vector over from its most significant bit, so the bench lists clk first.
// The shim sends an output only when it differs from the last value it sent, and that memory outlives
// a simulator reset, so every output leaves here low in reset: the three lines that reset high go
// out inverted and the netlist inverts them back.
module rx_controller_cosim (
  input  logic [16:0] din,
  output logic [27:0] dout
);

  logic [4:0] bits_a, bits_b;
  logic [5:0] code;
  logic       int_rst, int_os, int_hold;

  rx_controller controller (
    .clk      (din[16]),
    .rst_n    (din[15]),
    .rate     (din[14]),
    .len      ({din[12], din[13]}),
    .cal_en   (din[11]),
    .votes    ({din[9], din[10]}),
    .code_in  ({din[3], din[4], din[5], din[6], din[7], din[8]}),
    .delay    ({din[1], din[2]}),
    .cmp      (din[0]),
    .tx       (dout[27]),
    .chop     (dout[26]),
    .cph      (dout[25]),
    .int_rst  (int_rst),
    .int_os   (int_os),
    .int_cal  (dout[22]),
    .int_hold (int_hold),
    .cmp_clk  (dout[20]),
    .bits_a   (bits_a),
    .half_a   (dout[14]),
    .bits_b   (bits_b),
    .half_b   (dout[8]),
    .valid    (dout[7]),
    .cal_done (dout[6]),
    .code     (code)
  );

  assign dout[24] = ~int_rst;
  assign dout[23] = ~int_os;
  assign dout[21] = ~int_hold;

  // vectors go least significant bit first in the bench's lists
  assign dout[19:15] = {bits_a[0], bits_a[1], bits_a[2], bits_a[3], bits_a[4]};
  assign dout[13:9]  = {bits_b[0], bits_b[1], bits_b[2], bits_b[3], bits_b[4]};
  assign dout[5:0]   = {code[0], code[1], code[2], code[3], code[4], code[5]};

endmodule
