// Always-on part of the wake-up sequencer, which stays on VDD while the core is switched off.
module thurcmp_seq_always (
  output logic [2:0] CODE_Q,
  output logic [1:0] HYST_Q,
  output logic       PDI,
  output logic       HOLD,
  output logic       READY,
  output logic       GCLK,
  output logic       RUNNING,
  input  logic       CLK,
  input  logic       PD,
  input  logic [2:0] CORE_CODE,
  input  logic [1:0] CORE_HYST,
  input  logic       CORE_READY,
  input  logic       CORE_SAME     // CODE and HYST equal the core CODE_Q and HYST_Q
);

  logic parked_clock;
  logic clock_enable;
  logic falling_clock;
  logic release_b;                 // first synchroniser stage reset, low while PD is high
  logic awake;                     // first synchroniser stage
  logic running_buffered;          // RUNNING for the CODE_Q and HYST_Q clamps
  logic high;

  // CLOCK GATE
  // CLK is ORed with PD rather than ANDed with its inverse. The gate input is then parked high
  // in power-down, and a release while CLK is high makes no extra rising edge.
  sg13g2_or2_1 clock_park (
    .X(parked_clock),
    .A(CLK),
    .B(PD)
  );

  sg13g2_lgcp_1 clock_gate (
    .GCLK(GCLK),
    .CLK (parked_clock),
    .GATE(clock_enable)
  );

  // The gate stays open until the core is released and then until it holds READY for the
  // current code and hysteresis setting.
  sg13g2_nand3_1 enable_clamp (
    .Y(clock_enable),
    .A(CORE_READY),
    .B(CORE_SAME),
    .C(RUNNING)
  );

  // SYNCHRONISER
  sg13g2_inv_1 release_invert (
    .Y(release_b),
    .A(PD)
  );

  sg13g2_tiehi awake_tie (
    .L_HI(high)
  );

  sg13g2_dfrbp_1 awake_stage (
    .Q      (awake),
    .Q_N    (PDI),
    .CLK    (GCLK),
    .D      (high),
    .RESET_B(release_b)
  );

  // The second stage samples on the falling edge. The core reset is then released in the middle
  // of the low phase, well clear of its recovery and removal windows, and the first core edge is
  // the rising edge after PDI falls.
  // The second stage is reset by the first rather than by PD. At ff_hot, PD pulses of 0.1 ns on a
  // rising CLK edge and 15 ns after one reset the first stage alone while the clock was gated:
  // PDI stayed high and the analog part off with READY still high. Now the pair always restarts
  // together. At a normal release the second stage still first samples on the falling edge after
  // the first stage sets, so the count is unchanged.
  sg13g2_inv_1 clock_invert (
    .Y(falling_clock),
    .A(GCLK)
  );

  sg13g2_dfrbpq_1 running_stage (
    .Q      (RUNNING),
    .CLK    (falling_clock),
    .D      (awake),
    .RESET_B(awake)
  );

  // CLAMPS
  // Every core output enters a NAND stack together with RUNNING. While RUNNING is low its NMOS
  // blocks the pull-down, so a floating or half-powered core output can neither change an output
  // nor draw a crowbar current.
  // The clamps of CODE_Q and HYST_Q take RUNNING through a buffer. On RUNNING itself they would
  // make nine loads, over the Liberty fanout limit of 8, and the flow cannot buffer pins of cells
  // that it must keep as written.
  sg13g2_buf_1 running_buffer (
    .X(running_buffered),
    .A(RUNNING)
  );

  sg13g2_and2_1 code_clamp0 (
    .X(CODE_Q[0]),
    .A(CORE_CODE[0]),
    .B(running_buffered)
  );

  sg13g2_and2_1 code_clamp1 (
    .X(CODE_Q[1]),
    .A(CORE_CODE[1]),
    .B(running_buffered)
  );

  sg13g2_and2_1 code_clamp2 (
    .X(CODE_Q[2]),
    .A(CORE_CODE[2]),
    .B(running_buffered)
  );

  sg13g2_and2_1 hyst_clamp0 (
    .X(HYST_Q[0]),
    .A(CORE_HYST[0]),
    .B(running_buffered)
  );

  sg13g2_and2_1 hyst_clamp1 (
    .X(HYST_Q[1]),
    .A(CORE_HYST[1]),
    .B(running_buffered)
  );

  // READY follows RUNNING alone. With the inverted PD as a third input, a 0.3 ns PD pulse at
  // ss_hot let READY rise again for a moment while RUNNING was still being reset. While VDD
  // ramps, the PD-driven pull-down on the READY pin holds it low instead.
  sg13g2_and2_1 ready_clamp (
    .X(READY),
    .A(CORE_READY),
    .B(RUNNING)
  );

  // HOLD takes the first synchroniser stage rather than the inverted PD. A PD pulse that resets
  // the first stage powers the analog part down through PDI, but RUNNING falls only about 1 ns
  // after PD rises at ss_cold, through the second stage's reset. The first stage stays low from
  // its reset until RUNNING has fallen and the gated clock sets it again, so HOLD rises with PDI
  // and stays high. The inverted PD would release HOLD as soon as a short pulse ends, before OUT2
  // is clamped high, and the output stage would lift OUT again. A pulse too short to reset the
  // first stage moves neither PDI nor HOLD.
  sg13g2_nand3_1 hold_clamp (
    .Y(HOLD),
    .A(CORE_READY),
    .B(RUNNING),
    .C(awake)
  );

endmodule
