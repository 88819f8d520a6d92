// Hysteresis testbench of the analog model: trip points of slow ramps up and down at each HYST level.
`timescale 1ns/1ps

module hysteresis_tb;
  real INP;
  real INN;
  logic [2:0] CODE_Q;
  logic [1:0] HYST_Q;
  logic PDI;
  logic HOLD;
  logic OUT;
  real IDD_UA;

  thurcmp_analog_model dut (.*);

  localparam real SPAN = 0.035;   // V, either side of INN
  localparam real STEP = 10e-6;   // V
  localparam real DWELL = 400.0;  // ns per step
  localparam real SETTLE = 2000.0;  // ns at each end

  real up_mv;
  real down_mv;
  int failures = 0;

  // Ramps INP from INN + start to INN + stop and returns INP - INN at the first OUT edge, in mV.
  // The model keeps deciding while OUT lags, so a slow ramp overshoots the trip by under 0.1 mV.
  task automatic ramp(input real start, input real stop, input bit level, output real at_mv);
    real offset;
    real direction;
    direction = stop > start ? 1.0 : -1.0;
    at_mv = 1e6;
    offset = start;
    INP = INN + offset;
    #(SETTLE);
    if (OUT !== !level) return;
    while (direction * (stop - offset) > 0.0 && OUT !== level) begin
      offset += direction * STEP;
      INP = INN + offset;
      #(DWELL);
    end
    if (OUT === level) at_mv = 1000.0 * offset;
  endtask

  // Code 3 lies between the codes of the block runs. +down_first ramps down before up.
  int codes[3] = '{0, 3, 7};
  bit down_first;

  initial begin
    PDI = 0;
    HOLD = 0;
    down_first = $test$plusargs("down_first");
    for (int vcm_index = 0; vcm_index < 2; vcm_index++) begin
      foreach (codes[code_index]) begin
        for (int level = 0; level < 4; level++) begin
          real vcm;
          vcm = vcm_index == 0 ? 0.1 : 0.35;
          CODE_Q = codes[code_index];
          HYST_Q = level;
          INN = vcm;

          // BOTH RAMPS
          if (down_first) begin
            ramp(SPAN, -SPAN, 1'b0, down_mv);
            ramp(-SPAN, SPAN, 1'b1, up_mv);
          end else begin
            ramp(-SPAN, SPAN, 1'b1, up_mv);
            ramp(SPAN, -SPAN, 1'b0, down_mv);
          end
          if (up_mv > 1e5 || down_mv > 1e5) failures++;
          $display("model hyst = %0d code = %0d vcm = %.2f rise_mv = %.4f fall_mv = %.4f width_mv = %.4f",
                   level, codes[code_index], vcm, up_mv, down_mv, up_mv - down_mv);
        end
      end
    end
    $display("model hysteresis failures = %0d", failures);
    $finish;
  end
endmodule
