import json
import os
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.linalg import expm
from scipy.optimize import brentq

from model import run_model
from model.run_model import ModelError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 4e-9
VDD = 0.7
TAPS = [0.203, 0.3255, 0.448]


def known_parameters(**changes):
    """A tuning table that bends between its taps, unequal pump currents for every code, and no leakage."""
    parameters = {
        "vdd": VDD, "reference_hz": 250e6, "taps_v": TAPS,
        "oscillator_hz": [[2.4e9 + 0.22e9 * band + offset for offset in (-0.30e9, 0.0, 0.25e9)] for band in range(16)],
        "pump_up_a": [1.5e-6 * (trim + 4) for trim in range(16)],
        "pump_dn_a": [1.4e-6 * (trim + 4) for trim in range(16)],
        "pump_leakage_a": 0.0,
        "filter": {"r_ohm": 10e3, "c1_f": 19e-12, "c2_f": 1.3e-12},
        "pfd_overlap_s": 50e-12, "divider_delay_s": 60e-12, "force_resistance_ohm": 2e3,
        "bias_startup_s": 150e-9, "band_settle_s": 20e-9,
    }
    parameters.update(changes)
    return parameters


def tuning(parameters, band, vctrl):
    """The model's law: a quadratic through the taps, and its tangent beyond them."""
    taps = np.array(parameters["taps_v"])
    fit = np.polyfit(taps, parameters["oscillator_hz"][band], 2)
    edge = taps[0] if vctrl < taps[0] else taps[2] if vctrl > taps[2] else None
    if edge is None:
        return float(np.polyval(fit, vctrl))
    return float(np.polyval(fit, edge) + np.polyval(np.polyder(fit), edge) * (vctrl - edge))


def filter_step(parameters, state, seconds, current, tap=None):
    """vctrl and vc1 after a constant current for some seconds, from the matrix exponential."""
    r, c1, c2 = (parameters["filter"][key] for key in ("r_ohm", "c1_f", "c2_f"))
    g = 0.0 if tap is None else 1 / parameters["force_resistance_ohm"]
    level = 0.0 if tap is None else tap
    system = np.zeros((3, 3))
    system[:2, :2] = [[-(1 / r + g) / c2, 1 / (r * c2)], [1 / (r * c1), -(1 / r + g) / c1]]
    system[:2, 2] = [(current + g * level) / c2, g * level / c1]
    step = expm(system * np.asarray(seconds, dtype=float)[..., None, None])
    return step[..., :2, :2] @ np.asarray(state) + step[..., :2, 2]


@pytest.fixture(scope="session")
def binary():
    print("building the model once for these tests")
    return run_model.build(ROOT / "build" / "model")


def run(binary, tmp_path, parameters, commands, name="test"):
    return run_model.run(parameters, commands, tmp_path, binary, name, time_limit=20e-6)


def pulse_widths(pulses):
    return [stop - start for (start, high), (stop, _) in zip(pulses, pulses[1:]) if high]


@pytest.mark.parametrize("divide, vctrl", [(12, 0.26), (18, 0.26), (16, 0.15), (16, 0.50)])
def test_divided_period_follows_the_tuning_table(binary, tmp_path, divide, vctrl):
    parameters = known_parameters()
    commands = [f"manual 5 0 {divide // 2 - 6}", f"preset {vctrl} {vctrl}", "run 50", "release_divider",
                "record 1", "run 20"]
    log = run(binary, tmp_path, parameters, commands)
    period = divide / tuning(parameters, 5, vctrl)
    release = log.falls("div_rst")[0]
    edges = log.edges["fb"]
    print(f"N = {divide} at {vctrl} V: expected period {period * 1e12:.3f} ps, first edge {edges[0] * 1e12:.3f} ps")
    assert edges[0] == pytest.approx(release + period + 60e-12, abs=2e-15)
    assert np.allclose(np.diff(edges), period, rtol=0, atol=2e-15)


