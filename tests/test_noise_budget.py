import math

import numpy as np
import pytest

from model.loop_model import loop_figures
from model.noise_budget import (NoiseError, check_linearity, cycle_phase_noise, dbc_to_phase, impulse_sensitivity,
                                input_to_output, integrate_power_law, integrated_jitter, isf_at, loop_gain,
                                oscillator_to_output, phase_to_dbc, pump_to_input, read_noise, ring_phase_noise,
                                vctrl_to_input)

CARRIER_HZ = 4e9
LOOP = {"icp_a": 15e-6, "r_ohm": 3.33e3, "c1_f": 57e-12, "c2_f": 3.9e-12, "kvco_hz_per_v": 7.2e9, "divide": 16}
NODE_F = 10e-15
SWING_V = 0.3


def decades(low_hz, high_hz, per_decade):
    return np.logspace(math.log10(low_hz), math.log10(high_hz), int(per_decade * math.log10(high_hz / low_hz)) + 1)


def kicked_sine_shifts(phase, charge):
    """Exact phase steps of a node at SWING_V cos(2 pi phase) on NODE_F when charge lands on it at each phase."""
    lift = charge / (NODE_F * SWING_V)
    return np.angle(1 + lift * np.exp(-2j * np.pi * np.asarray(phase)))


# integrated jitter

def test_white_phase_noise_gives_its_jitter():
    jitter = integrated_jitter([1e3, 1e6, 1e9], [-120, -120, -120], CARRIER_HZ)
    print(f"-120 dBc/Hz flat at 4 GHz: {jitter * 1e12:.4f} ps")
    assert jitter == pytest.approx(math.sqrt(2e-12 * (100e6 - 10e3)) / (2 * math.pi * CARRIER_HZ), rel=1e-9)
    assert jitter == pytest.approx(0.56266e-12, rel=1e-4)


def test_one_over_f_squared_is_exact_from_its_end_points():
    jitter = integrated_jitter([1e3, 1e9], [-40, -160], CARRIER_HZ)
    area = 1e-10 * 1e12 * (1 / 10e3 - 1 / 100e6)
    print(f"-100 dBc/Hz at 1 MHz, 1/f^2: {jitter * 1e12:.3f} ps")
    assert jitter == pytest.approx(math.sqrt(2 * area) / (2 * math.pi * CARRIER_HZ), rel=1e-9)


def test_power_laws_are_integrated_exactly_including_one_over_f():
    # 1e-3/f, then 1e2/f^2, then 1e-19 f, clipped to 10 kHz and 100 MHz
    frequency = [1e3, 1e5, 1e7, 1e9]
    density = [1e-6, 1e-8, 1e-12, 1e-10]
    expected = 1e-3 * math.log(10) + 1e2 * (1 / 1e5 - 1 / 1e7) + 1e-19 * (1e8 ** 2 - 1e7 ** 2) / 2
    assert integrate_power_law(frequency, density, 10e3, 100e6) == pytest.approx(expected, rel=1e-12)


def test_band_edges_on_the_data_points_are_covered():
    assert integrate_power_law([10e3, 100e6], [1e-12, 1e-12], 10e3, 100e6) == pytest.approx(1e-12 * (100e6 - 10e3))


@pytest.mark.parametrize("offset, level", [
    ([20e3, 1e9], [-120, -120]), ([1e3, 50e6], [-120, -120]), ([1e3, 1e6, 1e6, 1e9], [-120] * 4),
    ([1e9, 1e3], [-120, -120]), ([1e3, 1e6, 1e9], [-120, math.nan, -120]), ([1e3, math.inf], [-120, -120]),
    ([1e3, 1e9], [-120, math.inf]), ([1e3, 1e6, 1e9], [-120, -120]), ([1e3], [-120]), ([0, 1e9], [-120, -120]),
    (None, [-120, -120]), ([[1e3, 1e9]], [[-120, -120]])])
def test_jitter_bad_input_fails(offset, level):
    with pytest.raises(NoiseError):
        integrated_jitter(offset, level, CARRIER_HZ)


