// Reset test of the macro model: every flop starts unknown, and PD must make every output known.
`timescale 1ns/1ps

module thurcmp_reset_tb;

  localparam real PERIOD = 20.0;  // ns, 50 MHz

  real        INP = 0.25;
  real        INN = 0.2;
  logic       CLK = 1'b0;
  logic       PD;                 // unknown until asserted
  logic [2:0] CODE;               // unknown throughout
  logic [1:0] HYST;               // unknown throughout
  wire        OUT;
  wire        READY;
  real        IDD_UA;
  bit         clocked = 1'b0;
  int         unknowns = 0;

  thurcmp_model dut (
    .INP   (INP),
    .INN   (INN),
    .CLK   (CLK),
    .PD    (PD),
    .CODE  (CODE),
    .HYST  (HYST),
    .OUT   (OUT),
    .READY (READY),
    .IDD_UA(IDD_UA)
  );

  always #(PERIOD / 2) if (clocked) CLK = !CLK;

  // The outputs of the macro and those of the sequencer that drive the analog model.
  function automatic int count_unknowns();
    logic [8:0] outputs;
    int count = 0;
    outputs = {OUT, READY, dut.code_q, dut.hyst_q, dut.pdi, dut.hold};
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
        count++;
    return count;
  endfunction

  task automatic judge(input string what);
    int count = count_unknowns();
    if (count != 0)
      $display("%s: %0d unknown (OUT=%b READY=%b CODE_Q=%b HYST_Q=%b PDI=%b HOLD=%b)", what,
               count, OUT, READY, dut.code_q, dut.hyst_q, dut.pdi, dut.hold);
    unknowns += count;
  endtask

  initial begin
    // Without this the test would prove nothing, so it stops rather than reports zero.
    #1 if (count_unknowns() == 0)
      $fatal(1, "reset test: the outputs are known before PD is asserted");

    PD = 1'b1;
    #1 judge("PD asserted, CLK stopped low");

    clocked = 1'b1;
    repeat (5) @(posedge CLK);
    #1 judge("PD asserted, CLK running");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
