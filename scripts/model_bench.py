#!/usr/bin/env python3
# =============================================================================
#  model_bench.py                model parameters, model run, read path
# =============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODEL_SOURCES = [ROOT / "model" / "lucidread_model.sv", ROOT / "model" / "lucidread_model_run.sv",
                 ROOT / "rtl" / "lr_cal_fsm.sv"]
PARAMETER_FILE = "model_params.txt"

# Leaf cells, the timing core and the kit cells that the decks instantiate
CELLS = [
    "lr_bitcell", "lr_canary_cell", "lr_replica_cell", "lr_rm_unit", "lr_sae_driver",
    "lr_precharge", "lr_colmux", "lr_write_driver", "lr_sense_amp", "lr_sense_amp_canary",
    "lr_dout_latch", "lr_inv_addr", "lr_wlen_rail", "lr_row_select", "lr_row_close", "lr_nand2",
    "lr_inv_wl", "lr_wl_driver", "lr_trip_latch", "lr_replica_precharge",
    "lr_inv", "lr_inv_rd", "lr_and2", "lr_nor2b", "lr_mux2", "lr_buf_pch", "lr_buf_wlen",
    "lr_buf_sel", "lr_delay", "lr_delay_write", "lr_dff_r", "lr_icg", "lr_array_footer", "lr_timing_core",
    "sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_8",
]

CODES = 16
SEEDS = range(1, 9)
PARALLEL_RUNS = 2

# -----------------------------------------------------------------------------
#  Read path sequence
# -----------------------------------------------------------------------------
# A write that flips every cell of word 34 (row 8, column 2), a read of it,
# then a read of word 0 (row 0, column 0) on another row group and column
# select. Q starts on the complement of the first read, so every read moves
# every Q bit. The model run takes the same words from its plusargs.
PERIOD_NS = 10.0
EDGE_NS = 0.1
FIRST_EDGE_NS = 5.0
RESET_RELEASE_NS = 2.0
FIRST_INPUT_NS = 0.5
SETTLED_AFTER_EDGE_NS = 7.0
WRITE_WORD, WRITE_DATA = 34, 0x5
OTHER_WORD, OTHER_DATA = 0, 0xA
ACCESSES = [("write", WRITE_WORD, WRITE_DATA), ("read", WRITE_WORD, WRITE_DATA), ("read", OTHER_WORD, OTHER_DATA)]
Q_START = 0xF ^ WRITE_DATA
ROWS, COLUMNS, BITS = 16, 4, 4


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
#  Parsing
# -----------------------------------------------------------------------------
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def number(text, what):
    if not re.fullmatch(NUMBER, text.strip()):
        raise BenchError(f"{what}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise BenchError(f"{what}: '{text}' is not finite")
    return value


def measures(text):
    """{name: value} of the lines 'name = number' that .meas prints."""
    found = {}
    for match in re.finditer(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)", text):
        found[match[1].lower()] = float(match[2])
    return found


def required(values, names, what):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{what}: no value for {', '.join(missing)}")
    return [values[name] for name in names]


CHAIN_FIELDS = ["vdd", "t_rwl", "t_wl", "t_trip", "t_sae", "t_close", "bl", "blb", "dl", "dlb",
                "canary_bl", "canary_blb", "canary_dl", "canary_dlb", "canary_q", "array_q"]


def parse_chain(text):
    """The trip voltage and one dict per code from the chain deck's 'trip_point' and 'read' lines.

    The deck has a net named trip, which ngspice lists with its voltage at
    every operating point, so the switching point goes under its own keyword.
    """
    trip, reads = None, []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["trip_point"]:
            if len(words) != 2:
                raise BenchError(f"chain: garbled line '{line}'")
            if trip is not None:
                raise BenchError("chain: more than one trip voltage")
            trip = number(words[1], "chain trip voltage")
        elif words[:1] == ["read"]:
            if len(words) != 2 + len(CHAIN_FIELDS):
                raise BenchError(f"chain: garbled line '{line}'")
            code = int(number(words[1], "chain code"))
            if code != len(reads):
                raise BenchError(f"chain: code {code} where {len(reads)} was expected")
            reads.append({field: number(word, f"chain code {code} {field}")
                          for field, word in zip(CHAIN_FIELDS, words[2:])})
    if trip is None:
        raise BenchError("chain: no trip voltage")
    if len(reads) != CODES:
        raise BenchError(f"chain: {len(reads)} codes read, not {CODES}")
    return trip, reads


def parse_offset(text):
    """(array offset, canary threshold, undecided steps) in mV from the offset deck."""
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == ["offset"]]
    if len(lines) != 1 or len(lines[0]) != 4:
        raise BenchError("offset: no single 'offset' line of three values")
    array, canary, undecided = (number(word, "offset") for word in lines[0][1:])
    return array, canary, int(undecided)


