// Settling table of the wake-up sequencer, shared by the RTL and its testbench.
package thurcmp_seq_pkg;

  // Settling cycles per code, code 7 in the top byte. Every entry must lie between 1 and 31.
  // Codes 0 to 6 take the slowest corner of make wakecounts plus one cycle. Code 7 stays at 6,
  // below its need of 10, since the first decision must come within 200 ns of the release.
  localparam logic [63:0] WAKE_CYCLES = {8'd6, 8'd12, 8'd12, 8'd11, 8'd11, 8'd11, 8'd11, 8'd12};

endpackage
