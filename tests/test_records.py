# =============================================================================
#  test_records.py               arithmetic and parsing of the model records
# =============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import records  # noqa: E402


def test_figures_take_name_value_lines():
    log = "cal_code_model = 7\nnoise line\naccess_model_ns = 1.62e+00\ncal_code_model = 8\n"
    assert records.figures(log) == {"cal_code_model": 8.0, "access_model_ns": 1.62}


def test_parameters_skip_comments(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# generated\nvdd_v 1.08\n\ncanary_ratio 0.53\n")
    assert records.read_parameters(path) == {"vdd_v": 1.08, "canary_ratio": 0.53}


@pytest.mark.parametrize("text", ["vdd_v\n", "vdd_v 1.2 extra\n", "vdd_v one\n"])
def test_garbled_parameters_fail(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises((records.RecordError, ValueError)):
        records.read_parameters(path)


def test_mean_and_sample_sigma():
    mean, sigma = records.mean_sigma([2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0])
    assert mean == pytest.approx(5.0)
    assert sigma == pytest.approx(2.13809, rel=1e-4)
    with pytest.raises(records.RecordError):
        records.mean_sigma([1.0])


def test_binomial_bounds():
    # one-sided 95 %: 0 of 1000 gives 0.299 %, 5 of 100 gives 10.2 %
    assert records.clopper_pearson_upper(0, 1000) == pytest.approx(0.0029912, rel=1e-4)
    assert records.clopper_pearson_upper(5, 100) == pytest.approx(0.10225, rel=1e-3)
    assert records.clopper_pearson_upper(10, 10) == 1.0
    assert records.clopper_pearson_upper(1, 1000) > records.clopper_pearson_upper(0, 1000)


# -----------------------------------------------------------------------------
#  Drift record
# -----------------------------------------------------------------------------
def drift_log(code=2, splits=None, drop=None):
    splits = splits or [100.0 + 10 * c for c in range(16)]
    lines = [f"split_mv_{c} = {s}\nread_error_{c} = 0" for c, s in enumerate(splits)]
    lines += [f"cal_code = {code}", "cal_fail = 0", "model_reads = 21"]
    return "\n".join(line for line in lines if drop is None or not line.startswith(drop))


def point(code, splits, errors=None):
    return {"code": code, "fail": 0, "splits": splits, "errors": errors or [0] * len(splits)}


def test_drift_log_known_answer():
    found = records.parse_drift(drift_log(code=2))
    assert found["code"] == 2
    assert found["splits"][2] == 120.0
    assert found["splits"][15] == 250.0
    assert found["errors"] == [0] * 16


@pytest.mark.parametrize("log", [
    drift_log(drop="split_mv_7 "),
    drift_log(drop="cal_code"),
    drift_log().replace("split_mv_3 = 130.0", "split_mv_3 = 13O.0"),
    drift_log(code=16),
    drift_log(splits=[0.0] * 16),
    "",
])
def test_drift_log_missing_or_garbled_fails(log):
    with pytest.raises(records.RecordError):
        records.parse_drift(log)


def test_drift_moves_known_answer():
    # code 1 found cold at 200 mV reads 150 mV hot; code 2 found hot at
    # 180 mV reads 240 mV cold
    points = {(1.2, -40): point(1, [100.0, 200.0, 240.0]),
              (1.2, 105): point(2, [90.0, 150.0, 180.0])}
    rows = records.drift_moves(points)
    assert rows[0][:4] == (1.2, -40, 1, 200.0)
    assert rows[0][4:7] == ((1.2, 105), 150.0, pytest.approx(0.75))
    assert rows[1][6] == pytest.approx(240.0 / 180.0)


def test_drift_moves_worst_in_both_orders():
    # from the cold point, the lower of the two other splits is the worst,
    # whether it lies first or last
    for middle, hot, away in ((140.0, 180.0, (1.2, 27)), (180.0, 140.0, (1.2, 105))):
        points = {(1.2, -40): point(0, [200.0]), (1.2, 27): point(0, [middle]), (1.2, 105): point(0, [hot])}
        rows = records.drift_moves(points)
        assert rows[0][4] == away
        assert rows[0][6] == pytest.approx(0.7)


def test_drift_moves_counts_failed_reads():
    # code 0, found cold, fails hot; code 1, found hot, reads cold
    points = {(1.08, -40): point(0, [100.0, 110.0], [0, 0]),
              (1.32, 105): point(1, [120.0, 90.0], [1, 0])}
    rows = records.drift_moves(points)
    assert [row[7] for row in rows] == [1, 0]


def test_drift_moves_need_two_points():
    with pytest.raises(records.RecordError):
        records.drift_moves({(1.2, 27): point(0, [100.0])})


def test_worst_diagonal_in_both_orders():
    low, high = min(records.SUPPLIES), max(records.SUPPLIES)
    cold, hot = min(records.TEMPERATURES), max(records.TEMPERATURES)
    splits = {(low, cold): 200.0, (high, hot): 190.0, (low, hot): 150.0, (high, cold): 210.0}
    points = {key: point(0, [value]) for key, value in splits.items()}
    a, b, forward, backward = records.worst_diagonal(points)
    assert {a, b} == {(low, hot), (high, cold)}
    assert min(forward, backward) == pytest.approx(150.0 / 210.0)
    # the other diagonal worst when the values swap
    splits = {(low, cold): 150.0, (high, hot): 210.0, (low, hot): 200.0, (high, cold): 190.0}
    points = {key: point(0, [value]) for key, value in splits.items()}
    a, b, *_ = records.worst_diagonal(points)
    assert {a, b} == {(low, cold), (high, hot)}


def test_worst_diagonal_needs_every_end():
    points = {(min(records.SUPPLIES), min(records.TEMPERATURES)): point(0, [100.0]),
              (max(records.SUPPLIES), max(records.TEMPERATURES)): point(0, [90.0])}
    with pytest.raises(records.RecordError):
        records.worst_diagonal(points)


def test_drift_model_known_answer(tmp_path):
    # known.txt: split 400 mV/ns from the wordline at 0.05 ns to the close at
    # 0.25 + 0.05 c ns, so 80 + 20 c mV; the canary first passes at code 6
    binary = tmp_path / "drift.vvp"
    sources = ["model/lucidread_model_drift.sv"] + records.MODEL_SOURCES
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / s) for s in sources], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={ROOT / 'tests/cases/model/known.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    found = records.parse_drift(result.stdout)
    assert found["code"] == 7
    assert found["splits"][7] == pytest.approx(220.0)
    assert found["splits"][0] == pytest.approx(80.0)
    assert found["splits"][15] == pytest.approx(380.0)
    assert found["errors"] == [0] * 16
