# =============================================================================
#  test_snm.py                   read SNM extractor on known butterflies
# =============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import snm  # noqa: E402


def run_tool(folder):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "snm.py"), str(folder)],
                          capture_output=True, text=True)


# -----------------------------------------------------------------------------
#  Known butterflies
# -----------------------------------------------------------------------------

# The cases are step inverters at VDD = 1.08 V with 0.2 mV transitions.
# Curve QB(Q) falls at threshold a to low level a_low, curve Q(QB) at b to b_low.
# The upper-left lobe is the rectangle Q in [b_low, a], QB in [b, VDD], so its
# square is min(a - b_low, VDD - b). The lower-right lobe is Q in [a, VDD],
# QB in [a_low, b], so its square is min(VDD - a, b - a_low).
KNOWN = [
    # case                      upper left  lower right
    ("snm_known",               0.350,      0.430),
    ("snm_swapped",             0.430,      0.350),
    ("snm_small_upper_left",    0.200,      0.430),
    ("snm_small_lower_right",   0.350,      0.180),
]


@pytest.mark.parametrize("case, upper_left, lower_right", KNOWN)
def test_lobes(case, upper_left, lower_right):
    found = snm.read_snm(CASES / case)
    assert found == pytest.approx((upper_left, lower_right), abs=1e-3)


@pytest.mark.parametrize("case, upper_left, lower_right", KNOWN)
def test_printed_figure_is_smaller_lobe(case, upper_left, lower_right):
    result = run_tool(CASES / case)
    assert result.returncode == 0, result.stderr
    figure = float(result.stdout.split("read_snm_mv =")[1].split()[0])
    assert figure == pytest.approx(1000 * min(upper_left, lower_right), abs=1.0)


# -----------------------------------------------------------------------------
#  Inputs that must fail
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("snm_truncated",  "truncated"),
    ("snm_garbled",    "not numeric"),
    ("snm_monostable", "no two lobes"),
])
def test_bad_input_fails(case, message):
    result = run_tool(CASES / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert "read_snm_mv" not in result.stdout


def test_missing_file_fails(tmp_path):
    shutil.copy(CASES / "snm_known" / "butterfly_q.dat", tmp_path)
    result = run_tool(tmp_path)
    assert result.returncode != 0
    assert "butterfly_qb.dat" in result.stderr


def test_exchanged_files_fail(tmp_path):
    # Each file must force the node that its name says
    shutil.copy(CASES / "snm_known" / "butterfly_q.dat", tmp_path / "butterfly_qb.dat")
    shutil.copy(CASES / "snm_known" / "butterfly_qb.dat", tmp_path / "butterfly_q.dat")
    result = run_tool(tmp_path)
    assert result.returncode != 0
    assert "does not follow the sweep" in result.stderr
