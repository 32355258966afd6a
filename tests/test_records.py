# =============================================================================
#  test_records.py               arithmetic and parsing of the model records
# =============================================================================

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
