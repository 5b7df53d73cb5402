// Testbench that checks a domino cell's outputs keep their value after the inputs return to null.
`timescale 1ns / 1ps

module domino_hold_tb;
  reg A_T, A_F, B_T, B_F, EN;
  wire Y_T, Y_F;
  integer failures;

  // DRXOR2 selects the XOR, and the AND is the default.
`ifdef DRXOR2
  DRXOR2_DOM_X1 dut (.A_T(A_T), .A_F(A_F), .B_T(B_T), .B_F(B_F), .EN(EN),
    .Y_T(Y_T), .Y_F(Y_F));
`else
  DRAND2_DOM_X1 dut (.A_T(A_T), .A_F(A_F), .B_T(B_T), .B_F(B_F), .EN(EN),
    .Y_T(Y_T), .Y_F(Y_F));
`endif

  // Each step waits 2 ns, several times the slowest specify delay, before it
  // samples the outputs.
  task check (input [8*24:1] name, input true_rail, input false_rail);
    begin
      #2;
      if (Y_T === true_rail && Y_F === false_rail)
        $display("pass %0s Y_T=%b Y_F=%b", name, Y_T, Y_F);
      else begin
        $display("FAIL %0s Y_T=%b Y_F=%b expected %b %b", name, Y_T, Y_F,
          true_rail, false_rail);
        failures = failures + 1;
      end
    end
  endtask

  task drive (input a_t, input a_f, input b_t, input b_f);
    begin
      A_T = a_t;
      A_F = a_f;
      B_T = b_t;
      B_F = b_f;
    end
  endtask

  // One evaluation from precharge: enable, set the inputs, release them with
  // EN still high, then precharge again.
  task cycle (input [8*16:1] rail, input a_t, input a_f, input b_t, input b_f,
      input true_rail, input false_rail);
    begin
      EN = 1'b1;
      check({rail, ".enable"}, 1'b0, 1'b0);
      drive(a_t, a_f, b_t, b_f);
      check({rail, ".evaluate"}, true_rail, false_rail);
      drive(1'b0, 1'b0, 1'b0, 1'b0);
      check({rail, ".hold"}, true_rail, false_rail);
      EN = 1'b0;
      check({rail, ".precharge"}, 1'b0, 1'b0);
    end
  endtask

  initial begin
    failures = 0;

    // PRECHARGE FROM POWER-UP
    EN = 1'b0;
    drive(1'b0, 1'b0, 1'b0, 1'b0);
    check("start.precharge", 1'b0, 1'b0);

`ifdef DRXOR2
    // TRUE RAIL
    cycle("true_tf", 1'b1, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0);
    cycle("true_ft", 1'b0, 1'b1, 1'b1, 1'b0, 1'b1, 1'b0);
    cycle("true_a", 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);

    // FALSE RAIL
    cycle("false_tt", 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 1'b1);
    cycle("false_ff", 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1);
    cycle("false_b", 1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0);
`else
    // TRUE RAIL
    cycle("true", 1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0);
    cycle("true_a", 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);

    // FALSE RAIL
    cycle("false_a", 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1);
    cycle("false_b", 1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1);
    cycle("false_ab", 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1);
`endif

    // INPUTS BEFORE EN
`ifdef DRXOR2
    drive(1'b1, 1'b0, 1'b0, 1'b1);
`else
    drive(1'b1, 1'b0, 1'b1, 1'b0);
`endif
    check("early.set", 1'b0, 1'b0);
    EN = 1'b1;
    check("early.evaluate", 1'b1, 1'b0);
    drive(1'b0, 1'b0, 1'b0, 1'b0);
    check("early.hold", 1'b1, 1'b0);
    EN = 1'b0;
    check("early.precharge", 1'b0, 1'b0);

    $display("%0d failures", failures);
    $finish(0);
  end
endmodule
