# lucidread

lucidread is a 256-bit synchronous single-port SRAM hard macro for IHP SG13G2, built on sg13_lv MOS only. It holds 16 rows by 16 columns behind a 4:1 column mux, so it stores 64 words of 4 bits, and runs from 1.08 to 1.32 V and -40 to 105 C with a 100 MHz clock. The sense enable (SAE) of every read comes from a replica bitline whose pull-down strength is set by a 4-bit code RM. At start-up a calibration FSM writes a 0 into a deliberately weakened canary column, steps RM upward from 0 until the canary reads correctly twice, adds one guard code and holds the result until reset.

## 1. Block diagram

The diagram below shows the signal flow of one access.

```
 CLK RST_N CE WE A[5:0] D[3:0]
   |    |   |  |    |      |
 +-v----v---v--v----v------v--+      RM[3:0]  +-----------------------------+
 | lr_control (own low-leakage|<--------------| lr_cal_domain: trim latches |
 | cells): input flops, cycle |  CAL, CAL_CE  | and isolation on VDD;       |
 | start, PCH_N, WLEN, WDEN,  |-------------->| lr_cal_fsm (kit cells) on   |
 | self-timed end             |  CANARY_Q     | VDD_CAL, switched off after |
 +--+---------+---------+-----+               | READY by lr_cal_header      |
    | A[5:2]  | WLEN    | A[1:0], WDEN, D     +-----------------------------+
 +--v-------+ |  +------v------------------------------------------+
 | lr_row_  | |  | 16 columns: lr_precharge, 16 x lr_bitcell,      |
 | decoder  |-+->| lr_colmux (4:1) -> 4 x (lr_write_driver,        |--> Q[3:0]
 | WL[15:0],|    |  lr_sense_amp, lr_dout_latch)                   |
 | reset by |    | canary column: cells with two pass gates in     |
 | SAE      |    | series, skewed amplifier, own latch ------------|--> CANARY_Q
 +----------+    +------------------------^------------------------+
     RWL                                  | SAE
 +----v-------------------------------+   |
 | lr_timing_core (drawn): replica    |---+
 | column, RM pull-down bank, SAE     |
 | driver                             |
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

Every transistor figure below comes from the schematic: the leaf cells are simulated from their xschem netlists and the levels above from the hand-written SPICE, with estimated wire loads and no extracted layout. The FSM timing figures come from its routed layout in the stock flow. No figure comes from a model, since the model is not built yet. The run that made them is the whole CI run of 2026-12-25 (`bash .ci/run` on a fresh clone of commit a4dc92b, which calls `signoff run signoff/lucidread.toml`). Only documents changed after that commit. Its figures are in `build/signoff/lucidread/report.json` and `build/signoff/lucidread/spec/table.md`.

The macro figures at each corner are listed below. The calibrated code is the held RM value, one above the first code that read the canary correctly twice.

| Corner                   | Calibrated code | CAL_FAIL | Bit errors | Split (mV) | Access (ns) | Read energy (pJ) | Standby (uA) | Undecided cells |
|--------------------------|-----------------|----------|------------|------------|-------------|------------------|--------------|-----------------|
| tt (1.2 V, 27 C)         | 4               | 0        | 0          | 358.5      | 1.485       | 2.00             | 0.063        | 0               |
| ss_cold (1.08 V, -40 C)  | 1               | 0        | 0          | 282.4      | 2.410       | 1.61             | 0.017        | 0               |
| ff_hot (1.32 V, 105 C)   | 11              | 0        | 0          | 487.1      | 1.085       | 2.56             | 3.69         | 0               |
| sf_cold (1.08 V, -40 C)  | 1               | 0        | 0          | 260.7      | 1.877       | 1.62             | 0.027        | 0               |
| fs_hot (1.08 V, 105 C)   | 6               | 0        | 0          | 370.9      | 1.917       | 1.62             | 0.663        | 0               |
| ss, 1.08 V, 105 C        | 6               | 0        | 0          | 307.2      | 2.407       | 1.61             | 0.102        | 0               |

The results against the specification and the project's own rows are listed below.

| Row                                   | Limit            | Result                      | Status  |
|---------------------------------------|------------------|-----------------------------|---------|
| Bit errors, tt (`function_tt`)        | 0                | 0                           | met     |
| Bit errors, every corner (`function`) | 0                | 0                           | met     |
| CAL_FAIL, every corner (`calibration`) | 0               | 0                           | met     |
| Bitline split at SAE (`bitline_split`) | at least 120 mV | 260.7 mV at sf_cold         | met     |
| Clock to Q (`access_time`)            | at most 4.5 ns   | 2.41 ns at ss_cold, with the timing core as schematic | met on the schematic; the extracted core is pending |
| Clock to Q, stretch                   | at most 3 ns     | 2.41 ns                     | met     |
| Standby current, ff_hot (`standby_leakage`) | at most 1 uA | 3.69 uA                  | pending |
| Read energy, tt (`read_energy`)       | at most 1.2 pJ   | 2.00 pJ                     | pending |
| Read SNM, mean - 4 sigma, 200 samples | at least 50 mV (stretch 70 mV) | 101.8 mV (mean 146.4, sigma 11.15) | met, stretch met |
| Write margin, mean - 4 sigma, 200 samples | at least 80 mV | 306.1 mV (mean 400.4, sigma 23.57) | met |
| Model against transistors (`model_agreement`) | at most 10 % | no model yet         | pending |
| FSM bench around the model (`fsm_bench`) | 0 failures    | no model yet                | pending |
| FSM reset test in Icarus (`fsm_reset`) | 0 unknown outputs | 0 (RTL and gate netlist)  | met     |
| FSM setup slack, slow and fast, 5 % derate | at least 0 ns | 6.78 ns (routed FSM)      | met     |
| FSM hold slack, slow and fast, 5 % derate | at least 0 ns | 0.111 ns (routed FSM)      | met     |
| FSM detailed-route violations         | 0                | 0 (routed FSM)              | met     |
| Undecided cells in standby (project)  | 0                | 0 at every corner           | met     |
| Canary write margin, sf_cold (project) | at least 80 mV  | 488.6 mV                    | met     |
| Sense offset, 3 sigma of 30 samples (project) | at most 40 mV | 29.2 mV                | met     |
| ss, 1.08 V, 105 C: bit errors, access, split (project) | 0, 4.5 ns, 120 mV | 0, 2.41 ns, 307.2 mV | met |

The rows that are not met yet, and every part of the specification that is not built yet, are listed with their reasons in `signoff/pending`, which CI prints. The main open items are the read energy (about 2.0 pJ against 1.2 pJ; the wordline falls about 0.4 ns after SAE by estimate, so all 17 bitlines keep discharging well past the split, but no energy breakdown has been simulated yet), the standby current at ff_hot (3.7 uA against 1 uA; the 288 cells account for about 0.67 uA at 2.33 nA each from a block run, so about 3 uA comes from the periphery and logic, which has not been broken down yet), the drawn and extracted timing core, the model, and the planted faults.

The last whole CI run (`bash .ci/run` on a fresh clone beside the shared documents, 8 cores, 2026-12-25) took about 2450 s (about 41 minutes), of which the tests and `signoff run` took 2443 s, and ended `SIGNOFF OPEN`, with the lock compared and passed: every failing item stands in `signoff/pending`. The six macro runs go side by side and take about 35 to 40 minutes each.

## 4. Building and testing

The project needs the IHP SG13G2 PDK under `PDK_ROOT`, xschem, ngspice, Yosys (with read_slang), Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with pytest and NumPy, and `signoff`, the sign-off command installed on the design machines. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

| Command                                   | Action                                                     |
|-------------------------------------------|------------------------------------------------------------|
| `make`                                    | Netlists the leaf schematics and synthesises the FSM to kit-cell SPICE |
| `make sim BENCH=macro CORNER=tt`          | Runs one bench at one corner through `signoff sim`          |
| `make test`                               | Runs the FSM testbench in Icarus, then the pytest suite of the extractors and the gate-netlist converter |
| `bash .ci/run`                            | The test command: builds from source, runs pytest, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

The leaf cells are xschem schematics in `cells/`, and the levels above them (column, array, timing core, control, macro) are hand-written SPICE in `netlist/`. The periphery schematics of the column are typed out by `scripts/periphery_schematics.py`, and `benches/macro.sp` is written by `scripts/make_macro_bench.py`. Both scripts are committed beside their output.

The macro has no feedback amplifier and no self-biased block, so no stability or start-up row applies.
