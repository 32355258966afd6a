# =============================================================================
#  test_drift_bench.py           parsing and figures of the drift bench
# =============================================================================

import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import drift_bench as bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

LOW_COLD, HIGH_HOT = (1.08, -40.0), (1.32, 105.0)


# -----------------------------------------------------------------------------
#  Deck output
# -----------------------------------------------------------------------------
def read_line(code, vdd=1.2, split=0.4, canary_passes=False, array_q=0.0):
    # RWL at 0.9 ns, SAE at 1.4 ns, the array's BL fallen by the split, the
    # data lines and the canary at fixed levels
    fields = [vdd, 0.9e-9, 1.4e-9, vdd - split, vdd, vdd - 0.3, vdd, vdd - 0.2, vdd,
              0.0 if canary_passes else vdd, array_q]
    return f"read {code} " + " ".join(f"{value:g}" for value in fields)


def search_log(first, vdd=1.2, split_per_code=0.05, base=0.3):
    held = 15 if first is None else min(first + 1, 15)
    lines = ["Circuit: drift"]
    for code in range(held + 1):
        lines.append(read_line(code, vdd, base + split_per_code * code,
                               first is not None and code >= first))
    return "\n".join(lines + ["done"])


def held_log(code, vdd=1.2, split=0.4):
    return "\n".join(["Circuit: drift", read_line(code, vdd, split), "done"])


# -----------------------------------------------------------------------------
#  Search
# -----------------------------------------------------------------------------
def test_search_known_answer():
    reads = bench.parse_reads(search_log(first=3), "search")
    held, first, read = bench.search_result(reads, "search")
    assert (held, first) == (4, 3)
    # 0.3 V + 4 codes of 50 mV on BL at SAE
    assert bench.split_mv(read) == pytest.approx(500.0)
    assert bench.array_error(read) == 0


def test_search_first_code_and_fail():
    assert bench.search_result(bench.parse_reads(search_log(first=0), "s"), "s")[:2] == (1, 0)
    assert bench.search_result(bench.parse_reads(search_log(first=15), "s"), "s")[:2] == (15, 15)
    assert bench.search_result(bench.parse_reads(search_log(first=None), "s"), "s")[:2] == (15, None)


def test_search_that_skips_or_stops_early_fails():
    lines = search_log(first=3).splitlines()
    with pytest.raises(BenchError):
        bench.search_result(bench.parse_reads("\n".join(lines[:3] + lines[4:]), "s"), "s")
    with pytest.raises(BenchError):
        bench.search_result(bench.parse_reads("\n".join(lines[:-2] + ["done"]), "s"), "s")


@pytest.mark.parametrize("log", [
    "",
    "Circuit: drift\ndone",
    search_log(first=3).replace("\ndone", ""),
    search_log(first=3).replace("read 2 1.2", "read 2 1,2"),
    search_log(first=3).replace("read 2 1.2 ", "read 2 "),
    search_log(first=3).replace("read 2", "read 16"),
    held_log(1).replace("1.4e-09", "0.5e-09"),
])
def test_missing_or_garbled_output_fails(log):
    with pytest.raises(BenchError):
        bench.search_result(bench.parse_reads(log, "search"), "search")


def test_array_error_reads_the_latch():
    assert bench.array_error(bench.parse_reads(held_log(1), "h")[0]) == 0
    line = read_line(1, array_q=1.2)
    assert bench.array_error(bench.parse_reads(f"{line}\ndone", "h")[0]) == 1


# -----------------------------------------------------------------------------
#  Figures of a pair of ends
# -----------------------------------------------------------------------------
def figures(split_a_at_b=0.5, split_b_at_a=0.6, first_a=0, first_b=2):
    # search at a: held 1 at 0.3 + 0.05 V; search at b: held 3 at 0.45 V
    return bench.drift_figures(
        LOW_COLD, HIGH_HOT,
        search_log(first_a, vdd=1.08), search_log(first_b, vdd=1.32),
        held_log(1, vdd=1.32, split=split_a_at_b), held_log(3, vdd=1.08, split=split_b_at_a))


