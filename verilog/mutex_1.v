// written by python -m plmuller.views mutex_1
`timescale 1ns/1ps

primitive mutex_1_iw (iw, R1, R2);
	output iw;
	reg iw;
	input R1, R2;

	// a combination that can end at either level is written with next state x rather than
	// left out, which would also give x, so that the table covers every combination
	table
	// R1 R2 : iw : iw+
		0 0 : ? : -;
		0 1 : ? : 0;
		0 x : 0 : -;
		0 x : 1 : x;
		0 x : x : x;
		1 0 : ? : 1;
		1 1 : ? : -;
		1 x : 0 : x;
		1 x : 1 : -;
		1 x : x : x;
		x 0 : 0 : x;
		x 0 : 1 : -;
		x 0 : x : x;
		x 1 : 0 : -;
		x 1 : 1 : x;
		x 1 : x : x;
		x x : ? : x;
	endtable
endprimitive

`celldefine
module mutex_1 (G1, G2, R1, R2);
	output G1, G2;
	input R1, R2;
	wire iw;

	mutex_1_iw (iw, R1, R2);
	assign G1 = R1 & (~R2 | iw);
	assign G2 = R2 & (~R1 | ~iw);

	// cell_rise and cell_fall of typ_1p20V_25C at 0.0966 ns input slew and 0.0234 pF load,
	// the largest over the timing groups of each input
	specify
		(R1 +=> G1) = (0.376, 0.293);
		(R2 -=> G1) = (0.467, 0.467);
		(R1 -=> G2) = (0.462, 0.462);
		(R2 +=> G2) = (0.353, 0.277);
	endspecify
endmodule
`endcelldefine
