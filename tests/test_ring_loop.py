from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from bench.oscillator.ring_loop import LoopGainError, load_loop_gain, oscillation_gain, weakest

CASES = Path(__file__).resolve().parent / "cases" / "ring_loop"


def ring(stage_gain, pole_hz, delay=0.0, stages=4, crossed=True, start=1e8, stop=1e11, per_decade=50):
    """Gain round a ring of equal single-pole stages, with the crossed pair's sign and a pure delay."""
    frequency = np.logspace(np.log10(start), np.log10(stop), int(per_decade * np.log10(stop / start)) + 1)
    gain = (stage_gain / (1 + 1j * frequency / pole_hz)) ** stages * np.exp(-2j * np.pi * frequency * delay)
    return frequency, -gain if crossed else gain


def written(tmp_path, frequency, gain, name="loop_gain.txt"):
    """The sweep as ngspice's wrdata writes one complex vector."""
    path = tmp_path / name
    np.savetxt(path, np.column_stack([frequency, gain.real, gain.imag]), fmt="% .8e")
    return path


def test_single_pole_ring_from_a_written_file(tmp_path):
    print("four stages of gain 2 and a 3 GHz pole: 4 at 3 GHz")
    path = written(tmp_path, *ring(2.0, 3e9))
    frequency, gain = oscillation_gain(*load_loop_gain(path))
    assert frequency == pytest.approx(3e9, rel=2e-3)
    assert gain == pytest.approx(4.0, rel=2e-3)


def test_ring_below_one_is_read_as_it_is(tmp_path):
    print("four stages of gain 1.3 and a 2 GHz pole: 0.714 at 2 GHz")
    frequency, gain = oscillation_gain(*load_loop_gain(written(tmp_path, *ring(1.3, 2e9))))
    assert frequency == pytest.approx(2e9, rel=2e-3)
    assert gain == pytest.approx(1.3 ** 4 / 4, rel=2e-3)


def test_phase_flipping_about_180_at_the_start():
    print("the phase at the lowest frequencies alternates between +180 and -180 degrees")
    frequency, gain = ring(2.0, 3e9, start=1e6)
    gain[:6] = gain[:6].real + 1j * 1e-9 * np.array([1, -1, 1, -1, 1, -1])
    assert np.degrees(np.angle(gain[1])) < -179 and np.degrees(np.angle(gain[0])) > 179
    frequency, magnitude = oscillation_gain(frequency, gain)
    assert frequency == pytest.approx(3e9, rel=2e-3)
    assert magnitude == pytest.approx(4.0, rel=2e-3)


def test_first_crossing_of_a_phase_that_wraps_many_times():
    print("ring with a 100 ps delay, whose phase wraps several times over the sweep")
    stage_gain, pole, delay = 2.0, 3e9, 100e-12
    frequency, gain = ring(stage_gain, pole, delay=delay, per_decade=400)
    assert np.sum(np.abs(np.diff(np.angle(gain))) > np.pi) >= 3

    def phase(f):
        return 180 - 4 * np.degrees(np.arctan(f / pole)) - 360 * f * delay
    expected = brentq(phase, 1e8, 3e9)
    found, magnitude = oscillation_gain(frequency, gain)
    assert found == pytest.approx(expected, rel=2e-3)
    assert magnitude == pytest.approx(stage_gain ** 4 / (1 + (expected / pole) ** 2) ** 2, rel=2e-3)


def test_sweep_without_a_crossing_fails():
    print("sweep that ends below the 3 GHz crossing")
    with pytest.raises(LoopGainError, match="never reaches"):
        oscillation_gain(*ring(2.0, 3e9, stop=2e9))


def test_ring_without_its_crossed_pair_fails():
    print("loop gain positive at low frequency")
    with pytest.raises(LoopGainError, match="inverting"):
        oscillation_gain(*ring(2.0, 3e9, crossed=False))


def test_coarse_sweep_fails():
    print("two points a decade across the crossing")
    with pytest.raises(LoopGainError, match="unwrap"):
        oscillation_gain(*ring(2.0, 3e9, per_decade=2))


def test_garbled_file_fails():
    print("hand-written wrdata file with a line cut short")
    with pytest.raises(LoopGainError, match="cannot read"):
        load_loop_gain(CASES / "garbled.txt")


def test_missing_file_fails(tmp_path):
    print("no file")
    with pytest.raises(LoopGainError, match="cannot read"):
        load_loop_gain(tmp_path / "absent.txt")


def test_magnitude_only_file_fails(tmp_path):
    print("frequency and magnitude, no imaginary part")
    path = tmp_path / "magnitude.txt"
    np.savetxt(path, np.column_stack([np.logspace(8, 11, 20), np.full(20, 4.0)]))
    with pytest.raises(LoopGainError, match="columns"):
        load_loop_gain(path)


def test_values_that_are_not_finite_fail():
    print("NaN in the gain")
    frequency, gain = ring(2.0, 3e9)
    gain[40] = np.nan
    with pytest.raises(LoopGainError, match="finite"):
        oscillation_gain(frequency, gain)


def test_weakest_in_both_orders():
    print("weakest of 2.1 and 1.7, either way round")
    first, second = {"label": "band 0", "gain": 2.1}, {"label": "band 15", "gain": 1.7}
    assert weakest([first, second]) is second
    assert weakest([second, first]) is second
    with pytest.raises(LoopGainError):
        weakest([])
