* thurcmp analog path: core, output stage, power-down switches and the sequencer's power devices
.subckt thurcmp_analog INP INN IREF CODE0 CODE1 CODE2 HYST0 HYST1 PD PDI HOLD OUT READY VDDC VDD VSS
xpdib PDIB PDI VDD VSS sg13g2_inv_1
xcore INP INN NREF CODE0 CODE1 CODE2 HYST0 HYST1 PDI PDIB PBIAS OUT1 OUT2 VDD VSS thurcmp_core
xoutput OUT2 PBIAS VINV INV OUT VDD VSS thurcmp_output
xpdsw PDI PDIB HOLD IREF NREF PBIAS OUT1 OUT2 VINV INV VDD VSS thurcmp_pdsw
xseqpower PD VDDC READY VDD VSS thurcmp_seqpower
.ends
