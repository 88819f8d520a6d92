* thurcmp macro: analog path and wake-up sequencer
.subckt thurcmp INP INN IREF CLK PD CODE0 CODE1 CODE2 OUT READY VDD VSS
xsequencer CLK PD CODE0 CODE1 CODE2 CODE_Q0 CODE_Q1 CODE_Q2 PDI HOLD READY VDDC VDD VSS thurcmp_seq
xanalog INP INN IREF CODE_Q0 CODE_Q1 CODE_Q2 PD PDI HOLD OUT READY VDDC VDD VSS thurcmp_analog
.ends
