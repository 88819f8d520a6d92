* thurcmp_seq: wake-up sequencer with a switched core supply
.subckt thurcmp_seq CLK PD CODE0 CODE1 CODE2 CODE_Q0 CODE_Q1 CODE_Q2 PDI HOLD READY VDD VSS
xalways CODE_Q0 CODE_Q1 CODE_Q2 gated_clock HOLD PDI READY running CLK core_code0 core_code1
+ core_code2 core_ready core_same PD VDD VSS thurcmp_seq_always
xcore core_code0 core_code1 core_code2 core_ready core_same gated_clock CODE0 CODE1 CODE2 running
+ VDDC VSS thurcmp_seq_core

* HEADER
* Two devices in series cut the off current by the stack effect. PD drives both gates, so the
* core supply is off exactly while the synchroniser is held in reset. The width is set by the
* dip at clock edges rather than by the mean core current, which is below 1 uA.
xheader_top header_mid PD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xheader_bottom VDDC PD header_mid VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1

* The core has no other decoupling, and every clock edge draws its charge from VDDC within
* about 100 ps. This gate capacitor (about 0.6 pF) halves the dip, and it holds no charge while
* the header is off.
xdecap VSS VDDC VSS VSS sg13_lv_nmos w=20u l=4u ng=1 m=1
.ends thurcmp_seq
