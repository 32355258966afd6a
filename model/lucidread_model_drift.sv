// =============================================================================
//  lucidread_model_drift.sv      calibrated code and split at every code
// =============================================================================

`timescale 1ns / 1ps

module lucidread_model_drift;

  localparam real PERIOD      = 10.0;
  localparam int  READY_LIMIT = 40;
  localparam int  WORD        = 34;

  logic       clk     = 1'b0;
  logic       rst_n   = 1'b0;
  logic       ce      = 1'b0;
  logic       we      = 1'b0;
  logic [5:0] address = 6'd0;
  logic [3:0] data    = 4'd0;
  logic [3:0] q;
  logic       ready, cal_fail;
  logic [3:0] rm;
  logic [3:0] held;
  logic [3:0] pattern;
  int         first_code = 16;

  lucidread_model dut (
    .CLK      (clk),
    .RST_N    (rst_n),
    .CE       (ce),
    .WE       (we),
    .A        (address),
    .D        (data),
    .Q        (q),
    .READY    (ready),
    .CAL_FAIL (cal_fail),
    .RM       (rm)
  );

  always #(PERIOD / 2) clk = ~clk;

  always @(negedge dut.canary_q)
    if (ready !== 1'b1 && first_code == 16)
      first_code = rm;

  // ---------------------------------------------------------------------------
  //  Calibration at this point's parameters
  // ---------------------------------------------------------------------------
  initial begin
    #2 rst_n = 1'b1;
    for (int cycle = 0; cycle < READY_LIMIT && ready !== 1'b1; cycle++)
      @(posedge clk);
    if (ready !== 1'b1) begin
      $display("ERROR: READY not raised within %0d cycles", READY_LIMIT);
      $fatal(1);
    end
    held = rm;

    // -------------------------------------------------------------------------
    //  One read at every code
    // -------------------------------------------------------------------------
    // The code is written into the trim register, as a code found at another
    // supply and temperature would be held there. The register takes nothing
    // from the FSM once READY is set. Each read returns the complement of the
    // last, so a read that fails to move Q is seen.
    pattern = 4'b0101;
    for (int code = 0; code < 16; code++) begin
      @(negedge clk);
      dut.RM  = code[3:0];
      ce      = 1'b1;
      we      = 1'b1;
      address = WORD[5:0];
      data    = pattern;
      @(negedge clk);
      we = 1'b0;
      @(negedge clk);
      ce = 1'b0;
      @(negedge clk);
      $display("split_mv_%0d = %0.3f", code, dut.last_split_mv);
      $display("read_error_%0d = %0d", code, q !== pattern);
      pattern = ~pattern;
    end

    $display("first_code = %0d", first_code);
    $display("cal_code = %0d", held);
    $display("cal_fail = %0d", cal_fail);
    $display("model_reads = %0d", dut.reads);
    $finish;
  end

endmodule
