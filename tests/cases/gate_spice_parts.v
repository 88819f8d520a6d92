/* hand-written case: two modules, ports declared out of the kit order */
module part_a(B, Y, A);
  input B;
  output Y;
  input A;
  sg13g2_nand2_1 gate (.A(A), .B(B), .Y(Y));
endmodule

module part_b(A, Q, CLK);
  input [1:0] A;
  output Q;
  input CLK;
  wire both;
  sg13g2_and2_1 gate (.A(A[0]), .B(A[1]), .X(both));
  sg13g2_dfrbpq_1 flop (.CLK(CLK), .D(both), .Q(Q), .RESET_B(1'b1));
endmodule
