# =============================================================================
#  test_rule_check.py            LU.b and wide-metal spacing on drawn cases
# =============================================================================

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "rule_check.py"
LAYER_MAP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / \
    "klayout" / "tech" / "sg13g2.lyp"

ACTIV, NSD, PSD, NWELL = (1, 0), (7, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)

# Draws each case with a small script, so a Python without the klayout
# module can run the tests through the one that has it.
DRAW = """
import json, sys
import klayout.db as kdb
shapes = json.load(open(sys.argv[1]))
layout = kdb.Layout()
layout.dbu = 0.001
top = layout.create_cell("CASE")
for layer, datatype, left, bottom, right, top_edge in shapes:
    index = layout.layer(layer, datatype)
    top.shapes(index).insert(kdb.DBox(left, bottom, right, top_edge))
layout.write(sys.argv[2])
"""


def klayout_python():
    candidates = [sys.executable, os.environ.get("PYTHON_EXE", ""), "/opt/eda/bin/python3"]
    for candidate in candidates:
        if candidate and shutil.which(candidate) and subprocess.run(
                [candidate, "-c", "import klayout.db"], capture_output=True).returncode == 0:
            return candidate
    pytest.fail("no Python with the klayout module (set PYTHON_EXE)")


def draw(folder, shapes, name="case.gds"):
    spec = folder / (name + ".json")
    spec.write_text(json.dumps([list(layer) + list(box) for layer, box in shapes]))
    gds = folder / name
    result = subprocess.run([klayout_python(), "-c", DRAW, str(spec), str(gds)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return gds


def check(gds, *options):
    return subprocess.run([klayout_python(), str(SCRIPT), str(gds), "--layers", str(LAYER_MAP),
                           *options], capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            values[key.strip()] = value.strip()
    return values


# -----------------------------------------------------------------------------
#  LU.b
# -----------------------------------------------------------------------------

def nmos_and_tie(distance, tie_in_nwell=False):
    """An N+ area 1 um square and a P+ tie 1 um square, edge to edge at distance."""
    shapes = [
        (ACTIV, (0.0, 0.0, 1.0, 1.0)),
        (NSD, (-0.2, -0.2, 1.2, 1.2)),
        (ACTIV, (1.0 + distance, 0.0, 2.0 + distance, 1.0)),
        (PSD, (0.8 + distance, -0.2, 2.2 + distance, 1.2)),
    ]
    if tie_in_nwell:
        shapes.append((NWELL, (0.5 + distance, -0.5, 2.5 + distance, 1.5)))
    return shapes


def test_latchup_tie_at_15_um_passes(tmp_path):
    values = figures(check(draw(tmp_path, nmos_and_tie(15.0))))
    assert values["nplus_areas"] == "1"
    assert values["substrate_ties"] == "1"
    assert values["lub_violations"] == "0"


def test_latchup_tie_at_25_um_fails(tmp_path):
    values = figures(check(draw(tmp_path, nmos_and_tie(25.0))))
    assert values["nplus_areas"] == "1"
    assert values["lub_violations"] == "1"


def test_latchup_tie_in_nwell_is_no_tie(tmp_path):
    # P+ inside an N-well is a PMOS area, not a substrate tie
    values = figures(check(draw(tmp_path, nmos_and_tie(15.0, tie_in_nwell=True))))
    assert values["substrate_ties"] == "0"
    assert values["lub_violations"] == "1"


def test_latchup_counts_the_far_end_of_a_long_area(tmp_path):
    # A 30 um N+ strip with its tie at one end: only the far end is out of reach
    shapes = [
        (ACTIV, (0.0, 0.0, 30.0, 1.0)),
        (ACTIV, (-2.0, 0.0, -1.0, 1.0)),
        (PSD, (-2.2, -0.2, -0.8, 1.2)),
    ]
    values = figures(check(draw(tmp_path, shapes)))
    assert values["lub_violations"] == "1"


# -----------------------------------------------------------------------------
#  Wide-metal spacing
# -----------------------------------------------------------------------------

def wide_and_narrow(layer, width, narrow, space, run=5.0):
    """A wide line and a narrow one beside it over a parallel run."""
    return [
        (layer, (0.0, 0.0, width, run)),
        (layer, (width + space, 0.0, width + space + narrow, run)),
    ]


def test_metal1_wide_line_at_0p24_passes(tmp_path):
    values = figures(check(draw(tmp_path, wide_and_narrow(METAL1, 0.5, 0.16, 0.24))))
    assert values["wide_lines"] == "1"
    assert values["wide_space_violations"] == "0"


def test_metal1_wide_line_at_0p20_fails(tmp_path):
    values = figures(check(draw(tmp_path, wide_and_narrow(METAL1, 0.5, 0.16, 0.20))))
    assert values["wide_space_violations"] == "1"


def test_metal1_narrow_lines_at_0p20_pass(tmp_path):
    # Both lines at 0.28 um are below the 0.3 um width of the rule
    values = figures(check(draw(tmp_path, wide_and_narrow(METAL1, 0.28, 0.28, 0.20))))
    assert values["wide_space_violations"] == "0"


def test_metal1_short_run_at_0p20_passes(tmp_path):
    values = figures(check(draw(tmp_path, wide_and_narrow(METAL1, 0.5, 0.16, 0.20, run=0.8))))
    assert values["wide_space_violations"] == "0"


def test_metal2_wide_line_at_0p26_passes(tmp_path):
    values = figures(check(draw(tmp_path, wide_and_narrow(METAL2, 0.5, 0.2, 0.26))))
    assert values["wide_lines"] == "1"
    assert values["wide_space_violations"] == "0"


def test_metal2_wide_line_at_0p22_fails(tmp_path):
    # 0.22 um is legal beside a wide Metal1 line but not beside a wide Metal2 one
    values = figures(check(draw(tmp_path, wide_and_narrow(METAL2, 0.5, 0.2, 0.22))))
    assert values["wide_space_violations"] == "1"
    values = figures(check(draw(tmp_path, wide_and_narrow(METAL1, 0.5, 0.2, 0.22), "m1.gds")))
    assert values["wide_space_violations"] == "0"


def test_metal2_very_wide_line_at_0p5_fails(tmp_path):
    values = figures(check(draw(tmp_path, wide_and_narrow(METAL2, 12.0, 0.2, 0.5, run=12.0))))
    assert values["wide_space_violations"] == "1"
    values = figures(check(draw(tmp_path, wide_and_narrow(METAL2, 12.0, 0.2, 0.7, run=12.0),
                                "far.gds")))
    assert values["wide_space_violations"] == "0"


def test_topmetal2_wide_line(tmp_path):
    values = figures(check(draw(tmp_path, wide_and_narrow(TOPMETAL2, 6.0, 2.0, 4.0, run=60.0))))
    assert values["wide_space_violations"] == "1"
    values = figures(check(draw(tmp_path, wide_and_narrow(TOPMETAL2, 6.0, 2.0, 5.5, run=60.0),
                                "far.gds")))
    assert values["wide_space_violations"] == "0"


def wide_pair(layer, width, space, run):
    """Two wide lines of one width side by side."""
    return wide_and_narrow(layer, width, width, space, run)


def rule_lines(result):
    return [line for line in result.stdout.splitlines() if "spacing violations" in line]


def test_metal1_two_wide_lines_at_0p20_fail(tmp_path):
    values = figures(check(draw(tmp_path, wide_pair(METAL1, 0.5, 0.20, run=3.0))))
    assert values["wide_lines"] == "2"
    assert values["wide_space_violations"] == "1"


def test_metal1_two_wide_lines_at_0p22_pass(tmp_path):
    values = figures(check(draw(tmp_path, wide_pair(METAL1, 0.5, 0.22, run=3.0))))
    assert values["wide_lines"] == "2"
    assert values["wide_space_violations"] == "0"


def test_metal1_two_wide_lines_on_a_short_run_pass(tmp_path):
    values = figures(check(draw(tmp_path, wide_pair(METAL1, 0.5, 0.20, run=0.8))))
    assert values["wide_space_violations"] == "0"


def test_metal1_three_wide_lines_at_0p20_give_two(tmp_path):
    shapes = wide_pair(METAL1, 0.5, 0.20, run=3.0) + [(METAL1, (1.4, 0.0, 1.9, 3.0))]
    values = figures(check(draw(tmp_path, shapes)))
    assert values["wide_lines"] == "3"
    assert values["wide_space_violations"] == "2"


def test_metal2_two_wide_lines_at_0p23_fail(tmp_path):
    values = figures(check(draw(tmp_path, wide_pair(METAL2, 0.5, 0.23, run=3.0))))
    assert values["wide_lines"] == "2"
    assert values["wide_space_violations"] == "1"


def test_metal2_two_wide_lines_at_0p24_pass(tmp_path):
    values = figures(check(draw(tmp_path, wide_pair(METAL2, 0.5, 0.24, run=3.0))))
    assert values["wide_space_violations"] == "0"


def test_metal1_two_very_wide_lines_at_0p5_fail(tmp_path):
    # 0.5 um clears M1.e, so the one violation must come from M1.f
    result = check(draw(tmp_path, wide_pair(METAL1, 10.5, 0.5, run=12.0)))
    values = figures(result)
    assert values["wide_lines"] == "4"
    assert values["wide_space_violations"] == "1"
    assert rule_lines(result) == ["M1.f: 1 spacing violations"]


def test_metal1_two_very_wide_lines_pass(tmp_path):
    cases = {
        "far.gds":   wide_pair(METAL1, 10.5, 0.6, run=12.0),
        "short.gds": wide_pair(METAL1, 10.5, 0.5, run=8.0),
        "6um.gds":   wide_pair(METAL1, 6.0, 0.5, run=12.0),
    }
    for name, shapes in cases.items():
        values = figures(check(draw(tmp_path, shapes, name)))
        assert values["wide_space_violations"] == "0", name


def test_topmetal2_two_wide_lines_at_4_fail(tmp_path):
    result = check(draw(tmp_path, wide_pair(TOPMETAL2, 6.0, 4.0, run=60.0)))
    values = figures(result)
    assert values["wide_lines"] == "2"
    assert values["wide_space_violations"] == "1"
    assert rule_lines(result) == ["TM2.bR: 1 spacing violations"]


def test_topmetal2_two_wide_lines_at_5_pass(tmp_path):
    values = figures(check(draw(tmp_path, wide_pair(TOPMETAL2, 6.0, 5.0, run=60.0))))
    assert values["wide_space_violations"] == "0"


# -----------------------------------------------------------------------------
#  Bad input
# -----------------------------------------------------------------------------

def assert_refused(result):
    assert result.returncode != 0
    assert "rule_check.py:" in result.stderr
    assert "violations" not in result.stdout


def test_missing_layer_map_fails(tmp_path):
    gds = draw(tmp_path, wide_and_narrow(METAL1, 0.5, 0.16, 0.24))
    result = subprocess.run([klayout_python(), str(SCRIPT), str(gds),
                             "--layers", str(tmp_path / "none.lyp")], capture_output=True, text=True)
    assert_refused(result)


def test_layer_map_without_front_end_layers_fails(tmp_path):
    # The kit's EDI map holds the metals only
    gds = draw(tmp_path, wide_and_narrow(METAL1, 0.5, 0.16, 0.24))
    edi_map = LAYER_MAP.with_suffix(".map")
    result = subprocess.run([klayout_python(), str(SCRIPT), str(gds), "--layers", str(edi_map)],
                            capture_output=True, text=True)
    assert_refused(result)


def test_unreadable_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 8)
    assert_refused(check(garbled))


def test_missing_layout_fails(tmp_path):
    assert_refused(check(tmp_path / "absent.gds"))


def test_missing_top_cell_fails(tmp_path):
    gds = draw(tmp_path, wide_and_narrow(METAL1, 0.5, 0.16, 0.24))
    assert_refused(check(gds, "--top", "NOCELL"))
