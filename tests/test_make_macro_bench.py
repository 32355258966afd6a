# =============================================================================
#  test_make_macro_bench.py      expected cell data and idle checks of the macro bench
# =============================================================================

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import make_macro_bench as bench  # noqa: E402


def deck(tmp_path):
    out = tmp_path / "macro.sp"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "make_macro_bench.py"), "--out", str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return out.read_text()


def test_expected_cells_known_answer():
    stored = bench.expected_cells([("write", 3, 1, 0b1010), ("read", 3, 1, 0b1010)])
    assert [stored[(bit, 1, 3)] for bit in range(4)] == [0, 1, 0, 1]
    # untouched cells keep the preset pattern
    assert stored[(0, 0, 0)] == 0 and stored[(1, 0, 0)] == 1 and stored[(0, 2, 5)] == 1


def test_expected_cells_last_write_wins_in_both_orders():
    first = bench.expected_cells([("write", 7, 2, 0x0), ("write", 7, 2, 0xF)])
    second = bench.expected_cells([("write", 7, 2, 0xF), ("write", 7, 2, 0x0)])
    assert [first[(bit, 2, 7)] for bit in range(4)] == [1, 1, 1, 1]
    assert [second[(bit, 2, 7)] for bit in range(4)] == [0, 0, 0, 0]


def test_every_cell_compared_the_right_way(tmp_path):
    text = deck(tmp_path)
    written = bench.expected_cells(bench.sequence())
    nodes = list(bench.storage_nodes())
    assert len(nodes) == 272
    for index, (cell, _) in enumerate(nodes):
        match = re.search(rf"^\.meas tran dc{index} param='eq{index} ([<>]) eb{index} \? 1 : 0'$", text, re.M)
        assert match, cell
        if ".xk." in cell:
            stored = 0 if cell.endswith(".xk0.") else 1
        else:
            bit, column, row = (int(part[2:]) for part in cell.split(".")[2:5])
            stored = written[(bit, column, row)]
        # a cell holding 1 is disturbed when q sits below qb
        assert match.group(1) == ("<" if stored else ">"), cell
    assert re.search(r"^\.meas tran disturbed_cells param='disturbed_cells_0 \+ .*disturbed_cells_8'$", text, re.M)


def test_idle_window_before_the_reads_after_it(tmp_path):
    text = deck(tmp_path)
    window = re.search(r"^\.meas tran istby avg i\(vdd\) from=([\d.]+)n to=([\d.]+)n$", text, re.M)
    first = re.search(r"^vs_clk0 s_clk s_clk1 pulse\(0 \{vdd\} ([\d.]+)n .* ([\d.]+)n (\d+)\)$", text, re.M)
    restart = re.search(r"^vs_clk1 s_clk1 0 pulse\(0 \{vdd\} ([\d.]+)n ", text, re.M)
    assert window and first and restart
    start, end, resume = float(window.group(1)), float(window.group(2)), float(restart.group(1))
    last_edge = float(first.group(1)) + float(first.group(2)) * (int(first.group(3)) - 1)
    assert end - start == bench.STANDBY_WINDOW_NS
    # the average ends before CE rises for the first read after the idle
    assert end < resume - bench.PERIOD_NS / 2
    # at least 1 us without a clock edge
    assert resume - last_edge > 1000.0
    reads_after = re.findall(r"^\* read (\d+): row (\d+), column (\d+)", text, re.M)[-4:]
    assert [(int(row), int(column)) for _, row, column in reads_after] == bench.AFTER_IDLE


def test_every_calibration_edge_counted(tmp_path):
    text = deck(tmp_path)
    for k in range(1, bench.LAST_CAL_EDGE + 1):
        before = bench.edge_ns(k) - 1
        for probe in ("cal", "cal_ce"):
            assert re.search(rf"^\.meas tran k\w+{k} find v\(xm\.{probe}\) at={before:.3f}n$", text, re.M), (k, probe)
        assert f".meas tran kl{k} param='kask{k} * (1 - kgo{k})'" in text
    total = re.search(r"^\.meas tran cal_lost_accesses_0 param='(.*)'$", text, re.M)
    assert total and total.group(1).split(" + ") == [f"kl{k}" for k in range(1, bench.LAST_CAL_EDGE + 1)]


def test_first_access_after_the_longest_calibration(tmp_path, tmp_path_factory):
    # READY's edge for a first pass at code 15, from the FSM's own testbench
    work = tmp_path_factory.mktemp("fsm_tb")
    subprocess.run(["iverilog", "-g2012", "-o", str(work / "tb.vvp"), str(ROOT / "tb" / "lr_cal_fsm_tb.sv"),
                    str(ROOT / "rtl" / "lr_cal_fsm.sv")], check=True)
    log = subprocess.run(["vvp", "-n", str(work / "tb.vvp")], capture_output=True, text=True, check=True).stdout
    ready = re.search(r"pass from 15: ready at cycle (\d+)", log)
    assert ready and int(ready.group(1)) == bench.LAST_CAL_EDGE
    text = deck(tmp_path)
    first_ce = re.search(r"^vs_ce s_ce 0 pwl\(0 0\n\+ ([\d.]+)n ", text, re.M)
    assert first_ce and float(first_ce.group(1)) == bench.edge_ns(bench.LAST_CAL_EDGE + 1) - bench.PERIOD_NS / 2
