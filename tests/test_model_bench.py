import math
import subprocess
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


def test_plates_leave_out_capacitors_on_a_supply():
    copies = model_bench.plates(CASES / "netlist_plates_start.spice")
    assert copies == ["xplate0 plates 0 cap_cmim w=59u l=59u", "xplate1 plates 0 cap_cmim w=58u l=58u"]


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


INPUT = {"tail_ua": 40, "dc_gain_db": 100, "gain_100k": 20, "unity_hz": 2e6, "phase_unity": -135, "c_d_pf": 20,
         "gm_ms": 0.26}
OUTPUT = {"stage_gain": 0.9, "stage_pole_hz": 1.3e7, "clip_low_v": 0.3, "clip_high_v": 3.0}
LAW = (376, 1.06, -0.42)


def test_known_parameters():
    # gm as measured, C_D from the plates, and 45 degrees of excess phase puts the pole at unity
    values = model_bench.parameters(INPUT, OUTPUT, LAW, beta=0.5)
    assert values["GM"] == pytest.approx(0.26e-3, rel=1e-9)
    assert values["C_D"] == pytest.approx(20e-12, rel=1e-9)
    assert values["POLE2_HZ"] == pytest.approx(2e6, rel=1e-9)
    assert values["DC_GAIN"] == pytest.approx(1e5, rel=1e-9)
    assert values["IQ_CODE16"] == pytest.approx(376e-6)


def test_gm_apart_from_c_d():
    half = model_bench.parameters(dict(INPUT, c_d_pf=10), OUTPUT, LAW, beta=0.5)
    double = model_bench.parameters(dict(INPUT, c_d_pf=40), OUTPUT, LAW, beta=0.5)
    assert half["GM"] == double["GM"]
    assert double["C_D"] == pytest.approx(4 * half["C_D"])


def test_gm_of_wrong_sign_fails():
    with pytest.raises(BenchError, match="gm"):
        model_bench.parameters(dict(INPUT, gm_ms=-0.26), OUTPUT, LAW, beta=0.5)


def test_input_bench_without_gm_fails():
    with pytest.raises(BenchError, match="printed no gm_ms"):
        model_bench.need(model_bench.figures("gain_100k = 19.6\nc_d_pf = 21\n"), ["c_d_pf", "gm_ms"], "input bench")


def test_model_ugf_moves_with_c_d(tmp_path):
    # block figures of the model bench at tt, C_D at 0.5, 1 and 2 times
    input_figures = {"tail_ua": 39.98, "dc_gain_db": 106.17, "gain_100k": 19.63, "unity_hz": 1.923e6,
                     "phase_unity": -98.56, "c_d_pf": 20.92, "gm_ms": 0.2596}
    output_figures = {"stage_gain": 0.9388, "stage_pole_hz": 1.371e7, "clip_low_v": 0.307, "clip_high_v": 3.057}
    ugf = {}
    for scale in (0.5, 1, 2):
        values = model_bench.parameters(dict(input_figures, c_d_pf=20.92 * scale), output_figures, LAW, beta=0.5)
        ugf[scale] = model_bench.model_ugf(values, tmp_path)
    assert ugf[1] == pytest.approx(0.922e6, rel=0.02)
    assert ugf[0.5] / ugf[1] == pytest.approx(2, rel=0.05)
    assert ugf[2] / ugf[1] == pytest.approx(0.5, rel=0.05)


def test_error_in_both_orders():
    assert model_bench.ugf_error(1.1e6, 1.0e6) == pytest.approx(10.0)
    assert model_bench.ugf_error(1.0e6, 1.1e6) == pytest.approx(100 / 11)
    with pytest.raises(BenchError):
        model_bench.ugf_error(1.0e6, 0.0)


def test_step_include_and_windows():
    assert model_bench.step_include() == (".csparam step_first=1e-07\n.csparam step_spacing=2e-06\n"
                                          ".csparam step_ramp=1e-08\n.csparam step_height=1.0\n")
    assert model_bench.step_windows() == {"fall": (pytest.approx(2.1e-6), pytest.approx(4.1e-6)),
                                          "rise": (pytest.approx(4.1e-6), pytest.approx(6.1e-6))}


def test_known_edges():
    record = model_bench.record(CASES / "step_known.txt")
    windows = model_bench.step_windows()
    fall_rate, fall_time = model_bench.edge(*record, *windows["fall"])
    rise_rate, rise_time = model_bench.edge(*record, *windows["rise"])
    assert fall_rate == pytest.approx(2e6, rel=1e-6)
    assert fall_time == pytest.approx(0.4e-6, rel=1e-6)
    assert rise_rate == pytest.approx(1e6, rel=1e-6)
    assert rise_time == pytest.approx(0.8e-6, rel=1e-6)


def test_unsettled_edge_fails():
    record = model_bench.record(CASES / "step_unsettled.txt")
    with pytest.raises(BenchError, match="not settled"):
        model_bench.edge(*record, *model_bench.step_windows()["rise"])


def test_short_record_fails():
    record = model_bench.record(CASES / "step_short.txt")
    with pytest.raises(BenchError, match="does not cover"):
        model_bench.edge(*record, *model_bench.step_windows()["rise"])