def test_edges_follow_a_relaxing_control_voltage(binary, tmp_path):
    parameters = known_parameters()
    commands = ["manual 9 0 2", "preset 0.30 0.34", "run 50", "release_divider", "record 1", "run 12"]
    log = run(binary, tmp_path, parameters, commands)
    release = log.falls("div_rst")[0]

    # integrate the ring's frequency over the exact filter trajectory, independently of the model
    def vctrl_at(time):
        return filter_step(parameters, [0.30, 0.34], time, 0.0)[0]

    def cycles(time):
        return quad(lambda t: tuning(parameters, 9, vctrl_at(t)), release, time, epsabs=1e-9, epsrel=1e-13)[0]

    expected, start = [], release
    for edge in range(1, 12):
        start = brentq(lambda t: cycles(t) - 16 * edge, start, start + 8e-9, xtol=1e-19)
        expected.append(start + 60e-12)
    measured = log.edges["fb"][:len(expected)]
    print(f"largest edge difference {np.max(np.abs(measured - expected)) * 1e15:.2f} fs")
    assert np.allclose(measured, expected, rtol=0, atol=3e-15)


def detector_run(binary, tmp_path, parameters, lead, cycles=3):
    """Pin the ring at exactly N times the reference, so the lead stays constant, and release the detector."""
    commands = ["manual 5 5 2", "preset 0.3 0.3", "pin 4e9", "run 50", "release_divider", "record 1", "run 3",
                f"phase_step {lead!r}", "probe", f"run {cycles}"]
    return run(binary, tmp_path, parameters, commands)


@pytest.mark.parametrize("lead", [300e-12, -300e-12])
def test_detector_holds_both_outputs_for_the_overlap(binary, tmp_path, lead):
    log = detector_run(binary, tmp_path, known_parameters(pfd_overlap_s=37e-12), lead)
    up, dn = pulse_widths(log.pulses["up"]), pulse_widths(log.pulses["dn"])
    leading, lagging = (up, dn) if lead > 0 else (dn, up)
    print(f"lead {lead * 1e12:.0f} ps: up {np.round(np.array(up) * 1e12, 3)} ps, dn {np.round(np.array(dn) * 1e12, 3)} ps")
    assert len(up) == len(dn) == 3
    assert np.allclose(leading, abs(lead) + 37e-12, rtol=0, atol=2e-15)
    assert np.allclose(lagging, 37e-12, rtol=0, atol=2e-15)


def test_detector_reset_holds_both_outputs_low(binary, tmp_path):
    log = detector_run(binary, tmp_path, known_parameters(), 300e-12)
    release = log.probes[0]["time"]
    held = log.edges["fb"][log.edges["fb"] < release]
    print(f"{held.size} feedback edges with the detector in reset")
    assert held.size >= 3
    assert log.pulses["dn"] and all(time >= release for time, _ in log.pulses["up"] + log.pulses["dn"])


def test_pump_charge_follows_the_analytic_filter(binary, tmp_path):
    parameters = known_parameters()
    commands = ["manual 5 5 2", "preset 0.3 0.3", "pin 4e9", "run 50", "release_divider", "record 1",
                "phase_step 2e-10", "run 0.275", "probe", "run 0.2", "probe", "run 0.5", "probe"]
    log = run(binary, tmp_path, parameters, commands)
    (up_rise, _), (up_fall, _) = log.pulses["up"][:2]
    (dn_rise, _), (dn_fall, _) = log.pulses["dn"][:2]
    assert dn_fall == up_fall
    up_a, dn_a = parameters["pump_up_a"][5], parameters["pump_dn_a"][5]

    # UP alone, then both sources through the overlap, then nothing
    pieces = [(up_rise, up_a), (dn_rise, up_a - dn_a), (up_fall, 0.0), (np.inf, 0.0)]
    for probe in log.probes:
        state, time = np.array([0.3, 0.3]), up_rise
        for (start, current), (stop, _) in zip(pieces, pieces[1:]):
            if probe["time"] <= start:
                break
            end = min(stop, probe["time"])
            state = filter_step(parameters, state, end - time, current)
            time = end
        print(f"probe at {(probe['time'] - up_rise) * 1e12:.1f} ps: vctrl {probe['vctrl']:.9f} V, expected {state[0]:.9f} V")
        assert probe["vctrl"] == pytest.approx(state[0], abs=1e-9)
        assert probe["vc1"] == pytest.approx(state[1], abs=1e-9)

    # the charge after the pulse, a factor of 2 or a swapped source would be far off
    final = log.probes[-1]
    charge = up_a * (up_fall - up_rise) - dn_a * (dn_fall - dn_rise)
    total = parameters["filter"]["c1_f"] + parameters["filter"]["c2_f"]
    assert (1.3e-12 * final["vctrl"] + 19e-12 * final["vc1"]) / total == pytest.approx(0.3 + charge / total, abs=1e-9)


