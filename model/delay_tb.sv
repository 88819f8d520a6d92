// Delay testbench of the analog model: the steps of the transistors' delay testbench at every code.
`timescale 1ns/1ps

module delay_tb;
  real INP;
  real INN;
  logic [2:0] CODE_Q;
  logic [1:0] HYST_Q = 2'd0;
  logic PDI;
  logic HOLD;
  logic OUT;
  real IDD_UA;

  thurcmp_analog_model dut (.*);

  localparam real OVERDRIVE = 0.01;
  localparam real STEP = 0.1;

  real trip;
  real low;
  real high;
  realtime step_middle;
  real rise_ns;
  real fall_ns;
  int failures = 0;

  // INP moves in ten parts over 100 ps, as the step source of the delay testbench.
  task automatic step_to(input real target);
    real start;
    start = INP;
    for (int part = 1; part <= 10; part++) begin
      #0.01;
      INP = start + (target - start) * part / 10.0;
    end
  endtask

  // Time from the middle of a step to the output edge, or -1 without an edge within the window.
  task automatic edge_delay(input real target, input bit level, input realtime window, output real delay_ns);
    step_middle = $realtime + 0.05;
    fork
      step_to(target);
    join_none
    fork : watch
      begin
        wait (OUT === level);
        delay_ns = $realtime - step_middle;
      end
      begin
        #(window);
        delay_ns = -1.0;
      end
    join_any
    disable watch;
    #(window);
  endtask

  initial begin
    PDI = 0;
    HOLD = 0;
    for (int vcm_index = 0; vcm_index < 2; vcm_index++) begin
      for (int code = 0; code < 8; code++) begin
        real vcm;
        realtime window;
        vcm = vcm_index == 0 ? 0.1 : 0.35;
        CODE_Q = code;
        INN = vcm;
        window = 200.0 + (7 - code) * 100.0;

        // TRIP POINT
        // The comparison itself, without delay, as the DC sweep of the delay testbench finds it.
        low = vcm - 0.05;
        high = vcm + 0.05;
        repeat (40) begin
          INP = (low + high) / 2.0;
          #1;
          if (dut.decision) high = INP;
          else low = INP;
        end
        trip = (low + high) / 2.0;

        // BOTH EDGES
        INP = trip + OVERDRIVE - STEP;
        #(window);
        edge_delay(trip + OVERDRIVE, 1'b1, window, rise_ns);
        INP = trip + STEP - OVERDRIVE;
        #(window);
        edge_delay(trip - OVERDRIVE, 1'b0, window, fall_ns);
        if (rise_ns <= 0.0 || fall_ns <= 0.0) failures++;
        $display("model code = %0d vcm = %.2f trip_mv = %.4f rise_ns = %.6f fall_ns = %.6f idd_ua = %.4f",
                 code, vcm, 1000.0 * (trip - vcm), rise_ns, fall_ns, IDD_UA);
      end
    end
    $display("model failures = %0d", failures);
    $finish;
  end
endmodule
