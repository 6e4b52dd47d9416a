import pytest
from measure import CASES, figures, run as run_script


def run(*args):
    return run_script("iq.py", *args)


def test_known_currents():
    values = figures(run(CASES / "iq_n_worse.txt", "--start", 20e-6, "--stop", 40e-6))
    assert values["iq_n_ua"] == pytest.approx(430.0, abs=0.05)
    assert values["iq_p_ua"] == pytest.approx(395.0, abs=0.05)


def test_start_up_spike_is_left_out():
    values = figures(run(CASES / "iq_n_worse.txt", "--start", 0, "--stop", 40e-6))
    assert values["iq_n_ua"] > 500


@pytest.mark.parametrize("name, worse", [("iq_n_worse.txt", 430.0), ("iq_p_worse.txt", 362.0)])
def test_worse_device(name, worse):
    values = figures(run(CASES / name, "--start", 20e-6, "--stop", 40e-6))
    assert values["iq_ua"] == pytest.approx(worse, abs=0.05)


def test_target_moves_the_pick():
    # against 370 uA the n device at 410 is farther than the p device at 362
    values = figures(run(CASES / "iq_p_worse.txt", "--start", 20e-6, "--stop", 40e-6, "--target", 370e-6))
    assert values["iq_ua"] == pytest.approx(410.0, abs=0.05)


def test_window_outside_the_record_fails():
    result = run(CASES / "iq_n_worse.txt", "--start", 20e-6, "--stop", 50e-6)
    assert result.returncode != 0


def test_reversed_window_fails():
    result = run(CASES / "iq_n_worse.txt", "--start", 30e-6, "--stop", 20e-6)
    assert result.returncode != 0


def test_one_pair_only_fails():
    result = run(CASES / "thd_short.txt", "--start", 0, "--stop", 1e-4)
    assert result.returncode != 0


@pytest.mark.parametrize("name", ["missing.txt", "garbled.txt", "not_finite.txt"])
def test_bad_file_fails(name):
    result = run(CASES / name, "--start", 10e-6, "--stop", 30e-6)
    assert result.returncode != 0
    assert result.stderr
    assert "iq_ua" not in result.stdout


def test_named_figures():
    values = figures(run(CASES / "iq_n_worse.txt", "--start", 20e-6, "--stop", 40e-6, "--name", "iq_pretrim"))
    assert values["iq_pretrim_ua"] == pytest.approx(430.0, abs=0.05)
    assert "iq_ua" not in values