@pytest.mark.parametrize("carrier, low, high", [(0, 10e3, 100e6), (math.nan, 10e3, 100e6), (CARRIER_HZ, 100e6, 10e3),
                                                (CARRIER_HZ, 10e3, 10e3), (CARRIER_HZ, 0, 100e6)])
def test_jitter_bad_carrier_or_band_fails(carrier, low, high):
    with pytest.raises(NoiseError):
        integrated_jitter([1e3, 1e9], [-120, -120], carrier, low, high)


def test_levels_and_phase_densities_differ_by_two():
    assert dbc_to_phase(-120) == pytest.approx(2e-12, rel=1e-12)
    assert phase_to_dbc(2e-12) == pytest.approx(-120, abs=1e-12)
    assert phase_to_dbc(dbc_to_phase([-90.5, -131.25])) == pytest.approx([-90.5, -131.25], abs=1e-12)
    with pytest.raises(NoiseError):
        phase_to_dbc([1e-12, 0])


# loop shaping

def test_one_over_f_squared_through_a_first_order_high_pass_gives_the_arctangent():
    corner, level, low, high = 3e6, 1e2, 10e3, 100e6
    frequency = decades(1e3, 1e9, 200)
    shaped = oscillator_to_output(level / frequency ** 2, corner / (1j * frequency))
    area = integrate_power_law(frequency, shaped, low, high)
    expected = level / corner * (math.atan(high / corner) - math.atan(low / corner))
    print(f"A/f^2 through a 3 MHz high-pass: {area:.6e} against {expected:.6e}")
    assert area == pytest.approx(expected, rel=1e-4)


def test_oscillator_noise_is_suppressed_as_f_to_the_fourth_inside_the_loop():
    gain = loop_gain(np.array([1e3, 2e3, 1e9]), LOOP)
    shaped = oscillator_to_output(1.0, gain)
    print(f"oscillator high-pass at 1 kHz, 2 kHz, 1 GHz: {shaped}")
    assert shaped[1] / shaped[0] == pytest.approx(16, rel=1e-2)
    assert shaped[2] == pytest.approx(1, rel=1e-3)


def test_input_noise_reaches_the_output_times_n_squared_and_half_that_at_the_bandwidth():
    bandwidth = loop_figures(**LOOP).bandwidth_hz
    divide = LOOP["divide"]
    assert input_to_output(1.0, loop_gain(1e3, LOOP), divide) == pytest.approx(divide ** 2, rel=1e-4)
    assert input_to_output(1.0, loop_gain(bandwidth, LOOP), divide) == pytest.approx(divide ** 2 / 2, rel=1e-6)
    assert input_to_output(1.0, loop_gain(1e9, LOOP), divide) < 1e-3 * divide ** 2


def test_pump_noise_at_the_output_inside_the_loop():
    current_density = 1e-24
    referred = pump_to_input(current_density, LOOP["icp_a"])
    level = phase_to_dbc(input_to_output(referred, loop_gain(1e3, LOOP), LOOP["divide"]))
    print(f"1 pA/rtHz of pump noise at 1 kHz: {level:.2f} dBc/Hz")
    assert referred == pytest.approx(current_density * (2 * math.pi / 15e-6) ** 2, rel=1e-12)
    assert level == pytest.approx(-106.49, abs=0.01)


def test_vctrl_noise_modulates_the_free_running_oscillator_through_the_high_pass():
    frequency = np.array([10e3, 1e6, 100e6])
    voltage_density = 1e-16
    gain = loop_gain(frequency, LOOP)
    shaped = input_to_output(vctrl_to_input(frequency, voltage_density, LOOP), gain, LOOP["divide"])
    free_running = voltage_density * (LOOP["kvco_hz_per_v"] / frequency) ** 2
    assert shaped == pytest.approx(oscillator_to_output(free_running, gain), rel=1e-9)
    assert shaped[-1] == pytest.approx(free_running[-1], rel=1e-2)


# impulse sensitivity

