module clkinv_1_load (A, Y);
  input A;
  output Y;
  sky130_fd_sc_hd__clkinv_1 inverter (.A(A), .Y(Y));
endmodule
