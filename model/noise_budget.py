"""Noise budget"""

import math
from collections import namedtuple
from pathlib import Path

import numpy as np

from model.loop_model import open_loop

BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 100e6
LINEARITY_TOLERANCE = 0.05

ImpulseSensitivity = namedtuple("ImpulseSensitivity", "phase gamma coefficients rms dc")
Linearity = namedtuple("Linearity", "kick deviation")
NoiseSpectrum = namedtuple("NoiseSpectrum", "frequency_hz density")


class NoiseError(ValueError):
    pass


def finite_number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(value):
        raise NoiseError(f"{name} is not finite")
    return value


def positive_number(name, value):
    value = finite_number(name, value)
    if value <= 0:
        raise NoiseError(f"{name} = {value:g} must be positive")
    return value


def finite_array(name, values, minimum=1):
    """values as a one-dimensional float array of at least minimum finite values."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} is not a sequence of numbers") from None
    if array.ndim != 1 or array.size < minimum:
        raise NoiseError(f"{name} holds {array.size} values in {array.ndim} dimensions, {minimum} or more are needed")
    if not np.all(np.isfinite(array)):
        raise NoiseError(f"{name} holds values that are not finite")
    return array


def matching_array(name, values, size):
    """values, or one value repeated, as a finite float array of the given size."""
    single = np.ndim(values) == 0
    array = finite_array(name, np.reshape(values, -1) if single else values)
    if single:
        array = np.full(size, array[0])
    if array.size != size:
        raise NoiseError(f"{name} holds {array.size} values against {size} offsets")
    return array


def increasing_frequencies(name, values, minimum=2):
    frequency = finite_array(name, values, minimum)
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{name} must be positive and increase")
    return frequency


# Single-sideband level and phase density

def dbc_to_phase(level_dbc):
    """S_phi (rad^2/Hz) of a single-sideband level L in dBc/Hz, S_phi = 2 L."""
    return 2 * 10 ** (np.asarray(level_dbc, dtype=float) / 10)


def phase_to_dbc(density):
    """L in dBc/Hz of a phase density S_phi (rad^2/Hz)."""
    density = np.asarray(density, dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise NoiseError("a phase density must be finite and positive to have a level in dBc/Hz")
    return 10 * np.log10(density / 2)


# Integrated jitter

def integrate_power_law(frequency_hz, density, low_hz, high_hz):
    """Integral of density over low_hz to high_hz, taking it as a straight line on log-log axes between points.

    Between points a and b the density is S_a (f / f_a)^k, whose integral S_a f_a ((f_b / f_a)^(k + 1) - 1) / (k + 1)
    is written through x = (k + 1) ln(f_b / f_a) as S_a f_a ln(f_b / f_a) expm1(x) / x, so k = -1 needs no case.
    """
    frequency = increasing_frequencies("frequencies", frequency_hz)
    density = finite_array("densities", density)
    if density.size != frequency.size:
        raise NoiseError(f"{density.size} densities against {frequency.size} frequencies")
    if np.any(density <= 0):
        raise NoiseError("the density must be positive to lie on a log-log line")
    low = positive_number("band low edge", low_hz)
    high = positive_number("band high edge", high_hz)
    if low >= high:
        raise NoiseError(f"band low edge {low:g} Hz is not below its high edge {high:g} Hz")
    if low < frequency[0] or high > frequency[-1]:
        raise NoiseError(f"the data covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not the band {low:g} to {high:g} Hz")

    # clip to the band
    inside = (frequency > low) & (frequency < high)
    log_edges = np.log(np.concatenate([[low], frequency[inside], [high]]))
    log_density = np.interp(log_edges, np.log(frequency), np.log(density))

    # integrate each segment as a power law
    span = np.diff(log_edges)
    start = np.exp(log_density[:-1] + log_edges[:-1])
    x = np.diff(log_density) + span
    growth = np.ones_like(x)
    bent = x != 0
    growth[bent] = np.expm1(x[bent]) / x[bent]
    return float(np.sum(start * span * growth))


def integrated_jitter(offset_hz, level_dbc, carrier_hz, low_hz=BAND_LOW_HZ, high_hz=BAND_HIGH_HZ):
    """RMS jitter in seconds of the single-sideband phase noise L(f) in dBc/Hz at increasing offsets,

        sigma = sqrt(2 * integral of L(f) df from low_hz to high_hz) / (2 pi f_carrier)
    """
    level = finite_array("phase noise levels", level_dbc, 2)
    carrier = positive_number("carrier", carrier_hz)
    return math.sqrt(2 * integrate_power_law(offset_hz, 10 ** (level / 10), low_hz, high_hz)) / (2 * math.pi * carrier)


# Impulse sensitivity from charge kicks

def impulse_sensitivity(kick_phase, phase_shift, charge_c, q_max_c):
    """The ISF at each kick, Gamma(x) = shift * q_max / charge, with its Fourier series, rms and dc value.

    kick_phase is the kick's place in the period as a fraction from 0 to 1 (x = 2 pi kick_phase), and phase_shift the
    excess phase in radians that the kick left behind, positive for an earlier output. q_max is the node's capacitance
    times its swing. The kicks can come in any order and spacing, and are weighted by the periodic trapezoid rule.

    coefficients[n] is c_n exp(j theta_n) for every n below half the kick count, in
    Gamma(x) = c_0 / 2 + sum of c_n cos(n x + theta_n), so dc = c_0 / 2 and rms = sqrt(mean of Gamma^2).
    """
    phase = finite_array("kick phases", kick_phase, 3)
    shift = finite_array("phase shifts", phase_shift, 3)
    if shift.size != phase.size:
        raise NoiseError(f"{shift.size} phase shifts against {phase.size} kicks")
    if np.any(phase < 0) or np.any(phase >= 1):
        raise NoiseError("kick phases must be fractions of a period from 0 up to 1, not radians")
    charge = finite_number("kick charge", charge_c)
    if charge == 0:
        raise NoiseError("the kick charge is zero")
    q_max = positive_number("q_max", q_max_c)

    # sort the kicks round the period
    order = np.argsort(phase, kind="stable")
    phase = phase[order]
    gamma = shift[order] * q_max / charge
    if np.any(np.diff(phase) == 0):
        raise NoiseError("two kicks share a phase")

    # weigh the kicks by the periodic trapezoid rule
    weight = (np.roll(phase, -1) - np.roll(phase, 1)) % 1 / 2

    # take the Fourier series
    harmonic = np.arange((phase.size - 1) // 2 + 1)
    x = 2 * np.pi * phase
    coefficients = 2 * (weight * gamma) @ np.exp(-1j * np.outer(x, harmonic))
    coefficients[0] = coefficients[0].real
    dc = float(np.sum(weight * gamma))
    rms = math.sqrt(np.sum(weight * gamma ** 2))
    return ImpulseSensitivity(phase, gamma, coefficients, rms, dc)


def check_linearity(single_shift, double_shift, tolerance=LINEARITY_TOLERANCE):
    """The kick furthest from linear in two runs at charge q and 2q, as (kick, deviation).

    The deviation is |double - 2 single| over twice the largest single shift. It is taken against the largest shift
    because a kick near a zero of the ISF moves the phase little more than the run's own error. A deviation above
    tolerance (5 %) raises.
    """
    tolerance = positive_number("tolerance", tolerance)
    single = finite_array("shifts at q", single_shift)
    double = finite_array("shifts at 2q", double_shift)
    if double.size != single.size:
        raise NoiseError(f"{double.size} shifts at 2q against {single.size} at q")
    peak = np.max(np.abs(single))
    if peak == 0:
        raise NoiseError("no kick at q moved the phase")

    deviation = np.abs(double - 2 * single) / (2 * peak)
    kick = int(np.argmax(deviation))
    if deviation[kick] > tolerance:
        raise NoiseError(f"kick {kick} moved the phase by {double[kick]:.4g} rad at 2q and {single[kick]:.4g} rad "
                         f"at q, {100 * deviation[kick]:.1f} % from linear against {100 * tolerance:g} %")
    return Linearity(kick, float(deviation[kick]))


# Ring phase noise from the ISF

def ring_phase_noise(offset_hz, nodes, gamma_rms, q_max_c, white_density, gamma_dc=0.0, flicker_density=0.0):
    """Single-sideband phase noise of the ring in dBc/Hz at each offset df (Hajimiri and Lee, "A general theory of
    phase noise in electrical oscillators", IEEE JSSC, 1998),

        L(df) = 10 log10( nodes * (Gamma_rms^2 * i_w^2/df + Gamma_dc^2 * i_f^2/df) / (8 pi^2 q_max^2 df^2) )

    where i_w^2/df is the white current noise density at every node (A^2/Hz) and i_f^2/df the flicker part alone at
    the offset, which gives the 1/f^3 region. Either density can be one value or one for each offset.
    """
    offset = increasing_frequencies("offsets", offset_hz, 1)
    count = finite_number("node count", nodes)
    if count < 1 or count != int(count):
        raise NoiseError(f"node count {nodes!r} must be a whole number of one or more")
    gamma_rms = finite_number("Gamma_rms", gamma_rms)
    gamma_dc = finite_number("Gamma_dc", gamma_dc)
    q_max = positive_number("q_max", q_max_c)
    white = matching_array("white current density", white_density, offset.size)
    flicker = matching_array("flicker current density", flicker_density, offset.size)
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("a current noise density is negative")

    excess = count * (gamma_rms ** 2 * white + gamma_dc ** 2 * flicker) / (8 * math.pi ** 2 * q_max ** 2 * offset ** 2)
    if np.any(excess <= 0):
        raise NoiseError("the ring has no noise at some offset")
    return 10 * np.log10(excess)


def isf_at(isf, phase):
    """Gamma of an ImpulseSensitivity at phases (fractions of the period), interpolated linearly round the period.

    Linear interpolation is used rather than the Fourier series, because the series rings beside the steep parts
    of a ring's ISF when it is taken from a few dozen kicks.
    """
    phase = np.asarray(phase, dtype=float)
    if not np.all(np.isfinite(phase)):
        raise NoiseError("phases must be finite")
    return np.interp(phase % 1, isf.phase, isf.gamma, period=1.0)


def cycle_weights(phase):
    """Periodic trapezoid weights of phases (fractions of the period, increasing from 0 up to 1), summing to 1."""
    phase = finite_array("bias phases", phase, 2)
    if np.any(phase < 0) or np.any(phase >= 1) or np.any(np.diff(phase) <= 0):
        raise NoiseError("bias phases must increase from 0 up to 1")
    return (np.roll(phase, -1) - np.roll(phase, 1)) % 1 / 2


def cycle_phase_noise(offset_hz, phase, white_density, flicker_density, flicker_sign, stages):
    """White (1/f^2) and flicker (1/f^3) phase densities S_phi in rad^2/Hz of a free-running ring from noise
    weighted by the ISF at bias points of the cycle (Hajimiri and Lee, "A general theory of phase noise in
    electrical oscillators", IEEE JSSC, 1998).

    The densities are of the phase rate, each noise current times Gamma / q_max of its node, in rad^2/s^2/Hz:
    white_density[k, f] is the white part of one stage at phase[k], and flicker_density[d, k, f] the flicker part
    of its device d. flicker_sign[d, k] is the sign of the device's weight (Gamma_source - Gamma_drain) / q_max at
    phase[k], which the densities have lost. White noise at different phases is uncorrelated, so its cycle mean is
    taken. A device's flicker noise is one slow process whose amplitude follows the bias, so the cycle mean of its
    signed amplitude is taken and squared. Each of the stages contributes the same, shifted in phase.
    """
    offset = increasing_frequencies("offsets", offset_hz, 1)
    weight = cycle_weights(phase)
    count = finite_number("stage count", stages)
    if count < 1 or count != int(count):
        raise NoiseError(f"stage count {stages!r} must be a whole number of one or more")
    try:
        white = np.asarray(white_density, dtype=float)
        flicker = np.asarray(flicker_density, dtype=float)
        sign = np.asarray(flicker_sign, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError("the weighted densities and signs must be arrays of numbers") from None
    if white.shape != (weight.size, offset.size):
        raise NoiseError(f"white density of shape {white.shape} against {weight.size} phases and {offset.size} offsets")
    if flicker.ndim != 3 or flicker.shape[1:] != white.shape or flicker.shape[0] < 1:
        raise NoiseError(f"flicker density of shape {flicker.shape} against {white.shape} for each device")
    if sign.shape != flicker.shape[:2]:
        raise NoiseError(f"flicker signs of shape {sign.shape} against {flicker.shape[:2]} devices and phases")
    for name, values in (("white density", white), ("flicker density", flicker), ("flicker sign", sign)):
        if not np.all(np.isfinite(values)):
            raise NoiseError(f"the {name} holds values that are not finite")
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("a weighted noise density is negative")
    if not np.all(np.isin(sign, (-1, 0, 1))):
        raise NoiseError("flicker signs must be -1, 0 or 1")

    # average over the cycle
    rate = (2 * math.pi * offset) ** 2
    white_phase = count * (weight @ white) / rate
    amplitude = np.einsum("k,dk,dkf->df", weight, sign, np.sqrt(flicker))
    flicker_phase = count * np.sum(amplitude ** 2, axis=0) / rate
    return white_phase, flicker_phase


# Loop shaping

def loop_gain(frequency_hz, loop):
    """G(j 2 pi f) of loop_model.open_loop, loop holding its keyword arguments."""
    return open_loop(frequency_hz, **loop)


def oscillator_to_output(density, gain):
    """The oscillator's own noise at the output, through the high-pass |1 / (1 + G)|^2."""
    return np.asarray(density, dtype=float) * np.abs(1 / (1 + np.asarray(gain))) ** 2


def input_to_output(density, gain, divide):
    """A phase noise referred to the detector input (reference, divider, pump, filter) at the output, through the
    low-pass |N G / (1 + G)|^2."""
    gain = np.asarray(gain)
    return np.asarray(density, dtype=float) * np.abs(divide * gain / (1 + gain)) ** 2


def pump_to_input(current_density, icp_a):
    """The pump's noise current density (A^2/Hz) as an input phase density (rad^2/Hz), through its gain Icp / 2 pi."""
    return np.asarray(current_density, dtype=float) * (2 * math.pi / positive_number("pump current", icp_a)) ** 2


def vctrl_to_input(frequency_hz, voltage_density, loop):
    """A noise voltage density at vctrl (V^2/Hz) as an input phase density (rad^2/Hz).

    The voltage is the filter's own noise with the pump open, as its .noise run gives it. It moves the output phase by
    2 pi Kvco / s, and dividing by N G refers that to the input, because N G is the same gain with the detector, pump
    and filter ahead of it.
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    vco = 2 * math.pi * loop["kvco_hz_per_v"] / (2j * math.pi * frequency)
    return np.asarray(voltage_density, dtype=float) * np.abs(vco / (loop["divide"] * loop_gain(frequency, loop))) ** 2


# ngspice .noise output

def read_noise(path):
    """Frequency (Hz) and noise density from the two columns that ngspice's wrdata writes for one .noise vector.

    The density is ngspice's own amplitude density in V/rtHz (A/rtHz for a current), as onoise_spectrum or
    inoise_spectrum give it without the sqrnoise option. Square it for a power density. The deck must not set
    wr_vecnames, because its header line is read as a garbled line.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseError(f"{path}: cannot read noise ({error})") from error

    # parse each line as frequency and density
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise NoiseError(f"{path}:{number}: {line.strip()!r} is not a line of numbers") from None
        if len(row) != 2:
            raise NoiseError(f"{path}:{number}: {len(row)} columns, frequency and density are expected")
        rows.append(row)
    if len(rows) < 2:
        raise NoiseError(f"{path}: holds {len(rows)} noise points, 2 or more are needed")

    # check the spectrum
    frequency, density = np.array(rows).T
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density)):
        raise NoiseError(f"{path}: noise holds values that are not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequency must be positive and increase")
    if np.any(density < 0):
        raise NoiseError(f"{path}: a noise density is negative")
    return NoiseSpectrum(frequency, density)