def test_sine_oscillator_has_minus_sine_for_its_isf():
    phase = np.arange(16) / 16
    charge = 1e-3 * NODE_F * SWING_V
    isf = impulse_sensitivity(phase, kicked_sine_shifts(phase, charge), charge, NODE_F * SWING_V)
    print(f"sine ISF: rms {isf.rms:.5f}, dc {isf.dc:.2e}, first harmonic {isf.coefficients[1]:.4f}")
    assert isf.gamma == pytest.approx(-np.sin(2 * np.pi * phase), abs=2e-3)
    assert isf.gamma[4] == pytest.approx(-1, abs=2e-3)
    assert isf.rms == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert isf.dc == pytest.approx(0, abs=1e-9)
    assert isf.coefficients[1] == pytest.approx(1j, abs=2e-3)
    assert np.abs(isf.coefficients[2:]) == pytest.approx(0, abs=2e-3)


def test_isf_series_gives_dc_rms_and_harmonic_phase():
    phase = np.arange(12) / 12
    gamma = 0.25 + 0.5 * np.cos(2 * 2 * np.pi * phase - 0.3)
    isf = impulse_sensitivity(phase, gamma * 2e-18 / 5e-15, 2e-18, 5e-15)
    assert isf.dc == pytest.approx(0.25, rel=1e-12)
    assert isf.coefficients[0] == pytest.approx(0.5, rel=1e-12)
    assert isf.rms == pytest.approx(math.sqrt(0.25 ** 2 + 0.5 ** 2 / 2), rel=1e-12)
    assert isf.coefficients[2] == pytest.approx(0.5 * np.exp(-0.3j), abs=1e-12)
    assert np.abs(isf.coefficients[[1, 3, 4, 5]]) == pytest.approx(0, abs=1e-12)


def test_isf_takes_kicks_in_any_order_and_sign():
    phase = np.arange(16) / 16
    charge = 1e-3 * NODE_F * SWING_V
    shifts = kicked_sine_shifts(phase, charge)
    order = np.random.default_rng(7).permutation(16)
    ordered = impulse_sensitivity(phase, shifts, charge, NODE_F * SWING_V)
    shuffled = impulse_sensitivity(phase[order], shifts[order], charge, NODE_F * SWING_V)
    reversed_charge = impulse_sensitivity(phase, -shifts, -charge, NODE_F * SWING_V)
    assert shuffled.phase == pytest.approx(phase, abs=0)
    for isf in (shuffled, reversed_charge):
        assert isf.gamma == pytest.approx(ordered.gamma, rel=1e-12)
        assert isf.rms == pytest.approx(ordered.rms, rel=1e-12)


def test_isf_weighs_uneven_kicks_by_their_spacing():
    phase = np.array([0.0, 0.1, 0.2, 0.5])
    isf = impulse_sensitivity(phase, [1, 1, 1, 3], 1, 1)
    assert isf.dc == pytest.approx(0.1 * 1 + 0.1 * 1 + 0.3 * (1 + 3) / 2 + 0.5 * (3 + 1) / 2, rel=1e-12)
    assert isf.rms == pytest.approx(math.sqrt(0.1 * 1 + 0.1 * 1 + 0.3 * (1 + 9) / 2 + 0.5 * (9 + 1) / 2), rel=1e-12)


@pytest.mark.parametrize("phase, shift, charge, q_max", [
    (2 * np.pi * np.arange(8) / 8, np.ones(8), 1e-18, 3e-15), (np.arange(8) / 8 - 0.5, np.ones(8), 1e-18, 3e-15),
    ([0, 0.25, 0.25, 0.75], np.ones(4), 1e-18, 3e-15), (np.arange(8) / 8, np.ones(7), 1e-18, 3e-15),
    ([0, 0.5], [1, -1], 1e-18, 3e-15), (np.arange(8) / 8, np.ones(8), 0, 3e-15),
    (np.arange(8) / 8, np.ones(8), 1e-18, 0), (np.arange(8) / 8, np.ones(8), 1e-18, -3e-15),
    (np.arange(8) / 8, np.where(np.arange(8) == 3, math.nan, 1.0), 1e-18, 3e-15), (None, np.ones(8), 1e-18, 3e-15)])
