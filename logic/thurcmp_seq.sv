// Wake-up sequencer that releases the comparator from power-down and times its settling.
module thurcmp_seq (
  input  logic       CLK,
  input  logic       PD,
  input  logic [2:0] CODE,
  input  logic [1:0] HYST,
  output logic [2:0] CODE_Q,
  output logic [1:0] HYST_Q,
  output logic       PDI,
  output logic       HOLD,
  output logic       READY
);

  // The core runs from VDDC behind a PMOS header that is off while PD is high (see
  // spice/thurcmp_seq.spice). The header is not modelled here, so both parts share one supply in
  // simulation and an unpowered core is represented by forcing its outputs.
  wire       gated_clock;
  wire       running;      // second synchroniser stage, releases the core
  wire [2:0] core_code;
  wire [1:0] core_hyst;
  wire       core_ready;
  wire       core_same;

  thurcmp_seq_always always_on (
    .CODE_Q    (CODE_Q),
    .HYST_Q    (HYST_Q),
    .PDI       (PDI),
    .HOLD      (HOLD),
    .READY     (READY),
    .GCLK      (gated_clock),
    .RUNNING   (running),
    .CLK       (CLK),
    .PD        (PD),
    .CORE_CODE (core_code),
    .CORE_HYST (core_hyst),
    .CORE_READY(core_ready),
    .CORE_SAME (core_same)
  );

  thurcmp_seq_core core (
    .CODE_Q (core_code),
    .HYST_Q (core_hyst),
    .READY  (core_ready),
    .SAME   (core_same),
    .CLK    (gated_clock),
    .RESET_B(running),
    .CODE   (CODE),
    .HYST   (HYST)
  );

endmodule
