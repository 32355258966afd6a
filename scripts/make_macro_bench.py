#!/usr/bin/env python3
# =============================================================================
#  make_macro_bench.py           writes the whole-macro testbench deck
# =============================================================================
"""Writes benches/macro.sp: reset, calibration, checkerboard and inverse on eight words, standby."""

import argparse
from pathlib import Path

PERIOD_NS = 10.0
EDGE_NS = 0.1
RESET_RELEASE_NS = 12.0
LAST_CAL_EDGE = 22          # READY after a pass first found at code 15
STANDBY_SETTLE_NS = 20.0
STANDBY_WINDOW_NS = 20.0
ROWS, COLUMNS, BITS = 16, 4, 4

# Eight words: every row group and column select twice. Read in this
# order the data alternates 0x5 / 0xA and the column select always moves.
WORDS = [(0, 0), (4, 1), (8, 2), (12, 3), (3, 1), (7, 0), (11, 3), (15, 2)]


def checkerboard(row, column):
    return 0x5 if (row + column) % 2 == 0 else 0xA


def edge_ns(index):
    return PERIOD_NS * index + PERIOD_NS / 2


def sequence():
    """(kind, row, column, data) for each access, in order."""
    phase_one = [("write", r, c, checkerboard(r, c)) for r, c in WORDS]
    phase_one += [("read", r, c, checkerboard(r, c)) for r, c in WORDS]
    # the inverse phase swaps neighbours, so the first read still moves Q
    # and still follows a write of opposite data on another column
    inverse_writes = WORDS[:6] + [WORDS[7], WORDS[6]]
    inverse_reads = [WORDS[i ^ 1] for i in range(8)]
    phase_two = [("write", r, c, 0xF ^ checkerboard(r, c)) for r, c in inverse_writes]
    phase_two += [("read", r, c, 0xF ^ checkerboard(r, c)) for r, c in inverse_reads]
    return phase_one + phase_two


def pwl(name, points):
    """A PWL source from (time_ns, level) steps, each edge EDGE_NS long, one step a line."""
    volts = {0: "0", 1: "{vdd}"}
    lines, level = [f"vs_{name} s_{name} 0 pwl(0 0"], 0
    for time, new in points:
        if new != level:
            lines.append(f"+ {time:.3f}n {volts[level]} {time + EDGE_NS:.3f}n {volts[new]}")
            level = new
    lines[-1] += ")"
    return lines


def clock(pulses):
    """The clock as a pulse train that stops after the given number of pulses."""
    high = PERIOD_NS / 2 - EDGE_NS
    return [f"vs_clk s_clk 0 pulse(0 {{vdd}} {PERIOD_NS / 2:.3f}n {EDGE_NS:.3f}n {EDGE_NS:.3f}n "
            f"{high:.3f}n {PERIOD_NS:.3f}n {pulses})"]


def stepped(values, first_edge):
    """Input levels that change at each falling clock edge before their access edge."""
    points = []
    for index, value in enumerate(values):
        points.append((edge_ns(first_edge + index) - PERIOD_NS / 2, value))
    return points


def storage_nodes():
    """(prefix, stored) for every cell; a node is prefix + 'q' or prefix + 'qb'."""
    for bit in range(BITS):
        for column in range(COLUMNS):
            for row in range(ROWS):
                stored = (row + column + bit) % 2
                yield f"xm.xarray.xg{bit}.xc{column}.xb{row}.", stored
    for row in range(ROWS):
        yield f"xm.xarray.xk.xk{row}.", 1


def split_at_sae(lines, name, sides, suffix, k, bit, edge, expect):
    """Measures of one pair of lines at SAE's rise and their split; returns the side that falls."""
    for side in sides:
        lines.append(f".meas tran {side}{k}_{bit} find v(xm.xarray.xg{bit}.{side}{suffix}) "
                     f"when v(xm.sae)='vdd/2' rise=1 td={edge:.3f}n")
    high, low = sides if expect else sides[::-1]
    lines.append(f".meas tran {name}{k}_{bit} param='{high}{k}_{bit} - {low}{k}_{bit}'")
    return low


