// Switched core of the wake-up sequencer, which holds CODE_Q, HYST_Q and the settling counter.
module thurcmp_seq_core
  import thurcmp_seq_pkg::*;
(
  output logic [2:0] CODE_Q,
  output logic [1:0] HYST_Q,
  output logic       READY,
  output logic       SAME,      // CODE and HYST equal CODE_Q and HYST_Q
  input  logic       CLK,
  input  logic       RESET_B,
  input  logic [2:0] CODE,
  input  logic [1:0] HYST
);

  // COUNTER
  // The count is a 5-bit LFSR (x^5 + x^2 + 1, period 31) rather than a binary down counter,
  // because its next state costs one gate. The feedback is an XNOR, so the lock-up state is all
  // ones and the reset state can lie on the sequence.
  function automatic logic [4:0] step(input logic [4:0] state);
    return {state[3:0], !(state[4] ^ state[1])};
  endfunction

  function automatic logic [4:0] step_back(input logic [4:0] state);
    return {!(state[0] ^ state[2]), state[4:1]};
  endfunction

  // The reset state lies WAKE_CYCLES of code 0 (the reset value of CODE_Q) before LAST. The first
  // edge after the release then steps it to the start state of code 0, and every other code or
  // HYST is loaded as a change, which gives the same state at code 0, so no extra state is needed
  // to mark that edge. ORIGIN is chosen for the smallest netlist.
  localparam logic [4:0] ORIGIN = 5'b00000;

  function automatic logic [4:0] last_state();
    logic [4:0] state = ORIGIN;
    for (int cycle = 0; cycle < WAKE_CYCLES[7:0]; cycle++)
      state = step(state);
    return state;
  endfunction

  localparam logic [4:0] LAST = last_state();

  // The start state of each code lies WAKE_CYCLES - 1 steps before LAST.
  function automatic logic [39:0] start_states();
    logic [39:0] starts = '0;
    for (int code = 0; code < 8; code++) begin
      logic [4:0] state = LAST;
      for (int cycle = 1; cycle < WAKE_CYCLES[8*code +: 8]; cycle++)
        state = step_back(state);
      starts[5*code +: 5] = state;
    end
    return starts;
  endfunction

  localparam logic [39:0] START = start_states();  // code 7 in the top five bits

  logic       setting_change;
  logic [4:0] count;

  assign setting_change = {CODE, HYST} != {CODE_Q, HYST_Q};
  assign SAME           = !setting_change;

  // SEQUENCE
  always_ff @(posedge CLK or negedge RESET_B)
    if (!RESET_B) begin
      CODE_Q <= '0;
      HYST_Q <= '0;
      count  <= ORIGIN;
      READY  <= 1'b0;
    end else begin
      CODE_Q <= CODE;
      HYST_Q <= HYST;
      // A change of HYST alone restarts the count of the present code, so OUT is held while the
      // hysteresis current settles.
      if (setting_change) begin
        count <= START[5*CODE +: 5];
        READY <= 1'b0;
      end else begin
        count <= step(count);
        READY <= count == LAST;
      end
    end

endmodule
