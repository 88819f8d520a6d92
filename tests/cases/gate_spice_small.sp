* small_gates gate netlist from gate_spice_small.v
.subckt small_gates Q Z A0 A1 B VDD VSS
Xfirst Z A1 B VDD VSS sg13g2_nand2_1
Xsecond_0_ inverted Z VDD VSS sg13g2_inv_1
Xflop Q A0 inverted VDD VDD VSS sg13g2_dfrbpq_1
.ends small_gates
