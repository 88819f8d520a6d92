// Self-checking testbench of the macro model: the RTL sequencer driving the analog model.
`timescale 1ns/1ps

module thurcmp_model_tb;
  import thurcmp_seq_pkg::*;

  localparam real PERIOD = 20.0;          // ns, 50 MHz
  localparam int  TIMEOUT = 80;           // edges
  localparam real VCM = 0.2;              // V
  localparam real OVERDRIVE = 0.05;       // V
  localparam real OUTPUT_LAG = 5.0;       // ns, HOLD or PDI to OUT, about 2.2 ns at code 0
  localparam real DECISION_LIMIT = 60.0;  // ns, the code-0 delay limit
  localparam real RAMP_SPAN = 0.06;       // V, either side of INN
  localparam real RAMP_STEP = 20.0;       // ns per input sample
  localparam real RAMP_RATE = 5e-6;       // V/ns
  localparam int  NOISE_UV = 2000;        // rms
  localparam real HYST_SETTLE = 1500.0;   // ns, band settled after a wake-up or a HYST change

  real        INP = VCM - OVERDRIVE;
  real        INN = VCM;
  logic       CLK = 1'b0;
  logic       PD;
  logic [2:0] CODE = 3'd0;
  logic [1:0] HYST = 2'd0;
  wire        OUT;
  wire        READY;
  real        IDD_UA;

  int passed = 0;
  int failed = 0;
  int edges = 0;
  bit guarded = 1'b0;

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

  // CLOCK
  always #(PERIOD / 2) CLK = !CLK;

  always @(posedge CLK) edges++;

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

  // OUTPUT MONITORS
  // OUT may rise only while READY is high, and must be low one output lag after READY falls.
  always @(posedge OUT)
    if (guarded)
      check(READY === 1'b1, "OUT rose while READY was low");

  always @(OUT)
    if (guarded)
      check(OUT === 1'b0 || OUT === 1'b1, $sformatf("OUT is %b", OUT));

  always @(negedge READY)
    if (guarded) begin
      #(OUTPUT_LAG);
      check(OUT === 1'b0 || READY === 1'b1, "OUT still high one output lag after READY fell");
    end

  // Right after READY rises, OUT must already give the decision of the settled input.
  bit expected;

  always @(posedge READY)
    if (guarded) begin
      expected = INP > INN;
      #(OUTPUT_LAG);
      check(OUT === expected,
            $sformatf("OUT=%b one output lag after READY rose, code %0d", OUT, CODE));
    end

  // STEPS
  task automatic set_input(input bit high);
    INP = high ? VCM + OVERDRIVE : VCM - OVERDRIVE;
  endtask

  // Steps the input and waits for the decision, which must come within the code-0 delay limit.
  task automatic decide(input bit high, input string what);
    realtime start;
    set_input(high);
    start = $realtime;
    while (OUT !== high && $realtime - start < DECISION_LIMIT)
      #0.1;
    check(OUT === high, $sformatf("%s: OUT=%b %0.1f ns after the input step", what, OUT,
                                  $realtime - start));
  endtask

  // Samples 1 ns after each rising edge and returns the edge, counted from launch, at which
  // READY is first high.
  task automatic watch(input int launch, output int ready_edge);
    ready_edge = -1;
    while (ready_edge < 0 && edges < launch + TIMEOUT) begin
      @(posedge CLK);
      #1;
      if (READY === 1'b1)
        ready_edge = edges - launch;
      else
        check(OUT === 1'b0, $sformatf("OUT=%b while READY is low", OUT));
    end
  endtask

  // Enters power-down 7 ns after a rising edge, with OUT high when the macro was awake.
  task automatic power_down(input logic [2:0] code, input logic [1:0] hyst = 2'd0);
    @(posedge CLK);
    #7 PD = 1'b1;
    #(OUTPUT_LAG);
    check(OUT === 1'b0 && READY === 1'b0,
          $sformatf("PD entered: OUT=%b READY=%b", OUT, READY));
    CODE = code;
    HYST = hyst;
    repeat (4) @(posedge CLK);
    #1 check(OUT === 1'b0 && READY === 1'b0,
             $sformatf("power-down: OUT=%b READY=%b", OUT, READY));
  endtask

  // Releases PD at the given delay after a rising edge. The model is zero-delay logic, so READY
  // rises exactly 2 + WAKE_CYCLES edges later in either clock phase.
  task automatic release_at(input real delay, input string what);
    int launch;
    int ready_edge;
    @(posedge CLK);
    #(delay) PD = 1'b0;
    launch = edges;
    watch(launch, ready_edge);
    check(ready_edge == 2 + wake(CODE),
          $sformatf("%s code %0d: READY rose at edge %0d, expected %0d", what, CODE, ready_edge,
                    2 + wake(CODE)));
  endtask

  // Changes CODE just after a rising edge while awake. READY and OUT drop at the loading edge,
  // and READY returns 1 + WAKE_CYCLES edges after the change.
  task automatic change_code(input logic [2:0] code, input string what);
    int launch;
    int ready_edge;
    @(posedge CLK);
    #1 CODE = code;
    launch = edges;
    @(posedge CLK);
    #(OUTPUT_LAG) check(READY === 1'b0 && OUT === 1'b0,
                        $sformatf("%s: READY=%b OUT=%b after the loading edge", what, READY,
                                  OUT));
    watch(launch, ready_edge);
    check(ready_edge == 1 + wake(code),
          $sformatf("%s: READY rose at edge %0d, expected %0d", what, ready_edge,
                    1 + wake(code)));
  endtask

  // Changes HYST just after a rising edge while awake. READY and OUT drop at the loading edge,
  // and READY returns 1 + WAKE_CYCLES edges after the change, as for a code change.
  task automatic change_hyst(input logic [1:0] hyst, input string what);
    int launch;
    int ready_edge;
    @(posedge CLK);
    #1 HYST = hyst;
    launch = edges;
    @(posedge CLK);
    #(OUTPUT_LAG) check(READY === 1'b0 && OUT === 1'b0 && dut.hyst_q === hyst,
                        $sformatf("%s: READY=%b OUT=%b HYST_Q=%b after the loading edge", what,
                                  READY, OUT, dut.hyst_q));
    watch(launch, ready_edge);
    check(ready_edge == 1 + wake(CODE),
          $sformatf("%s at code %0d: READY rose at edge %0d, expected %0d", what, CODE,
                    ready_edge, 1 + wake(CODE)));
  endtask

  // A short PD pulse while awake restarts the whole count.
  task automatic pulse_pd(input real width, input string what);
    int launch;
    int ready_edge;
    @(posedge CLK);
    #13 PD = 1'b1;
    #(width) PD = 1'b0;
    launch = edges;
    check(READY === 1'b0, $sformatf("%s: READY=%b after the pulse", what, READY));
    #(OUTPUT_LAG) check(OUT === 1'b0, $sformatf("%s: OUT=%b after the pulse", what, OUT));
    watch(launch, ready_edge);
    check(ready_edge == 2 + wake(CODE),
          $sformatf("%s code %0d: READY rose at edge %0d, expected %0d", what, CODE, ready_edge,
                    2 + wake(CODE)));
  endtask

  // HYSTERESIS RAMPS
  // INP ramps through the threshold from one side of INN to the other, a sample every RAMP_STEP
  // with Gaussian noise from a fixed seed, so every run draws the same samples. The ramp counts
  // the OUT edges until OUT has settled at its end and notes INP - INN at the first one.
  int seed = 7331;
  int ramp_edges = 0;
  bit counting = 1'b0;
  real first_edge_mv;

  always @(OUT)
    if (counting && (OUT === 1'b0 || OUT === 1'b1)) begin
      if (ramp_edges == 0) first_edge_mv = 1000.0 * (INP - INN);
      ramp_edges++;
    end

  task automatic ramp(input bit up, input int noise_uv, output int edges, output real edge_mv);
    int steps;
    real from;
    real to;
    from = up ? -RAMP_SPAN : RAMP_SPAN;
    to = -from;
    steps = int'(2.0 * RAMP_SPAN / (RAMP_RATE * RAMP_STEP));
    ramp_edges = 0;
    first_edge_mv = 0.0;
    counting = 1'b1;
    for (int step = 0; step <= steps; step++) begin
      INP = INN + from + (to - from) * step / steps;
      if (noise_uv > 0) INP += 1e-6 * $dist_normal(seed, 0, noise_uv);
      #(RAMP_STEP);
    end
    INP = INN + to;
    #(DECISION_LIMIT);
    counting = 1'b0;
    edges = ramp_edges;
    edge_mv = first_edge_mv;
  endtask

  // Starts a ramp from its far side, once the band has settled.
  task automatic park(input bit high);
    INP = high ? INN + RAMP_SPAN : INN - RAMP_SPAN;
    #(HYST_SETTLE);
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // SEQUENCE
  int edges_up;
  int edges_down;
  real rise_mv;
  real fall_mv;
  real single_trip_mv;

  initial begin
    $timeformat(-9, 2, " ns", 0);

    // power-up
    #1 PD = 1'b1;
    repeat (5) @(posedge CLK);
    #1 check(OUT === 1'b0 && READY === 1'b0,
             $sformatf("power-up: OUT=%b READY=%b", OUT, READY));
    guarded = 1'b1;

    // register release at every code, both decisions
    for (int code = 0; code < 8; code++) begin
      set_input(code % 2 == 0);
      power_down(code);
      release_at(1.0, "register release");
      @(posedge CLK);
      decide(code % 2 != 0, $sformatf("code %0d awake", code));
      decide(code % 2 == 0, $sformatf("code %0d awake", code));
    end

    // asynchronous release with CLK high and with CLK low
    for (int code = 0; code < 8; code++) begin
      set_input(1'b1);
      power_down(code);
      release_at(PERIOD / 4, "release with CLK high");
      power_down(code);
      release_at(3 * PERIOD / 4, "release with CLK low");
    end

    // code changes while awake and while counting
    set_input(1'b1);
    power_down(3);
    release_at(1.0, "register release");
    change_code(6, "change from 3 to 6");
    @(posedge CLK);
    decide(1'b0, "code 6 after the change");
    decide(1'b1, "code 6 after the change");
    change_code(0, "change from 6 to 0");
    @(posedge CLK);
    #1 CODE = 5;
    repeat (3) @(posedge CLK);
    change_code(2, "change from 5 to 2 while counting");

    // wake-up with the widest hysteresis, then a change of HYST while awake and OUT high
    @(posedge CLK);
    set_input(1'b0);
    power_down(7, 3);
    release_at(1.0, "register release at hyst 3");
    check(dut.hyst_q === 2'd3, $sformatf("hyst 3 sampled: HYST_Q=%b", dut.hyst_q));
    @(posedge CLK);
    decide(1'b1, "code 7 at hyst 3");
    change_hyst(1, "hyst change from 3 to 1");
    @(posedge CLK);
    decide(1'b0, "code 7 after the hyst change");
    decide(1'b1, "code 7 after the hyst change");
    power_down(4);
    check(dut.hyst_q === 2'd0, $sformatf("power-down: HYST_Q=%b", dut.hyst_q));
    release_at(1.0, "register release after hyst 1");

    // short PD pulses while awake, OUT high
    CODE = 4;
    repeat (30) @(posedge CLK);
    check(OUT === 1'b1, $sformatf("code 4 settled: OUT=%b", OUT));
    pulse_pd(2.0, "2 ns PD pulse");
    pulse_pd(0.2, "0.2 ns PD pulse");

    // single trip at HYST 0, and the noisy ramps chatter there, so they would show a band that
    // is missing
    @(posedge CLK);
    set_input(1'b0);
    power_down(7, 0);
    release_at(1.0, "register release at hyst 0");
    park(1'b0);
    ramp(1'b1, 0, edges_up, rise_mv);
    ramp(1'b0, 0, edges_down, fall_mv);
    single_trip_mv = (rise_mv + fall_mv) / 2.0;
    check(edges_up == 1 && edges_down == 1 && magnitude(rise_mv - fall_mv) < 1.0 && magnitude(single_trip_mv) < 2.0,
          $sformatf("hyst 0: %0d and %0d edges, trips %.2f and %.2f mV", edges_up, edges_down, rise_mv, fall_mv));
    $display("hyst 0, code 7: trips %.2f mV up and %.2f mV down", rise_mv, fall_mv);
    ramp(1'b1, NOISE_UV, edges_up, rise_mv);
    ramp(1'b0, NOISE_UV, edges_down, fall_mv);
    $display("hyst 0, code 7, noisy ramps: %0d edges up, %0d down", edges_up, edges_down);
    check(edges_up > 1 && edges_down > 1,
          $sformatf("hyst 0 with noise: %0d and %0d edges, expected more than one each", edges_up, edges_down));

    // HYST 3 from a wake-up with the input above the band, then the band on clean ramps
    set_input(1'b1);
    power_down(7, 3);
    release_at(1.0, "register release at hyst 3");
    park(1'b1);
    ramp(1'b0, 0, edges_down, fall_mv);
    ramp(1'b1, 0, edges_up, rise_mv);
    $display("hyst 3, code 7, after wake-up: trips %.2f mV up and %.2f mV down", rise_mv, fall_mv);
    check(edges_up == 1 && edges_down == 1 && rise_mv - fall_mv > 26.0 && rise_mv - fall_mv < 54.0
          && magnitude((rise_mv + fall_mv) / 2.0 - single_trip_mv) < 2.0,
          $sformatf("hyst 3 after wake-up: %0d and %0d edges, trips %.2f and %.2f mV", edges_down, edges_up,
                    fall_mv, rise_mv));

    // one edge per crossing of a noisy ramp at HYST 1, 2 and 3
    for (int level = 1; level < 4; level++) begin
      change_hyst(level, $sformatf("hyst change to %0d", level));
      park(1'b1);
      ramp(1'b0, NOISE_UV, edges_down, fall_mv);
      ramp(1'b1, NOISE_UV, edges_up, rise_mv);
      $display("hyst %0d, code 7, noisy ramps: %0d edges down at %.2f mV, %0d up at %.2f mV", level, edges_down,
               fall_mv, edges_up, rise_mv);
      check(edges_up == 1 && edges_down == 1,
            $sformatf("hyst %0d with noise: %0d edges down and %0d up, expected one each", level, edges_down,
                      edges_up));
    end

    // power-down entered with OUT high, clock running
    power_down(7);
    repeat (10) @(posedge CLK);
    #1 check(OUT === 1'b0 && READY === 1'b0,
             $sformatf("power-down with CLK running: OUT=%b READY=%b", OUT, READY));

    $display("model bench: %0d checks passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $finish;
  end

endmodule
