// =============================================================================
//  access_tb.sv                  one write and one timed read of the model
// =============================================================================

`timescale 1ns / 1ps

module access_tb;

  logic       clk = 1'b0, rst_n = 1'b0, ce = 1'b0, we = 1'b0;
  logic [5:0] address = 6'd0;
  logic [3:0] data = 4'd0;
  logic [3:0] q, rm;
  logic       ready, cal_fail;
  realtime    edge_time, q_time;

  lucidread_model dut (.CLK(clk), .RST_N(rst_n), .CE(ce), .WE(we), .A(address), .D(data),
                       .Q(q), .READY(ready), .CAL_FAIL(cal_fail), .RM(rm));

  always #5 clk = ~clk;

  initial begin
    #22 rst_n = 1'b1;
    wait (ready);
    @(negedge clk);
    ce = 1'b1; we = 1'b1; address = 6'd13; data = 4'b0110;
    @(negedge clk);
    we = 1'b0;
    @(posedge clk);
    edge_time = $realtime;
    @(q);
    q_time = $realtime;
    ce = 1'b0;
    $display("held_code = %0d", rm);
    $display("cal_fail = %0d", cal_fail);
    $display("q = %b", q);
    $display("access_ns = %0.3f", q_time - edge_time);
    $finish;
  end

endmodule
