// Testbench that passes tokens through muller4 and checks the half adder's sum and AND at each acknowledge.
`timescale 1ns / 1ps

module muller4_tb;
  reg R_IN, A_OUT, A_T, A_F, B_T, B_F;
  wire A_IN, R_OUT, Y_T, Y_F, S_T, S_F;
  integer failures, steps, quiet, token, received;
  reg a, b;

  muller4 dut (.R_IN(R_IN), .A_OUT(A_OUT), .A_T(A_T), .A_F(A_F), .B_T(B_T), .B_F(B_F),
    .A_IN(A_IN), .R_OUT(R_OUT), .Y_T(Y_T), .Y_F(Y_F), .S_T(S_T), .S_F(S_F));

  // RECEIVER
  // The right side answers each request after 1 ns and counts the tokens.
  always @(R_OUT) begin
    A_OUT <= #1 R_OUT;
    if (R_OUT === 1'b1)
      received = received + 1;
  end

  task report (input [8*40:1] name, input ok);
    begin
      if (ok)
        $display("pass %0s", name);
      else begin
        $display("FAIL %0s", name);
        failures = failures + 1;
      end
    end
  endtask

  task summary;
    $display("%0d tokens sent, %0d received, %0d failures", token, received, failures);
  endtask

  // Waits for A_IN to reach level in steps of 0.1 ns, at most 200 of them. A
  // handshake that does not complete ends the run, because the pipeline is
  // then stuck and every later check would read stale rails.
  task wait_ack (input [8*40:1] name, input level);
    begin
      steps = 0;
      while (A_IN !== level && steps < 200) begin
        #0.1;
        steps = steps + 1;
      end
      report(name, A_IN === level);
      if (A_IN !== level) begin
        summary;
        $finish;
      end
    end
  endtask

  // One four-phase token from the left with operands a and b. The outputs
  // are checked only when check is set.
  task send (input a, input b, input check);
    begin
      token = token + 1;
      A_T = a;
      A_F = !a;
      B_T = b;
      B_F = !b;
      R_IN = 1'b1;
      wait_ack("ack_rise", 1'b1);
      $display("token %0d a=%b b=%b Y_T=%b Y_F=%b S_T=%b S_F=%b%0s", token, a, b,
        Y_T, Y_F, S_T, S_F, check ? "" : " discarded");
      if (check) begin
        report("and", Y_T === (a & b) && Y_F === !(a & b));
        report("xor", S_T === (a ^ b) && S_F === !(a ^ b));
      end
      A_T = 1'b0;
      A_F = 1'b0;
      B_T = 1'b0;
      B_F = 1'b0;
      R_IN = 1'b0;
      wait_ack("ack_fall", 1'b0);
    end
  endtask

  initial begin
    failures = 0;
    token = 0;
    received = 0;
    R_IN = 1'b0;
    A_OUT = 1'b0;
    A_T = 1'b0;
    A_F = 1'b0;
    B_T = 1'b0;
    B_F = 1'b0;

    // POWER-UP STATE
    // The C-element and domino models hold x from time zero, and no input
    // sequence resolves C(0, x), so a power-up state is deposited instead.
    // It is the one that draining cannot clear: EN high, the XOR's true rail
    // evaluated and kept, Y null, so the join and A_IN stay low.
    $deposit(dut.C1, 1'b1);
    $deposit(dut.S_T, 1'b1);
    $deposit(dut.S_F, 1'b0);
    $deposit(dut.Y_T, 1'b0);
    $deposit(dut.Y_F, 1'b0);
    $deposit(dut.V, 1'b0);
    $deposit(dut.A_IN, 1'b0);
    $deposit(dut.C2, 1'b0);
    $deposit(dut.C3, 1'b0);
    $deposit(dut.R_OUT, 1'b0);

    // DRAIN
    // R_IN stays low until A_IN and R_OUT have both been low for 2 ns.
    steps = 0;
    quiet = 0;
    while (quiet < 20 && steps < 200) begin
      #0.1;
      steps = steps + 1;
      if (A_IN === 1'b0 && R_OUT === 1'b0)
        quiet = quiet + 1;
      else
        quiet = 0;
    end
    report("drained", quiet == 20);
    report("garbage_held", dut.C1 === 1'b1 && S_T === 1'b1 && S_F === 1'b0);

    // DISCARDED TOKEN
    // Its null phase precharges both domino cells.
    send(1'b1, 1'b1, 1'b0);
    report("precharged", dut.C1 === 1'b0 && Y_T === 1'b0 && Y_F === 1'b0
      && S_T === 1'b0 && S_F === 1'b0);

    // TOKENS
    repeat (4) begin
      {a, b} = 2'b00;
      repeat (4) begin
        send(a, b, 1'b1);
        {a, b} = {a, b} + 2'b01;
      end
    end

    // Lets the last token leave through the receiver.
    steps = 0;
    while (received < token && steps < 200) begin
      #0.1;
      steps = steps + 1;
    end
    #5;
    report("received", received == token);
    report("drained_end", R_OUT === 1'b0 && A_OUT === 1'b0);
    summary;
    $finish;
  end
endmodule