def test_flat_record_fails():
    record = model_bench.record(CASES / "step_flat.txt")
    with pytest.raises(BenchError, match="no step"):
        model_bench.edge(*record, *model_bench.step_windows()["fall"])


def test_garbled_record_fails():
    with pytest.raises(BenchError, match="not a numeric line"):
        model_bench.record(CASES / "step_garbled.txt")


def test_missing_record_fails():
    with pytest.raises(BenchError, match="cannot read"):
        model_bench.record(CASES / "absent.txt")


def test_slew_error_worst_edge_in_both_orders():
    transistors = {"fall": 1.6e6, "rise": 1.5e6}
    assert model_bench.slew_error({"fall": 1.68e6, "rise": 1.53e6}, transistors) == pytest.approx(5.0)
    assert model_bench.slew_error({"fall": 1.632e6, "rise": 1.35e6}, transistors) == pytest.approx(10.0)
    assert model_bench.slew_error({"rise": 1.35e6, "fall": 1.632e6}, transistors) == pytest.approx(10.0)


def test_slew_error_needs_every_edge():
    with pytest.raises(BenchError, match="edges"):
        model_bench.slew_error({"fall": 1.6e6}, {"fall": 1.6e6, "rise": 1.5e6})
    with pytest.raises(BenchError, match="not above zero"):
        model_bench.slew_error({"fall": 1.6e6, "rise": 1.5e6}, {"fall": 1.6e6, "rise": 0.0})


def test_known_wake():
    # PD's half level falls between two 20 ns samples, so its time and the delay are read to within a sample
    woken = model_bench.wake(CASES / "wake_known.txt")
    assert woken["tau"] == pytest.approx(0.25e-6, rel=0.01)
    assert woken["delay"] == pytest.approx(1.3e-6, abs=20e-9)
    assert woken["fall"] == pytest.approx(2.0025e-6, abs=20e-9)
    assert woken["final"] == pytest.approx(380e-6, rel=1e-6)
    assert woken["asleep"] == pytest.approx(3e-12, rel=1e-6)


def test_unsettled_wake_fails():
    with pytest.raises(BenchError, match="not settled"):
        model_bench.wake(CASES / "wake_unsettled.txt")


def test_garbled_wake_fails():
    with pytest.raises(BenchError, match="not a numeric line"):
        model_bench.wake(CASES / "wake_garbled.txt")


def test_missing_wake_fails():
    with pytest.raises(BenchError, match="cannot read"):
        model_bench.wake(CASES / "absent.txt")


def test_wake_without_rise_fails():
    with pytest.raises(BenchError, match="no rise"):
        model_bench.wake(CASES / "wake_flat.txt")


def test_wake_needs_pd():
    with pytest.raises(BenchError, match="need time and value pairs"):
        model_bench.wake(CASES / "step_known.txt")


WAKE_BENCH = """`timescale 1ns / 1fs
module wake_bench;
    real out;
    real iq;
    logic pd = 1'b1;
    minab_model #(.STEP_NS(0.5), .WAKE_TAU(0.25e-6), .WAKE_DELAY(1.3e-6)) model (
        .vin(0.4), .code(5'd16), .out(out), .iq(iq), .pd(pd)
    );
    initial begin
        integer handle;
        handle = $fopen("wake_model.txt", "w");
        for (integer sample = 0; sample <= 1500; sample++) begin
            if (sample == 200) pd = 1'b0;
            #(10.0);
            $fdisplay(handle, "%e %e %e %e", $realtime * 1e-9, iq, $realtime * 1e-9, pd ? 1.2 : 0.0);
            if (sample == 199) begin
                $display("asleep_out = %e", out);
                $display("asleep_va = %e", model.va);
            end
        end
        $fclose(handle);
        $finish;
    end
endmodule
"""


def test_model_wake_recovers_its_parameters(tmp_path):
    # asleep with 0.4 V at the input, the released line sits at 0.4 * 300 / 10300 V and the hold ties VA to it
    bench = tmp_path / "wake_bench.sv"
    bench.write_text(WAKE_BENCH)
    image = tmp_path / "wake_bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "wake_bench", "-o", str(image),
                    str(model_bench.ROOT / "model" / "minab_model.sv"), str(bench)], check=True, capture_output=True, text=True)
    printed = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, check=True, capture_output=True, text=True).stdout
    found = model_bench.need(model_bench.figures(printed), ["asleep_out", "asleep_va"], "wake bench")
    assert found["asleep_out"] == pytest.approx(0.4 * 300 / 10300, rel=1e-3)
    assert found["asleep_va"] == pytest.approx(found["asleep_out"], rel=1e-3)

    woken = model_bench.wake(tmp_path / "wake_model.txt")
    assert woken["asleep"] == 0
    assert woken["final"] == pytest.approx(376e-6, rel=1e-6)
    assert woken["tau"] == pytest.approx(0.25e-6, rel=0.02)
    assert woken["delay"] == pytest.approx(1.3e-6, abs=20e-9)
