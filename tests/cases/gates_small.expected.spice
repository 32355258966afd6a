* =============================================================================
*  gates_small.expected.spice    expected subcircuit of gates_small.v
* =============================================================================
.subckt tiny CLK RST_N D0 D1 Q0 Q1 VDD VSS
X_1_ n_0_ D1 core_state VDD VDD VSS sg13g2_a21oi_1
X_2_ core_state D0 n_0_ VDD VSS sg13g2_nand2b_1
X_3_ Q0 CLK core_state RST_N VDD VSS sg13g2_dfrbpq_1
X_4_ Q1 CLK VSS RST_N VDD VSS sg13g2_dfrbpq_1
.ends tiny
