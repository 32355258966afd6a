# lucidread

lucidread is a 256-bit synchronous single-port SRAM hard macro for IHP SG13G2, built on sg13_lv MOS only. It holds 16 rows by 16 columns behind a 4:1 column mux, so it stores 64 words of 4 bits, and runs from 1.08 to 1.32 V and -40 to 105 C with a 100 MHz clock. Every read is timed by a replica bitline whose pull-down strength is set by a 4-bit code RM: its trip sets a latch that closes the selected row and fires the sense enable (SAE). At start-up a calibration FSM writes a 0 into a deliberately weakened canary column, steps RM upward from 0 until the canary reads correctly twice, adds one guard code and holds the result until reset.

## 1. Block diagram

The diagram below shows the signal flow of one access.

```
 CLK RST_N CE WE A[5:0] D[3:0]
   |    |   |  |    |      |
 +-v----v---v--v----v------v--+      RM[3:0]  +-----------------------------+
 | lr_control (own low-leakage|<--------------| lr_cal_domain: trim latches |
 | cells): input flops, cycle |  CAL, CAL_CE  | and isolation on VDD;       |
 | start, PCH_N, WLEN, WDEN,  |-------------->| lr_cal_fsm (kit cells) on   |
 | self-timed end, FOOT_EN    |  CANARY_Q     | VDD_CAL, switched off after |
 +--+---------+---------+-----+               | READY by lr_cal_header      |
    | A[5:2]  | WLEN    | A[1:0], WDEN, D     +-----------------------------+
 +--v-------+ |  +------v------------------------------------------+
 | lr_row_  | |  | 16 columns: lr_precharge, 16 x lr_bitcell,      |
 | decoder  |-+->| lr_colmux (4:1) -> 4 x (lr_write_driver,        |--> Q[3:0]
 | WLEN rail|    |  lr_sense_amp, lr_dout_latch)                   |
 | row close|    | canary column: cells with two pass gates in     |
 | by TRIP  |    | series, skewed amplifier, own latch ------------|--> CANARY_Q
 |          |    | lr_array_footer: cells' source VSSA, off and    |
 |          |    | clamped near 0.2 V in idle                      |
 +--^-------+    +------------------------^------------------------+
    | RWL, TRIP                           | SAE
 +--v---------------------------------+   |
 | lr_timing_core (drawn): replica    |---+
 | column, RM pull-down bank, trip    |
 | latch, SAE driver                  |
 +------------------------------------+
```

## 2. Pins

The macro's pins are listed below. Every input is sampled on the rising edge of CLK.

| Pin       | Direction | Function                                                      |
|-----------|-----------|---------------------------------------------------------------|
| CLK       | in        | Clock, 100 MHz                                                |
| RST_N     | in        | Asynchronous reset, low active; calibration starts when it rises |
| CE        | in        | Access enable                                                 |
| WE        | in        | 1 writes D, 0 reads to Q                                      |
| A[5:0]    | in        | A[5:2] row, A[1:0] column select                              |
| D[3:0]    | in        | Write data                                                    |
| Q[3:0]    | out       | Read data, held until the next read                           |
| READY     | out       | Calibration finished; accesses before it are ignored          |
| CAL_FAIL  | out       | Code 15 failed; RM holds 15                                   |
| RM[3:0]   | out       | The held code, for test                                       |
| VDD, VSS  | supply    | 1.08 to 1.32 V                                                |

## 3. Results

Every transistor figure below comes from the schematic with the drawn timing core: the leaf cells are simulated from their xschem netlists and the levels above from the hand-written SPICE with estimated wire loads, while the timing core is simulated from its extracted layout (capacitance only) in every bench that holds it. The FSM timing figures come from its routed layout in the stock flow, and the figures marked as the model's come from the timed real-number model (`model/lucidread_model.sv`) on parameters from block runs. The figures are those of the whole CI run of 2026-12-26 on commit acc7ad0 (`bash .ci/run` on a fresh clone, which calls `signoff run` on `signoff/lr_timing_core.toml` and `signoff/lucidread.toml`). The commits after it change only documents and comments, and the whole CI run of d8eb0e2 printed the same rows. The records come from the make targets named below, and `doc/datasheet.rst` names the run of every figure it gives. A run's figures are in `build/signoff/lucidread/report.json` and `build/signoff/lucidread/spec/table.md`.

