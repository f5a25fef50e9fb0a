// two cells written in the style of the kit's models, for tests/test_sequencer.py
`timescale 1ns/10ps
`celldefine
module small_nand2 (Y, A, B);
	output Y;
	input A, B;

	nand (Y, A, B);

	specify
		(A => Y) = (0.0,0.0);
		ifnone
			(posedge B => (Y : B)) = (0.0,0.0);

endmodule
`endcelldefine

`celldefine
module small_dffr (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
	reg notifier;
	wire delayed_D, delayed_RESET_B, delayed_CLK;

	wire int_r;
	not (int_r, delayed_RESET_B);
	small_dff_udp (Q, delayed_CLK, delayed_D, int_r);

	specify
		(posedge CLK => (Q : D)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
		$recrem (posedge RESET_B, posedge CLK, 0.0, 0.0, notifier,,, delayed_RESET_B, delayed_CLK);
	endspecify

endmodule
`endcelldefine

primitive small_dff_udp (q, clk, d, r);
	output q;
	reg q;
	input clk, d, r;

	table
	//  clk d r : q : q+
		?   ? 1 : ? : 0;
		r   0 0 : ? : 0;
		r   1 0 : ? : 1;
		f   ? 0 : ? : -;
		?   * 0 : ? : -;
		?   ? f : ? : -;
	endtable
endprimitive