@pytest.mark.parametrize("tap", [0, 2])
def test_force_drives_both_nodes_to_the_tap(binary, tmp_path, tap):
    parameters = known_parameters()
    commands = ["manual 5 5 2", "preset 0.1 0.1", f"force {tap}", "probe", "run 1.25", "probe", "run 5", "probe",
                "run 50", "probe"]
    log = run(binary, tmp_path, parameters, commands)
    start = log.probes[0]["time"]
    for probe in log.probes[1:]:
        state = filter_step(parameters, [0.1, 0.1], probe["time"] - start, 0.0, tap=TAPS[tap])
        print(f"force to tap {tap} after {(probe['time'] - start) * 1e9:.0f} ns: vctrl {probe['vctrl']:.6f} V, "
              f"vc1 {probe['vc1']:.6f} V")
        assert probe["vctrl"] == pytest.approx(state[0], abs=1e-9)
        assert probe["vc1"] == pytest.approx(state[1], abs=1e-9)
    assert log.probes[-1]["vc1"] == pytest.approx(TAPS[tap], abs=1e-3)


def test_pump_saturates_at_the_supply_rail(binary, tmp_path):
    commands = ["manual 5 15 2", "preset 0.68 0.68", "pin 4e9", "run 50", "release_divider", "record 1",
                "phase_step 2.5e-9", "run 20.5", "probe"]
    log = run(binary, tmp_path, known_parameters(), commands)
    probe = log.probes[0]
    print(f"with long up pulses: vctrl {probe['vctrl']:.6f} V, vc1 {probe['vc1']:.6f} V")
    assert len(log.pulses["up"]) >= 40
    assert probe["vctrl"] == VDD and 0.68 < probe["vc1"] <= VDD


def test_pump_saturates_at_the_ground_rail(binary, tmp_path):
    commands = ["manual 5 15 2", "preset 0.05 0.05", "pin 4e9", "run 50", "release_divider", "record 1",
                "phase_step -1e-9", "run 0.5", "pause_reference 1e-6", "run 100", "probe", "run 100", "probe"]
    log = run(binary, tmp_path, known_parameters(), commands)
    first, second = log.probes
    print(f"with dn held: vctrl {first['vctrl']:.3g} V, vc1 {first['vc1']:.4f} then {second['vc1']:.4f} V")
    assert first["vctrl"] == 0.0 and second["vctrl"] == 0.0
    assert 0.05 > first["vc1"] > second["vc1"] > 0.0


def test_cold_start_locks_near_the_expected_band(binary, tmp_path):
    parameters = json.loads((ROOT / "tests" / "cases" / "corners" / "tt.json").read_text())
    result = run_model.cold_start(parameters, 16, tmp_path, binary)
    middle = [row[1] for row in parameters["oscillator_hz"]]
    nearest = int(np.argmin(np.abs(np.array(middle) - 4e9)))
    print(f"band {result['band']} (nearest {nearest}), trim {result['trim']}, delta {result['delta']}, "
          f"lock at {result['lock_rise_s'] * 1e6:.3f} us, {result['cpu_s']:.2f} s of CPU")
    assert result["lock"] and not result["fail"]
    assert abs(result["band"] - nearest) <= 1
    assert result["lock_rise_s"] < 10e-6
    assert all(window["count"] > 0 for window in result["counts"])
    assert abs(np.mean(result["phase_errors"][-10:])) < 5e-12


def test_missing_parameter_fails(binary, tmp_path):
    parameters = known_parameters()
    del parameters["pfd_overlap_s"]
    with pytest.raises(ModelError, match="pfd_overlap_s is absent"):
        detector_run(binary, tmp_path, parameters, 300e-12)


