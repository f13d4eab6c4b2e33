// a reset bench that finishes without printing its figure
module reset_tb;
  initial $finish;
endmodule
