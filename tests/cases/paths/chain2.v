// a into inv_2, n1 into buf_8, out on y
module chain2 (a, y);
  input a;
  output y;
  wire n1;

  sky130_fd_sc_hd__inv_2 stage1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__buf_8 stage2 (.A(n1), .X(y));
endmodule
