import pytest

from rtl_runner import build, run_checked


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return build("txclk_lock_tb", tmp_path_factory.mktemp("lock"))


@pytest.mark.parametrize("scenario", ["lock", "clear", "auto_recal", "watchdog_quiet", "slow_ring",
                                      "calibration_restart", "n_sel", "registers",
                                      "drift_hold"])
def test_lock_scenario(image, scenario):
    log = run_checked(image, [f"+scenario={scenario}"])
    assert any(line.startswith("pass: ") for line in log.splitlines())


@pytest.mark.parametrize("offset_ps", [300, 3700])
def test_watchdog_with_the_divided_clock_lagging_or_leading(image, offset_ps):
    run_checked(image, ["+scenario=watchdog", f"+fb_offset_ps={offset_ps}"])


def test_unknown_scenario_fails(image):
    with pytest.raises(AssertionError):
        run_checked(image, ["+scenario=nothing"])
