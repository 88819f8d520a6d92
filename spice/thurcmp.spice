* thurcmp macro: analog path and wake-up sequencer
.subckt thurcmp INP INN IREF CLK PD CODE0 CODE1 CODE2 HYST0 HYST1 OUT READY VDD VSS
xsequencer CLK PD CODE0 CODE1 CODE2 HYST0 HYST1 CODE_Q0 CODE_Q1 CODE_Q2 HYST_Q0 HYST_Q1 PDI HOLD
+ READY VDDC VDD VSS thurcmp_seq
xanalog INP INN IREF CODE_Q0 CODE_Q1 CODE_Q2 HYST_Q0 HYST_Q1 PD PDI HOLD OUT READY VDDC VDD VSS
+ thurcmp_analog
.ends
