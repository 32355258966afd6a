# =============================================================================
#  test_model_bench.py           parsing and arithmetic of the model bench
# =============================================================================

import math
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench as bench
from model_bench import BenchError


# -----------------------------------------------------------------------------
#  Chain deck output
# -----------------------------------------------------------------------------
def chain_line(code, t_sae_ns=1.2, canary_q=1.2, t_close_ns=None):
    # vdd, RWL at 0.85 ns, WL at 0.84 ns, trip at 1.0 ns, SAE, the row closing
    # 10 ps before SAE, then the lines at SAE
    t_close_ns = t_sae_ns - 0.01 if t_close_ns is None else t_close_ns
    fields = [1.2, 0.85e-9, 0.84e-9, 1.0e-9, t_sae_ns * 1e-9, t_close_ns * 1e-9,
              0.8, 1.2, 0.95, 1.23, 1.0, 1.2, 1.1, 1.22, canary_q, 0.0]
    return f"read {code} " + " ".join(f"{value:g}" for value in fields)


def chain_text(codes=16, first_pass=5, close_after_sae=False):
    lines = ["Circuit: chain", "trip_point 0.7"]
    for code in range(codes):
        t_sae = 1.2 + 0.01 * code
        lines.append(chain_line(code, t_sae, 0.0 if code >= first_pass else 1.2,
                                t_sae + 0.05 if close_after_sae else None))
    return "\n".join(lines + ["done"])


def test_chain_known_answer():
    trip, reads = bench.parse_chain(chain_text())
    assert trip == pytest.approx(0.7)
    keys = bench.chain_parameters(trip, reads)

    # RWL to SAE, 0.35 ns at code 0 and 0.5 ns at code 15, and the close 10 ps earlier
    assert keys["rwl_to_sae_ns_0"] == pytest.approx(0.35)
    assert keys["rwl_to_sae_ns_15"] == pytest.approx(0.5)
    assert keys["rwl_to_close_ns_15"] == pytest.approx(0.49)
    # (1.2 - 0.7) V over the 0.15 ns from RWL to the trip
    assert keys["rbl_slew_v_per_ns_3"] == pytest.approx(0.5 / 0.15)
    # 400 mV over the 0.35 ns from the wordline to its close at code 0
    assert keys["bl_slew_mv_per_ns_0"] == pytest.approx(400 / 0.35)
    # data-line split 280 mV on a bitline split of 400 mV
    assert [keys[f"dl_share_{code}"] for code in range(16)] == pytest.approx([0.7] * 16)
    # canary 120 mV against the array's 280 mV on the data lines
    assert keys["canary_ratio_7"] == pytest.approx(120 / 280)
    assert bench.first_pass(reads, 1.2) == 5
    assert bench.guard_code(5) == 6


def test_chain_close_after_sae_ends_the_slew_at_sae():
    trip, reads = bench.parse_chain(chain_text(close_after_sae=True))
    keys = bench.chain_parameters(trip, reads)
    # 400 mV over the 0.36 ns from the wordline to SAE at code 0
    assert keys["bl_slew_mv_per_ns_0"] == pytest.approx(400 / 0.36)
    assert keys["rwl_to_close_ns_0"] == pytest.approx(0.40)


def test_guard_code_limits():
    assert bench.guard_code(None) == 15
    assert bench.guard_code(15) == 15
    assert bench.guard_code(0) == 1


def test_chain_missing_code_fails():
    with pytest.raises(BenchError, match="15 codes"):
        bench.parse_chain(chain_text(codes=15))


def test_chain_garbled_number_fails():
    text = chain_text().replace("read 4 1.2", "read 4 1.2x")
    with pytest.raises(BenchError, match="not a number"):
        bench.parse_chain(text)


def test_chain_short_line_fails():
    text = chain_text().replace(chain_line(7, 1.27, 0.0), "read 7 1.2 0.85e-9")
    with pytest.raises(BenchError, match="garbled"):
        bench.parse_chain(text)


