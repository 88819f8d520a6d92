module twice(A, Y);
  input A;
  output Y;
  sg13g2_inv_1 first (.A(A), .Y(Y));
endmodule

module twice(A, Y);
  input A;
  output Y;
  sg13g2_inv_1 first (.A(A), .Y(Y));
endmodule
