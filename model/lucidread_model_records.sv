// =============================================================================
//  lucidread_model_records.sv    whole-array read test of one mismatch draw
// =============================================================================

`timescale 1ns / 1ps

module lucidread_model_records;

  localparam real PERIOD = 10.0;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       ce    = 1'b0;
  logic       we    = 1'b0;
  logic [5:0] address = 6'd0;
  logic [3:0] data    = 4'd0;
  logic [3:0] q;
  logic       ready, cal_fail;
  logic [3:0] rm;

  int reads       = 0;
  int bit_errors  = 0;
  int word_errors = 0;
  logic [3:0] expected;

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

  function automatic logic [3:0] pattern(int word, bit inverse);
    logic [3:0] value;
    value = (word[0] ^ word[2]) ? 4'b1010 : 4'b0101;
    return inverse ? ~value : value;
  endfunction

  task automatic access(bit write, int word, logic [3:0] value);
    @(negedge clk);
    ce      = 1'b1;
    we      = write;
    address = word[5:0];
    data    = value;
    @(negedge clk);
    ce = 1'b0;
  endtask

  // ---------------------------------------------------------------------------
  //  Calibration, then checkerboard and inverse on every word
  // ---------------------------------------------------------------------------
  initial begin
    #(2.5 * PERIOD) rst_n = 1'b1;
    for (int cycle = 0; cycle < 40 && !ready; cycle++)
      @(posedge clk);
    if (!ready) begin
      $display("ERROR: no READY within 40 cycles");
      $fatal(1);
    end

    for (int inverse = 0; inverse < 2; inverse++) begin
      for (int word = 0; word < 64; word++)
        access(1'b1, word, pattern(word, inverse));
      for (int word = 0; word < 64; word++) begin
        access(1'b0, word, 4'd0);
        #(PERIOD / 2);
        reads++;
        expected = pattern(word, inverse);
        if (q !== expected) begin
          word_errors++;
          for (int bit_index = 0; bit_index < 4; bit_index++)
            if (q[bit_index] !== expected[bit_index])
              bit_errors++;
        end
      end
    end

    $display("seed = %0d", dut.seed);
    $display("cal_code = %0d", rm);
    $display("cal_fail = %0d", cal_fail);
    $display("reads = %0d", reads);
    $display("word_errors = %0d", word_errors);
    $display("bit_errors = %0d", bit_errors);
    $display("split_mv = %0.1f", dut.last_split_mv);
    $finish;
  end

endmodule
