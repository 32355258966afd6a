#!/usr/bin/env python3
# =============================================================================
#  make_macro_bench.py           writes the whole-macro testbench deck
# =============================================================================
"""Writes benches/macro.sp: reset, calibration, checkerboard and inverse on eight words, a long idle, reads after it."""

import argparse
from pathlib import Path

PERIOD_NS = 10.0
EDGE_NS = 0.1
RESET_RELEASE_NS = 12.0
LAST_CAL_EDGE = 23          # READY after a pass first found at code 15
IDLE_CYCLES = 150           # VSSA settles at the clamp in about 1 us at ff_hot
STANDBY_SETTLE_NS = 20.0
STANDBY_WINDOW_NS = 100.0
SETTLE_SPAN_NS = 200.0      # VSSA must move less than 10 mV over this span
ROWS, COLUMNS, BITS = 16, 4, 4

# Eight words: every row group and column select twice. Read in this
# order the data alternates 0x5 / 0xA and the column select always moves.
WORDS = [(0, 0), (4, 1), (8, 2), (12, 3), (3, 1), (7, 0), (11, 3), (15, 2)]


# One word of each row group after the idle, data alternating from the
# last read before it, so every Q bit moves on every read
AFTER_IDLE = [(15, 2), (0, 0), (4, 1), (8, 2)]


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


def after_idle():
    return [("read", r, c, 0xF ^ checkerboard(r, c)) for r, c in AFTER_IDLE]


def expected_cells(accesses):
    """Stored bit of every array cell at the end: the preset pattern with every write applied."""
    stored = {(bit, column, row): (row + column + bit) % 2
              for bit in range(BITS) for column in range(COLUMNS) for row in range(ROWS)}
    for kind, row, column, data in accesses:
        if kind == "write":
            for bit in range(BITS):
                stored[(bit, column, row)] = (data >> bit) & 1
    return stored


def calibration_accesses(lines, last_edge):
    """Measures that count the accesses the FSM asks for on which WLEN does not rise.

    An edge asks for an access when, 1 ns before it, CAL and CAL_CE are high
    and READY is low: the canary write and every read of the search. The
    access starts when WLEN is low at the edge and rises in the cycle.
    Returns the 0/1 measure names.
    """
    lost = []
    for k in range(1, last_edge + 1):
        edge = edge_ns(k)
        before = f"at={edge - 1:.3f}n"
        lines.append(f".meas tran kc{k} find v(xm.cal) {before}")
        lines.append(f".meas tran kce{k} find v(xm.cal_ce) {before}")
        lines.append(f".meas tran krd{k} find v(ready) {before}")
        lines.append(f".meas tran kwl{k} find v(xm.wlen) at={edge:.3f}n")
        lines.append(f".meas tran kwh{k} max v(xm.wlen) from={edge:.3f}n to={edge + PERIOD_NS - 0.5:.3f}n")
        lines.append(f".meas tran kask{k} param='kc{k} > vdd/2 && kce{k} > vdd/2 && krd{k} < vdd/2 ? 1 : 0'")
        lines.append(f".meas tran kgo{k} param='kwl{k} < vdd/2 && kwh{k} > vdd/2 ? 1 : 0'")
        lines.append(f".meas tran kl{k} param='kask{k} * (1 - kgo{k})'")
        lost.append(f"kl{k}")
    return lost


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


def clock(bursts):
    """The clock as pulse trains in series, one for each (first edge, pulses) burst."""
    high = PERIOD_NS / 2 - EDGE_NS
    lines = []
    for index, (first_edge, pulses) in enumerate(bursts):
        top = "s_clk" if index == 0 else f"s_clk{index}"
        bottom = "0" if index == len(bursts) - 1 else f"s_clk{index + 1}"
        lines.append(f"vs_clk{index} {top} {bottom} pulse(0 {{vdd}} {edge_ns(first_edge):.3f}n {EDGE_NS:.3f}n "
                     f"{EDGE_NS:.3f}n {high:.3f}n {PERIOD_NS:.3f}n {pulses})")
    return lines


def stepped(values, first_edge):
    """Input levels that change at each falling clock edge before their access edge."""
    points = []
    for index, value in enumerate(values):
        points.append((edge_ns(first_edge + index) - PERIOD_NS / 2, value))
    return points


def scheduled(bursts, level):
    """PWL steps for bursts of (first edge, accesses); each burst ends with the input low."""
    points = []
    for first_edge, accesses in bursts:
        points += stepped([level(access) for access in accesses] + [0], first_edge)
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


