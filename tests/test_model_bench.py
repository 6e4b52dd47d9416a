import math
import sys

import pytest
from measure import CASES, ROOT

sys.path.insert(0, str(ROOT / "model"))

import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402


def test_known_law():
    code16, exponent, curvature, error, points = model_bench.quiescent_law((CASES / "code_sweep_known.txt").read_text())
    assert code16 == pytest.approx(400, rel=1e-5)
    assert exponent == pytest.approx(1.1, abs=1e-4)
    assert curvature == pytest.approx(-0.3, abs=1e-4)
    assert error < 0.01
    assert points[0] > points[31]


def test_law_needs_every_code():
    with pytest.raises(BenchError, match="not 0 to 31"):
        model_bench.quiescent_law((CASES / "code_sweep_short.txt").read_text())


def test_garbled_law_fails():
    with pytest.raises(BenchError, match="not a number"):
        model_bench.quiescent_law((CASES / "code_sweep_garbled.txt").read_text())


def test_plates_of_input_stage_alone():
    copies = model_bench.plates(CASES / "netlist_plates.spice")
    assert copies == ["xplate0 plates 0 cap_cmim w=59u l=59u", "xplate1 plates 0 cap_cmim w=59u l=59u"]


def test_no_plates_fails():
    with pytest.raises(BenchError, match="no cap_cmim"):
        model_bench.plates(CASES / "netlist_no_plates.spice")


def test_missing_netlist_fails():
    with pytest.raises(OSError):
        model_bench.plates(CASES / "absent.spice")


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="printed no unity_hz"):
        model_bench.need(model_bench.figures("gain_100k = 19.6\nc_d_pf = 21\n"), ["gain_100k", "unity_hz"], "input bench")


def test_figure_not_finite_fails():
    with pytest.raises(BenchError, match="not finite"):
        model_bench.need(model_bench.figures("unity_hz = nan\n"), ["unity_hz"], "input bench")


def test_known_parameters():
    # 20 of gain at 100 kHz on 20 pF is 0.2513 mS, and 45 degrees of excess phase puts the pole at unity
    input_figures = {"tail_ua": 40, "dc_gain_db": 100, "gain_100k": 20, "unity_hz": 2e6, "phase_unity": -135,
                     "c_d_pf": 20}
    output_figures = {"stage_gain": 0.9, "stage_pole_hz": 1.3e7, "clip_low_v": 0.3, "clip_high_v": 3.0}
    values = model_bench.parameters(input_figures, output_figures, (376, 1.06, -0.42), beta=0.5)
    assert values["GM"] == pytest.approx(2 * math.pi * 1e5 * 20 * 20e-12, rel=1e-9)
    assert values["GM"] == pytest.approx(0.2513e-3, rel=1e-3)
    assert values["POLE2_HZ"] == pytest.approx(2e6, rel=1e-9)
    assert values["DC_GAIN"] == pytest.approx(1e5, rel=1e-9)
    assert values["IQ_CODE16"] == pytest.approx(376e-6)


def test_error_in_both_orders():
    assert model_bench.ugf_error(1.1e6, 1.0e6) == pytest.approx(10.0)
    assert model_bench.ugf_error(1.0e6, 1.1e6) == pytest.approx(100 / 11)
    with pytest.raises(BenchError):
        model_bench.ugf_error(1.0e6, 0.0)
