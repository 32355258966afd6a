#!/usr/bin/env python3
# =============================================================================
#  drift_bench.py                held code moved across supply and temperature
# =============================================================================

import os
import re
import sys
from pathlib import Path

import model_bench
from model_bench import BenchError, number

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "drift" / "column.sp"
CODES = 16

# Timing core, canary column, one array column and the kit cells that the
# deck instantiates
CELLS = [
    "lr_bitcell", "lr_canary_cell", "lr_replica_cell", "lr_rm_unit", "lr_sae_driver",
    "lr_precharge", "lr_colmux", "lr_write_driver", "lr_sense_amp", "lr_sense_amp_canary",
    "lr_dout_latch", "lr_inv_addr", "lr_wlen_rail", "lr_row_select", "lr_row_close", "lr_nand2",
    "lr_inv_wl", "lr_wl_driver", "lr_trip_latch", "lr_replica_precharge", "lr_inv",
    "lr_array_footer", "lr_timing_core", "sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_8",
]

# -----------------------------------------------------------------------------
#  Ends of the range
# -----------------------------------------------------------------------------
# The drift record (doc/records/drift.txt) loses most split on the diagonal
# from 1.32 V, -40 C to 1.08 V, 105 C at every process, so each search runs
# at both of those ends.
HIGH_COLD, LOW_HOT = (1.32, -40.0), (1.08, 105.0)
ENDS = {
    "tt": (HIGH_COLD, LOW_HOT),
    "ss": (HIGH_COLD, LOW_HOT),
    "ff": (HIGH_COLD, LOW_HOT),
    "sf": (HIGH_COLD, LOW_HOT),
    "fs": (HIGH_COLD, LOW_HOT),
}

READ_FIELDS = ["vdd", "t_rwl", "t_sae", "bl", "blb", "dl", "dlb", "canary_bl", "canary_blb",
               "canary_q", "array_q"]


# -----------------------------------------------------------------------------
#  Parsing
# -----------------------------------------------------------------------------
def parse_reads(text, what):
    """One dict per 'read' line of the deck, in order, with its code."""
    if not re.search(r"(?m)^done\s*$", text):
        raise BenchError(f"{what}: the deck did not finish")
    reads = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["read"]:
            continue
        if len(words) != 2 + len(READ_FIELDS):
            raise BenchError(f"{what}: garbled line '{line}'")
        code = number(words[1], f"{what} code")
        if code != int(code) or not 0 <= code < CODES:
            raise BenchError(f"{what}: code {words[1]} is not 0 to 15")
        read = {field: number(word, f"{what} code {code:g} {field}") for field, word in zip(READ_FIELDS, words[2:])}
        if not 0 < read["t_rwl"] < read["t_sae"]:
            raise BenchError(f"{what}: code {code:g} has SAE before RWL")
        read["code"] = int(code)
        reads.append(read)
    if not reads:
        raise BenchError(f"{what}: no read")
    return reads


def canary_passes(read):
    return read["canary_q"] < read["vdd"] / 2


def array_error(read):
    """1 if the array column, which stores 0, did not read 0."""
    return int(read["array_q"] > read["vdd"] / 2)


def split_mv(read):
    return 1000 * (read["blb"] - read["bl"])


def search_result(reads, what):
    """(held code, first passing code or None, the read at the held code) of a search.

    The reads must climb from code 0 one code at a time, fail the canary
    below the first pass and end at the code that the FSM holds.
    """
    first = None
    for index, read in enumerate(reads):
        if read["code"] != index:
            raise BenchError(f"{what}: read {index} is at code {read['code']}")
        if first is None and canary_passes(read):
            first = read["code"]
    held = CODES - 1 if first is None else min(first + 1, CODES - 1)
    if reads[-1]["code"] != held:
        raise BenchError(f"{what}: the search ended at code {reads[-1]['code']}, not at the held code {held}")
    return held, first, reads[-1]


def held_read(reads, code, what):
    """The single read of a held code."""
    if len(reads) != 1 or reads[0]["code"] != code:
        raise BenchError(f"{what}: not a single read at code {code}")
    return reads[0]


