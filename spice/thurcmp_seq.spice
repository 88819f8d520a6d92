* thurcmp_seq: wake-up sequencer logic, its switched core on VDDC from thurcmp_seqpower
.subckt thurcmp_seq CLK PD CODE0 CODE1 CODE2 HYST0 HYST1 CODE_Q0 CODE_Q1 CODE_Q2 HYST_Q0 HYST_Q1 PDI HOLD READY VDDC VDD VSS
xalways CODE_Q0 CODE_Q1 CODE_Q2 gated_clock HOLD HYST_Q0 HYST_Q1 PDI READY running CLK core_code0
+ core_code1 core_code2 core_hyst0 core_hyst1 core_ready core_same PD VDD VSS thurcmp_seq_always
xcore core_code0 core_code1 core_code2 core_hyst0 core_hyst1 core_ready core_same gated_clock CODE0
+ CODE1 CODE2 HYST0 HYST1 running VDDC VSS thurcmp_seq_core
.ends thurcmp_seq
