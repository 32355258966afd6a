# =============================================================================
#  test_snm.py                   read SNM extractor on known butterflies
# =============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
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
    # at VDD = 1.32 V: a = 0.60, a_low = 0.15, b = 0.70, b_low = 0.10
    ("snm_supply_1p32",         0.500,      0.550),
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
    ("snm_empty",      "header is not"),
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


# -----------------------------------------------------------------------------
#  Smooth butterfly
# -----------------------------------------------------------------------------

VDD_SMOOTH = 1.2


def logistic_inverter(x, threshold, gain=12.0):
    return VDD_SMOOTH / (1.0 + np.exp(gain * (x - threshold)))


def brute_force_square(outer, inner, corner_values, steps=4000):
    """Largest s with a corner (inner(t), t) and (inner(t) + s, t + s) under outer.

    Each lower-left corner on the inner curve is tried, and s is grown until
    the upper-right corner leaves the lobe. This walks the square's
    definition directly, without the rotated axes of the extractor.
    """
    best = 0.0
    sizes = np.linspace(0.0, VDD_SMOOTH, steps)
    for t in corner_values:
        x0 = inner(t)
        inside = t + sizes <= outer(x0 + sizes)
        if not inside[0]:
            continue
        last = np.argmin(inside) - 1 if not inside.all() else len(sizes) - 1
        best = max(best, sizes[last])
    return best


def test_smooth_butterfly(tmp_path):
    first, second = 0.56, 0.64
    swept = np.linspace(0.0, VDD_SMOOTH, 1201)
    header = " v-sweep        v(vdd)         v(xdut.q)      v(xdut.qb)"

    def table(columns):
        rows = [" " + " ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
        return "\n".join([header] + rows) + "\n"

    supply = np.full_like(swept, VDD_SMOOTH)
    (tmp_path / "butterfly_q.dat").write_text(
        table([swept, supply, swept, logistic_inverter(swept, first)]))
    (tmp_path / "butterfly_qb.dat").write_text(
        table([swept, supply, logistic_inverter(swept, second), swept]))

    # QB = f(Q) bounds the upper-left lobe from above, Q = g(QB) from the left
    corners = np.linspace(0.0, VDD_SMOOTH, 1201)
    upper_left = brute_force_square(lambda x: logistic_inverter(x, first),
                                    lambda t: logistic_inverter(t, second), corners)
    # mirrored: Q = g(QB) bounds the lower-right lobe, with the roles of the axes exchanged
    lower_right = brute_force_square(lambda x: logistic_inverter(x, second),
                                     lambda t: logistic_inverter(t, first), corners)
    # unequal lobes, so a swap of the two is caught
    assert 0.05 < min(upper_left, lower_right) and max(upper_left, lower_right) < 0.6
    assert abs(upper_left - lower_right) > 0.05

    found = snm.read_snm(tmp_path)
    assert found == pytest.approx((upper_left, lower_right), abs=2e-3)
