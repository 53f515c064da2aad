// Deliberate test bug: a pipe4 whose arbiter grants every request as it comes, so both grants
// are high together once both clients request, and whose pipeline never takes a token.
`timescale 1ns/1ps

module pipe4 (req0, req1, grant0, grant1, in_ack, out_req, out_ack0, out_ack1, reset_b);
	input req0, req1;
	output grant0, grant1;
	output in_ack;
	output out_req;
	input out_ack0, out_ack1;
	input reset_b;

	assign grant0 = req0;
	assign grant1 = req1;
	assign in_ack = 1'b0;
	assign out_req = 1'b0;
endmodule
