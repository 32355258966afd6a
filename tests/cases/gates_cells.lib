/* =============================================================================
 *  gates_cells.lib               pin directions of three kit cells, timing left out
 * ============================================================================= */
library (gates_cells) {
  cell (sg13g2_dfrbpq_1) {
    pin (CLK) { direction : input; }
    pin (D) { direction : input; }
    pin (Q) {
      direction : output;
      timing () { related_pin : "CLK"; }
    }
    pin (RESET_B) { direction : input; }
  }
  cell ("sg13g2_nand2b_1") {
    pin ("A_N") { direction : "input"; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; }
  }
  cell (sg13g2_a21oi_1) {
    pin (A1) { direction : input; }
    pin (A2) { direction : input; }
    pin (B1) { direction : input; }
    pin (Y) { direction : output; }
  }
}
