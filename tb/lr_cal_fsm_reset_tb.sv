// =============================================================================
//  lr_cal_fsm_reset_tb.sv        reset test, every output known
// =============================================================================

`timescale 1ns / 1ps

module lr_cal_fsm_reset_tb;

  logic       clk      = 1'bx;
  logic       rst_n    = 1'bx;
  logic       canary_q = 1'bx;
  logic       cal, cal_ce, cal_we, ready, cal_fail;
  logic [3:0] rm;

  int unknown = 0;

  lr_cal_fsm dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .canary_q (canary_q),
    .cal      (cal),
    .cal_ce   (cal_ce),
    .cal_we   (cal_we),
    .rm       (rm),
    .ready    (ready),
    .cal_fail (cal_fail)
  );

  // ---------------------------------------------------------------------------
  //  Output check
  // ---------------------------------------------------------------------------
  task automatic check(input string when);
    logic [8:0] outputs;
    outputs = {cal, cal_ce, cal_we, rm, ready, cal_fail};
    if ($isunknown(outputs)) begin
      unknown++;
      $display("unknown output %b %s", outputs, when);
    end
  endtask

  // ---------------------------------------------------------------------------
  //  Sequence
  // ---------------------------------------------------------------------------
  // Supply ramp: reset falls from unknown while the clock and the canary
  // are still unknown, so only the asynchronous reset can define the outputs.
  initial begin
    #1 rst_n = 1'b0;
    #1 check("with reset asserted, clock unknown");
    if ({cal, cal_ce, cal_we, rm, ready, cal_fail} !== 9'b1_0_0_1111_0_0) begin
      unknown++;
      $display("reset values wrong: %b", {cal, cal_ce, cal_we, rm, ready, cal_fail});
    end

    clk = 1'b0;
    canary_q = 1'b1;
    #5 rst_n = 1'b1;
    repeat (60) begin
      #5 clk = 1'b1;
      #1 check("after a rising edge");
      #4 clk = 1'b0;
    end

    // reset again in mid-calibration, without a clock edge
    rst_n = 1'b0;
    #1 check("after a second reset");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
