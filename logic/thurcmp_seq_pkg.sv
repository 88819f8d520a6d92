// Settling table of the wake-up sequencer, shared by the RTL and its testbench.
package thurcmp_seq_pkg;

  // Settling cycles per code, code 7 in the top byte. Every entry must lie between 1 and 31.
  localparam logic [63:0] WAKE_CYCLES = {8'd6, 8'd7, 8'd8, 8'd9, 8'd11, 8'd14, 8'd20, 8'd30};

endpackage
