# =============================================================================
#  test_write_margin.py          flip voltage extractor on known sweeps
# =============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import write_margin  # noqa: E402


def run_tool(folder):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "write_margin.py"), str(folder)],
                          capture_output=True, text=True)


# -----------------------------------------------------------------------------
#  Known flip
# -----------------------------------------------------------------------------

def test_known_flip():
    # Between BL = 0.31 V and 0.30 V, Q - QB falls linearly from 0.95 V
    # to -0.05 V, so the two nodes cross at BL = 0.31 - 0.01 * 0.95 = 0.3005 V.
    data = write_margin.read_sweep(CASES / "write_known" / "write_sweep.dat")
    assert write_margin.flip_voltage(data) == pytest.approx(0.3005, abs=1e-4)


def test_known_flip_at_high_supply():
    # At VDD = 1.32 V, Q - QB falls linearly from 1.2 V to -0.1 V between
    # BL = 0.45 V and 0.44 V, so the flip is at 0.45 - 0.01 * 1.2 / 1.3 V.
    data = write_margin.read_sweep(CASES / "write_supply_1p32" / "write_sweep.dat")
    assert write_margin.flip_voltage(data) == pytest.approx(0.45 - 0.01 * 1.2 / 1.3, abs=1e-5)
    result = run_tool(CASES / "write_supply_1p32")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "flip_mv = 440.77"


def test_printed_figure():
    result = run_tool(CASES / "write_known")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "flip_mv = 300.50"


# -----------------------------------------------------------------------------
#  Inputs that must fail
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("write_no_flip",   "no flip"),
    ("write_truncated", "no flip"),
    ("write_garbled",   "has 2 fields"),
    # a 95 mV cell whose sweep has Q and QB exchanged at BL = 0.6 V alone
    ("write_glitch",    "cell flips at BL = 0.600 V and back at BL = 0.500 V"),
    ("write_empty",     "header is not"),
])
def test_bad_input_fails(case, message):
    result = run_tool(CASES / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert "flip_mv" not in result.stdout


def test_cell_holding_zero_fails(tmp_path):
    lines = (CASES / "write_known" / "write_sweep.dat").read_text().splitlines()
    swapped = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[3], fields[4] = fields[4], fields[3]
        swapped.append(" ".join(fields))
    (tmp_path / "write_sweep.dat").write_text("\n".join(swapped) + "\n")
    result = run_tool(tmp_path)
    assert result.returncode != 0
    assert "does not hold 1" in result.stderr