def parse_skew(text):
    """(canary threshold in mV, undecided steps) from the canary skew deck."""
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == ["skew"]]
    if len(lines) != 1 or len(lines[0]) != 3:
        raise BenchError("canary skew: no single 'skew' line of two values")
    threshold, undecided = (number(word, "canary skew") for word in lines[0][1:])
    return threshold, int(undecided)


def parse_model(text):
    values = measures(text)
    access, first, code, fail, failures = required(
        values, ["access_model_ns", "first_code_model", "cal_code_model", "cal_fail_model", "model_failures"],
        "model run")
    if failures:
        raise BenchError(f"model run: {failures:g} checks failed")
    if not 0 <= code <= 15 or code != int(code):
        raise BenchError(f"model run: calibrated code {code:g} is not 0 to 15")
    if not 0 <= first <= 16 or first != int(first):
        raise BenchError(f"model run: first passing code {first:g} is not 0 to 16")
    if access <= 0:
        raise BenchError("model run: no read was timed")
    return access, int(first), int(code), int(fail)


# -----------------------------------------------------------------------------
#  Arithmetic
# -----------------------------------------------------------------------------
def mean(values):
    if not values:
        raise BenchError("mean of no values")
    return sum(values) / len(values)


def sigma(values):
    """Sample standard deviation."""
    if len(values) < 2:
        raise BenchError("sigma needs two values or more")
    centre = mean(values)
    return math.sqrt(sum((value - centre) ** 2 for value in values) / (len(values) - 1))


def error_pct(model, transistor):
    if transistor <= 0:
        raise BenchError(f"transistor access {transistor} ns is not positive")
    return 100 * abs(model - transistor) / transistor


def first_pass(reads, vdd):
    """First code whose canary latch holds the stored 0, or None."""
    return next((code for code, read in enumerate(reads) if read["canary_q"] < vdd / 2), None)


def guard_code(first):
    """Held code for a first pass, as the FSM holds it."""
    return 15 if first is None else min(first + 1, 15)


def chain_parameters(trip, reads):
    """The per-code keys of the chain run.

    The data-line share and the canary ratio are kept per code. Both rise
    over the codes, and the canary's split grows by only a few percent a
    code near its pass, so a mean over codes moved the model's pass by two
    codes. The bitline slew is taken over the time the row is open, up to
    the close or to SAE, whichever comes first.
    """
    keys = {}
    for code, read in enumerate(reads):
        rwl_to_sae = (read["t_sae"] - read["t_rwl"]) * 1e9
        rwl_to_close = (read["t_close"] - read["t_rwl"]) * 1e9
        rbl_fall = (read["t_trip"] - read["t_rwl"]) * 1e9
        trip_to_sae = (read["t_sae"] - read["t_trip"]) * 1e9
        trip_to_close = (read["t_close"] - read["t_trip"]) * 1e9
        row_open = (min(read["t_close"], read["t_sae"]) - read["t_wl"]) * 1e9
        split = read["blb"] - read["bl"]
        array_dl = read["dlb"] - read["dl"]
        canary_dl = read["canary_dlb"] - read["canary_dl"]
        if min(rbl_fall, trip_to_sae, trip_to_close, row_open) <= 0 or min(split, array_dl, canary_dl) <= 0:
            raise BenchError(f"chain code {code}: events out of order or no split")
        keys[f"rwl_to_sae_ns_{code}"] = rwl_to_sae
        keys[f"rwl_to_close_ns_{code}"] = rwl_to_close
        keys[f"rbl_slew_v_per_ns_{code}"] = (read["vdd"] - trip) / rbl_fall
        keys[f"bl_slew_mv_per_ns_{code}"] = 1000 * split / row_open
        keys[f"dl_share_{code}"] = array_dl / split
        keys[f"canary_ratio_{code}"] = canary_dl / array_dl
    return keys


