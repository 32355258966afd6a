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

  // A code passes a read from pass_from upward. At glitch_second the repeat
  // read of a code fails, at glitch_first its first read fails; 16 means never.
  int pass_from     = 5;
  int glitch_second = -1;
  int glitch_first  = -1;

  logic       stored = 1'b1;
  logic       access_ce = 1'b0;
  logic       access_we = 1'b0;
  logic [3:0] access_rm = 4'd0;
  logic [3:0] last_rm = 4'd0;
  logic       last_good = 1'b0;
  int         read_index = 0;
  int         writes = 0;
  int         write_code = -1;
  int         rm_late = 0;

  function automatic logic read_good(int code, int index);
    if (code == glitch_second && index == 2) return 1'b0;
    if (code == glitch_first && index == 1) return 1'b0;
    return code >= pass_from;
  endfunction

  // Control captures CE and WE at the edge. RM feeds the bank directly, so
  // an access runs at the code that has settled shortly after its edge.
  // As at the slow corners, a write at RM 15 still runs at the next edge,
  // so an access asked for on that edge is not started and is counted lost.
  int   lost = 0;
  logic busy;

  always @(posedge clk) begin
    busy = access_ce && access_we && access_rm == 4'd15;
    if (rst_n && cal_ce && busy) lost++;
    access_ce <= rst_n & cal_ce & ~busy;
    access_we <= rst_n & cal_we & ~busy;
    #0.5;
    access_rm = rm;
  end

  // canary latch takes its result late in the access cycle; a read repeats
  // the previous code only after a good read of it
  always @(posedge clk) begin
    #(PERIOD * 0.7);
    if (access_ce && access_we) begin
      writes++;
      write_code = access_rm;
      if (access_rm == 4'd15) stored = 1'b0;
      last_good = 1'b0;
    end else if (access_ce) begin
      read_index = (access_rm == last_rm && last_good && read_index == 1) ? 2 : 1;
      last_good = (stored == 1'b0) && read_good(access_rm, read_index);
      last_rm = access_rm;
      canary_q = ~last_good;
    end
  end

  // RM may move only just after an edge, never later in a cycle
  logic [3:0] rm_settled;

  always @(posedge clk) begin
    #0.5;
    rm_settled = rm;
    #(PERIOD - 1.0);
    if (rst_n && rm !== rm_settled) rm_late++;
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

  // Edge 1 settles, edge 2 requests the canary write at RM 15, edge 3 drops
  // CE, so edge 4 starts no access while the write ends, edge 4 requests
  // the first read, edge 5 sets RM 0 as that read is captured, and from
  // edge 6 on each edge judges the read captured at the edge before.
  task automatic build_reference();
    int  cycle;
    int  code;
    int  index;
    bit  done;
    expect_at(0, 1, 0, 0, 15, 0, 0);
    expect_at(1, 1, 0, 0, 15, 0, 0);
    expect_at(2, 1, 1, 1, 15, 0, 0);
    expect_at(3, 1, 0, 0, 15, 0, 0);
    expect_at(4, 1, 1, 0, 15, 0, 0);
    expect_at(5, 1, 1, 0, 0, 0, 0);
    cycle = 6;
    code = 0;
    index = 1;
    done = 0;
    while (!done) begin
      if (read_good(code, index) && index == 2) begin
        expect_at(cycle,     1, 0, 0, (code == 15) ? 15 : code + 1, 0, 0);
        expect_at(cycle + 1, 0, 0, 0, (code == 15) ? 15 : code + 1, 1, 0);
        done = 1;
      end else if (read_good(code, index)) begin
        index = 2;
        expect_at(cycle, 1, 1, 0, code, 0, 0);
      end else if (code == 15) begin
        expect_at(cycle,     1, 0, 0, 15, 0, 1);
        expect_at(cycle + 1, 0, 0, 0, 15, 1, 1);
        done = 1;
      end else begin
        code++;
        index = 1;
        expect_at(cycle, 1, 1, 0, code, 0, 0);
      end
      cycle++;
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
    last_good  = 1'b0;
    writes     = 0;
    write_code = -1;
    rm_late    = 0;
    lost       = 0;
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
    check({name, ": canary written at RM 15"}, write_code == 15);
    check({name, ": canary holds 0"}, stored == 1'b0);
    check({name, ": RM moves only at edges"}, rm_late == 0);
    check({name, ": no access lost after the canary write"}, lost == 0);
    check({name, ": ready within 23 edges"}, done_edge <= 23);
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