def test_model_fails_without_pushing_when_the_supply_moves(binary, tmp_path):
    commands = ["manual 5 5 2", "preset 0.3 0.3", "supply 0.693", "run 50"]
    with pytest.raises(ModelError, match="pushing_per_pct is absent"):
        run(binary, tmp_path, known_parameters(), commands)


@pytest.mark.parametrize("changes, commands, message", [
    ({}, ["manual 5 5 2", "preset 0.9 0.3", "run 2"], "outside the rails"),
    ({"force_resistance_ohm": -2e3}, ["manual 5 5 2", "force 1", "run 2"], "must be positive"),
    ({"oscillator_hz": [[3e9, 2.9e9, 2.8e9]] * 16}, ["run 2"], "does not tune upward"),
    ({"taps_v": [0.3, 0.2, 0.4]}, ["run 2"], "not rising"),
])
def test_out_of_range_input_fires_an_assertion(binary, tmp_path, changes, commands, message):
    with pytest.raises(ModelError, match=message):
        run(binary, tmp_path, known_parameters(**changes), commands)


def test_parameter_file_rejects_unknown_and_misshapen_fields():
    lines = dict(line.split() for line in run_model.parameter_lines(known_parameters()))
    assert float(lines["pump_up_a_15"]) == pytest.approx(1.5e-6 * 19)
    assert float(lines["oscillator_hz_15_2"]) == pytest.approx(2.4e9 + 15 * 0.22e9 + 0.25e9)
    assert float(lines["filter_c2_f"]) == 1.3e-12
    with pytest.raises(ModelError, match="unknown parameter"):
        run_model.parameter_lines(known_parameters(pump_offset_a=1e-9))
    with pytest.raises(ModelError, match="shape"):
        run_model.parameter_lines(known_parameters(oscillator_hz=[[3e9, 3.1e9, 3.2e9]] * 15))
    with pytest.raises(ModelError, match="finite number"):
        run_model.parameter_lines(known_parameters(vdd="0.7"))


def test_model_log_rejects_a_garbled_line():
    with pytest.raises(ModelError, match="unparsed"):
        run_model.ModelLog("state 0.000 lock 0\nlokc 12.0 1\ncomplete 20.000\n", 0.0)


def test_manual_step_starts_from_the_phase_step_and_settles(binary, tmp_path):
    parameters = known_parameters()
    result = run_model.manual_step(parameters, 7, 6, 16, 0.3, tmp_path, binary, cycles=250, start_hz=4e9)
    errors = np.array(result["phase_errors"])
    print(f"phase errors {np.round(errors[:6] * 1e12, 2)} ... {np.round(errors[-3:] * 1e12, 3)} ps, "
          f"{result['cpu_s']:.2f} s of CPU")
    assert errors.size == 250 and len(result["reference_times"]) == 250
    assert errors[0] == pytest.approx(400e-12, abs=1e-12)
    assert errors.min() < 0 < errors.max()
    assert np.all(np.abs(errors[-50:]) < 10e-12)


def test_start_frequency_scales_only_its_band():
    parameters = known_parameters()
    scaled = run_model.scaled_band(parameters, 7, 0.3, 4.0e9)
    assert tuning(scaled, 7, 0.3) == pytest.approx(4.0e9)
    assert scaled["oscillator_hz"][6] == parameters["oscillator_hz"][6]
    with pytest.raises(ModelError, match="outside the taps"):
        run_model.scaled_band(parameters, 7, 0.5, 4.0e9)


