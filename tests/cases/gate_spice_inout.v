module inout_port(A, Y);
  inout A;
  output Y;
  sg13g2_inv_1 first (.A(A), .Y(Y));
endmodule
