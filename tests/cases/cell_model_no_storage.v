// Made-up cell model in the kit's form without a storage primitive, for tests/test_flow.py
`celldefine
module cell_inv (Y, A);
	output Y;
	input A;
	not (Y, A);
	specify
		(A => Y) = (0.0,0.0);
	endspecify
endmodule
`endcelldefine