def drift_figures(end_a, end_b, search_a, search_b, a_code_at_b, b_code_at_a):
    """Figures of one pair of ends, (vdd, temp) each, from the deck's four logs.

    search_a and search_b are the logs of the searches at each end,
    a_code_at_b the log of the code found at end a read at end b, and
    b_code_at_a the reverse.
    """
    code_a, first_a, cal_a = search_result(parse_reads(search_a, "search at a"), "search at a")
    code_b, first_b, cal_b = search_result(parse_reads(search_b, "search at b"), "search at b")
    moved_b = held_read(parse_reads(a_code_at_b, "code of a at b"), code_a, "code of a at b")
    moved_a = held_read(parse_reads(b_code_at_a, "code of b at a"), code_b, "code of b at a")
    for read, (vdd, _) in ((cal_a, end_a), (moved_a, end_a), (cal_b, end_b), (moved_b, end_b)):
        if abs(read["vdd"] - vdd) > 1e-3:
            raise BenchError(f"a read meant for {vdd:g} V ran at {read['vdd']:g} V")

    reads = (cal_a, cal_b, moved_b, moved_a)
    splits = [split_mv(read) for read in reads]
    if min(splits) <= 0:
        raise BenchError("a read at a held code left no split")
    return {
        "drift_split_mv": min(splits),
        "code_a": code_a,
        "code_b": code_b,
        "end_a_vdd_v": end_a[0],
        "end_a_temp_c": end_a[1],
        "end_b_vdd_v": end_b[0],
        "end_b_temp_c": end_b[1],
        "cal_fail_a": int(first_a is None),
        "cal_fail_b": int(first_b is None),
        "split_a_mv": splits[0],
        "split_b_mv": splits[1],
        "split_code_a_at_b_mv": splits[2],
        "split_code_b_at_a_mv": splits[3],
        "ratio_a_to_b": splits[2] / splits[0],
        "ratio_b_to_a": splits[3] / splits[1],
        "drift_read_errors": sum(array_error(read) for read in reads),
    }


# -----------------------------------------------------------------------------
#  Decks
# -----------------------------------------------------------------------------
def end_header(text, vdd, temp):
    """The corner's header with the temperature and supply of one end."""
    text, temps = re.subn(r"(?m)^\.temp[ \t]+\S+[ \t]*$", f".temp {temp:g}", text)
    text, supplies = re.subn(r"(?m)^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd:g}", text)
    if temps != 1 or supplies != 1:
        raise BenchError("the signoff header has not the one .temp and one .param vdd expected")
    return text


def deck(header, netlist, code, search):
    text = DECK.read_text()
    window = 2.5e-9 * CODES / (CODES - code)
    values = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "CODE": code, "SEARCH": int(search),
              "TSTOP": f"{window:.4g}", "PARAMS": f".param {model_bench.code_params(code)}"}
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise BenchError(f"{DECK.name}: nothing fills {', '.join(sorted(set(left)))}")
    return text


def end_name(end):
    return f"{end[0]:g}V_{end[1]:g}C".replace("-", "m")


def main():
    env = model_bench.environment()
    folder = Path(env["dir"])
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process not in ENDS:
        raise BenchError(f"no pair of ends for process '{process}'")
    end_a, end_b = ENDS[process]
    netlist = Path(env["netlist"])
    absent = [cell for cell in CELLS if cell not in
              {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text())}]
    if absent:
        raise BenchError(f"the bench's cell list lacks {', '.join(absent)}")

    base = Path(env["header"]).read_text()
    headers = {}
    for end in (end_a, end_b):
        headers[end] = folder / f"header_{end_name(end)}.spice"
        headers[end].write_text(end_header(base, *end))
    runs = model_bench.Runs(folder)

    # a search at each end
    search_a, search_b = runs.together([
        ("search", f"search_{end_name(end_a)}", deck(headers[end_a], netlist, 0, True)),
        ("search", f"search_{end_name(end_b)}", deck(headers[end_b], netlist, 0, True))])
    code_a = search_result(parse_reads(search_a, "search at a"), "search at a")[0]
    code_b = search_result(parse_reads(search_b, "search at b"), "search at b")[0]

    # each code held at the other end
    a_code_at_b, b_code_at_a = runs.together([
        ("moved", f"code{code_a}_{end_name(end_b)}", deck(headers[end_b], netlist, code_a, False)),
        ("moved", f"code{code_b}_{end_name(end_a)}", deck(headers[end_a], netlist, code_b, False))])

    figures = drift_figures(end_a, end_b, search_a, search_b, a_code_at_b, b_code_at_a)
    figures["cpu_total_s"] = sum(runs.cpu.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"drift_bench: {error}", file=sys.stderr)
        sys.exit(1)
