// Testbench that passes tokens through muller4 and checks the dual-rail AND at each acknowledge.
`timescale 1ns / 1ps

module muller4_tb;
  reg R_IN, A_OUT, A_T, A_F, B_T, B_F;
  wire A_IN, R_OUT, Y_T, Y_F;
  integer failures, steps, token, received;
  reg a, b;

  muller4 dut (.R_IN(R_IN), .A_OUT(A_OUT), .A_T(A_T), .A_F(A_F), .B_T(B_T), .B_F(B_F),
    .A_IN(A_IN), .R_OUT(R_OUT), .Y_T(Y_T), .Y_F(Y_F));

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

  // Waits for A_IN to reach level in steps of 0.1 ns, at most 200 of them.
  task wait_ack (input level);
    begin
      steps = 0;
      while (A_IN !== level && steps < 200) begin
        #0.1;
        steps = steps + 1;
      end
    end
  endtask

  // One four-phase token from the left with operands a and b.
  task send (input a, input b);
    begin
      A_T = a;
      A_F = !a;
      B_T = b;
      B_F = !b;
      R_IN = 1'b1;
      wait_ack(1'b1);
      report("ack_rise", A_IN === 1'b1);
      $display("token %0d a=%b b=%b Y_T=%b Y_F=%b", token, a, b, Y_T, Y_F);
      report("and", Y_T === (a & b) && Y_F === !(a & b));
      A_T = 1'b0;
      A_F = 1'b0;
      B_T = 1'b0;
      B_F = 1'b0;
      R_IN = 1'b0;
      wait_ack(1'b0);
      report("ack_fall", A_IN === 1'b0);
      token = token + 1;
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

    // DRAINED START
    // The block has no reset and is started by draining it. The C-element
    // UDPs hold x from time zero and no input sequence resolves C(0, x), so
    // the drained state is deposited on each C-element output instead.
    $deposit(dut.C1, 1'b0);
    $deposit(dut.C2, 1'b0);
    $deposit(dut.C3, 1'b0);
    $deposit(dut.R_OUT, 1'b0);
    #5;
    report("drained", dut.C1 === 1'b0 && dut.A_IN === 1'b0 && dut.C2 === 1'b0
      && dut.C3 === 1'b0 && R_OUT === 1'b0 && Y_T === 1'b0 && Y_F === 1'b0);

    // TOKENS
    repeat (4) begin
      {a, b} = 2'b00;
      repeat (4) begin
        send(a, b);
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
    $display("%0d tokens sent, %0d received, %0d failures", token, received, failures);
    $finish;
  end
endmodule
