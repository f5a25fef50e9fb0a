// Two kit cells with pins listed out of their SPICE order, one bused wire and one escaped name
module small(CLK, RSTN, A, B, Y);
  input CLK;
  input RSTN;
  input A;
  input B;
  output Y;
  wire [1:0] mid;
  wire \gate.out ;
  sg13g2_a21oi_1 g0 (
    .B1(B),
    .Y(mid[1]),
    .A2(RSTN),
    .A1(A)
  );
  sg13g2_nor2b_1 g1 (
    .B_N(mid[1]),
    .A(A),
    .Y(\gate.out )
  );
  sg13g2_dfrbpq_1 r0 (
    .RESET_B(RSTN),
    .Q(Y),
    .D(\gate.out ),
    .CLK(CLK)
  );
endmodule