def reference_loop(parameters, band, trim, divide, vctrl, lead, cycles, release):
    """An independent event-by-event simulation of the detector, pump, filter and ring for a manual step."""
    period = 1 / parameters["reference_hz"]
    overlap, delay = parameters["pfd_overlap_s"], parameters["divider_delay_s"]
    up_a, dn_a, leak = parameters["pump_up_a"][trim], parameters["pump_dn_a"][trim], parameters["pump_leakage_a"]
    loop = {"time": 0.0, "state": np.array([vctrl, vctrl]), "phase": 0.0, "up": False, "dn": False}

    def current():
        return leak + (up_a if loop["up"] else 0.0) - (dn_a if loop["dn"] else 0.0)

    # 24-point Gauss-Legendre over each whole interval, which is far shorter than the filter's time constants
    nodes, weights = np.polynomial.legendre.leggauss(24)

    def cycles_until(end):
        start, origin, drive = loop["time"], loop["state"], current()
        if end <= start:
            return 0.0
        offsets = 0.5 * (end - start) * (nodes + 1)
        vctrl = filter_step(parameters, origin, offsets, drive)[:, 0]
        return 0.5 * (end - start) * sum(w * tuning(parameters, band, v) for w, v in zip(weights, vctrl))

    def advance(end, ring_cycles):
        loop["state"] = filter_step(parameters, loop["state"], end - loop["time"], current())
        loop["phase"] += ring_cycles
        loop["time"] = end

    # leakage alone up to the divider's release, then its first edge sets the reference
    advance(release, 0.0)
    first = brentq(lambda t: cycles_until(t) - divide, release, release + 8e-9, xtol=1e-19)
    references = [first + delay - lead + k * period for k in range(cycles + 3)]
    outputs, feedbacks, clear_at = [], [], np.inf
    while len(feedbacks) < cycles:
        next_ref = next((edge for edge in references if edge > loop["time"]), np.inf)
        event = min(next_ref, outputs[0] if outputs else np.inf, clear_at)
        assert np.isfinite(event), "the reference ended before the divider edges"
        ring = cycles_until(event)
        if loop["phase"] + ring >= divide:
            crossing = brentq(lambda t: loop["phase"] + cycles_until(t) - divide, loop["time"], event, xtol=1e-19)
            advance(crossing, divide - loop["phase"])
            loop["phase"] = 0.0
            outputs.append(crossing + delay)
            continue
        advance(event, ring)
        if event == clear_at:
            loop["up"] = loop["dn"] = False
            clear_at = np.inf
            continue
        if outputs and event == outputs[0]:
            outputs.pop(0)
            feedbacks.append(event)
            if clear_at == np.inf:
                loop["dn"] = True
        if event == next_ref and clear_at == np.inf:
            loop["up"] = True
        if loop["up"] and loop["dn"] and clear_at == np.inf:
            clear_at = event + overlap
    return np.array(references[:cycles]), np.array(feedbacks)


def test_closed_loop_edges_match_an_independent_event_simulation(binary, tmp_path):
    parameters = known_parameters(pump_leakage_a=3e-9, pfd_overlap_s=45e-12)
    commands = ["manual 7 6 2", "preset 0.31 0.31", "run 38", "release_divider", "record 1", "phase_step 4e-10",
                "run 19.5"]
    log = run(binary, tmp_path, parameters, commands)
    release = log.falls("div_rst")[0]
    references, feedbacks = reference_loop(parameters, 7, 6, 16, 0.31, 400e-12, 20, release)
    model_ref, model_fb = log.edges["ref"][:20], log.edges["fb"][:20]
    errors = (model_fb - model_ref) - (feedbacks - references)
    print(f"phase errors {np.round((feedbacks - references)[[0, 5, 10, 19]] * 1e12, 3)} ps, "
          f"largest difference from the model {np.max(np.abs(errors)) * 1e15:.2f} fs")
    assert np.allclose(model_ref, references, rtol=0, atol=2e-15)
    assert np.max(np.abs(errors)) < 10e-15


def test_missing_binary_fails(tmp_path):
    with pytest.raises(ModelError, match="no model binary"):
        run_model.run(known_parameters(), ["run 1"], tmp_path, tmp_path / "txclk_model")


def test_scenario_with_a_garbled_number_fails():
    assert run_model.scenario_lines(["preset 0.3 2.5e-1", "release_divider"]) == ["preset 0.3 2.5e-1", "release_divider"]
    with pytest.raises(run_model.ModelError):
        run_model.scenario_lines(["preset np.float64(0.38) 0.38"])
    with pytest.raises(run_model.ModelError):
        run_model.scenario_lines(["run nan"])


def test_model_stamp_follows_the_sources_not_their_paths_or_times(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(run_model.ROOT / "rtl", copy)
    for path in copy.glob("*.sv"):
        os.utime(path, (1e9, 1e9))
    assert run_model.source_digest(copy) == run_model.source_digest()
    first = sorted(copy.glob("*.sv"))[0]
    first.write_text(first.read_text() + "\n// changed\n")
    assert run_model.source_digest(copy) != run_model.source_digest()
