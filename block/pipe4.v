module pipe4 (req0, req1, grant0, grant1, in_ack, out_req, out_ack0, out_ack1, reset_b);
	input req0, req1;
	output grant0, grant1;
	output in_ack;
	output out_req;
	input out_ack0, out_ack1;
	input reset_b;

	wire taken, req, ack0, ack1, ack, reset;
	wire [1:0] client;
	wire [1:0] grant;
	wire [1:0] gated;
	wire [3:0] request;
	wire [3:0] ready;

	// port buffers
	sg13g2_buf_1 req0_buffer (.A(req0), .X(client[0]));
	sg13g2_buf_1 req1_buffer (.A(req1), .X(client[1]));
	sg13g2_buf_1 out_ack0_buffer (.A(out_ack0), .X(ack0));
	sg13g2_buf_1 out_ack1_buffer (.A(out_ack1), .X(ack1));
	sg13g2_buf_1 reset_buffer (.A(reset_b), .X(reset));
	sg13g2_buf_1 grant0_buffer (.A(grant[0]), .X(grant0));
	sg13g2_buf_1 grant1_buffer (.A(grant[1]), .X(grant1));
	sg13g2_buf_1 in_ack_buffer (.A(request[0]), .X(in_ack));
	sg13g2_buf_1 out_req_buffer (.A(request[3]), .X(out_req));

	// the two clients arbitrated
	mutex_1 arbiter (.R1(client[0]), .R2(client[1]), .G1(grant[0]), .G2(grant[1]));

	// each grant gated before the merge, because the arbiter moves the grant from one client to
	// the other in about one gate delay, too short a gap in an OR of the grants for req to fall
	sg13g2_inv_1 taken_inverter (.A(request[0]), .Y(taken));
	c2asym_1 request_gate0 (.A(taken), .B(grant[0]), .Q(gated[0]));
	c2asym_1 request_gate1 (.A(taken), .B(grant[1]), .Q(gated[1]));
	sg13g2_or2_1 request_merge (.A(gated[0]), .B(gated[1]), .X(req));

	// stages
	c2r_1 stage0 (.A(req), .B(ready[0]), .RESET_B(reset), .Q(request[0]));
	c2r_1 stage1 (.A(request[0]), .B(ready[1]), .RESET_B(reset), .Q(request[1]));
	c2r_1 stage2 (.A(request[1]), .B(ready[2]), .RESET_B(reset), .Q(request[2]));
	c2r_1 stage3 (.A(request[2]), .B(ready[3]), .RESET_B(reset), .Q(request[3]));

	// acknowledges
	sg13g2_inv_1 ready_inverter0 (.A(request[1]), .Y(ready[0]));
	sg13g2_inv_1 ready_inverter1 (.A(request[2]), .Y(ready[1]));
	sg13g2_inv_1 ready_inverter2 (.A(request[3]), .Y(ready[2]));
	sg13g2_inv_1 ready_inverter3 (.A(ack), .Y(ready[3]));

	// the two consumers' acknowledges joined
	c2_1 ack_join (.A(ack0), .B(ack1), .Q(ack));
endmodule