def test_chain_without_trip_fails():
    with pytest.raises(BenchError, match="trip"):
        bench.parse_chain(chain_text().replace("trip_point 0.7", ""))


def test_chain_takes_no_node_voltage_for_the_trip():
    # the operating point lists the net trip at 0 V before each read
    text = chain_text().replace("read 3 ", "trip                               4.25577e-07\nread 3 ")
    trip, _ = bench.parse_chain(text)
    assert trip == pytest.approx(0.7)


def test_chain_second_trip_fails():
    with pytest.raises(BenchError, match="more than one"):
        bench.parse_chain(chain_text().replace("trip_point 0.7", "trip_point 0.7\ntrip_point 0.6"))


@pytest.mark.parametrize("t_sae_ns, t_close_ns", [(0.8, 0.79), (1.22, 0.95)])
def test_chain_events_out_of_order_fail(t_sae_ns, t_close_ns):
    # SAE before RWL, or the row closing before the trip
    text = chain_text().replace(chain_line(2, 1.22, 1.2), chain_line(2, t_sae_ns, 1.2, t_close_ns))
    trip, reads = bench.parse_chain(text)
    with pytest.raises(BenchError, match="code 2"):
        bench.chain_parameters(trip, reads)


# -----------------------------------------------------------------------------
#  Offsets and statistics
# -----------------------------------------------------------------------------
def test_offset_line():
    assert bench.parse_offset("x\noffset -0.05 -136.2 1\n") == (-0.05, -136.2, 1)


@pytest.mark.parametrize("text", ["", "offset 1.0 2.0\n", "offset 1.0 nan 0\n", "offset 1 2 0\noffset 1 2 0\n"])
def test_offset_missing_or_garbled_fails(text):
    with pytest.raises(BenchError):
        bench.parse_offset(text)


def test_skew_line():
    assert bench.parse_skew("skew -136.23 0\n") == (-136.23, 0)


@pytest.mark.parametrize("text", ["", "skew -136.2\n", "skew 0x12 0\n", "skew -136 0\nskew -136 0\n"])
def test_skew_missing_or_garbled_fails(text):
    with pytest.raises(BenchError):
        bench.parse_skew(text)


def test_mean_and_sigma_known_answer():
    values = [2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0]
    assert bench.mean(values) == pytest.approx(5.0)
    assert bench.sigma(values) == pytest.approx(math.sqrt(32 / 7))
    with pytest.raises(BenchError):
        bench.sigma([1.0])


def test_error_pct_both_ways():
    assert bench.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert bench.error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert bench.error_pct(1.0, 1.25) == pytest.approx(20.0)
    with pytest.raises(BenchError):
        bench.error_pct(1.0, 0.0)


# -----------------------------------------------------------------------------
#  Block figures
# -----------------------------------------------------------------------------
def test_measures_of_ngspice_lines():
    text = ("clk_rwl_first       =  9.879756e-10 targ=  6.1e-09 trig=  5.1e-09\n"
            "rwl_wl_first        =  -2.919224e-12 targ=  6.1e-09 trig=  6.1e-09\n"
            "Note: no value here\n")
    values = bench.measures(text)
    assert values == {"clk_rwl_first": pytest.approx(9.879756e-10), "rwl_wl_first": pytest.approx(-2.919224e-12)}


@pytest.mark.parametrize("first, second", [(0.99e-9, 0.97e-9), (0.95e-9, 0.97e-9)])
def test_front_takes_the_second_read(first, second):
    values = {"clk_rwl_first": first, "clk_rwl_second": second, "rwl_wl_first": -3e-12, "rwl_wl_second": 9e-12}
    keys = bench.front_parameters(values)
    assert keys["clk_to_rwl_ns"] == pytest.approx(0.97)
    assert keys["rwl_to_wl_ns"] == pytest.approx(0.003)


def test_front_missing_measure_fails():
    with pytest.raises(BenchError, match="clk_rwl_second"):
        bench.front_parameters({"clk_rwl_first": 1e-9, "rwl_wl_first": 0, "rwl_wl_second": 0})


