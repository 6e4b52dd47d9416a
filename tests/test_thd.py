import pytest
from measure import CASES, figures, run as run_script

WINDOWS = "0:2e-3,2e-3:4e-3,4e-3:6e-3"


def run(*args):
    return run_script("thd.py", *args)


def test_known_thd():
    # 1% second and 0.5% third harmonic: 20*log10(sqrt(0.01^2 + 0.005^2))
    values = figures(run(CASES / "thd_known.txt", "--freq", 5e3))
    assert values["thd_dbc"] == pytest.approx(-39.03, abs=0.1)
    assert values["vpp"] == pytest.approx(1.6, rel=1e-3)


def test_first_pair_is_default():
    clean = figures(run(CASES / "thd_known.txt", "--freq", 5e3, "--pair", 2))
    assert clean["thd_dbc"] < -90
    assert clean["vpp"] == pytest.approx(1.6, rel=1e-3)


def test_only_the_last_periods_count():
    # the clipped first half period would add about -20 dBc of its own
    values = figures(run(CASES / "thd_known.txt", "--freq", 5e3, "--periods", 1))
    assert values["thd_dbc"] == pytest.approx(-39.03, abs=0.1)


def test_fewer_harmonics():
    values = figures(run(CASES / "thd_known.txt", "--freq", 5e3, "--harmonics", 2))
    assert values["thd_dbc"] == pytest.approx(-40.0, abs=0.1)


@pytest.mark.parametrize("name", ["swing_rising.txt", "swing_falling.txt"])
def test_swing_picks_largest_passing(name):
    values = figures(run(CASES / name, "--freq", 1e3, "--windows", WINDOWS, "--limit", -40))
    assert values["vpp"] == pytest.approx(2.0, rel=2e-3)
    window_thd = sorted(values[f"window{k}_thd_dbc"] for k in (1, 2, 3))
    assert window_thd == pytest.approx([-50.5, -41.9, -30.5], abs=0.2)


def test_swing_order_of_windows():
    values = figures(run(CASES / "swing_falling.txt", "--freq", 1e3, "--windows", WINDOWS, "--limit", -40))
    assert values["window1_vpp"] == pytest.approx(2.2, rel=2e-3)
    assert values["window3_vpp"] == pytest.approx(1.6, rel=2e-3)


def test_swing_with_no_passing_window_fails():
    result = run(CASES / "swing_rising.txt", "--freq", 1e3, "--windows", WINDOWS, "--limit", -60)
    assert result.returncode != 0
    assert "-60" in result.stderr
    assert not any(line.startswith("vpp =") for line in result.stdout.splitlines())


def test_window_shorter_than_a_period_fails():
    result = run(CASES / "swing_rising.txt", "--freq", 1e3, "--windows", "0:0.5e-3", "--limit", -40)
    assert result.returncode != 0
    assert "shorter than a period" in result.stderr


def test_window_outside_the_record_fails():
    result = run(CASES / "swing_rising.txt", "--freq", 1e3, "--windows", "5e-3:7e-3", "--limit", -40)
    assert result.returncode != 0


def test_record_shorter_than_the_periods_fails():
    result = run(CASES / "thd_short.txt", "--freq", 5e3)
    assert result.returncode != 0
    assert "fewer than 2" in result.stderr


@pytest.mark.parametrize("name", ["missing.txt", "garbled.txt", "not_finite.txt"])
def test_bad_file_fails(name):
    result = run(CASES / name, "--freq", 5e3)
    assert result.returncode != 0
    assert result.stderr
    assert "thd_dbc" not in result.stdout


def test_full_precision_record():
    # a third harmonic at 1e-10 of the fundamental, below the floors of six digits and of a sliding grid
    values = figures(run(CASES / "thd_fine.txt", "--freq", 5e3))
    assert values["thd_dbc"] == pytest.approx(-200.0, abs=0.5)
    assert values["vpp"] == pytest.approx(1.6, rel=1e-6)
