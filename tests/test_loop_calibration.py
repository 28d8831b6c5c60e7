import numpy as np
import pytest

from bench.common.spice_run import SimulationError
from bench.loop import loop, measure_loop


def decaying(cycles=250, amplitude=400e-12, decay=25.0, final=-8e-12):
    index = np.arange(cycles)
    return final + amplitude * np.exp(-index / decay) * np.cos(index / 15.0)


def test_settling_cycles_follow_the_model_with_the_lock_window_after():
    errors = decaying()
    cycles, settled = loop.settling_cycles(errors)
    tail = np.abs(errors[settled:] - np.mean(errors[-10:]))
    assert tail.max() <= 10e-12 < abs(errors[settled - 1] - np.mean(errors[-10:]))
    assert cycles == round(1.2 * settled) + 50


def test_settling_cycles_tell_a_slow_model_from_a_fast_one():
    fast, _ = loop.settling_cycles(decaying(decay=10.0))
    slow, _ = loop.settling_cycles(decaying(decay=40.0))
    assert fast == 110 and 110 < slow <= 250


def test_settling_cycles_need_the_whole_model_run():
    with pytest.raises(SimulationError):
        loop.settling_cycles(decaying(cycles=200))
    broken = decaying()
    broken[40] = np.nan
    with pytest.raises(SimulationError):
        loop.settling_cycles(broken)


def test_fine_windows_hold_the_edges_where_the_model_puts_them():
    errors = decaying()
    first = 2.6e-9
    windows = loop.fine_windows(first, 120, errors)
    assert all(stop < start for (_, stop), (start, _) in zip(windows, windows[1:]))
    reference = first + np.arange(120) * loop.REFERENCE_PERIOD
    edges = np.concatenate([reference, reference + errors[:120], reference + loop.REFERENCE_PERIOD / 2,
                            reference + loop.REFERENCE_PERIOD / 2 + errors[:120]])
    guard = loop.EDGE_LEAD - 1e-12
    assert measure_loop.edges_outside(np.sort(edges), windows, guard).size == 0

    # a feedback edge half a period late lies outside
    assert measure_loop.edges_outside([reference[60] + 2e-9 - 1e-9], windows, 0.0).size == 1


def test_fine_windows_cover_far_less_than_the_run_once_settled():
    errors = decaying(decay=10.0)
    windows = loop.fine_windows(2.6e-9, 200, errors)
    late = [stop - start for start, stop in windows if start > 2.6e-9 + 99.75 * loop.REFERENCE_PERIOD]
    print(f"settled: {np.mean(late) * 1e12:.0f} ps a stretch, {len(late)} stretches over 100 cycles")
    assert len(late) == 200
    assert 300e-12 < np.mean(late) < 700e-12


def test_fine_windows_need_the_model_run():
    with pytest.raises(SimulationError):
        loop.fine_windows(2.6e-9, 250, decaying())
    broken = decaying()
    broken[40] = np.nan
    with pytest.raises(SimulationError):
        loop.fine_windows(2.6e-9, 120, broken)


def test_guard_source_drives_the_guards_only_inside_the_run_s_windows():
    text = loop.guard_source([(-1e-10, 2e-10), (1e-9, 1.1e-9), (5e-9, 6e-9)], 5.5e-9)
    lines = text.splitlines()
    assert lines[0] == "Vguard_envelope guard_envelope 0 pwl("
    end = lines.index("+ )")
    numbers = " ".join(line.lstrip("+") for line in lines[1:end]).split()
    times = np.array(numbers[0::2], dtype=float)
    levels = np.array(numbers[1::2], dtype=float)
    ramp = loop.GUARD_RAMP
    assert times == pytest.approx([0, ramp, 2e-10 - ramp, 2e-10, 1e-9, 1e-9 + ramp, 1.1e-9 - ramp, 1.1e-9,
                                   5e-9, 5e-9 + ramp, 5.5e-9 - ramp, 5.5e-9], abs=1e-18)
    assert list(levels) == [0, 1, 1, 0] * 3
    guards = [line for line in lines[end:] if line.startswith("Bguard")]
    assert len(guards) == 3 and all(f"sin({2 * np.pi * 29.5e9:.9e}*time+" in line for line in guards)
    assert [float(line.split("time+")[1].rstrip(")")) for line in guards] == pytest.approx([0, np.pi / 3, 2 * np.pi / 3])
    with pytest.raises(SimulationError):
        loop.guard_source([(6e-9, 7e-9)], 5.5e-9)


@pytest.mark.parametrize("run", ["step_check", "capped", "Full"])
def test_unknown_loop_run_fails_before_any_run(run, monkeypatch):
    monkeypatch.setenv("TXCLK_LOOP_RUN", run)
    with pytest.raises(SimulationError, match="TXCLK_LOOP_RUN"):
        loop.main(None)