def test_isf_bad_input_fails(phase, shift, charge, q_max):
    with pytest.raises(NoiseError):
        impulse_sensitivity(phase, shift, charge, q_max)


# linearity

def test_linearity_passes_for_a_sine_kicked_at_q_and_2q():
    phase = np.arange(16) / 16
    charge = 1e-3 * NODE_F * SWING_V
    result = check_linearity(kicked_sine_shifts(phase, charge), kicked_sine_shifts(phase, 2 * charge))
    print(f"sine at q and 2q: kick {result.kick}, {100 * result.deviation:.3f} % from linear")
    assert result.deviation < 2e-3


@pytest.mark.parametrize("factor, passes", [(2.0, True), (1.91, True), (2.09, True), (1.89, False), (1.8, False),
                                            (2.11, False), (2.2, False)])
def test_linearity_holds_within_five_percent_of_two(factor, passes):
    single = np.array([0.8e-3, -1.0e-3, 0.3e-3])
    if passes:
        assert check_linearity(single, factor * single).deviation == pytest.approx(abs(factor - 2) / 2, abs=1e-12)
    else:
        with pytest.raises(NoiseError):
            check_linearity(single, factor * single)


def test_linearity_reports_the_worst_kick_in_either_order():
    single = np.array([1.0e-3, -0.5e-3])
    assert check_linearity(single, [2.0e-3, -1.06e-3]) == (1, pytest.approx(0.03))
    assert check_linearity(single[::-1], [-1.06e-3, 2.0e-3]) == (0, pytest.approx(0.03))
    assert check_linearity(single, [2.08e-3, -1.06e-3]) == (0, pytest.approx(0.04))
    assert check_linearity(single[::-1], [-1.06e-3, 2.08e-3]) == (1, pytest.approx(0.04))


def test_linearity_measures_a_small_kick_against_the_largest():
    assert check_linearity([1.0e-3, 0.01e-3], [2.0e-3, 0.03e-3]).deviation == pytest.approx(0.005)


@pytest.mark.parametrize("single, double", [([0, 0], [0, 0]), ([1e-3, 1e-3], [2e-3]), ([], []),
                                            ([1e-3, math.nan], [2e-3, 2e-3]), ([1e-3, 1e-3], [2e-3, math.inf])])
def test_linearity_bad_input_fails(single, double):
    with pytest.raises(NoiseError):
        check_linearity(single, double)


# ring phase noise

def test_white_ring_noise_has_its_known_level_and_falls_at_twenty_db_per_decade():
    q_max = 1e-13
    white = 4 * math.pi ** 2 * 1e-24
    level = ring_phase_noise([1e6, 2e6, 10e6], 8, 0.5, q_max, white)
    print(f"white ring noise at 1, 2 and 10 MHz: {level} dBc/Hz")
    assert level == pytest.approx([-100, -100 - 20 * math.log10(2), -120], abs=1e-9)
    assert ring_phase_noise([1e6], 4, 0.5, q_max, white) == pytest.approx(-100 - 10 * math.log10(2), abs=1e-9)
    assert ring_phase_noise([1e6], 8, 0.5, 2 * q_max, white) == pytest.approx(-100 - 20 * math.log10(2), abs=1e-9)


def test_flicker_ring_noise_adds_the_dc_part():
    q_max = 1e-13
    white = 4 * math.pi ** 2 * 1e-24
    offset = np.array([100e3, 1e6])
    flicker = white * 1e6 / offset
    level = ring_phase_noise(offset, 8, 0.5, q_max, white, gamma_dc=0.1, flicker_density=flicker)
    flicker_only = ring_phase_noise(offset, 8, 0, q_max, 0, gamma_dc=0.1, flicker_density=flicker)
    assert level == pytest.approx(10 * np.log10([1e-8 + 4e-9, 1e-10 + 4e-12]), abs=1e-9)
    assert flicker_only[0] - flicker_only[1] == pytest.approx(30, abs=1e-9)
    assert ring_phase_noise(offset, 8, 0.5, q_max, white, gamma_dc=0, flicker_density=flicker) == \
        pytest.approx([-80, -100], abs=1e-9)


