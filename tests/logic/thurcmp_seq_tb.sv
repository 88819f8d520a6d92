// Self-checking testbench of the wake-up sequencer, for the RTL and the gate netlist.
`timescale 1ns/10ps

module thurcmp_seq_tb;
  import thurcmp_seq_pkg::*;

  localparam int PERIOD = 20;   // ns, 50 MHz
  localparam int TIMEOUT = 80;  // edges

  logic       CLK = 1'b0;
  logic       PD;
  logic [2:0] CODE = 3'd0;
  logic [1:0] HYST = 2'd0;
  wire  [2:0] CODE_Q;
  wire  [1:0] HYST_Q;
  wire        PDI;
  wire        HOLD;
  wire        READY;

  int passed = 0;
  int failed = 0;
  int edges = 0;
  int parked_moves = 0;
  int parked_output_moves = 0;
  int unsafe_moments = 0;
  bit parked = 1'b0;
  bit guarded = 1'b0;
  logic [2:0] wrong_code;
  logic [1:0] wrong_hyst;

  thurcmp_seq dut (
    .CLK   (CLK),
    .PD    (PD),
    .CODE  (CODE),
    .HYST  (HYST),
    .CODE_Q(CODE_Q),
    .HYST_Q(HYST_Q),
    .PDI   (PDI),
    .HOLD  (HOLD),
    .READY (READY)
  );

  // CLOCK
  always #(PERIOD / 2) CLK = !CLK;

  always @(posedge CLK) edges++;

  // POWER-DOWN MONITORS
  // Watching starts 1 ns after PD rises, because the gate may still pass the edge of PD itself.
  always @(dut.gated_clock)
    if (parked)
      parked_moves++;

  always @(CODE_Q or HYST_Q or PDI or HOLD or READY)
    if (parked)
      parked_output_moves++;

  always @(PD)
    if (PD) begin
      #1 parked = PD;
    end else begin
      parked = 1'b0;
    end

  // RELEASE MONITOR
  // Until the second stage releases the core, HOLD, READY, CODE_Q and HYST_Q must stay parked,
  // and PDI too while PD is high. A change is judged 10 ps later, once the zero-delay models have
  // settled.
  function automatic bit safe();
    return HOLD === 1'b1 && READY === 1'b0 && CODE_Q === 3'd0 && HYST_Q === 2'd0 &&
           (PD !== 1'b1 || PDI === 1'b1);
  endfunction

  always @(CODE_Q or HYST_Q or PDI or HOLD or READY or PD or dut.running)
    if (guarded) begin
      #0.01;
      if (dut.running !== 1'b1 && !safe()) begin
        unsafe_moments++;
        $display("unsafe at %t: PD=%b PDI=%b HOLD=%b READY=%b CODE_Q=%b HYST_Q=%b", $realtime,
                 PD, PDI, HOLD, READY, CODE_Q, HYST_Q);
      end
    end

  // The core leaves reset with its registers cleared, whatever it held before power-down.
  always @(posedge dut.running)
    if (guarded) begin
      #0.01;
      check(CODE_Q === 3'd0 && HYST_Q === 2'd0 && READY === 1'b0,
            $sformatf("core released with CODE_Q=%b HYST_Q=%b READY=%b", CODE_Q, HYST_Q, READY));
    end

  // HELPERS
  function automatic int wake(input logic [2:0] code);
    return WAKE_CYCLES[8*code +: 8];
  endfunction

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  task automatic check_parked(input string what);
    check(PDI === 1'b1 && HOLD === 1'b1 && READY === 1'b0 && CODE_Q === 3'd0 && HYST_Q === 2'd0,
          $sformatf("%s: PDI=%b HOLD=%b READY=%b CODE_Q=%b HYST_Q=%b", what, PDI, HOLD, READY,
                    CODE_Q, HYST_Q));
  endtask

  // Samples 1 ns after each rising edge and returns the edge, counted from launch, at which
  // PDI is first low and READY first high. HOLD must mirror READY throughout.
  task automatic watch(input int launch, output int pdi_edge, output int ready_edge);
    bit mirrored = 1'b1;
    pdi_edge = -1;
    ready_edge = -1;
    while (ready_edge < 0 && edges < launch + TIMEOUT) begin
      @(posedge CLK);
      #1;
      if (pdi_edge < 0 && PDI === 1'b0)
        pdi_edge = edges - launch;
      if (READY === 1'b1)
        ready_edge = edges - launch;
      if (HOLD !== !READY)
        mirrored = 1'b0;
    end
    check(mirrored, "HOLD is the inverse of READY");
  endtask

  task automatic power_down(input logic [2:0] code, input logic [1:0] hyst = 2'd0);
    @(posedge CLK);
    #7 PD = 1'b1;
    #1 check_parked("outputs parked after PD");
    CODE = code;
    HYST = hyst;
    repeat (4) @(posedge CLK);
  endtask

  // Releases PD at the given delay after a rising edge and checks the edges to PDI and READY.
  task automatic release_at(input int delay, input int slack, input string what);
    int launch;
    int pdi_edge;
    int ready_edge;
    @(posedge CLK);
    #(delay) PD = 1'b0;
    launch = edges;
    watch(launch, pdi_edge, ready_edge);
    check(pdi_edge >= 1 && pdi_edge <= 1 + slack,
          $sformatf("%s code %0d: PDI fell at edge %0d", what, CODE, pdi_edge));
    check(ready_edge >= 2 + wake(CODE) && ready_edge <= 2 + wake(CODE) + slack,
          $sformatf("%s code %0d hyst %0d: READY rose at edge %0d, expected %0d", what, CODE,
                    HYST, ready_edge, 2 + wake(CODE)));
    check(CODE_Q === CODE && HYST_Q === HYST,
          $sformatf("%s code %0d hyst %0d: CODE_Q=%b HYST_Q=%b", what, CODE, HYST, CODE_Q,
                    HYST_Q));
  endtask

  // Changes CODE and HYST just after a rising edge while awake and checks the restart. A change
  // of HYST alone restarts the count of the present code exactly as a code change does.
  task automatic change_setting(input logic [2:0] code, input logic [1:0] hyst,
                                input string what);
    int launch;
    int pdi_edge;
    int ready_edge;
    @(posedge CLK);
    #1;
    CODE = code;
    HYST = hyst;
    launch = edges;
    @(posedge CLK);
    #1 check(READY === 1'b0 && HOLD === 1'b1 && CODE_Q === code && HYST_Q === hyst,
             $sformatf("%s: READY=%b HOLD=%b CODE_Q=%b HYST_Q=%b after the loading edge", what,
                       READY, HOLD, CODE_Q, HYST_Q));
    watch(launch, pdi_edge, ready_edge);
    check(ready_edge == 1 + wake(code),
          $sformatf("%s: READY rose at edge %0d, expected %0d", what, ready_edge,
                    1 + wake(code)));
  endtask

  task automatic change_code(input logic [2:0] code, input string what);
    change_setting(code, HYST, what);
  endtask

  task automatic change_hyst(input logic [1:0] hyst, input string what);
    change_setting(CODE, hyst, $sformatf("%s at code %0d", what, CODE));
  endtask

  // Drives the core outputs unknown and then wrong while PD is high and until just before the
  // release, as an unpowered or freshly powered core may. The header is not modelled, so this
  // stands in for the core supply.
  task automatic release_wrong_core(input logic [2:0] code, input logic [1:0] hyst);
    int launch;
    int pdi_edge;
    int ready_edge;
    power_down(code, hyst);
    force dut.core_code = 3'bxxx;
    force dut.core_hyst = 2'bxx;
    force dut.core_ready = 1'bx;
    force dut.core_same = 1'bx;
    repeat (2) @(posedge CLK);
    #1 check_parked("outputs parked with the core unknown");
    wrong_code = ~code;
    wrong_hyst = ~hyst;
    force dut.core_code = wrong_code;
    force dut.core_hyst = wrong_hyst;
    force dut.core_ready = 1'b1;
    force dut.core_same = 1'b1;
    repeat (2) @(posedge CLK);
    #1 check_parked("outputs parked with the core wrong");
    PD = 1'b0;
    launch = edges;
    @(posedge CLK);
    #(PERIOD / 4);
    check(PDI === 1'b0 && dut.running === 1'b0 && HOLD === 1'b1 && READY === 1'b0 &&
          CODE_Q === 3'd0 && HYST_Q === 2'd0,
          $sformatf({"wrong core code %0d before the release: ",
                     "PDI=%b RUNNING=%b HOLD=%b READY=%b CODE_Q=%b HYST_Q=%b"},
                    code, PDI, dut.running, HOLD, READY, CODE_Q, HYST_Q));
    release dut.core_code;
    release dut.core_hyst;
    release dut.core_ready;
    release dut.core_same;
    watch(launch + 1, pdi_edge, ready_edge);
    check(ready_edge + 1 == 2 + wake(code),
          $sformatf("wrong core code %0d: READY rose at edge %0d, expected %0d", code,
                    ready_edge + 1, 2 + wake(code)));
    check(CODE_Q === code && HYST_Q === hyst,
          $sformatf("wrong core code %0d: CODE_Q=%b HYST_Q=%b", code, CODE_Q, HYST_Q));
  endtask

  task automatic check_idle(input string what);
    int moves = 0;
    repeat (5) begin
      @(posedge CLK);
      #1 if (dut.gated_clock !== 1'b0)
        moves++;
    end
    check(moves == 0 && READY === 1'b1, $sformatf("%s: gated clock high %0d times", what, moves));
  endtask

  // SEQUENCE
  initial begin
    int launch;
    int pdi_edge;
    int ready_edge;

    $timeformat(-9, 1, " ns", 0);

    // power-up
    // PD starts unknown, so its first rise resets the flops of the RTL as well.
    #1 PD = 1'b1;
    repeat (5) @(posedge CLK);
    // Icarus gets $isunknown wrong on a concatenation of nets, so the XOR reduction is used.
    #1 check((^{CODE_Q, HYST_Q, PDI, HOLD, READY}) !== 1'bx,
             $sformatf("outputs known in power-down: %b %b %b %b %b", CODE_Q, HYST_Q, PDI, HOLD,
                       READY));
    check_parked("outputs parked at power-up");
    guarded = 1'b1;

    // register release at every code, without and with the widest hysteresis
    for (int hyst = 0; hyst < 4; hyst += 3)
      for (int code = 0; code < 8; code++) begin
        power_down(code, hyst);
        release_at(1, 0, "register release");
        check_idle($sformatf("code %0d hyst %0d awake", code, hyst));
      end

    // code changes while awake and while counting
    power_down(3);
    release_at(1, 0, "register release");
    change_code(6, "change from 3 to 6");
    check_idle("code 6 after change");
    change_code(0, "change from 6 to 0");
    @(posedge CLK);
    #1 CODE = 5;
    repeat (3) @(posedge CLK);
    change_code(2, "change from 5 to 2 while counting");

    // hysteresis changes while awake and while counting
    check_idle("code 2 after change");
    change_hyst(1, "hyst change from 0 to 1");
    check_idle("hyst 1 after change");
    change_hyst(3, "hyst change from 1 to 3");
    change_code(7, "change from 2 to 7 at hyst 3");
    check_idle("code 7 at hyst 3");
    change_hyst(2, "hyst change from 3 to 2 at code 7");
    @(posedge CLK);
    #1 HYST = 0;
    repeat (3) @(posedge CLK);
    change_hyst(1, "hyst change from 0 to 1 while counting");

    // CODE and HYST changed on the same edge
    change_setting(4, 2, "change from code 7 hyst 1 to code 4 hyst 2");

    // PD clears HYST_Q, and the next release samples HYST again
    check_idle("code 4 at hyst 2");
    power_down(4, 3);
    release_at(1, 0, "register release after hyst 2");
    power_down(1, 0);
    release_at(1, 0, "register release after hyst 3");

    // asynchronous release with CLK high and with CLK low
    for (int code = 0; code < 8; code += 7) begin
      power_down(code, 3);
      release_at(PERIOD / 4, 1, "release with CLK high");
      power_down(code);
      release_at(3 * PERIOD / 4, 1, "release with CLK low");
      power_down(code, 3);
      release_at(PERIOD - 1, 1, "release just before a rising edge");
    end

    // short PD pulses while counting and while ready
    CODE = 4;
    repeat (5) @(posedge CLK);
    for (int pulse = 0; pulse < 2; pulse++) begin
      @(posedge CLK);
      #13 PD = 1'b1;
      #2 PD = 1'b0;
      launch = edges;
      check(PDI === 1'b1 && READY === 1'b0,
            $sformatf("short PD pulse %0d reaches PDI and READY", pulse));
      watch(launch, pdi_edge, ready_edge);
      check(ready_edge >= 2 + wake(4) && ready_edge <= 3 + wake(4),
            $sformatf("short PD pulse %0d: READY rose at edge %0d", pulse, ready_edge));
    end

    // core outputs unknown or wrong before the release
    for (int code = 0; code < 8; code += 5)
      for (int hyst = 0; hyst < 4; hyst += 3)
        release_wrong_core(code, hyst);

    // clock running in power-down
    power_down(7, 3);
    repeat (10) @(posedge CLK);
    check_parked("outputs parked with CLK running");
    check(parked_moves == 0, $sformatf("gated clock moved %0d times in power-down", parked_moves));
    check(parked_output_moves == 0,
          $sformatf("outputs moved %0d times in power-down", parked_output_moves));
    check(unsafe_moments == 0,
          $sformatf("outputs left their parked values %0d times before the release",
                    unsafe_moments));

    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    if (failed != 0)
      $fatal(1, "testbench failed");
    $finish;
  end

endmodule