The datasheet, `doc/datasheet.rst`, describes the macro for its users: operation, timing parameters, electrical characteristics over the corners, the calibration and its code over supply and temperature, the margins, the model and what is not characterised.

The drawn timing core is shown below (`make picture`, from the layout script's GDS).

![Drawn timing core](doc/lr_timing_core.png)

The macro figures at each corner are listed below. The calibrated code is the held RM value, one above the first code that read the canary correctly twice. The bench calibrates, writes and reads back checkerboard and its inverse on eight words, stops the clock for 1.5 us, and then reads one word of each row group. The split is the smallest bitline split at SAE over the twenty reads, the data-line split the same at the amplifier inputs, and the lowest bitline the lowest level of a selected bitline in any read. The read energy is the mean over the sixteen consecutive reads, and the standby current the mean over the last 100 ns of the idle, once VSSA has settled.

| Corner                   | Code | Split (mV) | Data-line split (mV) | Lowest bitline (mV) | Access (ns) | Read energy (pJ) | Standby (uA) |
|--------------------------|------|------------|----------------------|---------------------|-------------|------------------|--------------|
| tt (1.2 V, 27 C)         | 1    | 636.5      | 424.0                | 478                 | 1.793       | 1.615            | 0.011        |
| ss_cold (1.08 V, -40 C)  | 1    | 664.5      | 374.7                | 377                 | 2.855       | 1.306            | 0.002        |
| ff_hot (1.32 V, 105 C)   | 1    | 565.5      | 419.9                | 608                 | 1.288       | 2.013            | 0.693        |
| sf_cold (1.08 V, -40 C)  | 1    | 545.7      | 379.6                | 464                 | 2.244       | 1.295            | 0.003        |
| fs_hot (1.08 V, 105 C)   | 1    | 621.2      | 372.7                | 375                 | 2.323       | 1.322            | 0.164        |
| ss, 1.08 V, 105 C        | 1    | 579.1      | 375.2                | 440                 | 2.931       | 1.307            | 0.019        |

At every corner there were 0 bit errors, CAL_FAIL stayed low, no cell was undecided during the idle, and every one of the 272 array and canary cells held at the end of the run what the sequence had left in it. In idle the cells' source VSSA settled at 247 mV at ff_hot, where it moved 5.5 mV over the last 200 ns of the idle, and the standby current fell from 1.14 to 0.69 uA. The held code is 1 at every corner and at ss, 1.08 V, 105 C, and every access that the calibration asked for started in its own cycle: the row closes from the replica's trip, but the close takes 281 ps at tt, so code 0 already leaves far more split than the canary needs and the canary passes at once (`doc/failures.rst`). The results against the specification and the project's own rows are listed below, as `signoff run` printed them in the CI run of commit acc7ad0.

| Row | Result of the run (limit) | Status |
|-----|---------------------------|--------|
| `function_tt` | 0 (at most 0) at tt | met |
| `function` | 0 (at most 0) at tt; 5 values from 0 to 0 | met |
| `calibration` | 0 (at most 0) at tt; 5 values from 0 to 0 | met |
| `bitline_split` | 545.746 mV (at least 120) at sf_cold; 5 values from 545.75 to 664.48 | met |
| `access_time` | 2.85455 ns (at most 4.5) at ss_cold; 5 values from 1.2883 to 2.8546 | met |
| `standby_leakage` | 0.692911 uA (at most 1) at ff_hot | met |
| `read_energy` | 1.61458 pJ (at most 1.2) at tt | pending |
| `read_snm_mean` | 146.3967 mV (at least 50) at tt temp=105 vdd=1.08, mean of 200 samples | met |
| `write_margin_mean` | 400.4115 mV (at least 80) at tt temp=-40 vdd=1.08, mean of 200 samples | met |
| `model_agreement` | 0.648877 % (at most 10) at tt | met |
| `fsm_bench` | 0 (at most 0) at tt | met |
| `fsm_reset` | 0 (at most 0) at tt | met |
| `fsm_setup_slack` | 6.5557 ns (at least 0) at tt | met |
| `fsm_hold_slack` | 0.11 ns (at least 0) at tt | met |
| `fsm_route` | 0 (at most 0) at tt | met |
| `undecided_cells` | 0 (at most 0) at tt; 5 values from 0 to 0 | met |
| `disturbed_cells` | 0 (at most 0) at tt; 5 values from 0 to 0 | met |
| `standby_settled` | 5.47316 mV (at most 10) at ff_hot | met |
| `bitline_split_window` | 664.478 mV (at most 300) at ss_cold; 5 values from 545.75 to 664.48, 5 outside | pending |
| `calibration_accesses` | 0 (at most 0) at tt; 5 values from 0 to 0 | met |
| `calibration_accesses_slow_hot` | 0 (at most 0) at ss_cold temp=105 | met |
| `cal_code` | 1 (at least 3, at most 13) at tt; 5 values from 1 to 1, 5 outside | pending |
| `function_slow_hot` | 0 (at most 0) at ss_cold temp=105 | met |
| `access_time_slow_hot` | 2.93059 ns (at most 4.5) at ss_cold temp=105 | met |
| `bitline_split_slow_hot` | 579.081 mV (at least 120) at ss_cold temp=105 | met |
| `canary_write` | 319.61 mV (at least 80) at sf_cold | met |
| `sense_offset` | -35.22407 mV (at least -40, at most 40) at tt, 3sigma of 30 samples; 2 values from -35.224 to 29.195 | met |
| `canary_offset` | 5.506996 mV (at most 6.7) at tt, sigma of 30 samples | met |
| `canary_skew` | 105.9046 mV (at least 97) at tt, mean of 30 samples | met |
| `timing_core_range` | 4.814425 (at least 3) at ff_hot; 5 values from 4.8144 to 5.7934 | met |
| `timing_core_step` | 2.189163 % (at least 2) at tt; 5 values from 2.1892 to 2.4752 | met |
| `timing_core_rbl_share` | 48.26357 % (at least 66.7) at ff_hot; 5 values from 48.264 to 50.75, 5 outside | pending |
| `timing_core_trip_to_sae` | 287.51 ps (at most 80) at tt | pending |
| `timing_core_trip_to_wl` | 280.96 ps (at most 60) at tt | pending |
| `timing_core_reopen` | 0 (at most 0) at tt; 5 values from 0 to 0 | met |
| `precharge_overlap` | 0 ps (at most 0) at tt; 5 values from 0 to 0 | met |
| `canary_ratio` | 0.7359551 (at least 0.5, at most 0.65) at ss_cold; 5 values from 0.61092 to 0.73596, 3 outside | pending |
| `canary_latch_hold` | 0 (at most 0) at tt; 5 values from 0 to 0 | met |
| `cal_chain_split` | 662.018 mV (at least 120) at tt sample 28; 30 values from 662.02 to 779.36 | met |
| `fsm_code_held` | 0 (at most 0) at tt; 5 values from 0 to 0 | met |
| `fsm_rail_off` | 0.00147931 V (at most 0.1) at ff_hot; 5 values from 0.00091189 to 0.0014793 | met |
| `fsm_outputs_defined` | 0 (at most 0) at tt; 5 values from 0 to 0 | met |
| `fsm_outputs_levels` | 0 (at most 0) at tt; 5 values from 0 to 0 | met |
| `fsm_outputs_ff_low_hot` | 0 (at most 0) at ff_hot vdd=1.08 | met |
| `interface_checks` | 0 (at most 0) at tt; 5 values from 0 to 0 | met |
| `input_hold_fast` | 0.079313 ns (at most 0.1) at ff_hot | met |
| `lub_violations` | 0 (at most 0) at tt | met |
| `wide_space_violations` | 0 (at most 0) at tt | met |
| `vssa_clamp` | 0.1811388 V (at least 0.15, at most 0.3) at tt; 5 values from 0.18114 to 0.25322 | met |
| `vssa_at_wordline` | 3.618361 mV (at most 50) at ff_hot; 5 values from 0.24654 to 3.6184 | met |
| `vssa_read_rise` | 15.53584 mV (at most 25) at ff_hot; 5 values from 7.5992 to 15.536 | met |
| `hold_snm_mean_sf_cold` | 343.7656 mV (at least 100) at sf_cold, mean of 200 samples | met |
| `hold_snm_mean_fs_hot` | 313.9463 mV (at least 100) at fs_hot, mean of 200 samples | met |
| `drift_split` | 564.139 mV (at least 120) at sf_cold; 5 values from 564.14 to 661.09 | met |
| `read_snm_m4s_mv` | 101.79 (at least 50) | met |
| `write_margin_m4s_mv` | 306.12 (at least 80) | met |
| `hold_snm_m4s_sf_cold_mv` | 312.71 (at least 100) | met |
| `hold_snm_m4s_fs_hot_mv` | 280.99 (at least 100) | met |

The model's records, too long for CI, are in `doc/records/`. They were made on commit 87543a1, before the trip latch, and have not been rerun for this circuit: the calibrated code over the five process corners, three supplies and three temperatures (`make record-codes`) lay between 4 and 9 at all 45 points, and over 1000 fixed-seed mismatch draws at tt (`make record-failures`) no read of 128000 failed. The interface bench gives setup times of at most 0.65 ns, hold times of at most 0.14 ns and a shortest RST_N low time of 1.18 ns in that run; this run gave 0 interface errors and a largest hold time at ff_hot within its 0.1 ns row.

The timing core now closes the row from a trip latch, and its idle leakage at ff_hot fell from 0.221 to 0.058 uA (`make power` on commit ebd827b). The close is four stages (trip gate, read close, row select and wordline driver) into fan-outs of five and four. It takes 281 ps at tt on the extracted core, against the 60 ps of its row, and a fan-out-of-four inverter takes 85 ps in this process at tt, so the row stands open after three recorded attempts. Because the bitlines fall at about 1.45 mV/ps, the chain alone leaves 580 to 690 mV of split, calibration holds code 1 at every corner, and `cal_code`, `bitline_split_window`, `read_energy` and the RBL share follow it into `signoff/pending`. Read energy and standby current are broken down by block in `doc/power.rst`, and every design failure met, with its cause and fix or its recorded attempts, is in `doc/failures.rst`. The rows that are not met yet, and every part of the specification that is not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

The whole CI run of commit acc7ad0 (8 cores, empty HOME, beside the shared documents, on a fresh clone, with no other simulation on the machine) took 57 minutes of wall time, of which `signoff run` took 3408 s and 22519 CPU-seconds (375 CPU-minutes). It ended `SIGNOFF PASS` for `lr_timing_core` (both planted faults caught) and `SIGNOFF OPEN` for `lucidread`: 47 of its 54 rows passed and the seven that did not are those that `signoff/pending` lists, both planted faults were caught and the four goals passed. The FSM testbench passed 64 checks and pytest 188 cases. The whole CI run of d8eb0e2, also alone on the machine, took 58 minutes, with `signoff run` at 3458 s and 22955 CPU-seconds (383 CPU-minutes). CI misses its 200 CPU-minute budget, and this stands in `signoff/pending` as `ci_cpu_time`.

## 4. Building and testing

The project needs the IHP SG13G2 PDK under `PDK_ROOT`, xschem, ngspice, Magic, Netgen, KLayout (and a Python with its `klayout` module in `PYTHON_EXE`), Yosys (with read_slang), Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with pytest and NumPy, and `signoff`, the sign-off command installed on the design machines. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

| Command                                   | Action                                                     |
|-------------------------------------------|------------------------------------------------------------|
| `make`                                    | Netlists the leaf schematics, synthesises the FSM to kit-cell SPICE and draws the timing core (GDS and LVS netlist in `build/layout/`) |
| `make signoff`                            | The main job: builds everything, then `signoff run signoff/lucidread.toml` |
| `make sim BENCH=macro CORNER=tt`          | Runs one bench at one corner through `signoff sim` (`BENCH=model` runs the model bench) |
| `make test`                               | Runs the FSM testbench in Icarus, then the pytest suite     |
| `make record-codes`                       | The calibrated code from the model at every process, supply and temperature (`doc/records/codes.txt`, about 2.3 CPU-hours) |
| `make record-failures`                    | The read-failure estimate of the model over 1000 mismatch draws (`doc/records/failures.txt`) |
| `make record-drift`                       | The split when the code found at one supply and temperature is held at the other points of its process, from the model (`doc/records/drift.txt`, about 3 CPU-hours) |
| `make plots RUN_LABEL=...`                | Draws the datasheet's curves from `build/signoff/lucidread` and the code record (needs matplotlib) |
| `make generated`                          | Rewrites every committed generated file from its generator  |
| `make picture`                            | Copies the drawn core's picture to `doc/lr_timing_core.png` |
| `make power`                              | Runs the macro bench with one supply per block at tt and ff_hot (`doc/power.rst`) |
| `make crossings`                          | Runs the block benches at the crossing corners and the macro at ff, 1.08 V, 105 C (`doc/crossings.rst`) |
| `bash .ci/run`                            | The test command: builds from source, checks the generated files, runs the tests, then `signoff run` on each configuration in `signoff/`, prints its wall and CPU time and `signoff/pending` |

The leaf cells are xschem schematics in `cells/`, and the levels above them (column, array, timing core, decoder, control, calibration domain, macro) are hand-written SPICE in `netlist/`. The column periphery schematics are typed out by `scripts/periphery_schematics.py`, the low-leakage control cells by `scripts/control_cells.py`, and `benches/macro.sp` is written by `scripts/make_macro_bench.py`. Each script is committed beside its output. The timing core is drawn by `layout/lr_timing_core.tcl`, which reads its device sizes and unit counts from the core's netlist, and is signed off on its own in `signoff/lr_timing_core.toml` (kind analog: DRC, LVS, extraction and the `timing_core` bench at three corners, with a layout fault and a circuit fault).

The timed model is `model/lucidread_model.sv`, which runs the FSM's RTL inside it. Its parameters come from the `model` bench, `scripts/model_bench.py`, which fills in the block decks of `benches/model/` with the corner's models and netlists, runs the model in Icarus, and runs a short transistor read path at the code the model picked. The FSM's testbench around the model is `tb/lr_cal_fsm_model_tb.sv`, run by `tb/fsm_bench.sh` over the cases in `tests/cases/fsm_bench/`. The input timing comes from `benches/interface.sp`. The array's idle source is checked by `benches/array_footer.sp` (the footer and clamp with the real control, decoder and timing core and all 272 cells) and `benches/hold_snm.sp`, and the calibrated code over supply and temperature by the `drift` command bench, `scripts/drift_bench.py`, on the canary column, one array column and the timing core. Four planted faults stand in `signoff/faults/` (listed in `doc/design_review.rst`).

The macro has no feedback amplifier and no self-biased block, so no stability or start-up row applies.
