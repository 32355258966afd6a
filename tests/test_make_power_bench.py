# =============================================================================
#  test_make_power_bench.py      per-block supply split of the macro bench
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "power_small"
SCRIPT = ROOT / "scripts" / "make_power_bench.py"


def run(tmp_path, netlist=CASE / "top.sp", bench=CASE / "bench.sp"):
    return subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(netlist), "--bench", str(bench),
                           "--out", str(tmp_path)], capture_output=True, text=True)


def test_split_by_block(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "blocks calibration, control, array" in result.stdout

    top = (tmp_path / "lucidread_power.sp").read_text().splitlines()
    assert ".subckt lucidread_power CLK Q VDD_CALIBRATION VDD_CONTROL VDD_ARRAY VSS" in top
    assert "xgate CLK_N CLK VDD_CALIBRATION VSS sg13g2_inv_1" in top
    assert "xcontrol CLK_N WL VDD_CONTROL VSS lr_control" in top
    assert "xarray WL Q VDD_ARRAY VSS lr_array" in top

    bench = (tmp_path / "macro_power.sp").read_text().splitlines()
    assert "xm clk q vddm_calibration vddm_control vddm_array 0 lucidread_power" in bench
    assert "vdd_array vddm_array 0 {vdd}" in bench
    assert ".meas tran qc1_control integ i(vdd_control) from=11n to=21n" in bench
    assert ".meas tran qc1 param='qc1_calibration + qc1_control + qc1_array'" in bench
    assert ".meas tran read_energy_array_pj param='-1e12 * vdd * (qc0_array + qc1_array) / 2'" in bench
    assert ".meas tran standby_control_ua param='-1e6 * istby_control'" in bench
    assert not any("i(vdd)" in line for line in bench)


def test_include_is_relative_to_the_output(tmp_path):
    out = tmp_path / "deep" / "power"
    result = run(out)
    assert result.returncode == 0, result.stderr
    top = (out / "lucidread_power.sp").read_text()
    relative = os.path.relpath(CASE / "blocks.sp", out)
    assert f".include {relative}" in top


def test_missing_supply_fails(tmp_path):
    netlist = tmp_path / "top.sp"
    netlist.write_text((CASE / "top.sp").read_text().replace("CLK Q VDD VSS", "CLK Q VSS"))
    result = run(tmp_path / "out", netlist=netlist)
    assert result.returncode != 0
    assert "no VDD port" in result.stderr


def test_bench_without_supply_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text((CASE / "bench.sp").read_text().replace("vdd    vddm 0 {vdd}\n", ""))
    result = run(tmp_path / "out", bench=bench)
    assert result.returncode != 0
    assert "no supply line" in result.stderr
