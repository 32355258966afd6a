// =============================================================================
//  lucidread_model_run.sv        model access time for the model bench
// =============================================================================

`timescale 1ns / 1ps

module lucidread_model_run;

  localparam real PERIOD      = 10.0;
  localparam int  READY_LIMIT = 40;

  logic       clk     = 1'b0;
  logic       rst_n   = 1'b0;
  logic       ce      = 1'b0;
  logic       we      = 1'b0;
  logic [5:0] address = 6'd0;
  logic [3:0] data    = 4'd0;
  logic [3:0] q;
  logic       ready, cal_fail;
  logic [3:0] rm;

  int  write_word = 34;
  int  write_data = 4'h5;
  int  other_word = 0;
  int  other_data = 4'hA;
  real worst      = 0.0;
  int  failures   = 0;
  int  first_code = 16;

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

  // The first rising edge is at 5 ns, as in the transistor read path
  always #(PERIOD / 2) clk = ~clk;

  // RM still holds the code of a calibration read when its canary result
  // arrives, since the FSM moves RM only at the next edge
  always @(negedge dut.canary_q)
    if (ready !== 1'b1 && first_code == 16)
      first_code = rm;

  // ---------------------------------------------------------------------------
  //  One read, timed from its clock edge to each Q bit
  // ---------------------------------------------------------------------------
  task automatic time_read(int word, logic [3:0] expected);
    real        edge_time, delay;
    logic [3:0] previous;

    edge_time = $realtime;
    previous  = q;
    for (int b = 0; b < 4; b++)
      if (previous[b] !== ~expected[b]) begin
        $display("FAIL: read of word %0d does not move Q%0d (0x%h before, 0x%h expected)", word, b, previous, expected);
        failures++;
      end

    // Q moves once, inside the cycle
    fork
      begin
        wait (q === expected);
        delay = $realtime - edge_time;
      end
      begin
        #(PERIOD - 0.5);
        delay = -1.0;
      end
    join_any
    disable fork;
    if (delay < 0.0) begin
      $display("FAIL: read of word %0d gave 0x%h, not 0x%h", word, q, expected);
      failures++;
    end else if (delay > worst)
      worst = delay;
  endtask

  // ---------------------------------------------------------------------------
  //  Calibration, a write and two reads
  // ---------------------------------------------------------------------------
  initial begin
    void'($value$plusargs("write_word=%d", write_word));
    void'($value$plusargs("write_data=%d", write_data));
    void'($value$plusargs("other_word=%d", other_word));
    void'($value$plusargs("other_data=%d", other_data));

    // The other word holds its data from the start, as the transistor bench
    // presets it. Calibration reads word 0 and leaves its data on Q.
    #1;
    dut.memory[other_word] = other_data[3:0];
    #1;
    rst_n = 1'b1;

    for (int cycle = 0; cycle < READY_LIMIT && ready !== 1'b1; cycle++)
      @(posedge clk);
    if (ready !== 1'b1) begin
      $display("FAIL: READY not raised within %0d cycles", READY_LIMIT);
      $finish;
    end

    // Write, then the two reads on the next edges, as in the read path
    @(negedge clk);
    ce      = 1'b1;
    we      = 1'b1;
    address = write_word[5:0];
    data    = write_data[3:0];
    @(negedge clk);
    we      = 1'b0;
    data    = 4'd0;
    @(posedge clk);
    fork
      time_read(write_word, write_data[3:0]);
    join_none
    @(negedge clk);
    address = other_word[5:0];
    @(posedge clk);
    fork
      time_read(other_word, other_data[3:0]);
    join_none
    @(negedge clk);
    ce      = 1'b0;
    address = 6'd0;
    #(PERIOD);

    $display("access_model_ns = %.4f", worst);
    $display("first_code_model = %0d", first_code);
    $display("cal_code_model = %0d", rm);
    $display("cal_fail_model = %0d", cal_fail);
    $display("model_failures = %0d", failures);
    $finish;
  end

endmodule