@pytest.mark.parametrize("offset, nodes, q_max, white, flicker", [
    ([1e6, 1e6], 8, 1e-13, 1e-22, 0), ([0, 1e6], 8, 1e-13, 1e-22, 0), ([1e6], 0, 1e-13, 1e-22, 0),
    ([1e6], 7.5, 1e-13, 1e-22, 0), ([1e6], 8, 0, 1e-22, 0), ([1e6], 8, 1e-13, -1e-22, 0),
    ([1e6], 8, 1e-13, 0, 0), ([1e6, 2e6], 8, 1e-13, [1e-22], 0), ([1e6], 8, 1e-13, math.nan, 0),
    ([1e6], 8, 1e-13, "white", 0),
    ([1e6, 2e6], 8, 1e-13, 1e-22, [1e-21, math.inf])])
def test_ring_noise_bad_input_fails(offset, nodes, q_max, white, flicker):
    with pytest.raises(NoiseError):
        ring_phase_noise(offset, nodes, 0.5, q_max, white, gamma_dc=0.1, flicker_density=flicker)


# ring phase noise from bias points of the cycle

def test_isf_is_interpolated_round_the_period():
    isf = impulse_sensitivity([0.0, 0.25, 0.5, 0.75], [0.0, 1.0, 0.0, -1.0], 1, 1)
    assert isf_at(isf, [0.125, 0.875, 1.125, -0.125, 0.25]) == pytest.approx([0.5, -0.5, 0.5, -0.5, 1.0])
    with pytest.raises(NoiseError):
        isf_at(isf, [0.1, math.nan])


def flat_cycle(phases, gamma, q_max, white, flicker, offset):
    """Weighted densities of one device at a flat ISF with stationary noise."""
    weight = (gamma / q_max) ** 2
    white_density = np.full((phases, offset.size), weight * white)
    flicker_density = np.full((1, phases, offset.size), weight * flicker / offset)
    return white_density, flicker_density, np.ones((1, phases))


def test_flat_isf_and_stationary_noise_give_ring_phase_noise():
    offset = np.array([100e3, 1e6, 10e6])
    phases, gamma, q_max, white, flicker = 16, 0.4, 1e-14, 1e-23, 1e-18
    white_density, flicker_density, sign = flat_cycle(phases, gamma, q_max, white, flicker, offset)
    white_phase, flicker_phase = cycle_phase_noise(offset, np.arange(phases) / phases, white_density,
                                                   flicker_density, sign, 4)
    expected_white = ring_phase_noise(offset, 4, gamma, q_max, white)
    expected_flicker = ring_phase_noise(offset, 4, 0, q_max, 0, gamma_dc=gamma, flicker_density=flicker / offset)
    print(f"flat ISF: white {phase_to_dbc(white_phase)}, flicker {phase_to_dbc(flicker_phase)} dBc/Hz")
    assert phase_to_dbc(white_phase) == pytest.approx(expected_white, abs=1e-9)
    assert phase_to_dbc(flicker_phase) == pytest.approx(expected_flicker, abs=1e-9)
    assert phase_to_dbc(flicker_phase[0]) - phase_to_dbc(flicker_phase[1]) == pytest.approx(30, abs=1e-9)


def test_odd_weight_over_the_cycle_gives_no_flicker_but_keeps_the_white_noise():
    offset = np.array([1e6])
    phase = np.arange(16) / 16
    weight = np.cos(2 * np.pi * phase)
    white = weight[:, None] ** 2 * np.ones((16, 1))
    flicker = np.array([weight[:, None] ** 2 * np.ones((16, 1))])
    white_phase, flicker_phase = cycle_phase_noise(offset, phase, white, flicker, np.sign(weight)[None, :], 1)
    assert flicker_phase == pytest.approx([0], abs=1e-30)
    assert white_phase == pytest.approx([0.5 / (2 * np.pi * 1e6) ** 2], rel=1e-12)


