// =============================================================================
//  lucidread_model.sv            timed real-number model of the macro
// =============================================================================

`timescale 1ns / 1ps

module lucidread_model (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       CE,
  input  logic       WE,
  input  logic [5:0] A,
  input  logic [3:0] D,
  output logic [3:0] Q,
  output logic       READY,
  output logic       CAL_FAIL,
  output logic [3:0] RM
);

  // ---------------------------------------------------------------------------
  //  Parameters from block runs
  // ---------------------------------------------------------------------------
  real clk_to_rwl_ns;
  real rwl_to_wl_ns;
  real rwl_to_sae_ns      [0:15];
  real rwl_to_close_ns    [0:15];
  real rbl_slew_v_per_ns  [0:15];
  real bl_slew_mv_per_ns  [0:15];
  real dl_share           [0:15];
  real canary_ratio       [0:15];
  real canary_skew_mv;
  real sae_to_q_ns;
  real sense_offset_mean_mv;
  real sense_offset_sigma_mv;
  real canary_offset_sigma_mv;
  real cell_current_sigma_pct;
  real canary_current_sigma_pct;
  real vdd_v;
  real temp_c;

  // Keys that every parameter file must give; the mismatch sigmas of the
  // cells are needed only when a seed is set.
  localparam int SCALARS = 11;
  localparam int SERIES  = 6;
  bit   found        [0:SCALARS-1];
  bit   found_code   [0:SERIES-1][0:15];

  // ---------------------------------------------------------------------------
  //  Mismatch draws
  // ---------------------------------------------------------------------------
  real amp_offset_mv    [0:3];
  real canary_offset_mv;
  real cell_factor      [0:255];
  real canary_factor;
  int  seed;

  // ---------------------------------------------------------------------------
  //  State
  // ---------------------------------------------------------------------------
  logic [3:0] memory [0:63];
  logic       canary_stored;
  logic       canary_q;

  // Read log, for benches and records
  int  timer_inversions;
  int  resets;
  int  reads;
  int  read_errors;
  real last_access_ns;
  real last_split_mv;

  // ---------------------------------------------------------------------------
  //  Calibration FSM and trim register
  // ---------------------------------------------------------------------------
  logic       cal, cal_ce, cal_we, fsm_ready, fsm_fail;
  logic [3:0] fsm_rm;

  // A bench that declares RST_N low from the start gives no edge, so the
  // reset is passed on from an unknown start, which always_comb turns into
  // an edge at time 0.
  logic reset_n;
  always_comb reset_n = RST_N;

  lr_cal_fsm fsm (
    .clk      (CLK),
    .rst_n    (reset_n),
    .canary_q (canary_q),
    .cal      (cal),
    .cal_ce   (cal_ce),
    .cal_we   (cal_we),
    .rm       (fsm_rm),
    .ready    (fsm_ready),
    .cal_fail (fsm_fail)
  );

  // The trim latches follow the FSM until READY closes them, and RST_N
  // clears them.
  always @(reset_n or fsm_rm or fsm_ready or fsm_fail or READY) begin
    if (!reset_n) begin
      RM       = 4'd0;
      READY    = 1'b0;
      CAL_FAIL = 1'b0;
    end else if (!READY) begin
      RM       = fsm_rm;
      READY    = fsm_ready;
      CAL_FAIL = fsm_fail;
    end
  end

  // ---------------------------------------------------------------------------
  //  Parameter file
  // ---------------------------------------------------------------------------
  // Keys and lines are held as byte vectors, which Icarus compares and
  // scans reliably, unlike its string type.
  localparam int KEY_BYTES  = 48;
  localparam int LINE_BYTES = 256;
  typedef logic [8*KEY_BYTES-1:0] key_t;

  function automatic key_t scalar_name(int index);
    case (index)
      0:   return "vdd_v";
      1:   return "temp_c";
      2:   return "clk_to_rwl_ns";
      3:   return "rwl_to_wl_ns";
      4:   return "canary_skew_mv";
      5:   return "sae_to_q_ns";
      6:   return "sense_offset_mean_mv";
      7:   return "sense_offset_sigma_mv";
      8:   return "canary_offset_sigma_mv";
      9:   return "cell_current_sigma_pct";
      10:  return "canary_current_sigma_pct";
      default: return "";
    endcase
  endfunction

  function automatic int scalar_index(key_t key);
    for (int i = 0; i < SCALARS; i++)
      if (key == scalar_name(i))
        return i;
    return -1;
  endfunction

  task automatic set_scalar(int index, real value);
    case (index)
      0:  vdd_v                    = value;
      1:  temp_c                   = value;
      2:  clk_to_rwl_ns            = value;
      3:  rwl_to_wl_ns             = value;
      4:  canary_skew_mv           = value;
      5:  sae_to_q_ns              = value;
      6:  sense_offset_mean_mv     = value;
      7:  sense_offset_sigma_mv    = value;
      8:  canary_offset_sigma_mv   = value;
      9:  cell_current_sigma_pct   = value;
      10: canary_current_sigma_pct = value;
      default: ;
    endcase
    found[index] = 1'b1;
  endtask

  // Per-code keys end in _0 to _15
  function automatic int code_of(key_t key, key_t stem);
    key_t name;
    for (int c = 0; c < 16; c++) begin
      name = "";
      $sformat(name, "%0s_%0d", stem, c);
      if (key == name)
        return c;
    end
    return -1;
  endfunction

  function automatic key_t series_name(int series);
    case (series)
      0:       return "rwl_to_sae_ns";
      1:       return "rbl_slew_v_per_ns";
      2:       return "bl_slew_mv_per_ns";
      3:       return "dl_share";
      4:       return "canary_ratio";
      5:       return "rwl_to_close_ns";
      default: return "";
    endcase
  endfunction

  task automatic set_code_value(int series, int code, real value);
    case (series)
      0:       rwl_to_sae_ns[code]     = value;
      1:       rbl_slew_v_per_ns[code] = value;
      2:       bl_slew_mv_per_ns[code] = value;
      3:       dl_share[code]          = value;
      4:       canary_ratio[code]      = value;
      5:       rwl_to_close_ns[code]   = value;
      default: ;
    endcase
    found_code[series][code] = 1'b1;
  endtask

  function automatic logic [7:0] first_byte(key_t key);
    for (int i = KEY_BYTES - 1; i >= 0; i--)
      if (key[8*i +: 8] != 8'd0)
        return key[8*i +: 8];
    return 8'd0;
  endfunction

  task automatic read_parameters(logic [8*LINE_BYTES-1:0] file);
    int                        handle, fields, index, line_number, code, series;
    logic [8*LINE_BYTES-1:0]   line;
    key_t                      key, rest;
    real                       value;

    handle = $fopen(file, "r");
    if (handle == 0)
      $fatal(1, "lucidread_model: cannot open parameter file %0s", file);
    line_number = 0;
    while ($fgets(line, handle) > 0) begin
      line_number++;
      key = "";
      fields = $sscanf(line, "%s %f %s", key, value, rest);
      if (fields <= 0 || key == "" || first_byte(key) == "#")
        continue;
      if (fields != 2)
        $fatal(1, "lucidread_model: %0s line %0d is not a key and a value: %0s", file, line_number, line);
      index = scalar_index(key);
      if (index >= 0)
        set_scalar(index, value);
      else begin
        series = -1;
        for (int k = 0; k < SERIES && series < 0; k++)
          if (code_of(key, series_name(k)) >= 0)
            series = k;
        if (series < 0)
          $fatal(1, "lucidread_model: %0s line %0d has an unknown key %0s", file, line_number, key);
        code = code_of(key, series_name(series));
        set_code_value(series, code, value);
      end
    end
    $fclose(handle);

    for (int i = 0; i <= 8; i++)
      if (!found[i])
        $fatal(1, "lucidread_model: %0s lacks the key %0s", file, scalar_name(i));
    for (int k = 0; k < SERIES; k++)
      for (int c = 0; c < 16; c++)
        if (!found_code[k][c])
          $fatal(1, "lucidread_model: %0s lacks the key %0s_%0d", file, series_name(k), c);

    // Sanity of the timing chain
    if (clk_to_rwl_ns <= 0.0 || sae_to_q_ns <= 0.0)
      $fatal(1, "lucidread_model: %0s has a non-positive delay", file);
    // The search assumes that each code slows the replica; a code whose
    // slew rises is reported, because calibration can then skip past it.
    timer_inversions = 0;
    for (int c = 1; c < 16; c++)
      if (rbl_slew_v_per_ns[c] >= rbl_slew_v_per_ns[c-1] || rwl_to_sae_ns[c] <= rwl_to_sae_ns[c-1]) begin
        timer_inversions++;
        $display("WARNING: lucidread_model: the replica does not slow from code %0d to %0d", c - 1, c);
      end
    for (int c = 0; c < 16; c++)
      if (rwl_to_sae_ns[c] <= rwl_to_wl_ns || rwl_to_close_ns[c] <= rwl_to_wl_ns || bl_slew_mv_per_ns[c] <= 0.0 ||
          dl_share[c] <= 0.0 || canary_ratio[c] <= 0.0)
        $fatal(1, "lucidread_model: %0s code %0d has SAE or the close before the wordline, or no slew, share or ratio",
               file, c);
  endtask

  // ---------------------------------------------------------------------------
  //  Gaussian draws
  // ---------------------------------------------------------------------------
  // Box-Muller on the simulator's seeded $random, so a seed gives the same
  // draws on every run.
  int random_state;

  function real uniform();
    int unsigned raw;
    raw = $random(random_state);
    return (raw + 0.5) / 4294967296.0;
  endfunction

  function real gauss();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  task automatic draw_mismatch();
    random_state = seed;
    for (int i = 0; i < 4; i++)
      amp_offset_mv[i] = sense_offset_mean_mv;
    canary_offset_mv = 0.0;
    for (int i = 0; i < 256; i++)
      cell_factor[i] = 1.0;
    canary_factor = 1.0;
    if (seed == 0)
      return;

    if (!found[9] || !found[10])
      $fatal(1, "lucidread_model: a seed needs cell_current_sigma_pct and canary_current_sigma_pct");
    for (int i = 0; i < 4; i++)
      amp_offset_mv[i] = sense_offset_mean_mv + sense_offset_sigma_mv * gauss();
    canary_offset_mv = canary_offset_sigma_mv * gauss();
    for (int i = 0; i < 256; i++)
      cell_factor[i] = 1.0 + 0.01 * cell_current_sigma_pct * gauss();
    canary_factor = 1.0 + 0.01 * canary_current_sigma_pct * gauss();
  endtask

  // ---------------------------------------------------------------------------
  //  Start
  // ---------------------------------------------------------------------------
  logic [8*LINE_BYTES-1:0] parameter_file;

  initial begin
    for (int i = 0; i < SCALARS; i++)
      found[i] = 1'b0;
    for (int k = 0; k < SERIES; k++)
      for (int c = 0; c < 16; c++)
        found_code[k][c] = 1'b0;
    if (!$value$plusargs("params=%s", parameter_file))
      $fatal(1, "lucidread_model: no parameter file given (+params=FILE)");
    if (!$value$plusargs("seed=%d", seed))
      seed = 0;
    read_parameters(parameter_file);
    draw_mismatch();

    for (int w = 0; w < 64; w++)
      memory[w] = 4'bx;
    canary_stored  = 1'b1;
    canary_q       = 1'b1;
    Q              = 4'bx;
    resets         = 0;
    reads          = 0;
    read_errors    = 0;
    last_access_ns = 0.0;
    last_split_mv  = 0.0;
  end

  // ---------------------------------------------------------------------------
  //  Access
  // ---------------------------------------------------------------------------
  // While CAL is high the FSM owns CE and WE and the address is forced to 0,
  // as in the control block.
  logic       enable, write;
  logic [5:0] address;
  logic       canary_write;

  always @(negedge reset_n)
    resets++;

  always @(posedge CLK) begin
    enable       = cal ? cal_ce : CE;
    write        = cal ? cal_we : WE;
    address      = cal ? 6'd0 : A;
    canary_write = cal & cal_we;
    if (reset_n === 1'b1 && enable === 1'b1) begin
      if (write === 1'b1)
        write_word(address, D, canary_write);
      else if (write === 1'b0)
        fork
          read_word(address);
        join_none
      else begin
        memory[address] = 4'bx;
        Q <= 4'bx;
      end
    end else if (reset_n === 1'b1 && enable !== 1'b0) begin
      memory[address] = 4'bx;
      Q <= 4'bx;
    end
  end

  task automatic write_word(logic [5:0] word, logic [3:0] data, logic to_canary);
    if (to_canary)
      canary_stored = 1'b0;
    else
      memory[word] = data;
  endtask

  // A read at code c: the replica wordline rises with the selected
  // wordline, and the trip closes the row and raises SAE. The bitline
  // split grows at that code's slew while the row is open and holds after
  // the close, so the amplifiers see the split at the close or at SAE,
  // whichever comes first. Each amplifier decides against its own offset.
  task automatic read_word(logic [5:0] word);
    int         code, row, select, cell_index;
    real        row_end, window, split_mv, data_mv, canary_mv, access;
    logic [3:0] stored, result;
    logic       canary_result;
    int         reset_mark;

    reset_mark = resets;
    #(clk_to_rwl_ns);
    code     = (^RM === 1'bx) ? 15 : RM;
    row      = word[5:2];
    select   = word[1:0];
    row_end  = (rwl_to_close_ns[code] < rwl_to_sae_ns[code]) ? rwl_to_close_ns[code] : rwl_to_sae_ns[code];
    window   = row_end - rwl_to_wl_ns;
    split_mv = bl_slew_mv_per_ns[code] * window;
    data_mv  = dl_share[code] * split_mv;

    stored = memory[word];
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      cell_index = 16 * row + 4 * bit_index + select;
      if (stored[bit_index] === 1'b1)
        result[bit_index] = (data_mv * cell_factor[cell_index] > amp_offset_mv[bit_index]);
      else if (stored[bit_index] === 1'b0)
        result[bit_index] = (-data_mv * cell_factor[cell_index] > amp_offset_mv[bit_index]);
      else
        result[bit_index] = 1'bx;
    end

    // The canary amplifier is skewed against the stored 0
    canary_mv = canary_ratio[code] * canary_factor * data_mv;
    if (canary_stored === 1'b0)
      canary_result = !(canary_mv > canary_skew_mv + canary_offset_mv);
    else
      canary_result = 1'b1;

    #(rwl_to_sae_ns[code] + sae_to_q_ns);
    if (resets != reset_mark)
      return;
    access = clk_to_rwl_ns + rwl_to_sae_ns[code] + sae_to_q_ns;
    Q        = result;
    canary_q = canary_result;

    reads++;
    if (result !== stored)
      read_errors++;
    last_access_ns = access;
    last_split_mv  = split_mv;
  endtask

endmodule
