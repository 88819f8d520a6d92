* part_a, part_b gate netlist from gate_spice_parts.v
.subckt part_a Y A B VDD VSS
Xgate Y A B VDD VSS sg13g2_nand2_1
.ends part_a
.subckt part_b Q A0 A1 CLK VDD VSS
Xgate both A0 A1 VDD VSS sg13g2_and2_1
Xflop Q CLK both VDD VDD VSS sg13g2_dfrbpq_1
.ends part_b