def summed(lines, name, terms, group=32):
    """A sum of many 0/1 measures, in groups so no expression line grows too long."""
    groups = []
    for start in range(0, len(terms), group):
        groups.append(f"{name}_{start // group}")
        lines.append(f".meas tran {groups[-1]} param='" + " + ".join(terms[start:start + group]) + "'")
    lines.append(f".meas tran {name} param='" + " + ".join(groups) + "'")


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
    idle_start = clock_stop_ns + STANDBY_SETTLE_NS
    resume = last_edge + 2 + IDLE_CYCLES
    late = after_idle()
    window_end = edge_ns(resume) - PERIOD_NS / 2 - 1
    window_start = window_end - STANDBY_WINDOW_NS
    stop_ns = edge_ns(resume + len(late)) + PERIOD_NS
    bursts = [(first, accesses), (resume, late)]
    schedule = [(first + i, a) for i, a in enumerate(accesses)] + [(resume + i, a) for i, a in enumerate(late)]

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
    stimulus["ce"] = scheduled(bursts, lambda access: 1)
    stimulus["we"] = scheduled(bursts, lambda access: int(access[0] == "write"))
    for bit in range(6):
        stimulus[f"a{bit}"] = scheduled(bursts, lambda access, bit=bit: (((access[1] << 2) | access[2]) >> bit) & 1)
    for bit in range(BITS):
        stimulus[f"d{bit}"] = scheduled(
            bursts, lambda access, bit=bit: (access[3] >> bit) & 1 if access[0] == "write" else 0)
    lines += clock([(0, last_edge + 2), (resume, len(late) + 1)])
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
        ".save i(vdd) v(xm.sae) v(xm.xarray.vssa) v(xm.wl15)",
        ".save v(xm.cal) v(xm.cal_ce) v(xm.cal_we) v(xm.wlen) v(xm.xcontrol.done)",
    ]
    saved = set()
    for _, (kind, row, column, data) in schedule:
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
    for index, (kind, row, column, data) in schedule:
        edge = edge_ns(index)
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
        # read energy over the consecutive reads; the first read after the
        # idle also turns the footer on
        if index < resume:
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
    lines += ["", "* accesses of the calibration that the control did not start"]
    summed(lines, "cal_lost_accesses", calibration_accesses(lines, LAST_CAL_EDGE))
    lines += [
        "",
        "* end of the canary write at RM 15: DONE falls, and the control can",
        "* start an access again; its edge is the last before WLEN's first rise",
        ".meas tran cw_wlen when v(xm.wlen)='vdd/2' rise=1",
        f".meas tran cw_done when v(xm.xcontrol.done)='vdd/2' fall=1 td={edge_ns(1):.3f}n",
        f".meas tran cw_edge param='{edge_ns(0):.3f}e-9 + {PERIOD_NS:.3f}e-9 * "
        f"floor((cw_wlen - {edge_ns(0):.3f}e-9) / {PERIOD_NS:.3f}e-9)'",
        ".meas tran canary_write_ns param='1e9 * (cw_done - cw_edge)'",
        "",
        "* the clock edge, counted from the first after RST_N rises, that raised READY",
        ".meas tran t_ready when v(ready)='vdd/2' rise=1",
        f".meas tran ready_edge param='floor((t_ready - {edge_ns(0):.3f}e-9) / {PERIOD_NS:.3f}e-9)'",
    ]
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
        "* standby at the end of the idle, clock stopped and VSSA settled",
        f".meas tran istby avg i(vdd) from={window_start:.2f}n to={window_end:.2f}n",
        ".meas tran standby_ua param='-1e6 * istby'",
        f".meas tran vssa_early find v(xm.xarray.vssa) at={window_end - SETTLE_SPAN_NS:.2f}n",
        f".meas tran vssa_idle find v(xm.xarray.vssa) at={window_end:.2f}n",
        ".meas tran vssa_idle_mv param='1000 * vssa_idle'",
        ".meas tran vssa_drift_mv param='1000 * abs(vssa_idle - vssa_early)'",
        f".meas tran vssa_wl find v(xm.xarray.vssa) when v(xm.wl15)='vdd/2' rise=1 td={edge_ns(resume) - 1:.3f}n",
        ".meas tran vssa_at_wl_mv param='1000 * vssa_wl'",
        "",
        "* cells left between their rails in the idle",
    ]
    # A cell is decided when both nodes stay near opposite rails of its own
    # supply, VDD and VSSA, through the whole idle, either way round.
    undecided = []
    window = f"from={idle_start:.2f}n to={window_end:.2f}n"
    lines.append(f".meas tran vssa_top max v(xm.xarray.vssa) {window}")
    lines.append(".meas tran cell_low param='vssa_top + 0.2 * (vdd - vssa_top)'")
    lines.append(".meas tran cell_high param='vssa_top + 0.8 * (vdd - vssa_top)'")
    for index, (cell, _) in enumerate(nodes):
        for side in ("q", "qb"):
            lines.append(f".meas tran lo{side}{index} min v({cell}{side}) {window}")
            lines.append(f".meas tran hi{side}{index} max v({cell}{side}) {window}")
        lines.append(f".meas tran un{index} param='(loq{index} > cell_high && hiqb{index} < cell_low) || "
                     f"(hiq{index} < cell_low && loqb{index} > cell_high) ? 0 : 1'")
        undecided.append(f"un{index}")
    summed(lines, "undecided_cells", undecided)

    # every cell against what the sequence left in it
    lines += ["", "* cells that hold other data than written, at the end of the run"]
    written = expected_cells(accesses)
    disturbed = []
    end_time = f"at={stop_ns - 0.1:.2f}n"
    for index, (cell, _) in enumerate(nodes):
        if ".xk." in cell:
            stored = 0 if cell.endswith(".xk0.") else 1
        else:
            bit, column, row = (int(part[2:]) for part in cell.split(".")[2:5])
            stored = written[(bit, column, row)]
        lines.append(f".meas tran eq{index} find v({cell}q) {end_time}")
        lines.append(f".meas tran eb{index} find v({cell}qb) {end_time}")
        test = "<" if stored else ">"
        lines.append(f".meas tran dc{index} param='eq{index} {test} eb{index} ? 1 : 0'")
        disturbed.append(f"dc{index}")
    summed(lines, "disturbed_cells", disturbed)
    lines += ["", ".end", ""]
    Path(args.out).write_text("\n".join(lines))


if __name__ == "__main__":
    main()
