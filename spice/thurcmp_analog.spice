* thurcmp analog path: drawn core, output stage and power-down switches
.subckt thurcmp_analog INP INN IREF CODE0 CODE1 CODE2 PDI HOLD OUT VDD VSS
xpdib PDIB PDI VDD VSS sg13g2_inv_1
xcore INP INN NREF CODE0 CODE1 CODE2 PDI PDIB PBIAS OUT1 OUT2 VDD VSS thurcmp_core
xoutput OUT2 PBIAS VINV INV OUT VDD VSS thurcmp_output
xpdsw PDI PDIB HOLD IREF NREF PBIAS OUT1 OUT2 VINV INV VDD VSS thurcmp_pdsw
.ends
