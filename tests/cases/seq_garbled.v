module small(A, Y);
  input A;
  output Y;
  sg13g2_inv_1 g0 (
    .A(A) .Y(Y)
  );
endmodule
