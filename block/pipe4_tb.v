`timescale 1ns/1ps

module pipe4_tb;
	parameter TOKENS = 24;
	parameter STEP = 0.01;
	parameter STEPS = 20000;
	parameter RESET_STEPS = 200;
	parameter QUIET_STEPS = 500;

	// environment delays in steps; the consumers are slower than the producer, so
	// the pipeline fills and every stage waits on its successor
	parameter SEND_STEPS = 20;
	parameter ACK0_STEPS = 60;
	parameter ACK1_STEPS = 130;

	reg in_req, out_ack0, out_ack1, reset_b;
	wire in_ack, out_req;

	pipe4 dut (
		.in_req(in_req), .in_ack(in_ack),
		.out_req(out_req), .out_ack0(out_ack0), .out_ack1(out_ack1),
		.reset_b(reset_b));

	initial $sdf_annotate(`SDF, dut);

	integer step, sent, received, last_change, send_wait, ack0_wait, ack1_wait;
	reg released, failed, done;

	// every port after reset
	wire [5:0] ports = {in_req, in_ack, out_req, out_ack0, out_ack1, reset_b};

	task verdict_x;
		begin
			$display("pipe4_tb FAIL: X on a port at step %0d (in_req in_ack out_req out_ack0 out_ack1 reset_b = %b), tokens sent %0d, received %0d",
				step, ports, sent, received);
			failed = 1;
		end
	endtask

	always @(ports)
		if (released && !failed && ^ports === 1'bx)
			verdict_x;

	always @(ports)
		last_change = step;

	// two-phase handshake: every transition of out_req is one token
	always @(out_req)
		if (released)
			received = received + 1;

	initial begin
		{in_req, out_ack0, out_ack1, reset_b} = 4'b0000;
		{step, sent, received, last_change} = 0;
		{send_wait, ack0_wait, ack1_wait} = 0;
		{released, failed, done} = 0;

		#(RESET_STEPS * STEP) reset_b = 1;
		released = 1;

		for (step = 1; step <= STEPS && !failed && !done; step = step + 1) begin
			#(STEP);
			if (!failed && ^ports === 1'bx)
				verdict_x;

			// producer: the next token a fixed delay after the last is taken
			if (in_ack !== in_req || sent == TOKENS)
				send_wait = 0;
			else if (send_wait < SEND_STEPS)
				send_wait = send_wait + 1;
			else begin
				in_req = !in_req;
				sent = sent + 1;
				send_wait = 0;
			end

			// consumers: each takes a token a fixed delay after it arrives
			if (out_ack0 === out_req)
				ack0_wait = 0;
			else if (ack0_wait < ACK0_STEPS)
				ack0_wait = ack0_wait + 1;
			else begin
				out_ack0 = out_req;
				ack0_wait = 0;
			end
			if (out_ack1 === out_req)
				ack1_wait = 0;
			else if (ack1_wait < ACK1_STEPS)
				ack1_wait = ack1_wait + 1;
			else begin
				out_ack1 = out_req;
				ack1_wait = 0;
			end

			done = sent == TOKENS && step - last_change >= QUIET_STEPS;
		end

		if (!failed) begin
			if (!done)
				$display("pipe4_tb FAIL: time-out after %0d steps, tokens sent %0d, received %0d", STEPS, sent, received);
			else if (received != sent)
				$display("pipe4_tb FAIL: tokens sent %0d, received %0d", sent, received);
			else
				$display("pipe4_tb PASS: %0d tokens sent and received in %0d steps", sent, step - 1);
		end
		$finish;
	end
endmodule
