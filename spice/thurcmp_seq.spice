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

* DISCHARGE
* In power-down VDDC is held at VSS rather than left to the leakage of the header and the core,
* which sets no level at -40 C. The device only has to sink the off current of the header, so it
* is kept at the minimum width, which also keeps its own leakage while awake and the current
* through it at the PD edges small.
xdischarge VDDC PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* READY PULL-DOWN
* While VDD ramps with PD high, the gates in front of READY hold no level below about 0.51 V at
* ss_cold, and READY floated to 0.6 VDD. This device ties READY low from PD itself. 4u is the
* width at which READY stays below VDD/2 through the whole 1 us ramp at ss_cold.
* Its gate sees PD through a filter of about 0.8 ns. Driven by PD directly, a 0.1 ns PD pulse
* that the synchroniser ignores pulled READY low for a moment without a restart. The filter is a
* resistor alone, with the pull-down's own gate as its capacitor, since every femtofarad here
* loads the PD pin, and at ss_cold a kit buffer on the ramping supply then holds PD lower: with a
* 60 fF capacitor, or with a 200 um resistor and its body capacitance, PD was no longer high
* through the supply ramp.
xpd_filter PD pd_slow VSS rhigh w=0.5e-6 l=25e-6    ; about 75 kOhm, 54 squares: 0.13 V on the gate from a 0.1 ns pulse at ss_cold
xready_pull READY pd_slow VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
.ends thurcmp_seq