@pytest.mark.parametrize("fall, rise", [(0.30e-9, 0.22e-9), (0.22e-9, 0.30e-9)])
def test_sae_to_q_takes_the_slower_edge(fall, rise):
    assert bench.sae_to_q({"sae_to_q_fall": fall, "sae_to_q_rise": rise}) == pytest.approx(0.30)


def test_sae_to_q_missing_fails():
    with pytest.raises(BenchError):
        bench.sae_to_q({"sae_to_q_fall": 0.3e-9})


# -----------------------------------------------------------------------------
#  Read path
# -----------------------------------------------------------------------------
def read_values(slow_read, slow_bit, wrong_bit=None):
    _, names = bench.read_measures()
    values = {}
    reads = [data for kind, _, data in bench.ACCESSES if kind == "read"]
    for read, data in enumerate(reads):
        values[f"rwl{read}"] = 1.0e-9
        values[f"sae{read}"] = 1.3e-9
        for bit in range(bench.BITS):
            level = 1.2 if (data >> bit) & 1 else 0.0
            if (read, bit) == wrong_bit:
                level = 1.2 - level
            values[f"qv{read}_{bit}"] = level
            values[f"ac{read}_{bit}"] = 1.6e-9
    values[f"ac{slow_read}_{slow_bit}"] = 1.7e-9
    return values, names


@pytest.mark.parametrize("slow_read, slow_bit", [(0, 2), (1, 3)])
def test_read_path_worst_and_pieces(slow_read, slow_bit):
    values, names = read_values(slow_read, slow_bit)
    result = bench.read_results(values, names, 1.2)
    assert result["access_ns"] == pytest.approx(1.7)
    assert result["errors"] == 0
    assert result["clk_to_rwl_ns"] == pytest.approx(1.0)
    assert result["rwl_to_sae_ns"] == pytest.approx(0.3)
    assert result["sae_to_q_ns"] == pytest.approx(0.4)


def test_read_path_counts_a_wrong_bit():
    values, names = read_values(0, 0, wrong_bit=(1, 2))
    assert bench.read_results(values, names, 1.2)["errors"] == 1


def test_read_path_missing_measure_fails():
    values, names = read_values(0, 0)
    del values["ac1_3"]
    with pytest.raises(BenchError, match="ac1_3"):
        bench.read_results(values, names, 1.2)


def test_every_read_moves_every_bit():
    previous = bench.Q_START
    for kind, _, data in bench.ACCESSES:
        if kind == "read":
            assert previous ^ data == 0xF
            previous = data
    assert bench.stored_word(bench.OTHER_WORD) == bench.OTHER_DATA
    assert bench.stored_word(bench.WRITE_WORD) == 0xF ^ bench.WRITE_DATA


# -----------------------------------------------------------------------------
#  Parameter file and model output
# -----------------------------------------------------------------------------
def full_parameters():
    return {key: 0.5 + index for index, key in enumerate(bench.KEY_ORDER)}


def test_parameter_file_round_trip():
    params = full_parameters()
    text = bench.parameter_text("tt", 1.2, 27, params, ["nominal devices"])
    assert text.startswith("# generated by scripts/model_bench.py\n# corner tt, vdd 1.2 V, temp 27 C\n")
    assert bench.read_parameters(text) == pytest.approx(params)


def test_parameter_file_missing_key_fails():
    params = full_parameters()
    del params["bl_slew_mv_per_ns_9"]
    with pytest.raises(BenchError, match="bl_slew_mv_per_ns_9"):
        bench.parameter_text("tt", 1.2, 27, params)


def test_parameter_file_garbled_line_fails():
    with pytest.raises(BenchError):
        bench.read_parameters("dl_share 0.68 extra\n")
    with pytest.raises(BenchError):
        bench.read_parameters("dl_share zero\n")


MODEL_OUTPUT = "access_model_ns = 1.5810\nfirst_code_model = 5\ncal_code_model = 6\ncal_fail_model = 0\nmodel_failures = 0\n"


def test_model_output():
    assert bench.parse_model(MODEL_OUTPUT) == (pytest.approx(1.581), 5, 6, 0)


