* thurcmp analog path: bias, two gain stages, output and power-down switches
.subckt thurcmp_analog INP INN IREF CODE0 CODE1 CODE2 PDI HOLD OUT VDD VSS
xpdib PDIB PDI VDD VSS sg13g2_inv_1
xbias NREF CODE0 CODE1 CODE2 PDIB PBIAS VDD VSS thurcmp_bias
xstage1 INP INN PBIAS PDI OUT1 VDD VSS thurcmp_stage1
xstage2 OUT1 PBIAS PDI PDIB OUT2 VDD VSS thurcmp_stage2
xoutput OUT2 PBIAS VINV INV OUT VDD VSS thurcmp_output
xpdsw PDI PDIB HOLD IREF NREF PBIAS OUT1 OUT2 VINV INV VDD VSS thurcmp_pdsw
.ends
