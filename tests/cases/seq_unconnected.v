module small(A, B, Y);
  input A;
  input B;
  output Y;
  sg13g2_nand2_1 g0 (
    .A(A),
    .B(),
    .Y(Y)
  );
endmodule
