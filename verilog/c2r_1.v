// written by python -m plmuller.views c2r_1
`timescale 1ns/1ps

primitive c2r_1_iq (iq, A, B, RESET_B);
	output iq;
	reg iq;
	input A, B, RESET_B;

	// a combination that can end at either level is written with next state x rather than
	// left out, which would also give x, so that the table covers every combination
	table
	// A B RESET_B : iq : iq+
		0 0 0 : ? : 0;
		0 0 1 : ? : 0;
		0 0 x : ? : 0;
		0 1 0 : ? : 0;
		0 1 1 : ? : -;
		0 1 x : 0 : -;
		0 1 x : 1 : x;
		0 1 x : x : x;
		0 x 0 : ? : 0;
		0 x 1 : 0 : -;
		0 x 1 : 1 : x;
		0 x 1 : x : x;
		0 x x : 0 : -;
		0 x x : 1 : x;
		0 x x : x : x;
		1 0 0 : ? : 0;
		1 0 1 : ? : -;
		1 0 x : 0 : -;
		1 0 x : 1 : x;
		1 0 x : x : x;
		1 1 0 : ? : 0;
		1 1 1 : ? : 1;
		1 1 x : ? : x;
		1 x 0 : ? : 0;
		1 x 1 : 0 : x;
		1 x 1 : 1 : -;
		1 x 1 : x : x;
		1 x x : ? : x;
		x 0 0 : ? : 0;
		x 0 1 : 0 : -;
		x 0 1 : 1 : x;
		x 0 1 : x : x;
		x 0 x : 0 : -;
		x 0 x : 1 : x;
		x 0 x : x : x;
		x 1 0 : ? : 0;
		x 1 1 : 0 : x;
		x 1 1 : 1 : -;
		x 1 1 : x : x;
		x 1 x : ? : x;
		x x 0 : ? : 0;
		x x 1 : ? : x;
		x x x : ? : x;
	endtable
endprimitive

`celldefine
module c2r_1 (Q, A, B, RESET_B);
	output Q;
	input A, B, RESET_B;
	wire iq;

	c2r_1_iq (iq, A, B, RESET_B);
	buf (Q, iq);

	// cell_rise and cell_fall of typ_1p20V_25C at 0.0966 ns input slew and 0.0234 pF load,
	// the largest over the timing groups of each input
	specify
		(A +=> Q) = (0.280, 0.261);
		(B +=> Q) = (0.278, 0.271);
		(RESET_B +=> Q) = (0.282, 0.198);
	endspecify
endmodule
`endcelldefine
