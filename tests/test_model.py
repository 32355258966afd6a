# =============================================================================
#  test_model.py                 timed model on a known parameter set
# =============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
SOURCES = [CASES / "access_tb.sv", ROOT / "model" / "lucidread_model.sv", ROOT / "rtl" / "lr_cal_fsm.sv"]


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "access.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path)] + [str(s) for s in SOURCES], check=True)
    return path


def run(binary, params):
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}"], capture_output=True, text=True)
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result, found


def edited(tmp_path, change):
    text = (CASES / "known.txt").read_text()
    path = tmp_path / "params.txt"
    path.write_text(change(text))
    return path


def test_known_answer(binary):
    result, found = run(binary, CASES / "known.txt")
    assert result.returncode == 0, result.stdout
    # canary split 100 mV/ns * (close - wordline) passes 47 mV first at code 6; guard 7
    assert found["held_code"] == "7"
    assert found["cal_fail"] == "0"
    assert found["q"] == "0110"
    assert float(found["access_ns"]) == pytest.approx(0.8 + 0.65 + 0.4, abs=0.002)


def test_skew_moves_code(binary, tmp_path):
    params = edited(tmp_path, lambda t: t.replace("canary_skew_mv           47", "canary_skew_mv           57"))
    result, found = run(binary, params)
    assert result.returncode == 0, result.stdout
    # first pass at code 8 (60 mV against 57)
    assert found["held_code"] == "9"
    assert float(found["access_ns"]) == pytest.approx(0.8 + 0.75 + 0.4, abs=0.002)


def test_close_after_sae_leaves_the_split_to_sae(binary, tmp_path):
    # every row closes after SAE, so the split grows until SAE: first pass at
    # code 5 (50 mV against 47), guard 6
    params = edited(tmp_path, lambda t: re.sub(r"(?m)^(rwl_to_close_ns_\d+\s+)\S+$", r"\g<1>2.0", t))
    result, found = run(binary, params)
    assert result.returncode == 0, result.stdout
    assert found["held_code"] == "6"
    assert float(found["access_ns"]) == pytest.approx(0.8 + 0.60 + 0.4, abs=0.002)


def test_no_passing_code(binary, tmp_path):
    params = edited(tmp_path, lambda t: t.replace("canary_skew_mv           47", "canary_skew_mv           500"))
    result, found = run(binary, params)
    assert result.returncode == 0, result.stdout
    assert found["held_code"] == "15"
    assert found["cal_fail"] == "1"


def test_read_below_offset_is_wrong(binary, tmp_path):
    # data-line split at code 7 is 0.5 * 400 * 0.55 = 110 mV; a positive
    # offset of 120 mV reads every bit as 0
    params = edited(tmp_path, lambda t: t.replace("sense_offset_mean_mv     0", "sense_offset_mean_mv     120"))
    result, found = run(binary, params)
    assert result.returncode == 0, result.stdout
    assert found["q"] == "0000"


@pytest.mark.parametrize("change", [
    lambda t: t.replace("canary_skew_mv           47", "canary_skew_mv           low"),
    lambda t: t.replace("dl_share_4               0.5\n", ""),
    lambda t: t.replace("sae_to_q_ns              0.4\n", ""),
    lambda t: t.replace("rwl_to_sae_ns_9          0.75\n", ""),
    lambda t: t.replace("rwl_to_close_ns_4        0.45\n", ""),
    lambda t: t.replace("rwl_to_close_ns_3        0.40", "rwl_to_close_ns_3        0.02"),
    lambda t: t + "wordline_boost_mv 20\n",
    lambda t: t.replace("rwl_to_sae_ns_3          0.45", "rwl_to_sae_ns_3          0.05"),
    lambda t: "",
])
def test_bad_parameter_file_fails(binary, tmp_path, change):
    result, found = run(binary, edited(tmp_path, change))
    assert result.returncode != 0
    assert "access_ns" not in found


def test_missing_file_fails(binary, tmp_path):
    result, _ = run(binary, tmp_path / "absent.txt")
    assert result.returncode != 0
