// =============================================================================
//  gates_unknown_cell.v          netlist with a cell the kit lacks
// =============================================================================

module tiny(clk, rst_n, d, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] d;
  wire [1:0] d;
  output [1:0] q;
  wire [1:0] q;
  wire _0_;
  wire \core.state ;
  wire alias;
  assign alias = _0_;
  sg13g2_a21oi_1 _1_ (
    .B1(1'h1),
    .A1(d[1]),
    .A2(\core.state ),
    .Y(_0_)
  );
  sg13g2_nand2b_9 _2_ (.B(alias), .A_N(d[0]), .Y(\core.state ));
  sg13g2_dfrbpq_1 _3_ (
    .RESET_B(rst_n),
    .D(\core.state ),
    .CLK(clk),
    .Q(q[0])
  );
  sg13g2_dfrbpq_1 _4_ (
    .D(1'b0),
    .Q(q[1]),
    .RESET_B(rst_n),
    .CLK(clk)
  );
endmodule
