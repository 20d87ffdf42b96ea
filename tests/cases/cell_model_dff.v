// Made-up cell models in the kit's form, for tests/test_flow.py
`timescale 1ns/10ps
`celldefine
module cell_dff (Q, CLK, D);
	output Q;
	input CLK, D;
	reg notifier;
	wire delayed_D, delayed_CLK;

	ihp_dff (int_q, notifier, delayed_CLK, delayed_D, 1'b0);
	buf (Q, int_q);

	specify
		ifnone
			(posedge CLK => (Q : D)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
	endspecify
endmodule
`endcelldefine