@pytest.mark.parametrize("text", [
    MODEL_OUTPUT.replace("access_model_ns = 1.5810\n", ""),
    MODEL_OUTPUT.replace("first_code_model = 5", "first_code_model = 17"),
    MODEL_OUTPUT.replace("cal_code_model = 6", "cal_code_model = 16"),
    MODEL_OUTPUT.replace("model_failures = 0", "model_failures = 1"),
    MODEL_OUTPUT.replace("access_model_ns = 1.5810", "access_model_ns = 0.0"),
    MODEL_OUTPUT.replace("cal_code_model = 6", "cal_code_model = six"),
])
def test_model_output_missing_or_failed(text):
    with pytest.raises(BenchError):
        bench.parse_model(text)


# -----------------------------------------------------------------------------
#  Decks
# -----------------------------------------------------------------------------
HEADER = """* tt
.lib /pdk/models/cornerMOSlv.lib mos_tt
.lib /pdk/models/cornerMOShv.lib mos_tt
.lib /pdk/models/cornerRES.lib res_typ
.lib /pdk/models/cornerCAP.lib cap_typ
.lib /pdk/models/cornerHBT.lib hbt_typ
.lib /pdk/models/cornerDIO.lib dio_tt
.option seed=1 reltol=1e-4 method=gear
"""


def test_mismatch_header():
    text = bench.mismatch_header(HEADER, 7)
    assert ".lib /pdk/models/cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".lib /pdk/models/cornerHBT.lib hbt_typ_mismatch" in text
    assert ".lib /pdk/models/cornerDIO.lib dio_tt\n" in text
    assert ".option seed=7 reltol=1e-4" in text


def test_mismatch_header_unknown_form_fails():
    with pytest.raises(BenchError):
        bench.mismatch_header(HEADER.replace("seed=1 ", ""), 7)


def test_missing_cells():
    netlist = "* cells\n.subckt lr_bitcell BL BLB WL VDD VSS\n.ends\n.SUBCKT sg13g2_buf_1 X A VDD VSS\n.ends\n"
    missing = bench.missing_cells(netlist)
    assert "lr_bitcell" not in missing and "sg13g2_buf_1" not in missing
    assert "lr_timing_core" in missing
    assert bench.missing_cells("\n".join(f".subckt {cell} A" for cell in bench.CELLS)) == []


def test_templates_fill_completely():
    for name in ("chain.sp", "canary_skew.sp", "front.sp", "sae_to_q.sp", "offset.sp", "read_path.sp"):
        with pytest.raises(BenchError, match="nothing fills"):
            bench.fill(name)
    deck = bench.fill("offset.sp", header="h.spice", netlist="c.spice", root="/r")
    assert ".include h.spice" in deck and ".include c.spice" in deck


# -----------------------------------------------------------------------------
#  Cell lists
# -----------------------------------------------------------------------------
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "cparasitic"}


def spice_lines(path):
    """Lines of a deck with continuation lines joined."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instantiated(path):
    cells = set()
    for line in spice_lines(path):
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0] in "xX":
            cells.add(words[-1].lower())
    return cells


def test_cell_list_matches_signoff():
    config = tomllib.loads((ROOT / "signoff" / "lucidread.toml").read_text())
    [model] = [entry for entry in config["bench"] if entry["name"] == "model"]
    assert sorted(model["cell"]) == sorted(bench.CELLS)


def test_cell_list_holds_every_cell_the_decks_use():
    levels = ["lr_control.sp", "lr_row_decoder.sp", "lr_array.sp", "lr_timing_core.sp"]
    defined = set()
    for name in levels:
        defined |= {cell.lower() for cell in re.findall(r"(?im)^\.subckt\s+(\S+)", (ROOT / "netlist" / name).read_text())}
    used = set()
    for path in [*bench.DECKS.glob("*.sp"), *(ROOT / "netlist" / name for name in levels)]:
        used |= instantiated(path)
    assert used - defined - KIT_DEVICES == set(bench.CELLS) - {"lr_timing_core"}
