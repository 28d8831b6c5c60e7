"""Ring loop gain"""

import re

import numpy as np

from bench.common.spice_run import SimulationError
from bench.oscillator.oscillator import (RETRY_OPTIONS, STARTUP_BAND, band_lines, checked_zero, run_deck,
                                         tracker_lines)

DECK = "ring_loop.sp"
SWEEP = "dec 50 1meg 100g"
GAIN_LIMIT = 1.5

# Adjacent points of the sweep must lie within 90 degrees of each other, so that the phase unwraps unambiguously.
PHASE_STEP_LIMIT = 90.0


class LoopGainError(ValueError):
    pass


def load_loop_gain(path):
    """Frequency and complex gain from an ngspice wrdata file of one complex vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopGainError(f"{path}: cannot read the loop gain ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != 3:
        raise LoopGainError(f"{path}: expected frequency, real and imaginary columns in 2 or more rows, "
                            f"got {data.shape}")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def oscillation_gain(frequency, gain):
    """Frequency and magnitude of the loop gain where its phase first reaches 0 modulo 360 degrees.

    gain is the gain round the opened ring with its crossed pair, so it must be negative at the lowest frequency
    of the sweep. The phase is unwrapped from there, and the crossing and the magnitude are interpolated against
    the logarithm of frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 2:
        raise LoopGainError("frequency and gain must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise LoopGainError("the sweep holds values that are not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopGainError("frequency must be positive and increasing")
    if np.any(gain == 0):
        raise LoopGainError("the loop gain is zero at a point of the sweep")

    # check the crossed pair
    if not (gain[0].real < 0 and abs(gain[0].imag) < abs(gain[0].real)):
        raise LoopGainError(f"the loop gain at {frequency[0]:.4g} Hz has a phase of "
                            f"{np.degrees(np.angle(gain[0])):.1f} degrees, not within 45 degrees of an inverting "
                            "ring's 180")

    # unwrap the phase
    phase = np.degrees(np.unwrap(np.angle(gain)))
    steps = np.abs(np.diff(phase))
    if np.any(steps > PHASE_STEP_LIMIT):
        worst = int(np.argmax(steps))
        raise LoopGainError(f"the phase moves {steps[worst]:.1f} degrees between {frequency[worst]:.4g} and "
                            f"{frequency[worst + 1]:.4g} Hz, too far to unwrap")

    # find the first multiple of 360 degrees
    turns = np.floor(phase / 360.0)
    changes = np.nonzero(turns[1:] != turns[:-1])[0]
    if changes.size == 0:
        raise LoopGainError(f"the phase stays between {phase.min():.1f} and {phase.max():.1f} degrees from "
                            f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz and never reaches 0 modulo 360")
    index = changes[0]
    target = 360.0 * max(turns[index], turns[index + 1])
    fraction = (target - phase[index]) / (phase[index + 1] - phase[index])

    # interpolate frequency and magnitude
    log_frequency = np.log(frequency[index:index + 2])
    log_magnitude = np.log(np.abs(gain[index:index + 2]))
    crossing = np.exp(log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))
    magnitude = np.exp(log_magnitude[0] + fraction * (log_magnitude[1] - log_magnitude[0]))
    return float(crossing), float(magnitude)


def weakest(results):
    """The entry of results, a list of dictionaries with a gain, that has the least gain."""
    if not results:
        raise LoopGainError("no loop gain was measured")
    return min(results, key=lambda entry: entry["gain"])


def bias_points(taps):
    """Band and control voltage of each run, with a label: both band ends at both outer taps, and the start-up
    band at the middle tap."""
    return [(0, taps[0], "band 0, low tap"), (0, taps[2], "band 0, high tap"), (15, taps[0], "band 15, low tap"),
            (15, taps[2], "band 15, high tap"), (STARTUP_BAND, taps[1], f"band {STARTUP_BAND}, middle tap")]


def point_lines(index, band, vctrl, waveform):
    """Control lines of one AC run of the opened ring."""
    return [f"alterparam vctl={vctrl:.6f}", *band_lines(band), "reset", RETRY_OPTIONS,
            f"ac {SWEEP}",
            "let loop_gain = (v(clkp) - v(clkn)) / (v(xvco.xring.break_p) - v(xvco.xring.break_n))",
            f"wrdata {waveform} loop_gain",
            f"echo ring_loop_point {index}",
            "destroy all"]


def loop_gain_part(corner, netlist, taps):
    """Small-signal loop gain of the ring at its balanced point, at every bias point, with the weakest."""
    points = bias_points(taps)
    name = "ring_loop"
    control = tracker_lines()
    waveforms = []
    for index, (band, vctrl, _) in enumerate(points):
        waveform = corner.directory / f"{name}_point{index}.txt"
        waveform.unlink(missing_ok=True)
        waveforms.append(waveform)
        control += point_lines(index, band, vctrl, waveform.name)
    log, cpu = run_deck(corner, name, DECK, "\n".join(control), netlist=netlist)
    checked_zero(log, name)
    reported = [int(number) for number in re.findall(r"^ring_loop_point (\d+)\s*$", log, re.M)]
    if reported != list(range(len(points))):
        raise SimulationError(f"{name}: {len(reported)} of {len(points)} points reported their end, see {name}.log")

    results = []
    for (band, vctrl, label), waveform in zip(points, waveforms):
        try:
            frequency, gain = oscillation_gain(*load_loop_gain(waveform))
        except LoopGainError as error:
            raise SimulationError(f"{name}: {label} at {vctrl:.4f} V: {error}") from error
        print(f"ring loop gain at {label} ({vctrl:.4f} V): {gain:.3f} at {frequency / 1e9:.3f} GHz", flush=True)
        results.append({"band": band, "vctrl": vctrl, "label": label, "gain": gain, "frequency_hz": frequency})
    return {"points": results, "weakest": weakest(results), "cpu_s": cpu}