# Jitter budget

# The specification gives no reference phase noise, so the budget assumes a flat -150 dBc/Hz at 250 MHz, the
# floor of a good crystal reference. It is printed beside every result.
REFERENCE_FLOOR_DBC = -150.0
SOURCE_KINDS = ("oscillator", "pump", "vctrl", "input", "output")
BUDGET_LOW_HZ = 1e3
BUDGET_HIGH_HZ = 1e9
BUDGET_POINTS_PER_DECADE = 20

Share = namedtuple("Share", "source kind density jitter_s")
Budget = namedtuple("Budget", "frequency_hz shares total jitter_s")


def budget_frequencies(low_hz=BUDGET_LOW_HZ, high_hz=BUDGET_HIGH_HZ, per_decade=BUDGET_POINTS_PER_DECADE):
    """The budget's offsets, evenly spaced on a log axis, with the band's edges among them."""
    decades = math.log10(high_hz / low_hz)
    grid = np.logspace(math.log10(low_hz), math.log10(high_hz), int(round(per_decade * decades)) + 1)
    return np.unique(np.concatenate([grid, [BAND_LOW_HZ, BAND_HIGH_HZ]]))


def source_density(source, frequency_hz):
    """A source's density on the budget's offsets, interpolated as straight lines on log-log axes.

    The source must cover every offset, because a density outside its own data would be a guess.
    """
    if not isinstance(source, dict):
        raise NoiseError(f"a noise source must be a dict, not {type(source).__name__}")
    missing = [key for key in ("source", "kind", "frequency_hz", "density") if key not in source]
    if missing:
        raise NoiseError(f"noise source {source.get('source', '?')!r} has no {', '.join(missing)}")
    name = source["source"]
    if source["kind"] not in SOURCE_KINDS:
        raise NoiseError(f"noise source {name!r} is of kind {source['kind']!r}, not one of {', '.join(SOURCE_KINDS)}")
    frequency = increasing_frequencies(f"{name} frequencies", source["frequency_hz"])
    density = finite_array(f"{name} densities", source["density"])
    if density.size != frequency.size:
        raise NoiseError(f"{name}: {density.size} densities against {frequency.size} frequencies")
    if np.any(density <= 0):
        raise NoiseError(f"{name}: a density is zero or negative")
    wanted = increasing_frequencies("budget offsets", frequency_hz)
    if wanted[0] < frequency[0] * (1 - 1e-9) or wanted[-1] > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"{name} covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {wanted[0]:g} to "
                         f"{wanted[-1]:g} Hz")
    return np.exp(np.interp(np.log(wanted), np.log(frequency), np.log(density)))


