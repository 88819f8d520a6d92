// Behavioural model of the thurcmp macro: the RTL sequencer around the analog model.
`timescale 1ns/1ps

module thurcmp_model (
  input  real        INP,
  input  real        INN,
  input  logic       CLK,
  input  logic       PD,
  input  logic [2:0] CODE,
  input  logic [1:0] HYST,
  output logic       OUT,
  output logic       READY,
  output real        IDD_UA    // analog path and IREF; the sequencer is not included
);

  wire [2:0] code_q;
  wire [1:0] hyst_q;
  wire       pdi;
  wire       hold;

  thurcmp_seq sequencer (
    .CLK   (CLK),
    .PD    (PD),
    .CODE  (CODE),
    .HYST  (HYST),
    .CODE_Q(code_q),
    .HYST_Q(hyst_q),
    .PDI   (pdi),
    .HOLD  (hold),
    .READY (READY)
  );

  thurcmp_analog_model analog (
    .INP   (INP),
    .INN   (INN),
    .CODE_Q(code_q),
    .HYST_Q(hyst_q),
    .PDI   (pdi),
    .HOLD  (hold),
    .OUT   (OUT),
    .IDD_UA(IDD_UA)
  );

endmodule
