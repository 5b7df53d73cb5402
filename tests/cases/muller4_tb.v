// Testbench that passes tokens through muller4 and checks the full adder's sum and carry at each acknowledge.
`timescale 1ns / 1ps

module muller4_tb;
  reg R_IN, A_OUT, A_T, A_F, B_T, B_F, C_T, C_F;
  wire A_IN, R_OUT, S_T, S_F, CO_T, CO_F;
  integer failures, steps, quiet, token, received;
  reg a, b, c, sum, carry;

  muller4 dut (.R_IN(R_IN), .A_OUT(A_OUT), .A_T(A_T), .A_F(A_F), .B_T(B_T), .B_F(B_F),
    .C_T(C_T), .C_F(C_F), .A_IN(A_IN), .R_OUT(R_OUT), .S_T(S_T), .S_F(S_F),
    .CO_T(CO_T), .CO_F(CO_F));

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

  // One four-phase token from the left with operands a, b and carry in c.
  // The operands return to null 2 ns before R_IN falls, while EN is still
  // high, so the held carry out can be seen apart from the raw carry.
  task send (input a, input b, input c, input check);
    begin
      token = token + 1;
      sum = a ^ b ^ c;
      carry = (a & b) | (a & c) | (b & c);
      A_T = a;
      A_F = !a;
      B_T = b;
      B_F = !b;
      C_T = c;
      C_F = !c;
      R_IN = 1'b1;
      wait_ack("ack_rise", 1'b1);
      $display("token %0d a=%b b=%b c=%b S_T=%b S_F=%b CO_T=%b CO_F=%b%0s", token, a, b, c,
        S_T, S_F, CO_T, CO_F, check ? "" : " discarded");
      if (check) begin
        report("sum", S_T === sum && S_F === !sum);
        report("carry", CO_T === carry && CO_F === !carry);
      end
      A_T = 1'b0;
      A_F = 1'b0;
      B_T = 1'b0;
      B_F = 1'b0;
      C_T = 1'b0;
      C_F = 1'b0;
      #2;
      if (check) begin
        report("raw_carry_null", dut.K_T === 1'b0 && dut.K_F === 1'b0);
        report("carry_held", dut.C1 === 1'b1 && CO_T === carry && CO_F === !carry
          && S_T === sum && S_F === !sum);
      end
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
    C_T = 1'b0;
    C_F = 1'b0;

    // POWER-UP STATE
    // The C-element and domino models hold x from time zero, and no input
    // sequence resolves C(0, x), so a power-up state is deposited instead.
    // It is one that draining cannot clear: EN high and the true rail of the
    // first XOR2 evaluated and kept. X is joined by nothing, so every
    // validity stays low, A_IN stays low and the drain ends with X held.
    $deposit(dut.C1, 1'b1);
    $deposit(dut.X_T, 1'b1);
    $deposit(dut.X_F, 1'b0);
    $deposit(dut.S_T, 1'b0);
    $deposit(dut.S_F, 1'b0);
    $deposit(dut.K_T, 1'b0);
    $deposit(dut.K_F, 1'b0);
    $deposit(dut.CO_T, 1'b0);
    $deposit(dut.CO_F, 1'b0);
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
    report("garbage_held", dut.C1 === 1'b1 && dut.X_T === 1'b1 && dut.X_F === 1'b0);

    // DISCARDED TOKEN
    // Its null phase precharges every domino cell.
    send(1'b0, 1'b0, 1'b0, 1'b0);
    report("precharged", dut.C1 === 1'b0 && dut.X_T === 1'b0 && dut.X_F === 1'b0
      && S_T === 1'b0 && S_F === 1'b0 && CO_T === 1'b0 && CO_F === 1'b0);

    // TOKENS
    // Every operand triple, twice
    repeat (2) begin
      {a, b, c} = 3'b000;
      repeat (8) begin
        send(a, b, c, 1'b1);
        {a, b, c} = {a, b, c} + 3'b001;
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