def test_flicker_takes_the_sign_of_each_device_and_adds_devices_in_power():
    offset = np.array([1e6])
    phase = np.arange(4) / 4
    white = np.zeros((4, 1))
    flicker = np.ones((2, 4, 1))
    half = np.array([[1, 1, -1, -1], [1, 1, 1, -1]])
    _, flicker_phase = cycle_phase_noise(offset, phase, white, flicker, half, 1)
    assert flicker_phase == pytest.approx([(0 ** 2 + 0.5 ** 2) / (2 * np.pi * 1e6) ** 2], rel=1e-12)
    _, swapped = cycle_phase_noise(offset, phase, white, flicker[::-1], half[::-1], 1)
    assert swapped == pytest.approx(flicker_phase, rel=1e-12)
    _, twice = cycle_phase_noise(offset, phase, white, flicker, half, 2)
    assert twice == pytest.approx(2 * flicker_phase, rel=1e-12)


def test_cycle_mean_weighs_uneven_bias_phases():
    offset = np.array([1e6])
    white = np.array([[1.0], [1.0], [4.0]])
    white_phase, _ = cycle_phase_noise(offset, [0.0, 0.25, 0.5], white, np.zeros((1, 3, 1)), np.ones((1, 3)), 1)
    # periodic trapezoid weights 0.375, 0.25, 0.375
    assert white_phase == pytest.approx([(0.375 + 0.25 + 4 * 0.375) / (2 * np.pi * 1e6) ** 2], rel=1e-12)


@pytest.mark.parametrize("case", ["phase order", "phase range", "white shape", "flicker shape", "sign shape",
                                  "negative", "nan", "sign value", "stages", "offsets"])
def test_cycle_noise_bad_input_fails(case):
    offset, phase = np.array([1e5, 1e6]), np.arange(4) / 4
    white, flicker, sign = np.ones((4, 2)), np.ones((3, 4, 2)), np.ones((3, 4))
    stages = 4
    if case == "phase order":
        phase = phase[::-1]
    elif case == "phase range":
        phase = phase * 2 * np.pi
    elif case == "white shape":
        white = white.T
    elif case == "flicker shape":
        flicker = flicker[:, :3]
    elif case == "sign shape":
        sign = sign[:2]
    elif case == "negative":
        white[1, 1] = -1
    elif case == "nan":
        flicker[0, 2, 1] = math.nan
    elif case == "sign value":
        sign[1, 1] = 0.5
    elif case == "stages":
        stages = 0
    elif case == "offsets":
        offset = offset[::-1]
    with pytest.raises(NoiseError):
        cycle_phase_noise(offset, phase, white, flicker, sign, stages)


# ngspice .noise output

WRDATA = """ 1.000000000000000e+03  8.500000000000000e-08
 1.258925411794167e+03  7.900000000000000e-08
 1.584893192461114e+03  7.400000000000001e-08
"""


def test_noise_file_is_read_as_frequency_and_density(tmp_path):
    path = tmp_path / "vtoi_noise.txt"
    path.write_text(WRDATA)
    spectrum = read_noise(path)
    assert spectrum.frequency_hz == pytest.approx([1e3, 1.258925411794167e3, 1.584893192461114e3], rel=1e-15)
    assert spectrum.density == pytest.approx([85e-9, 79e-9, 74e-9], rel=1e-15)


@pytest.mark.parametrize("text", [
    "", "\n  \n", " 1.0e+03  8.5e-08\n", "frequency onoise_spectrum\n" + WRDATA, WRDATA + "Error: no such vector\n",
    WRDATA.replace("7.9", "7,9"), WRDATA + " 2.0e+03  7.0e-08  2.0e+03\n", WRDATA + " 2.0e+03\n",
    WRDATA.replace("7.400000000000001e-08", "nan"), WRDATA.replace("8.5", "-inf"),
    WRDATA + " 1.584893192461114e+03  7.0e-08\n", WRDATA + " 1.5e+03  7.0e-08\n", WRDATA.replace("7.9", "-7.9"),
    "0.0  8.5e-08\n1.0e+03  8.0e-08\n"])
def test_bad_noise_file_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(NoiseError):
        read_noise(path)


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(NoiseError):
        read_noise(tmp_path / "absent.txt")
    with pytest.raises(NoiseError):
        read_noise(tmp_path)