def output_density(kind, density, frequency_hz, loop):
    """A source's density as the phase density of the locked output, rad^2/Hz.

        oscillator   S |1 / (1 + G)|^2
        pump         S (2 pi / Icp)^2 |N G / (1 + G)|^2
        vctrl        S |2 pi Kvco / s|^2 / |1 + G|^2, through the input
        input        S |N G / (1 + G)|^2
        output       S
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    gain = loop_gain(frequency, loop)
    if kind == "oscillator":
        return oscillator_to_output(density, gain)
    if kind == "pump":
        return input_to_output(pump_to_input(density, loop["icp_a"]), gain, loop["divide"])
    if kind == "vctrl":
        return input_to_output(vctrl_to_input(frequency, density, loop), gain, loop["divide"])
    if kind == "input":
        return input_to_output(density, gain, loop["divide"])
    if kind == "output":
        return np.asarray(density, dtype=float)
    raise NoiseError(f"kind {kind!r} is not one of {', '.join(SOURCE_KINDS)}")


def reference_source(reference_hz, level_dbc=REFERENCE_FLOOR_DBC, low_hz=BUDGET_LOW_HZ, high_hz=BUDGET_HIGH_HZ):
    """The assumed reference, a flat single-sideband level at its own phase, as an input source."""
    positive_number("reference frequency", reference_hz)
    level = finite_number("reference level", level_dbc)
    return {"source": "reference", "kind": "input", "frequency_hz": [low_hz, high_hz],
            "density": [float(dbc_to_phase(level))] * 2}


def jitter_budget(sources, loop, carrier_hz, low_hz=BAND_LOW_HZ, high_hz=BAND_HIGH_HZ):
    """Every source at the locked output, their sum, and the rms jitter of each and of the sum over the band.

    The sources are taken as uncorrelated, so their densities add.
    """
    if not sources:
        raise NoiseError("the budget has no sources")
    names = [source.get("source") if isinstance(source, dict) else None for source in sources]
    if len(set(names)) != len(names):
        raise NoiseError(f"two sources share a name in {names}")
    frequency = budget_frequencies()
    carrier = positive_number("carrier", carrier_hz)
    shares = []
    for source in sources:
        density = output_density(source["kind"], source_density(source, frequency), frequency, loop)
        jitter = integrated_jitter(frequency, phase_to_dbc(density), carrier, low_hz, high_hz)
        shares.append(Share(source["source"], source["kind"], density, jitter))
    total = np.sum([share.density for share in shares], axis=0)
    jitter = integrated_jitter(frequency, phase_to_dbc(total), carrier, low_hz, high_hz)
    return Budget(frequency, shares, total, jitter)