def front_parameters(values):
    """Clock to RWL of the second read, and RWL to wordline over both reads.

    The first access after reset reaches RWL about 20 ps later at tt. Every
    read after calibration follows another access, so the second read sets
    clk_to_rwl_ns.
    """
    first, second, wl_first, wl_second = required(
        values, ["clk_rwl_first", "clk_rwl_second", "rwl_wl_first", "rwl_wl_second"], "front")
    if min(first, second) <= 0:
        raise BenchError("front: RWL before the clock")
    return {"clk_to_rwl_ns": 1e9 * second, "rwl_to_wl_ns": 1e9 * (wl_first + wl_second) / 2}


def sae_to_q(values):
    fall, rise = required(values, ["sae_to_q_fall", "sae_to_q_rise"], "sae_to_q")
    if min(fall, rise) <= 0:
        raise BenchError("sae_to_q: Q moved before SAE")
    return 1e9 * max(fall, rise)


# -----------------------------------------------------------------------------
#  Parameter file
# -----------------------------------------------------------------------------
KEY_ORDER = ["vdd_v", "temp_c", "clk_to_rwl_ns", "rwl_to_wl_ns"] + [
    f"{key}_{code}"
    for key in ("rwl_to_sae_ns", "rwl_to_close_ns", "rbl_slew_v_per_ns", "bl_slew_mv_per_ns", "dl_share", "canary_ratio")
    for code in range(CODES)] + [
    "canary_skew_mv", "sae_to_q_ns",
    "sense_offset_mean_mv", "sense_offset_sigma_mv", "canary_offset_sigma_mv"]


def parameter_text(corner, vdd, temp, params, notes=()):
    missing = [key for key in KEY_ORDER if key not in params]
    if missing:
        raise BenchError(f"parameter file: no value for {', '.join(missing)}")
    lines = ["# generated by scripts/model_bench.py",
             f"# corner {corner}, vdd {vdd:g} V, temp {temp:g} C"]
    lines += [f"# {note}" for note in notes]
    lines += [f"{key:<24} {params[key]:.6g}" for key in KEY_ORDER]
    return "\n".join(lines) + "\n"


def read_parameters(text):
    """{key: value} of a parameter file."""
    params = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        if len(words) != 2:
            raise BenchError(f"parameter file: garbled line '{line}'")
        params[words[0]] = number(words[1], words[0])
    return params


# -----------------------------------------------------------------------------
#  Read path deck
# -----------------------------------------------------------------------------
def edge_ns(index):
    return FIRST_EDGE_NS + PERIOD_NS * index


def pwl(name, points):
    """A PWL source from (time_ns, level) steps with EDGE_NS edges."""
    volts = {0: "0", 1: "{vdd}"}
    parts, level = [f"vs_{name} s_{name} 0 pwl(0 0"], 0
    for time, new in points:
        if new != level:
            parts.append(f"+ {time:.3f}n {volts[level]} {time + EDGE_NS:.3f}n {volts[new]}")
            level = new
    parts[-1] += ")"
    return parts


def input_points(values):
    """Levels that change at the falling clock edge before each access."""
    return [(max(edge_ns(index) - PERIOD_NS / 2, FIRST_INPUT_NS), value) for index, value in enumerate(values)]


def stimulus(code):
    lines = [f"vs_clk s_clk 0 pulse(0 {{vdd}} {FIRST_EDGE_NS:.3f}n {EDGE_NS:.3f}n {EDGE_NS:.3f}n "
             f"{PERIOD_NS / 2 - EDGE_NS:.3f}n {PERIOD_NS:.3f}n {len(ACCESSES)})",
             "xb_clk clk s_clk vddb 0  sg13g2_buf_1"]
    signals = {"rst_n": [(RESET_RELEASE_NS, 1)],
               "ce": input_points([1] * len(ACCESSES) + [0]),
               "we": input_points([int(kind == "write") for kind, _, _ in ACCESSES] + [0])}
    for bit in range(6):
        signals[f"a{bit}"] = input_points([(word >> bit) & 1 for _, word, _ in ACCESSES] + [0])
    for bit in range(BITS):
        signals[f"d{bit}"] = input_points([(data >> bit) & 1 if kind == "write" else 0
                                           for kind, _, data in ACCESSES] + [0])
    for name, points in signals.items():
        lines += pwl(name, points)
        lines.append(f"xb_{name} {name} s_{name} vddb 0  sg13g2_buf_1")
    lines += ["vs_low s_low 0 0", "vs_high s_high 0 {vdd}"]
    for name in ("cal", "cal_ce", "cal_we"):
        lines.append(f"xb_{name} {name} s_low vddb 0  sg13g2_buf_1")
    for bit in range(4):
        lines.append(f"xb_rm{bit} rm{bit} {'s_high' if (code >> bit) & 1 else 's_low'} vddb 0  sg13g2_buf_1")
    return "\n".join(lines)


