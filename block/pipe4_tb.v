`timescale 1ns/1ps

module pipe4_tb;
	parameter SEED = 1;
	parameter CYCLES = 32;
	parameter STEP = 0.001;
	parameter STEPS = 600000;
	parameter RESET_STEPS = 2000;
	parameter QUIET_STEPS = 5000;

	// client waits in steps, each drawn afresh from 0 up to the limit: the gap before a request
	// and the delay from the token's acknowledge to the release
	parameter GAP_STEPS = 3000;
	parameter RELEASE_STEPS = 200;

	// a client that has released its request follows the other client's next request in this
	// share of cycles, 0 to 5, 50 or 500 steps after it, one of the three spreads at random
	parameter FOLLOW_PERCENT = 75;

	// a request that rises this close after the other, while the other is still high, is
	// counted as near-simultaneous
	parameter NEAR_STEPS = 500;

	// consumer delays in steps; the consumers are slower than the clients, so the pipeline
	// fills and both clients often wait on the arbiter together
	parameter ACK0_STEPS = 600;
	parameter ACK1_STEPS = 1300;

	localparam IDLE = 0, FOLLOW = 1, WAIT_GRANT = 2, WAIT_TOKEN = 3, HOLD = 4, WAIT_RELEASE = 5;

	reg [1:0] req;
	reg out_ack0, out_ack1, reset_b;
	wire [1:0] grant;
	wire in_ack, out_req;

	pipe4 dut (
		.req0(req[0]), .req1(req[1]), .grant0(grant[0]), .grant1(grant[1]),
		.in_ack(in_ack), .out_req(out_req), .out_ack0(out_ack0), .out_ack1(out_ack1),
		.reset_b(reset_b));

	initial $sdf_annotate(`SDF, dut);

	integer seed, step, sent, received, last_change, ack0_wait, ack1_wait, i, other;
	integer near, closest, distance;
	integer phase [0:1];
	integer wait_steps [0:1];
	integer cycles [0:1];
	real rise_time [0:1];
	reg [1:0] fallen;
	reg released, failed, done;

	// every port after reset
	wire [8:0] ports = {req, grant, in_ack, out_req, out_ack0, out_ack1, reset_b};

	function integer draw(input integer limit);
		draw = $unsigned($random(seed)) % (limit + 1);
	endfunction

	task raise(input integer k);
		begin
			req[k] = 1;
			phase[k] = WAIT_GRANT;
			rise_time[k] = $realtime;
			if (req[1 - k] === 1'b1 && $realtime - rise_time[1 - k] <= NEAR_STEPS * STEP) begin
				distance = $rtoi(($realtime - rise_time[1 - k]) * 1000.0 + 0.5);
				near = near + 1;
				if (closest < 0 || distance < closest)
					closest = distance;
			end
		end
	endtask

	task verdict_x;
		begin
			$display("pipe4_tb FAIL: X on a port at %.3f ns (req0 req1 grant0 grant1 in_ack out_req out_ack0 out_ack1 reset_b = %b%b%b%b%b%b%b%b%b), client cycles %0d and %0d, tokens sent %0d, received %0d",
				$realtime, req[0], req[1], grant[0], grant[1], in_ack, out_req, out_ack0, out_ack1, reset_b,
				cycles[0], cycles[1], sent, received);
			failed = 1;
		end
	endtask

	always @(ports)
		if (released && !failed && ^ports === 1'bx)
			verdict_x;

	always @(ports)
		last_change = step;

	// mutual exclusion, checked from time zero on every change of a grant
	always @(grant)
		if (grant === 2'b11 && !failed) begin
			$display("pipe4_tb FAIL: grant0 and grant1 both high at %.3f ns, client cycles %0d and %0d, tokens sent %0d, received %0d",
				$realtime, cycles[0], cycles[1], sent, received);
			failed = 1;
		end

	// two-phase handshake: every transition of in_ack is one token taken, of out_req one delivered
	always @(in_ack)
		if (released)
			sent = sent + 1;

	always @(out_req)
		if (released)
			received = received + 1;

	initial begin
		seed = SEED;
		{req, out_ack0, out_ack1, reset_b} = 5'b00000;
		{step, sent, received, last_change} = 0;
		{ack0_wait, ack1_wait, near} = 0;
		closest = -1;
		fallen = 2'b00;
		{released, failed, done} = 0;
		for (i = 0; i < 2; i = i + 1) begin
			phase[i] = IDLE;
			wait_steps[i] = draw(GAP_STEPS);
			cycles[i] = 0;
			rise_time[i] = 0.0;
		end

		#(RESET_STEPS * STEP) reset_b = 1;
		released = 1;

		for (step = 1; step <= STEPS && !failed && !done; step = step + 1) begin
			#(STEP);
			if (!failed && ^ports === 1'bx)
				verdict_x;

			// clients: four-phase on the arbiter, and each cycle two tokens into the pipeline
			for (i = 0; i < 2; i = i + 1) begin
				other = 1 - i;
				case (phase[i])
					IDLE:
						if (cycles[i] == CYCLES)
							;
						else if (wait_steps[i] > 0)
							wait_steps[i] = wait_steps[i] - 1;
						else begin
							raise(i);
							if (phase[other] == FOLLOW) begin
								case (draw(2))
									0: wait_steps[other] = draw(5);
									1: wait_steps[other] = draw(50);
									default: wait_steps[other] = draw(500);
								endcase
								phase[other] = IDLE;
								if (wait_steps[other] == 0)
									raise(other);
							end
						end

					// the token is the rise of in_ack after the grant, so a high left by the
					// other client's token must fall first
					WAIT_GRANT:
						if (grant[i] === 1'b1) begin
							phase[i] = WAIT_TOKEN;
							fallen[i] = in_ack === 1'b0;
						end
					WAIT_TOKEN:
						if (in_ack === 1'b0)
							fallen[i] = 1;
						else if (fallen[i] && in_ack === 1'b1) begin
							phase[i] = HOLD;
							wait_steps[i] = draw(RELEASE_STEPS);
						end
					HOLD:
						if (wait_steps[i] > 0)
							wait_steps[i] = wait_steps[i] - 1;
						else begin
							req[i] = 0;
							phase[i] = WAIT_RELEASE;
						end
					WAIT_RELEASE:
						if (grant[i] === 1'b0) begin
							cycles[i] = cycles[i] + 1;
							phase[i] = IDLE;
							wait_steps[i] = draw(GAP_STEPS);

							// follow only a client that will request again and follows no one
							if (draw(99) < FOLLOW_PERCENT && cycles[i] < CYCLES && phase[other] != FOLLOW
									&& cycles[other] + (phase[other] == IDLE ? 0 : 1) < CYCLES)
								phase[i] = FOLLOW;
						end
				endcase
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

			done = cycles[0] == CYCLES && cycles[1] == CYCLES && step - last_change >= QUIET_STEPS;
		end

		if (!failed) begin
			if (!done)
				$display("pipe4_tb FAIL: time-out after %0d steps, client cycles %0d and %0d, tokens sent %0d, received %0d",
					STEPS, cycles[0], cycles[1], sent, received);
			else if (sent != 4 * CYCLES)
				$display("pipe4_tb FAIL: client cycles %0d and %0d give %0d tokens, in_ack took %0d, out_req gave %0d",
					cycles[0], cycles[1], 4 * CYCLES, sent, received);
			else if (received != sent)
				$display("pipe4_tb FAIL: tokens sent %0d, received %0d", sent, received);
			else if (near == 0)
				$display("pipe4_tb FAIL: no near-simultaneous requests in client cycles %0d and %0d", cycles[0], cycles[1]);
			else
				$display("pipe4_tb PASS: client cycles %0d and %0d, %0d tokens sent and received, %0d near-simultaneous requests, the closest %0d ps apart, in %0d steps",
					cycles[0], cycles[1], sent, near, closest, step - 1);
		end
		$finish;
	end
endmodule
