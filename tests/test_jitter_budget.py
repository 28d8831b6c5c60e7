import math

import numpy as np
import pytest

from model.noise_budget import (REFERENCE_FLOOR_DBC, NoiseError, budget_frequencies, dbc_to_phase, integrated_jitter,
                                jitter_budget, output_density, reference_source, source_density)

CARRIER_HZ = 4e9
LOOP = {"icp_a": 12e-6, "r_ohm": 3.33e3, "c1_f": 57e-12, "c2_f": 3.9e-12, "kvco_hz_per_v": 7.4e9, "divide": 16}


def flat(name, kind, density, low=1e3, high=1e9):
    return {"source": name, "kind": kind, "frequency_hz": [low, high], "density": [density, density]}


# output shaping

def test_input_noise_is_multiplied_by_n_squared_inside_the_loop():
    frequency = np.array([1e3, 1e4])
    shaped = output_density("input", np.full(2, 1e-14), frequency, LOOP)
    print(f"input 1e-14 at 1 and 10 kHz: {shaped}")
    assert shaped == pytest.approx(256e-14, rel=1e-3)


def test_oscillator_noise_passes_far_above_the_loop():
    shaped = output_density("oscillator", np.array([1e-15]), np.array([1e9]), LOOP)
    assert shaped[0] == pytest.approx(1e-15, rel=2e-3)


def test_pump_noise_inside_the_loop_is_referred_through_icp():
    shaped = output_density("pump", np.array([1e-24]), np.array([1e3]), LOOP)
    expected = 1e-24 * (2 * math.pi / 12e-6) ** 2 * 16 ** 2
    assert shaped[0] == pytest.approx(expected, rel=1e-3)


def test_vctrl_noise_far_above_the_loop_is_the_open_oscillator():
    frequency = np.array([1e9])
    shaped = output_density("vctrl", np.array([1e-16]), frequency, LOOP)
    assert shaped[0] == pytest.approx(1e-16 * (7.4e9 / 1e9) ** 2, rel=2e-3)


def test_output_noise_is_added_as_it_is():
    assert output_density("output", np.array([3e-17]), np.array([1e6]), LOOP)[0] == 3e-17


def test_unknown_kind_fails():
    with pytest.raises(NoiseError):
        output_density("ring", np.array([1e-15]), np.array([1e6]), LOOP)


# source densities

def test_source_is_interpolated_on_log_axes():
    source = {"source": "ring", "kind": "oscillator", "frequency_hz": [1e3, 1e9], "density": [1e-2, 1e-14]}
    assert source_density(source, [1e6, 1e7]) == pytest.approx([1e-8, 1e-10], rel=1e-9)


@pytest.mark.parametrize("source", [
    {"source": "short", "kind": "oscillator", "frequency_hz": [1e4, 1e9], "density": [1.0, 1.0]},
    {"source": "low", "kind": "oscillator", "frequency_hz": [1e3, 1e8], "density": [1.0, 1.0]},
    {"source": "negative", "kind": "oscillator", "frequency_hz": [1e3, 1e9], "density": [1.0, -1.0]},
    {"source": "zero", "kind": "oscillator", "frequency_hz": [1e3, 1e9], "density": [0.0, 1.0]},
    {"source": "nan", "kind": "oscillator", "frequency_hz": [1e3, 1e9], "density": [math.nan, 1.0]},
    {"source": "text", "kind": "oscillator", "frequency_hz": [1e3, 1e9], "density": ["x", 1.0]},
    {"source": "uneven", "kind": "oscillator", "frequency_hz": [1e3, 1e6, 1e9], "density": [1.0, 1.0]},
    {"source": "backwards", "kind": "oscillator", "frequency_hz": [1e9, 1e3], "density": [1.0, 1.0]},
    {"source": "kind", "kind": "ring", "frequency_hz": [1e3, 1e9], "density": [1.0, 1.0]},
    {"source": "empty", "kind": "oscillator"},
    "not a source"])
def test_bad_source_fails(source):
    with pytest.raises(NoiseError):
        source_density(source, budget_frequencies())


# budget

def test_budget_sums_uncorrelated_sources_in_power():
    sources = [flat("a", "output", 1e-16), flat("b", "output", 3e-16)]
    budget = jitter_budget(sources, LOOP, CARRIER_HZ)
    alone = [share.jitter_s for share in budget.shares]
    print(f"shares {alone[0] * 1e12:.4f} and {alone[1] * 1e12:.4f} ps, total {budget.jitter_s * 1e12:.4f} ps")
    assert alone[0] == pytest.approx(math.sqrt(1e-16 * (100e6 - 10e3)) / (2 * math.pi * CARRIER_HZ), rel=1e-6)
    assert alone[1] == pytest.approx(math.sqrt(3) * alone[0], rel=1e-6)
    assert budget.jitter_s == pytest.approx(2 * alone[0], rel=1e-6)


def test_budget_integrates_only_the_band():
    budget = jitter_budget([flat("a", "output", 1e-16)], LOOP, CARRIER_HZ)
    assert budget.jitter_s == pytest.approx(integrated_jitter([1e3, 1e9], [10 * math.log10(0.5e-16)] * 2,
                                                              CARRIER_HZ), rel=1e-9)


def test_oscillator_noise_inside_the_loop_is_suppressed():
    ring = {"source": "ring", "kind": "oscillator", "frequency_hz": [1e3, 1e9], "density": [1e2, 1e-10]}
    budget = jitter_budget([ring], LOOP, CARRIER_HZ)
    free = integrated_jitter([1e3, 1e9], [10 * math.log10(0.5e2), 10 * math.log10(0.5e-10)], CARRIER_HZ)
    print(f"1/f^2 ring {free * 1e12:.2f} ps free, {budget.jitter_s * 1e12:.2f} ps locked")
    assert budget.jitter_s < 0.5 * free


def test_budget_fails_without_sources_or_with_a_repeated_name():
    with pytest.raises(NoiseError):
        jitter_budget([], LOOP, CARRIER_HZ)
    with pytest.raises(NoiseError):
        jitter_budget([flat("a", "output", 1e-16), flat("a", "input", 1e-16)], LOOP, CARRIER_HZ)


def test_reference_assumption_is_its_stated_level():
    source = reference_source(250e6)
    assert source["kind"] == "input"
    assert source["density"][0] == pytest.approx(dbc_to_phase(REFERENCE_FLOOR_DBC), rel=1e-12)
    assert source["density"][0] == pytest.approx(2e-15, rel=1e-12)
