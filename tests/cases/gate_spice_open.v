module open(A, B, Y);
  input A;
  input B;
  output Y;
  sg13g2_nand2_1 first (.A(A), .Y(Y));
endmodule
