/* hand-written case: bus ports, escaped names, an assign and a constant */
module small_gates(A, B, Z, Q);
  input [1:0] A;
  input B;
  output Z;
  output Q;
  wire \mid.net ;
  wire inverted;
  sg13g2_nand2_1 first (.B(B), .A(A[1]), .Y(\mid.net ));
  sg13g2_inv_1 \second[0] (.A(\mid.net ), .Y(inverted));
  sg13g2_dfrbpq_1 flop (
    .RESET_B(1'b1),
    .D(inverted),
    .CLK(A[0]),
    .Q(Q)
  );
  assign Z = \mid.net ;
endmodule
