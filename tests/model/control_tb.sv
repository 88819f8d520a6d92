// Control pins of the analog model: PDI and HOLD force OUT low, unknown controls give an unknown OUT.
`timescale 1ns/1ps

module control_tb;
  real INP;
  real INN;
  logic [2:0] CODE_Q;
  logic [1:0] HYST_Q = 2'd0;
  logic PDI;
  logic HOLD;
  logic OUT;
  real IDD_UA;
  int failures = 0;

  thurcmp_analog_model dut (.*);

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("control failed: %s at %0t ps", what, $time);
    end
  endtask

  initial begin
    INN = 0.2;
    INP = 0.15;
    CODE_Q = 7;
    PDI = 0;
    HOLD = 0;
    #100;
    check(OUT === 1'b0, "OUT low with INP below INN");
    check(IDD_UA == 80.0, "supply of code 7");

    // DECISION
    INP = 0.21;
    #5;
    check(OUT === 1'b0, "OUT still low 5 ns after the step");
    #100;
    check(OUT === 1'b1, "OUT high after the delay");

    // HOLD
    HOLD = 1;
    #0.001;
    check(OUT === 1'b0, "OUT low at once under HOLD");
    HOLD = 0;
    #100;
    check(OUT === 1'b1, "OUT high again after HOLD");

    // A STEP BACK BEFORE THE DELAY ENDS
    INP = 0.19;
    #1;
    INP = 0.21;
    #100;
    check(OUT === 1'b1, "OUT stays high through a short dip");

    // POWER-DOWN
    PDI = 1;
    #0.001;
    check(OUT === 1'b0, "OUT low at once in power-down");
    check(IDD_UA == 0.01, "power-down supply");
    #100;
    check(OUT === 1'b0, "OUT stays low in power-down");
    CODE_Q = 2;
    PDI = 0;
    #0.001;
    check(IDD_UA == 30.0, "supply of code 2");
    #200;
    check(OUT === 1'b1, "OUT high after power-down ends");

    // UNKNOWN CONTROLS
    PDI = 1'bx;
    #0.001;
    check(OUT === 1'bx, "OUT unknown with PDI unknown");
    PDI = 1;
    CODE_Q = 3'bx;
    #0.001;
    check(OUT === 1'b0, "OUT low in power-down with the code unknown");

    $display("control failures = %0d", failures);
    $finish;
  end
endmodule
