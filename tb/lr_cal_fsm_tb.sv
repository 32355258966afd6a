// =============================================================================
//  lr_cal_fsm_tb.sv              edge-by-edge check of the calibration FSM
// =============================================================================

`timescale 1ns / 1ps

module lr_cal_fsm_tb;

  localparam real PERIOD    = 10.0;
  localparam int  MAX_EDGES = 64;

  logic       clk      = 1'b0;
  logic       rst_n    = 1'b0;
  logic       canary_q = 1'b1;
  logic       cal, cal_ce, cal_we, ready, cal_fail;
  logic [3:0] rm;

  int passed = 0;
  int failed = 0;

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

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  //  Canary column and macro control
  // ---------------------------------------------------------------------------

  // A code passes a read from pass_from upward. At glitch_second the second
  // read fails, at glitch_first the first read fails; 16 means never.
  int pass_from     = 5;
  int glitch_second = -1;
  int glitch_first  = -1;

  logic       stored = 1'b1;
  logic       access_ce = 1'b0;
  logic       access_we = 1'b0;
  logic [3:0] access_rm = 4'd0;
  int         read_index = 0;
  int         writes = 0;
  int         rm_moves = 0;

  function automatic logic read_good(int code, int index);
    if (code == glitch_second && index == 2) return 1'b0;
    if (code == glitch_first && index == 1) return 1'b0;
    return code >= pass_from;
  endfunction

  // control captures CE, WE and the replica code at the edge
  always @(posedge clk) begin
    access_ce <= rst_n & cal_ce;
    access_we <= rst_n & cal_we;
    access_rm <= rm;
  end

  // canary latch takes its result late in the access cycle
  always @(posedge clk) begin
    #(PERIOD * 0.7);
    if (access_ce && access_we) begin
      writes++;
      if (access_rm == 4'd15) stored = 1'b0;
    end else if (access_ce) begin
      read_index = (read_index == 1) ? 2 : 1;
      canary_q = (stored == 1'b0 && read_good(access_rm, read_index)) ? 1'b0 : 1'b1;
    end
  end

  // RM may move only at an edge that captured no access
  logic       ce_before;
  logic [3:0] rm_before;

  always @(posedge clk) begin
    ce_before = cal_ce;
    rm_before = rm;
    #1;
    if (rst_n && ce_before && rm !== rm_before) rm_moves++;
  end

  // ---------------------------------------------------------------------------
  //  Reference sequence
  // ---------------------------------------------------------------------------

  logic       exp_cal   [MAX_EDGES];
  logic       exp_ce    [MAX_EDGES];
  logic       exp_we    [MAX_EDGES];
  logic [3:0] exp_rm    [MAX_EDGES];
  logic       exp_ready [MAX_EDGES];
  logic       exp_fail  [MAX_EDGES];
  int         done_edge;

  task automatic expect_at(int cycle, logic c, logic ce, logic we, int code,
                           logic rdy, logic fail);
    exp_cal[cycle]   = c;
    exp_ce[cycle]    = ce;
    exp_we[cycle]    = we;
    exp_rm[cycle]    = 4'(code);
    exp_ready[cycle] = rdy;
    exp_fail[cycle]  = fail;
  endtask

  task automatic build_reference();
    int  cycle;
    int  code;
    bit  done;
    expect_at(0, 1, 0, 0, 15, 0, 0);
    expect_at(1, 1, 0, 0, 15, 0, 0);
    expect_at(2, 1, 1, 1, 15, 0, 0);
    expect_at(3, 1, 0, 0, 15, 0, 0);
    cycle = 4;
    code = 0;
    done = 0;
    while (!done) begin
      expect_at(cycle,     1, 1, 0, code, 0, 0);
      expect_at(cycle + 1, 1, 1, 0, code, 0, 0);
      expect_at(cycle + 2, 1, 0, 0, code, 0, 0);
      cycle += 3;
      if (read_good(code, 1) && read_good(code, 2)) begin
        expect_at(cycle, 0, 0, 0, (code == 15) ? 15 : code + 1, 1, 0);
        done = 1;
      end else if (code == 15) begin
        expect_at(cycle, 0, 0, 0, 15, 1, 1);
        done = 1;
      end else begin
        code++;
      end
    end
    done_edge = cycle;
    for (int k = cycle + 1; k < MAX_EDGES; k++)
      expect_at(k, exp_cal[cycle], exp_ce[cycle], exp_we[cycle], exp_rm[cycle],
                exp_ready[cycle], exp_fail[cycle]);
  endtask

  // ---------------------------------------------------------------------------
  //  Checks
  // ---------------------------------------------------------------------------

  task automatic check(string what, logic ok);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  function automatic logic outputs_match(int cycle);
    return cal === exp_cal[cycle] && cal_ce === exp_ce[cycle] &&
           cal_we === exp_we[cycle] && rm === exp_rm[cycle] &&
           ready === exp_ready[cycle] && cal_fail === exp_fail[cycle];
  endfunction

  function automatic logic outputs_reset();
    return cal === 1'b1 && cal_ce === 1'b0 && cal_we === 1'b0 &&
           rm === 4'd15 && ready === 1'b0 && cal_fail === 1'b0;
  endfunction

  task automatic run_case(string name, int from, int second, int first);
    int mismatches;
    pass_from     = from;
    glitch_second = second;
    glitch_first  = first;
    build_reference();

    @(negedge clk);
    rst_n      = 1'b0;
    stored     = 1'b1;
    canary_q   = 1'b1;
    read_index = 0;
    writes     = 0;
    rm_moves   = 0;
    #1;
    check({name, ": outputs at reset"}, outputs_reset());
    repeat (2) @(negedge clk);
    check({name, ": reset holds through edges"}, outputs_reset());
    rst_n = 1'b1;

    mismatches = 0;
    for (int cycle = 1; cycle < MAX_EDGES; cycle++) begin
      @(posedge clk);
      #2;
      if (!outputs_match(cycle)) begin
        if (mismatches == 0)
          $display("  %s cycle %0d: cal=%b ce=%b we=%b rm=%0d ready=%b fail=%b, expected %b %b %b %0d %b %b",
                   name, cycle, cal, cal_ce, cal_we, rm, ready, cal_fail,
                   exp_cal[cycle], exp_ce[cycle], exp_we[cycle], exp_rm[cycle],
                   exp_ready[cycle], exp_fail[cycle]);
        mismatches++;
      end
    end
    check({name, ": cycle-by-cycle sequence"}, mismatches == 0);
    check({name, ": one canary write"}, writes == 1);
    check({name, ": canary holds 0"}, stored == 1'b0);
    check({name, ": RM still during accesses"}, rm_moves == 0);
    $display("  %s: ready at cycle %0d, RM=%0d, cal_fail=%b", name, done_edge, rm, cal_fail);
  endtask

  // ---------------------------------------------------------------------------
  //  Cases
  // ---------------------------------------------------------------------------

  initial begin
    run_case("pass from 5",          5, -1, -1);
    run_case("pass from 0",          0, -1, -1);
    run_case("pass from 15",        15, -1, -1);
    run_case("never passes",        16, -1, -1);
    run_case("code 3 second fails",  3,  3, -1);
    run_case("code 3 first fails",   3, -1,  3);
    run_case("code 15 second fails", 15, 15, -1);

    // asynchronous reset in the middle of a read
    rst_n = 1'b1;
    repeat (5) @(posedge clk);
    #3;
    rst_n = 1'b0;
    #1;
    check("reset mid-run acts without a clock", outputs_reset());

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