def preset():
    """.ic lines: the macro bench's pattern, canary at 1, Q on Q_START."""
    cells = []
    for bit in range(BITS):
        for column in range(COLUMNS):
            for row in range(ROWS):
                cells.append((f"xarray.xg{bit}.xc{column}.xb{row}.", (row + column + bit) % 2))
    cells += [(f"xarray.xk.xk{row}.", 1) for row in range(ROWS)]
    lines = [f".ic v({cell}q)={'{vdd}' if stored else '0'} v({cell}qb)={'0' if stored else '{vdd}'}"
             for cell, stored in cells]
    for bit in range(BITS):
        high = (Q_START >> bit) & 1
        lines.append(f".ic v(xarray.xg{bit}.xlat.x)={'{vdd}' if high else '0'} "
                     f"v(xarray.xg{bit}.xlat.xb)={'0' if high else '{vdd}'}")
    return "\n".join(lines)


def stored_word(word):
    """The preset content of a word, as preset() lays it out."""
    row, column = word >> 2, word & 3
    return sum(((row + column + bit) % 2) << bit for bit in range(BITS))


def read_measures():
    """Measures of every read and the names that must all be found."""
    lines, names = [], []
    previous = Q_START
    for index, (kind, word, data) in enumerate(ACCESSES):
        if kind != "read":
            continue
        edge = edge_ns(index)
        read = len([1 for other, _, _ in ACCESSES[:index] if other == "read"])
        window = f"td={edge - 1:.3f}n"
        lines.append(f"* read {read}: word {word}, expect 0x{data:X}")
        lines.append(f".meas tran rwl{read} trig v(clk) val='vdd/2' rise=1 {window} targ v(rwl) val='vdd/2' rise=1 {window}")
        lines.append(f".meas tran sae{read} trig v(clk) val='vdd/2' rise=1 {window} targ v(sae) val='vdd/2' rise=1 {window}")
        names += [f"rwl{read}", f"sae{read}"]
        for bit in range(BITS):
            expect = (data >> bit) & 1
            if expect == (previous >> bit) & 1:
                raise BenchError(f"read {read} does not move Q{bit}")
            lines.append(f".meas tran qv{read}_{bit} find v(q{bit}) at={edge + SETTLED_AFTER_EDGE_NS:.3f}n")
            lines.append(f".meas tran ac{read}_{bit} trig v(clk) val='vdd/2' rise=1 {window} "
                         f"targ v(q{bit}) val='vdd/2' {'rise' if expect else 'fall'}=1 {window}")
            names += [f"qv{read}_{bit}", f"ac{read}_{bit}"]
        previous = data
    return "\n".join(lines), names


def read_results(values, names, vdd):
    """Largest clock to Q over the reads, bit errors, and the pieces of the slowest read."""
    found = required(values, names, "read path")
    if any(value <= 0 for name, value in zip(names, found) if not name.startswith("qv")):
        raise BenchError("read path: an event before its clock edge")
    errors, access, slowest = 0, 0.0, 0
    previous = Q_START
    reads = [(word, data) for kind, word, data in ACCESSES if kind == "read"]
    for read, (_, data) in enumerate(reads):
        for bit in range(BITS):
            level = values[f"qv{read}_{bit}"]
            errors += int((level > vdd / 2) != bool((data >> bit) & 1))
            if values[f"ac{read}_{bit}"] > access:
                access, slowest = values[f"ac{read}_{bit}"], read
    return {"access_ns": 1e9 * access, "errors": errors,
            "clk_to_rwl_ns": 1e9 * values[f"rwl{slowest}"],
            "rwl_to_sae_ns": 1e9 * (values[f"sae{slowest}"] - values[f"rwl{slowest}"]),
            "sae_to_q_ns": 1e9 * (access - values[f"sae{slowest}"])}