def balanced(function, terms):
    while len(terms) > 1:
        terms = [f"{function}({a},{b})" if b else a for a, b in zip(terms[::2], terms[1::2] + [None] * (len(terms) % 2))]
    return terms[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="benches/macro.sp")
    args = parser.parse_args()

    accesses = sequence()
    first = LAST_CAL_EDGE + 1
    last_edge = first + len(accesses) - 1
    clock_stop_ns = edge_ns(last_edge + 1) + PERIOD_NS / 2
    window_start = clock_stop_ns + STANDBY_SETTLE_NS
    stop_ns = window_start + STANDBY_WINDOW_NS

    lines = [
        "* lucidread whole-macro testbench (written by scripts/make_macro_bench.py)",
        "",
        "* " + "=" * 77,
        "*  macro.sp                      whole macro, calibration and read-back",
        "* " + "=" * 77,
        "",
        ".include ../netlist/lucidread.sp",
        "",
        ".param vdd=1.2",
        "",
        "* " + "-" * 77,
        "*  Supplies",
        "* " + "-" * 77,
        "* The input buffers and the Q loads sit on their own supply, so that",
        "* read energy and standby current count the macro alone.",
        "vdd    vddm 0 {vdd}",
        "vbench vddb 0 {vdd}",
        "",
        "* " + "-" * 77,
        "*  Stimulus through kit buffers",
        "* " + "-" * 77,
    ]

    stimulus = {"rst_n": [(RESET_RELEASE_NS, 1)]}
    ce = [1] * len(accesses) + [0]
    we = [int(kind == "write") for kind, *_ in accesses] + [0]
    stimulus["ce"] = stepped(ce, first)
    stimulus["we"] = stepped(we, first)
    for bit in range(6):
        values = [(((row << 2) | column) >> bit) & 1 for _, row, column, _ in accesses] + [0]
        stimulus[f"a{bit}"] = stepped(values, first)
    for bit in range(BITS):
        values = [(data >> bit) & 1 if kind == "write" else 0 for kind, _, _, data in accesses] + [0]
        stimulus[f"d{bit}"] = stepped(values, first)
    lines += clock(last_edge + 2)
    lines.append("xb_clk clk s_clk vddb 0 sg13g2_buf_1")
    for name, points in stimulus.items():
        lines += pwl(name, points)
        lines.append(f"xb_{name} {name} s_{name} vddb 0 sg13g2_buf_1")
    lines += [
        "",
        "* Q loads",
    ]
    for bit in range(BITS):
        lines.append(f"xl_q{bit} ql{bit} q{bit} vddb 0 sg13g2_buf_1")
        lines.append(f"xc_q{bit} q{bit} 0 cparasitic c=10f")
        lines.append(f"xc_ql{bit} ql{bit} 0 cparasitic c=2f")
    lines += [
        "",
        "* " + "-" * 77,
        "*  Macro",
        "* " + "-" * 77,
        "xm clk rst_n ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3",
        "+ ready cal_fail rm0 rm1 rm2 rm3 vddm 0 lucidread",
        "",
        "* " + "-" * 77,
        "*  Power-up state",
        "* " + "-" * 77,
        "* Every storage node starts in a fixed pattern, held for the operating",
        "* point and then released. The canary starts at 1, so its calibration",
        "* write is exercised.",
    ]
    nodes = list(storage_nodes())
    for cell, stored in nodes:
        lines.append(f".ic v({cell}q)={'{vdd}' if stored else '0'} v({cell}qb)={'0' if stored else '{vdd}'}")

    lines += [
        "",
        "* " + "-" * 77,
        "*  Analysis",
        "* " + "-" * 77,
        "* KLU is faster than the default solver at this size. The step is capped",
        "* at 0.5 ns, so idle cycles cost little while every edge is still resolved.",
        ".option klu",
        f".tran 0.5n {stop_ns:.1f}n",
        ".save v(clk) v(q0) v(q1) v(q2) v(q3) v(ready) v(cal_fail) v(rm0) v(rm1) v(rm2) v(rm3)",
        ".save i(vdd) v(xm.sae)",
    ]
    saved = set()
    for kind, row, column, data in accesses:
        for bit in range(BITS):
            for side in ("bl", "blb"):
                saved.add(f"v(xm.xarray.xg{bit}.{side}{column})")
            saved.add(f"v(xm.xarray.xg{bit}.dl)")
            saved.add(f"v(xm.xarray.xg{bit}.dlb)")
    lines.append(".save " + " ".join(sorted(saved)))
    for start in range(0, len(nodes), 8):
        lines.append(".save " + " ".join(f"v({cell}q) v({cell}qb)" for cell, _ in nodes[start:start + 8]))

    lines += ["", "* " + "-" * 77, "*  Measures", "* " + "-" * 77]
    errors, access, splits, data_splits, lows, charges = [], [], [], [], [], []
    read_number = 0
    for offset, (kind, row, column, data) in enumerate(accesses):
        edge = edge_ns(first + offset)
        if kind != "read":
            continue
        k = read_number
        read_number += 1
        lines.append(f"* read {k}: row {row}, column {column}, expect 0x{data:X}")
        for bit in range(BITS):
            expect = (data >> bit) & 1
            lines.append(f".meas tran qv{k}_{bit} find v(q{bit}) at={edge + PERIOD_NS - 1:.3f}n")
            test = "<" if expect else ">"
            lines.append(f".meas tran er{k}_{bit} param='qv{k}_{bit} {test} vdd/2 ? 1 : 0'")
            errors.append(f"er{k}_{bit}")
            lines.append(f".meas tran ac{k}_{bit} trig v(clk) val='vdd/2' rise=1 td={edge - 1:.3f}n "
                         f"targ v(q{bit}) val='vdd/2' {'rise' if expect else 'fall'}=1 td={edge - 1:.3f}n")
            access.append(f"ac{k}_{bit}")
            low = split_at_sae(lines, "sp", ("bl", "blb"), str(column), k, bit, edge, expect)
            splits.append(f"sp{k}_{bit}")
            split_at_sae(lines, "ds", ("dl", "dlb"), "", k, bit, edge, expect)
            data_splits.append(f"ds{k}_{bit}")
            lines.append(f".meas tran bm{k}_{bit} min v(xm.xarray.xg{bit}.{low}{column}) "
                         f"from={edge:.3f}n to={edge + PERIOD_NS:.3f}n")
            lows.append(f"bm{k}_{bit}")
        lines.append(f".meas tran qc{k} integ i(vdd) from={edge - 0.5:.3f}n to={edge + PERIOD_NS - 0.5:.3f}n")
        charges.append(f"qc{k}")

    end = stop_ns - 0.05
    lines += [
        "",
        "* calibration result",
        f".meas tran calf find v(cal_fail) at={end:.2f}n",
        ".meas tran cal_fail param='calf > vdd/2 ? 1 : 0'",
    ]
    for bit in range(4):
        lines.append(f".meas tran rmv{bit} find v(rm{bit}) at={end:.2f}n")
    lines.append(".meas tran cal_code param='" + " + ".join(f"(rmv{b} > vdd/2 ? {1 << b} : 0)" for b in range(4)) + "'")
    lines += [
        "",
        "* read figures",
        ".meas tran bit_errors param='" + " + ".join(errors) + "'",
        f".meas tran split_mv param='1000 * {balanced('min', splits)}'",
        f".meas tran dl_split_mv param='1000 * {balanced('min', data_splits)}'",
        f".meas tran bl_low_mv param='1000 * {balanced('min', lows)}'",
        f".meas tran access_ns param='1e9 * {balanced('max', access)}'",
        f".meas tran read_energy_pj param='-1e12 * vdd * ({' + '.join(charges)}) / {len(charges)}'",
        "",
        "* standby, clock stopped",
        f".meas tran istby avg i(vdd) from={window_start:.2f}n to={stop_ns:.2f}n",
        ".meas tran standby_ua param='-1e6 * istby'",
        "",
        "* cells left between the rails",
    ]
    # A cell is decided when both nodes stay near opposite rails through the
    # whole window, either way round.
    undecided = []
    window = f"from={window_start:.2f}n to={stop_ns:.2f}n"
    for index, (cell, _) in enumerate(nodes):
        for side in ("q", "qb"):
            lines.append(f".meas tran lo{side}{index} min v({cell}{side}) {window}")
            lines.append(f".meas tran hi{side}{index} max v({cell}{side}) {window}")
        lines.append(f".meas tran un{index} param='(loq{index} > 0.8 * vdd && hiqb{index} < 0.2 * vdd) || "
                     f"(hiq{index} < 0.2 * vdd && loqb{index} > 0.8 * vdd) ? 0 : 1'")
        undecided.append(f"un{index}")
    for start in range(0, len(undecided), 32):
        part = undecided[start:start + 32]
        lines.append(f".meas tran ug{start // 32} param='" + " + ".join(part) + "'")
    groups = [f"ug{i}" for i in range((len(undecided) + 31) // 32)]
    lines.append(".meas tran undecided_cells param='" + " + ".join(groups) + "'")
    lines += ["", ".end", ""]
    Path(args.out).write_text("\n".join(lines))


if __name__ == "__main__":
    main()