def test_figures_known_answer():
    found = figures()
    assert (found["code_a"], found["code_b"]) == (1, 3)
    assert found["split_a_mv"] == pytest.approx(350.0)
    assert found["split_b_mv"] == pytest.approx(450.0)
    assert found["split_code_a_at_b_mv"] == pytest.approx(500.0)
    assert found["split_code_b_at_a_mv"] == pytest.approx(600.0)
    assert found["ratio_a_to_b"] == pytest.approx(500 / 350)
    assert found["ratio_b_to_a"] == pytest.approx(600 / 450)
    assert found["drift_split_mv"] == pytest.approx(350.0)
    assert found["drift_read_errors"] == 0
    assert (found["cal_fail_a"], found["cal_fail_b"]) == (0, 0)


def test_least_split_in_both_directions():
    assert figures(split_a_at_b=0.2, split_b_at_a=0.25)["drift_split_mv"] == pytest.approx(200.0)
    assert figures(split_a_at_b=0.25, split_b_at_a=0.2)["drift_split_mv"] == pytest.approx(200.0)
    found = figures(split_a_at_b=0.25, split_b_at_a=0.2)
    assert found["ratio_b_to_a"] == pytest.approx(200 / 450)


def test_moved_read_at_another_code_fails():
    with pytest.raises(BenchError):
        bench.drift_figures(LOW_COLD, HIGH_HOT, search_log(0, vdd=1.08), search_log(2, vdd=1.32),
                            held_log(2, vdd=1.32), held_log(3, vdd=1.08))


def test_read_at_the_wrong_supply_fails():
    with pytest.raises(BenchError):
        bench.drift_figures(LOW_COLD, HIGH_HOT, search_log(0, vdd=1.08), search_log(2, vdd=1.32),
                            held_log(1, vdd=1.08), held_log(3, vdd=1.08))


# -----------------------------------------------------------------------------
#  Header and deck
# -----------------------------------------------------------------------------
HEADER = "* tt\n.lib models mos_tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n"


def test_end_header():
    text = bench.end_header(HEADER, 1.32, 105.0)
    assert ".temp 105\n" in text and ".param vdd=1.32\n" in text
    assert ".temp 27" not in text and "vdd=1.2\n" not in text


@pytest.mark.parametrize("header", [HEADER.replace(".temp 27\n", ""), HEADER + ".temp 30\n"])
def test_header_without_one_temperature_fails(header):
    with pytest.raises(BenchError):
        bench.end_header(header, 1.08, -40.0)


def test_deck_is_filled():
    text = bench.deck(Path("/h.spice"), Path("/n.spice"), 5, False)
    assert ".param rm0=1 rm1=0 rm2=1 rm3=0" in text
    assert "set search = 0" in text and "set code = 5" in text
    assert "@" not in text


def test_every_process_has_opposite_ends():
    for process, (end_a, end_b) in bench.ENDS.items():
        assert end_a[0] != end_b[0] and end_a[1] != end_b[1], process


# -----------------------------------------------------------------------------
#  Cell list
# -----------------------------------------------------------------------------
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "cparasitic"}
LEVELS = ["lr_row_decoder.sp", "lr_array.sp", "lr_timing_core.sp"]


def instantiated(path):
    cells, lines = set(), []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0] in "xX":
            cells.add(words[-1].lower())
    return cells


def test_cell_list_matches_signoff():
    config = tomllib.loads((ROOT / "signoff" / "lucidread.toml").read_text())
    [drift] = [entry for entry in config["bench"] if entry["name"] == "drift"]
    assert sorted(drift["cell"]) == sorted(bench.CELLS)


def test_cell_list_holds_every_cell_the_deck_uses():
    defined, used = set(), instantiated(bench.DECK)
    for name in LEVELS:
        path = ROOT / "netlist" / name
        defined |= {cell.lower() for cell in re.findall(r"(?im)^\.subckt\s+(\S+)", path.read_text())}
        used |= instantiated(path)
    assert used - defined - KIT_DEVICES == set(bench.CELLS) - {"lr_timing_core"}
