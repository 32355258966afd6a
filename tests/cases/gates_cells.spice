* =============================================================================
*  gates_cells.spice             three kit pin orders, bodies left out
* =============================================================================
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_nand2b_1 Y A_N B VDD VSS
.ends
.subckt sg13g2_a21oi_1 Y A1 A2
+ B1 VDD VSS
.ends
