// written by python -m plmuller.views c2asym_1
`timescale 1ns/1ps

primitive c2asym_1_iq (iq, A, B);
	output iq;
	reg iq;
	input A, B;

	// a combination that can end at either level is written with next state x rather than
	// left out, which would also give x, so that the table covers every combination
	table
	// A B : iq : iq+
		0 0 : ? : 0;
		0 1 : ? : -;
		0 x : 0 : -;
		0 x : 1 : x;
		0 x : x : x;
		1 0 : ? : 0;
		1 1 : ? : 1;
		1 x : ? : x;
		x 0 : ? : 0;
		x 1 : 0 : x;
		x 1 : 1 : -;
		x 1 : x : x;
		x x : ? : x;
	endtable
endprimitive

`celldefine
module c2asym_1 (Q, A, B);
	output Q;
	input A, B;
	wire iq;

	c2asym_1_iq (iq, A, B);
	buf (Q, iq);

	// cell_rise and cell_fall of typ_1p20V_25C at 0.0966 ns input slew and 0.0234 pF load,
	// the largest over the timing groups of each input
	specify
		(A +=> Q) = (0.222, 0.222);
		(B +=> Q) = (0.234, 0.203);
	endspecify
endmodule
`endcelldefine
