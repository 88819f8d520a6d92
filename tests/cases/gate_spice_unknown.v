module unknown(A, Y);
  input A;
  output Y;
  sg13g2_inv_9 first (.A(A), .Y(Y));
endmodule
