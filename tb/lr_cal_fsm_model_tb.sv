// =============================================================================
//  lr_cal_fsm_model_tb.sv        calibration checks on the timed macro model
// =============================================================================

`timescale 1ns / 1ps

module lr_cal_fsm_model_tb;

  localparam real PERIOD          = 10.0;
  localparam int  LAST_READY_EDGE = 24;
  localparam int  FIRST_READ_EDGE = 5;
  localparam int  EDGE_LIMIT      = 40;
  localparam int  MAX_READS       = 40;
  localparam int  RESET_CYCLES    = 3;
  localparam real FAIL_OFFSET_MV  = 500.0;
  localparam real PASS_OFFSET_MV  = -500.0;
  localparam real CLEAR_MARGIN_MV = 1.0;
  localparam int  WORDS           = 5;

  // ---------------------------------------------------------------------------
  //  Macro model
  // ---------------------------------------------------------------------------
  logic       CLK = 1'b0;
  logic       RST_N;
  logic       CE  = 1'b0;
  logic       WE  = 1'b0;
  logic [5:0] A   = 6'd0;
  logic [3:0] D   = 4'd0;
  logic [3:0] Q, RM;
  logic       READY, CAL_FAIL;

  lucidread_model dut (
    .CLK      (CLK),
    .RST_N    (RST_N),
    .CE       (CE),
    .WE       (WE),
    .A        (A),
    .D        (D),
    .Q        (Q),
    .READY    (READY),
    .CAL_FAIL (CAL_FAIL),
    .RM       (RM)
  );

  always #(PERIOD / 2) CLK = ~CLK;

  // ---------------------------------------------------------------------------
  //  Check log
  // ---------------------------------------------------------------------------
  string case_name;
  string phase;
  int    checks   = 0;
  int    failures = 0;

  task automatic check(string what, bit ok, string detail);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s/%s: %s (%s)", case_name, phase, what, detail);
    end
  endtask

  // ---------------------------------------------------------------------------
  //  Parameter file
  // ---------------------------------------------------------------------------
  // Read independently of the model, so the expected codes do not rest on
  // its parser.
  localparam int LINE_BYTES = 256;

  real rwl_to_wl_ns, clk_to_rwl_ns, sae_to_q_ns;
  real canary_skew_mv;
  real dl_share          [0:15];
  real canary_ratio      [0:15];
  real rwl_to_sae_ns     [0:15];
  real rwl_to_close_ns   [0:15];
  real bl_slew_mv_per_ns [0:15];
  real canary_mv         [0:15];

  task automatic read_parameters(string file);
    int                      handle, code, found_scalars;
    int                      found_codes [0:4];
    real                     value, row_end;
    logic [8*LINE_BYTES-1:0] line;
    logic [8*48-1:0]         key;
    bit                      clear;

    handle = $fopen(file, "r");
    if (handle == 0)
      $fatal(1, "cannot open parameter file %0s", file);

    found_scalars  = 0;
    for (int k = 0; k < 5; k++)
      found_codes[k] = 0;
    while ($fgets(line, handle) > 0) begin
      key = "";
      if ($sscanf(line, "rwl_to_sae_ns_%d %f", code, value) == 2 && code >= 0 && code < 16) begin
        rwl_to_sae_ns[code] = value;
        found_codes[0]++;
      end else if ($sscanf(line, "bl_slew_mv_per_ns_%d %f", code, value) == 2 && code >= 0 && code < 16) begin
        bl_slew_mv_per_ns[code] = value;
        found_codes[1]++;
      end else if ($sscanf(line, "dl_share_%d %f", code, value) == 2 && code >= 0 && code < 16) begin
        dl_share[code] = value;
        found_codes[2]++;
      end else if ($sscanf(line, "canary_ratio_%d %f", code, value) == 2 && code >= 0 && code < 16) begin
        canary_ratio[code] = value;
        found_codes[3]++;
      end else if ($sscanf(line, "rwl_to_close_ns_%d %f", code, value) == 2 && code >= 0 && code < 16) begin
        rwl_to_close_ns[code] = value;
        found_codes[4]++;
      end else if ($sscanf(line, "%s %f", key, value) == 2) begin
        case (key)
          "rwl_to_wl_ns":   begin rwl_to_wl_ns   = value; found_scalars++; end
          "clk_to_rwl_ns":  begin clk_to_rwl_ns  = value; found_scalars++; end
          "sae_to_q_ns":    begin sae_to_q_ns    = value; found_scalars++; end
          "canary_skew_mv": begin canary_skew_mv = value; found_scalars++; end
          default: ;
        endcase
      end
    end
    $fclose(handle);
    check("parameter file gives every key the bench uses",
          found_scalars == 4 && found_codes[0] == 16 && found_codes[1] == 16 && found_codes[2] == 16 &&
          found_codes[3] == 16 && found_codes[4] == 16,
          $sformatf("%0d of 4 keys, %0d, %0d, %0d, %0d and %0d of 16 codes", found_scalars, found_codes[0],
                    found_codes[1], found_codes[2], found_codes[3], found_codes[4]));

    // Canary split per code, grown until the row closes or SAE rises
    clear = 1'b1;
    for (int c = 0; c < 16; c++) begin
      row_end      = (rwl_to_close_ns[c] < rwl_to_sae_ns[c]) ? rwl_to_close_ns[c] : rwl_to_sae_ns[c];
      canary_mv[c] = canary_ratio[c] * dl_share[c] * bl_slew_mv_per_ns[c] * (row_end - rwl_to_wl_ns);
      if (canary_mv[c] - canary_skew_mv < CLEAR_MARGIN_MV && canary_skew_mv - canary_mv[c] < CLEAR_MARGIN_MV)
        clear = 1'b0;
    end

    // Sanity of the file
    check("every code clear of the canary skew by 1 mV", clear, "a code sits on the skew");
    check("a read ends before the middle of the cycle",
          clk_to_rwl_ns + rwl_to_sae_ns[15] + sae_to_q_ns < PERIOD / 2,
          $sformatf("%.3f ns", clk_to_rwl_ns + rwl_to_sae_ns[15] + sae_to_q_ns));
    check("the injected offsets decide a read at any code",
          canary_mv[15] < canary_skew_mv + FAIL_OFFSET_MV && canary_mv[0] > canary_skew_mv + PASS_OFFSET_MV,
          "offsets too small for this file");
  endtask

  function automatic bit read_good(int code, real offset_mv);
    return canary_mv[code] > canary_skew_mv + offset_mv;
  endfunction

  function automatic int first_passing_code();
    for (int c = 0; c < 16; c++)
      if (read_good(c, 0.0))
        return c;
    return 16;
  endfunction

  // ---------------------------------------------------------------------------
  //  Reference search
  // ---------------------------------------------------------------------------
  // Injected canary offsets, by read
  real plan          [0:MAX_READS-1];
  int  expected_code [0:MAX_READS-1];
  int  search_reads;
  int  codes_tried;
  int  held_code;
  bit  expected_fail;

  task automatic clear_plan();
    for (int n = 0; n < MAX_READS; n++)
      plan[n] = 0.0;
  endtask

  // One read per code, a code passes on two good reads in a row, and the
  // code above it is held as the guard (15 at most). A failed read at 15
  // ends the search with CAL_FAIL.
  task automatic build_reference();
    int code;
    bit first_ok, good, done;
    code         = 0;
    first_ok     = 1'b0;
    done         = 1'b0;
    search_reads = 0;
    codes_tried  = 1;
    while (!done && search_reads < MAX_READS) begin
      good = read_good(code, plan[search_reads]);
      expected_code[search_reads] = code;
      search_reads++;
      if (good && first_ok) begin
        held_code     = (code == 15) ? 15 : code + 1;
        expected_fail = 1'b0;
        done          = 1'b1;
      end else if (good) begin
        first_ok = 1'b1;
      end else if (code == 15) begin
        held_code     = 15;
        expected_fail = 1'b1;
        done          = 1'b1;
      end else begin
        first_ok = 1'b0;
        code++;
        codes_tried++;
      end
    end
  endtask

  // ---------------------------------------------------------------------------
  //  Words
  // ---------------------------------------------------------------------------
  typedef logic [0:WORDS-1][5:0] words_t;
  typedef logic [0:WORDS-1][3:0] data_t;

  words_t pattern_word = {6'd0, 6'd5, 6'd22, 6'd43, 6'd63};
  data_t  pattern_data = {4'hA, 4'h5, 4'hC, 4'h3, 4'h9};
  words_t spare_word   = {6'd8, 6'd9, 6'd30, 6'd31, 6'd50};

  // ---------------------------------------------------------------------------
  //  Reset
  // ---------------------------------------------------------------------------
  // The canary is preset to 1 while RST_N is low, as the macro bench does,
  // so that its rewrite can be seen.
  task automatic apply_reset();
    int uncleared;
    uncleared = 0;
    RST_N = 1'b0;
    CE    = 1'b0;
    #1;
    if (READY !== 1'b0 || CAL_FAIL !== 1'b0 || RM !== 4'd0)
      uncleared++;
    dut.canary_stored = 1'b1;
    repeat (RESET_CYCLES) begin
      @(negedge CLK);
      if (READY !== 1'b0 || CAL_FAIL !== 1'b0 || RM !== 4'd0)
        uncleared++;
    end
    check("READY, CAL_FAIL and RM clear while RST_N is low", uncleared == 0,
          $sformatf("%0d samples not clear", uncleared));
  endtask

  // ---------------------------------------------------------------------------
  //  Calibration
  // ---------------------------------------------------------------------------
  // Edge 1 after RST_N rises leaves reset, edge 2 requests the canary write,
  // edge 3 writes it at RM 15, edge 4 starts no access, and from edge 5
  // (FIRST_READ_EDGE) each edge captures one read of the search. The edge
  // after the last read decides, and READY rises on the edge after that.
  // Inputs change at falling edges, and the pins are sampled there.
  logic [3:0] last_held_code;
  logic       last_fail;

  task automatic calibrate(int stop_edge, bit hammer, words_t words, data_t data);
    int         ready_edge, decide_edge, reads_before;
    int         code_errors, early_fail, held_errors;
    int         first_code_error;
    logic [3:0] first_code_seen;
    bit         canary_before, canary_after;

    // Expected sequence
    build_reference();
    decide_edge      = FIRST_READ_EDGE + search_reads;
    ready_edge       = 0;
    code_errors      = 0;
    early_fail       = 0;
    held_errors      = 0;
    first_code_error = -1;
    first_code_seen  = 4'bx;
    reads_before     = dut.reads;

    RST_N = 1'b1;
    for (int edge_number = 1; edge_number <= EDGE_LIMIT; edge_number++) begin
      // Offset of this edge's read
      if (edge_number >= FIRST_READ_EDGE && edge_number - FIRST_READ_EDGE < MAX_READS)
        dut.canary_offset_mv = plan[edge_number - FIRST_READ_EDGE];
      else
        dut.canary_offset_mv = 0.0;

      // Accesses before READY
      if (hammer) begin
        CE = 1'b1;
        WE = edge_number[0];
        A  = words[edge_number % WORDS];
        D  = ~data[edge_number % WORDS];
      end

      // Canary write
      if (edge_number == 3)
        canary_before = dut.canary_stored;

      @(posedge CLK);
      @(negedge CLK);

      if (edge_number == 3)
        canary_after = dut.canary_stored;

      // Pins against the reference
      if (edge_number < FIRST_READ_EDGE) begin
        if (RM !== 4'd15) begin
          code_errors++;
          if (first_code_error < 0) begin first_code_error = edge_number; first_code_seen = RM; end
        end
      end else if (edge_number < decide_edge) begin
        if (RM !== expected_code[edge_number - FIRST_READ_EDGE][3:0]) begin
          code_errors++;
          if (first_code_error < 0) begin first_code_error = edge_number; first_code_seen = RM; end
        end
      end else if (RM !== held_code[3:0]) begin
        held_errors++;
      end
      if (edge_number < decide_edge && CAL_FAIL !== 1'b0)
        early_fail++;
      if (READY === 1'b1 && ready_edge == 0)
        ready_edge = edge_number;

      // Stop at READY or at the reset
      if (stop_edge > 0 && edge_number == stop_edge)
        break;
      if (ready_edge > 0)
        break;
    end
    CE = 1'b0;
    WE = 1'b0;
    dut.canary_offset_mv = 0.0;

    // Sequence checks
    check("canary written at edge 3", canary_before === 1'b1 && canary_after === 1'b0,
          $sformatf("canary %b before, %b after", canary_before, canary_after));
    check("RM 15 through the canary write, then the codes of the search from 0",
          code_errors == 0,
          $sformatf("%0d edges wrong, first at edge %0d with RM %0d, expected %0d", code_errors,
                    first_code_error, first_code_seen,
                    (first_code_error < FIRST_READ_EDGE) ? 15 :
                    expected_code[(first_code_error < FIRST_READ_EDGE) ? 0 : first_code_error - FIRST_READ_EDGE]));
    check("CAL_FAIL low through the search", early_fail == 0, $sformatf("high at %0d edges", early_fail));
    if (stop_edge > 0) begin
      check("READY low through the search", ready_edge == 0,
            $sformatf("READY at edge %0d", ready_edge));
      return;
    end

    check("READY edge from the codes tried", ready_edge == decide_edge + 1,
          $sformatf("READY at edge %0d, expected %0d", ready_edge, decide_edge + 1));
    check($sformatf("READY within %0d edges", LAST_READY_EDGE), ready_edge > 0 && ready_edge <= LAST_READY_EDGE,
          $sformatf("READY at edge %0d", ready_edge));
    check("held code", RM === held_code[3:0] && held_errors == 0,
          $sformatf("RM %0d, expected %0d, %0d wrong samples", RM, held_code, held_errors));
    check("CAL_FAIL at READY", CAL_FAIL === expected_fail,
          $sformatf("CAL_FAIL %b, expected %b", CAL_FAIL, expected_fail));
    // cal_ce falls on the deciding edge, which still captures one more read
    check("canary reads, one per code and two at a good first read, plus the deciding edge",
          dut.reads - reads_before == search_reads + 1,
          $sformatf("%0d reads, expected %0d", dut.reads - reads_before, search_reads + 1));
    $display("INFO %s/%s: held %0d, CAL_FAIL %b, %0d codes tried, %0d search reads, READY at edge %0d",
             case_name, phase, RM, CAL_FAIL, codes_tried, search_reads, ready_edge);
    last_held_code = RM;
    last_fail      = CAL_FAIL;
  endtask

  // ---------------------------------------------------------------------------
  //  Accesses after READY
  // ---------------------------------------------------------------------------
  int trim_changes;

  task automatic watch_trim();
    if (READY !== 1'b1 || RM !== last_held_code || CAL_FAIL !== last_fail)
      trim_changes++;
  endtask

  task automatic write_word(logic [5:0] word, logic [3:0] data);
    CE = 1'b1;
    WE = 1'b1;
    A  = word;
    D  = data;
    @(negedge CLK);
    CE = 1'b0;
    watch_trim();
  endtask

  task automatic read_word(logic [5:0] word, output logic [3:0] data);
    CE = 1'b1;
    WE = 1'b0;
    A  = word;
    D  = 4'd0;
    @(negedge CLK);
    CE   = 1'b0;
    data = Q;
    watch_trim();
  endtask

  task automatic read_back(string what, words_t words, data_t data);
    logic [3:0] value;
    int         wrong;
    string      detail;
    wrong  = 0;
    detail = "";
    for (int i = 0; i < WORDS; i++) begin
      read_word(words[i], value);
      if (value !== data[i]) begin
        wrong++;
        if (detail == "")
          detail = $sformatf("word %0d read %b, expected %b", words[i], value, data[i]);
      end
    end
    check(what, wrong == 0, detail);
  endtask

  task automatic accesses_after_ready(bit first);
    data_t unknown;
    unknown      = 'x;
    trim_changes = 0;
    // Idle cycles
    repeat (2) begin
      @(negedge CLK);
      watch_trim();
    end

    if (!first)
      check("Q holds word 0 from the search reads", Q === pattern_data[0],
            $sformatf("Q %b, word 0 holds %b", Q, pattern_data[0]));
    if (first) begin
      read_back("words written before READY are still unwritten", spare_word, unknown);
      for (int i = 0; i < WORDS; i++)
        write_word(pattern_word[i], pattern_data[i]);
    end
    read_back("words read back after READY", pattern_word, pattern_data);
    check("trim register held through accesses", trim_changes == 0,
          $sformatf("%0d samples off the held code", trim_changes));
  endtask

  // ---------------------------------------------------------------------------
  //  Cases
  // ---------------------------------------------------------------------------
  string      file;
  int         first_code, lone_code, clean_reads;
  logic [3:0] power_up_code;
  logic       power_up_fail;

  initial begin
    if (!$value$plusargs("params=%s", file))
      $fatal(1, "no parameter file given (+params=FILE)");
    if (!$value$plusargs("case=%s", case_name))
      case_name = file;

    phase = "parameters";
    read_parameters(file);
    first_code = first_passing_code();

    // Power-up
    phase = "power_up";
    clear_plan();
    @(negedge CLK);
    apply_reset();
    calibrate(0, 1'b1, spare_word, pattern_data);
    power_up_code = RM;
    power_up_fail = CAL_FAIL;
    clean_reads   = search_reads;
    check("held code from the first passing code",
          RM === ((first_code >= 15) ? 4'd15 : 4'(first_code + 1)) && CAL_FAIL === (first_code == 16),
          $sformatf("RM %0d CAL_FAIL %b, first passing code %0d", RM, CAL_FAIL, first_code));
    accesses_after_ready(1'b1);

    // Reset after READY
    phase = "reset_after_ready";
    apply_reset();
    calibrate(0, 1'b1, pattern_word, pattern_data);
    check("same code as at power-up", RM === power_up_code && CAL_FAIL === power_up_fail,
          $sformatf("RM %0d, power-up %0d", RM, power_up_code));
    accesses_after_ready(1'b0);

    // Reset during the search
    phase = "reset_in_search";
    apply_reset();
    calibrate(FIRST_READ_EDGE + clean_reads / 2, 1'b1, pattern_word, pattern_data);
    apply_reset();
    calibrate(0, 1'b0, pattern_word, pattern_data);
    check("same code as at power-up", RM === power_up_code && CAL_FAIL === power_up_fail,
          $sformatf("RM %0d, power-up %0d", RM, power_up_code));
    accesses_after_ready(1'b0);

    // Second read fails at the pass
    if (first_code < 16) begin
      phase = "second_read_fails";
      clear_plan();
      plan[first_code + 1] = FAIL_OFFSET_MV;
      apply_reset();
      calibrate(0, 1'b0, pattern_word, pattern_data);
      if (first_code < 14)
        check("held code one above the clean search", RM === 4'(power_up_code + 1),
              $sformatf("RM %0d, clean %0d", RM, power_up_code));
      accesses_after_ready(1'b0);
    end

    // Lone good read below the pass
    if (first_code > 0) begin
      phase = "lone_good_read";
      lone_code = first_code / 2;
      clear_plan();
      plan[lone_code] = PASS_OFFSET_MV;
      apply_reset();
      calibrate(0, 1'b0, pattern_word, pattern_data);
      check("same code as the clean search", RM === power_up_code && CAL_FAIL === power_up_fail,
            $sformatf("RM %0d, clean %0d", RM, power_up_code));
      accesses_after_ready(1'b0);
    end

    // Array reads in the model
    phase = "model";
    check("no wrong array read in the model", dut.read_errors == 0,
          $sformatf("%0d wrong reads", dut.read_errors));

    $display("RESULT %s: %0d checks, %0d failed", case_name, checks, failures);
    $finish;
  end

endmodule