# -----------------------------------------------------------------------------
#  Runs
# -----------------------------------------------------------------------------
FATAL = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|Unable to find definition|Unable to open input file")


class Runs:
    """ngspice and Icarus runs in the signoff folder, with their CPU time by part."""

    def __init__(self, folder):
        self.folder = folder
        self.cpu = {}
        self.lock = threading.Lock()

    def execute(self, part, name, command):
        log = self.folder / f"{name}.log"
        with open(log, "w") as out:
            process = subprocess.Popen(command, cwd=self.folder, stdout=out, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        with self.lock:
            self.cpu[part] = self.cpu.get(part, 0.0) + usage.ru_utime + usage.ru_stime
        text = log.read_text(errors="replace")
        if process.returncode != 0:
            raise BenchError(f"{name} exited with {process.returncode}; see {log}")
        return text

    def spice(self, part, name, deck):
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        text = self.execute(part, name, ["ngspice", "-b", path.name])
        fatal = FATAL.search(text)
        if fatal:
            raise BenchError(f"{name}: ngspice reported '{fatal[0].strip()}'; see {self.folder / name}.log")
        return text

    def together(self, jobs):
        """Runs (part, name, deck) jobs, two at a time; returns their logs in order."""
        with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
            return list(pool.map(lambda job: self.spice(*job), jobs))


def fill(template, **values):
    text = (DECKS / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key.upper()}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise BenchError(f"{template}: nothing fills {', '.join(sorted(set(left)))}")
    return text


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and a seed."""
    text, count = re.subn(r"(?m)^(\.lib \S*corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib \w+?)(?:_mismatch)?$", r"\1_mismatch", text)
    text, seeds = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if count != 5 or seeds != 1:
        raise BenchError("the signoff header has not the five model sections and one seed expected")
    return text


def code_params(code):
    return " ".join(f"rm{bit}={(code >> bit) & 1}" for bit in range(4))


def missing_cells(netlist_text):
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)}
    return [cell for cell in CELLS if cell not in defined]


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run under signoff: {', '.join(missing)} not set")
    return {name[8:].lower(): os.environ[name] for name in names}


def main():
    parser = argparse.ArgumentParser(description="Model parameters from block runs, the model run and the read path.")
    parser.add_argument("--parameters-only", action="store_true",
                        help="stop after the model run, without the transistor read path")
    args = parser.parse_args()

    env = environment()
    folder = Path(env["dir"])
    vdd, temp = float(env["vdd"]), float(env["temp"])
    header, netlist = Path(env["header"]), Path(env["netlist"])
    netlist_text = netlist.read_text()
    absent = missing_cells(netlist_text)
    if absent:
        raise BenchError(f"the bench's cell list lacks {', '.join(absent)}")
    runs = Runs(folder)
    common = {"header": header, "netlist": netlist, "root": ROOT}
    notes = []

    # chain over every code, and the canary skew in its column
    chain_log, skew_log = runs.together([
        ("chain", "chain", fill("chain.sp", **common)),
        ("canary_skew", "canary_skew", fill("canary_skew.sp", **common))])
    trip, reads = parse_chain(chain_log)
    params = chain_parameters(trip, reads)
    first = first_pass(reads, vdd)
    chain_code = guard_code(first)
    canary_threshold, undecided = parse_skew(skew_log)
    params["canary_skew_mv"] = -canary_threshold

    # front end and amplifier to Q at the chain's calibrated code
    levels = reads[chain_code]
    front_log, sae_log = runs.together([
        ("front", "front", fill("front.sp", params=f".param {code_params(chain_code)}", **common)),
        ("sae_to_q", "sae_to_q", fill("sae_to_q.sp", params=f".param dl_low={levels['dl']:.6g} "
                                      f"dl_high={levels['dlb']:.6g}", **common))])
    params.update(front_parameters(measures(front_log)))
    params["sae_to_q_ns"] = sae_to_q(measures(sae_log))

    # offsets over fixed seeds
    base = header.read_text()
    jobs = []
    for seed in SEEDS:
        seeded = folder / f"header_seed{seed}.spice"
        seeded.write_text(mismatch_header(base, seed))
        jobs.append(("offsets", f"offset_seed{seed}", fill("offset.sp", **(common | {"header": seeded}))))
    offsets = [parse_offset(log) for log in runs.together(jobs)]
    array = [offset for offset, _, _ in offsets]
    params["sense_offset_mean_mv"] = mean(array)
    params["sense_offset_sigma_mv"] = sigma(array)
    params["canary_offset_sigma_mv"] = sigma([threshold for _, threshold, _ in offsets])
    undecided += sum(steps for _, _, steps in offsets)

    # parameter file
    params["vdd_v"], params["temp_c"] = vdd, temp
    notes.append(f"nominal devices; amplifier offsets over seeds {SEEDS[0]} to {SEEDS[-1]}, "
                 "canary skew in its column")
    parameter_file = folder / PARAMETER_FILE
    parameter_file.write_text(parameter_text(env["corner"], vdd, temp, params, notes))

    # model run
    missing = [str(path.relative_to(ROOT)) for path in MODEL_SOURCES if not path.exists()]
    if missing:
        raise BenchError(f"the model is not there: {', '.join(missing)}")
    runs.execute("model", "model_compile", ["iverilog", "-g2012", "-o", "model.vvp", *map(str, MODEL_SOURCES)])
    model_log = runs.execute("model", "model_run", [
        "vvp", "-n", "model.vvp", f"+params={parameter_file}", f"+write_word={WRITE_WORD}",
        f"+write_data={WRITE_DATA}", f"+other_word={OTHER_WORD}", f"+other_data={OTHER_DATA}"])
    access_model, first_model, code, cal_fail = parse_model(model_log)

    # transistor read path at the model's code
    read = None
    if not args.parameters_only:
        measure_lines, names = read_measures()
        deck = fill("read_path.sp", stimulus=stimulus(code), preset=preset(),
                    measures=measure_lines,
                    analysis=f".tran 0.1n {edge_ns(len(ACCESSES) - 1) + SETTLED_AFTER_EDGE_NS + 1:.1f}n", **common)
        read = read_results(measures(runs.spice("read_path", "read_path", deck)), names, vdd)
        if read["errors"]:
            raise BenchError(f"read path: {read['errors']} bits read wrong, so its access time is not a read's")

    # figures
    row_end = min(params[f"rwl_to_close_ns_{code}"], params[f"rwl_to_sae_ns_{code}"])
    window = row_end - params["rwl_to_wl_ns"]
    figures = {"access_model_ns": access_model}
    if read:
        figures |= {
            "access_transistor_ns": read["access_ns"],
            "access_error_pct": error_pct(access_model, read["access_ns"]),
        }
    figures |= {
        "first_code_model": first_model,
        "cal_code_model": code,
        "cal_fail_model": cal_fail,
        "cal_code_chain": chain_code,
        "model_split_mv": params[f"bl_slew_mv_per_ns_{code}"] * window,
        "chain_split_mv": 1000 * (reads[code]["blb"] - reads[code]["bl"]),
        "clk_to_rwl_ns": params["clk_to_rwl_ns"],
        "rwl_to_sae_code_ns": params[f"rwl_to_sae_ns_{code}"],
        "rwl_to_close_code_ns": params[f"rwl_to_close_ns_{code}"],
        "sae_to_q_ns": params["sae_to_q_ns"],
    }
    if read:
        figures |= {
            "transistor_clk_to_rwl_ns": read["clk_to_rwl_ns"],
            "transistor_rwl_to_sae_ns": read["rwl_to_sae_ns"],
            "transistor_sae_to_q_ns": read["sae_to_q_ns"],
        }
    figures |= {
        "sense_offset_mean_mv": params["sense_offset_mean_mv"],
        "sense_offset_sigma_mv": params["sense_offset_sigma_mv"],
        "canary_offset_sigma_mv": params["canary_offset_sigma_mv"],
        "undecided_amplifier_steps": undecided,
        "rbl_slew_code7_v_per_ns": params["rbl_slew_v_per_ns_7"],
        "dl_share": params[f"dl_share_{code}"],
        "canary_ratio": params[f"canary_ratio_{code}"],
        "canary_skew_mv": params["canary_skew_mv"],
    }
    for part in ("chain", "canary_skew", "front", "sae_to_q", "offsets", "model", "read_path"):
        figures[f"cpu_{part}_s"] = runs.cpu.get(part, 0.0)
    figures["cpu_total_s"] = sum(runs.cpu.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
