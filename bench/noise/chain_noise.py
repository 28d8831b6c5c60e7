"""isum chain noise"""

import math
import re

import numpy as np

from bench.common import measure, spice_text, tracker
from bench.common.merge_parallel import merge_cells
from bench.common.spice_run import SimulationError, run, deck_path
from bench.oscillator import oscillator

DECK = "chain_noise.sp"
CHAIN_BLOCKS = ("xbias", "xvtoi", "xband", "xdrift")
REPLICA = "xreplica"
RING = "xring"
SOURCE_NAMES = {"xbias": "bias_gen", "xvtoi": "vtoi", "xband": "band_dac", "xdrift": "drift_tracker",
                "xreplica": "replica_bias"}

# vctrl_force's noise reaches isum only through vmid and the tracker's gm1, so its devices count with the tracker.
TRACKER = "xdrift"
FORCE = "xforce"
START_HZ, STOP_HZ, PER_DECADE = 1e3, 1e9, 10
REPORT_HZ = (100e3, 1e6)
NOISE_PLOT = "Noise Spectral Density Curves"
NOISE_FILES = {"isum": "chain_isum.raw", "frequency": "chain_frequency.raw"}
SPECTRA_FILE = "chain_noise.txt"
HZ_PER_GHZ = 1e9

# The named blocks and the ring must carry the whole output noise of every run to this fraction, or a device
# was missed in the grouping.
COVERAGE_TOLERANCE = 0.01

# The chain's current reaches the replica through an ideal copy, so the chain's share at the weighted frequency
# referred back through the transfer must give its share at isum again.
REFERRAL_TOLERANCE = 0.01

# The weighted frequency's transfer from isum at the lowest noise frequency must equal the DC transfers through
# the ring gains, or Eweight did not take the gains.
TRANSFER_TOLERANCE = 0.02

# The isum path through the ring gains must give Kvco / G to this fraction. A larger difference means that the
# gains or the replica's transfers are wrong.
CURRENT_GAIN_TOLERANCE = 0.25

# Ring gain points: the lock point, a current into vtail, one into vbp, and twice the vbp current. The replica
# loop holds both nodes stiff (about 30 Ohm and 50 Ohm at tt), and the two currents move the ring by about +0.4 to
# +1.1 % and -0.46 to -0.53 % over the corners. The vtail path's double point is left out to save a fifth of the
# run. On the first chain it stayed within 0.3 % of linear at twice its current at tt, ss_hot and ff_cold.
LOCK_HZ = 4e9
LOCK_TOLERANCE = 0.03
TAIL_INJECTION_A = 16e-6
BIAS_INJECTION_A = 24e-6
GAIN_POINTS = ((0.0, 0.0), (TAIL_INJECTION_A, 0.0), (0.0, BIAS_INJECTION_A), (0.0, 2 * BIAS_INJECTION_A))
GAIN_DECK = "oscillator.sp"
GAIN_BODY = "\n".join([oscillator.POINT_KICK, "Iinject_tail 0 xvco.vtail {inject_tail}",
                       "Iinject_bias 0 xvco.vbp {inject_bias}"])

# Count 9 periods after 4 crossings, and average vtail and vbp over the same window. The bias still drifts the
# ring by about 0.2 % over the run, which the averages follow.
GAIN_SETTLE = 4
GAIN_COUNT = 9
GAIN_RUN_PERIODS = 15.5

# A single injection must move the ring by 0.2 to 2 %. Below that the count's error of a few 1e-5 matters, and
# above it the vbp path bends (its slope falls by a sixth from 0.75 to 3 uA at tt).
MOVE_RANGE = (0.002, 0.02)

# The gains of the single injections must predict the frequency move of the double one to this fraction.
LINEARITY_TOLERANCE = 0.1

# The two injections must move (vtail, vbp) in directions at least this far apart (sine of their angle).
INDEPENDENCE_LIMIT = 0.05

# G and the bias nodes' slopes come from .tf at the operating point rather than from a swept vctrl, which needed
# tolerances ten times tighter than the default. At those tolerances no operating point was found once the deck
# held vctrl_force, whose switched-off amplifier leaves its output node on leakage alone. At tt the two agreed
# within 3e-5.

# Transistors and resistors are the noisy leaves. A transistor without a share means that the names did not
# match, while a resistor can be made silent with noisy=0.
NOISY = "nmrdqj"
ALWAYS_NOISY = "nm"


# ngspice ASCII raw files

def read_raw(path, plot):
    """(vector names in file order, values as an array of one row a vector) of a real ASCII raw file of the named
    plot."""
    try:
        lines = open(path).read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SimulationError(f"{path}: cannot read the raw file ({error})") from error

    # read the header
    header = {}
    for number, line in enumerate(lines):
        if line in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise SimulationError(f"{path}: no Variables line")
    if header.get("Plotname") != plot:
        raise SimulationError(f"{path}: plot '{header.get('Plotname')}', '{plot}' is expected")
    if header.get("Flags") != "real":
        raise SimulationError(f"{path}: flags '{header.get('Flags')}', a real ASCII raw file is expected")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise SimulationError(f"{path}: no variable or point count in the header") from None
    if count < 2 or points < 1 or lines[number] != "Variables:":
        raise SimulationError(f"{path}: {count} variables and {points} points, or no variable list")

    # read the names
    names = []
    for offset, line in enumerate(lines[number + 1:number + 1 + count]):
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(offset):
            raise SimulationError(f"{path}: garbled variable line {line.strip()!r}")
        names.append(fields[1].lower())
    rest = lines[number + 1 + count:]
    if len(names) != count or not rest or rest[0] != "Values:":
        raise SimulationError(f"{path}: the variable list does not end in a Values line")

    # read the values, an index before the first of each point
    values = []
    for line in rest[1:]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) == 2 and len(values) % count == 0 and fields[0] == str(len(values) // count):
            fields = fields[1:]
        if len(fields) != 1:
            raise SimulationError(f"{path}: garbled value line {line.strip()!r}")
        try:
            values.append(float(fields[0]))
        except ValueError:
            raise SimulationError(f"{path}: {line.strip()!r} is not a number") from None
    if len(values) != count * points:
        raise SimulationError(f"{path}: {len(values)} values against {count} variables at {points} points")
    data = np.array(values).reshape(points, count).T
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: values that are not finite")
    return names, data


# device names from the netlist

def instance_line(line):
    """(instance name, subcircuit name) of an X line, in lower case."""
    line = re.sub(r"\{[^}]*\}", "{}", line)
    line = re.sub(r"\s*=\s*", "=", line.split(" params:")[0])
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 2:
        raise SimulationError(f"an instance without a subcircuit: '{line}'")
    return words[0].lower(), words[-1].lower()


def leaf_devices(library, subcircuit, path):
    """The noise vector names of every leaf device below an instance path, as {name: device letter}."""
    if subcircuit not in library:
        raise SimulationError(f"no cell defines subcircuit {subcircuit}")
    devices = {}
    for line in spice_text.logical_lines(library[subcircuit])[1:-1]:
        words = line.split()
        if not words or not words[0][0].isalpha():
            continue
        name = words[0].lower()
        if name[0] == "x":
            instance, child = instance_line(line)
            devices.update(leaf_devices(library, child, f"{path}.{instance}"))
        elif name[0] in NOISY:
            devices[f"onoise_{name[0]}.{path}.{name}"] = name[0]
    return devices


def block_devices(corner, instances):
    """{instance: its leaf devices} for the deck's top-level instances, from the corner's cells and the deck."""
    library = {}
    for path, text in {**spice_text.spice_files(corner.netlist), **spice_text.spice_files(deck_path(DECK))}.items():
        library.update(spice_text.split_subcircuits(text)[1])
    top = spice_text.split_subcircuits(deck_path(DECK).read_text())[0]
    cells = dict(instance_line(line) for line in spice_text.logical_lines(top) if line[:1] in ("X", "x"))
    missing = [instance for instance in instances if instance not in cells]
    if missing:
        raise SimulationError(f"{DECK} has no instance {', '.join(missing)}")
    return {instance: leaf_devices(library, cells[instance], instance) for instance in instances}


# per-block shares

def block_shares(names, data, devices):
    """{block: power density} summed over each block's devices, from the amplitude shares of a noise run."""
    index = {}
    for position, name in enumerate(names):
        index.setdefault(name, []).append(position)
    shares = {}
    for block, leaves in devices.items():
        total = np.zeros(data.shape[1])
        found = 0
        for name, letter in leaves.items():
            positions = index.get(name, [])
            if len(positions) > 1:
                raise SimulationError(f"{name} appears {len(positions)} times, so its share is ambiguous")
            if not positions:
                if letter in ALWAYS_NOISY:
                    raise SimulationError(f"the noise run has no share for {name}")
                continue
            total += data[positions[0]] ** 2
            found += 1
        if found == 0:
            raise SimulationError(f"no device of {block} has a noise share")
        shares[block] = total
    return shares


def vector(names, data, name):
    if names.count(name) != 1:
        raise SimulationError(f"the noise run holds {names.count(name)} vectors {name}")
    return data[names.index(name)]


def checked_run(names, data, devices):
    """(frequency, output power, input power, block shares) of one noise run, with every share accounted for."""
    frequency = vector(names, data, "frequency")
    output = vector(names, data, "onoise_spectrum") ** 2
    given = vector(names, data, "inoise_spectrum") ** 2
    if frequency[0] > START_HZ * 1.001 or frequency[-1] < STOP_HZ * 0.999 or np.any(np.diff(frequency) <= 0):
        raise SimulationError(f"the noise run covers {frequency[0]:g} to {frequency[-1]:g} Hz, not "
                              f"{START_HZ:g} to {STOP_HZ:g} Hz in increasing steps")
    if np.any(output <= 0) or np.any(given <= 0):
        raise SimulationError("the noise run has no output noise at some frequency")
    shares = block_shares(names, data, devices)
    missing = np.abs(sum(shares.values()) / output - 1)
    worst = int(np.argmax(missing))
    if missing[worst] > COVERAGE_TOLERANCE:
        raise SimulationError(f"the blocks carry {100 * (1 - missing[worst]):.1f} % of the output noise at "
                              f"{frequency[worst]:g} Hz, off by more than {100 * COVERAGE_TOLERANCE:g} %")
    return frequency, output, given, shares


def referred(share, output, given):
    """A share at a node referred to the input through the run's own transfer, |H|^2 = output / input."""
    return np.asarray(share, dtype=float) * np.asarray(given, dtype=float) / np.asarray(output, dtype=float)


def oscillator_phase(frequency, frequency_density):
    """S_phi (rad^2/Hz) of a frequency noise density S_f (Hz^2/Hz), S_f / f^2."""
    frequency = np.asarray(frequency, dtype=float)
    return np.asarray(frequency_density, dtype=float) / frequency ** 2


def echoed(log, label):
    """{name: value} of the last ngspice line that begins with label and holds name=value pairs."""
    lines = [line for line in log.splitlines() if line.startswith(label + " ")]
    if not lines:
        raise SimulationError(f"the ngspice log has no '{label}' line")
    values = {}
    for field in lines[-1].split()[1:]:
        name, equals, text = field.partition("=")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not math.isfinite(value):
            raise SimulationError(f"'{field}' in the '{label}' line is not a finite name=value pair")
        values[name] = value
    return values


def at(frequency, density, target):
    """A density at a frequency, on a log-log line between the points around it."""
    return float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(density))))


# ring gains in vtail and vbp

def window_mean(time, value, first, last):
    """Time average of value from first to last, on straight lines between samples."""
    inside = (time > first) & (time < last)
    times = np.concatenate([[first], time[inside], [last]])
    values = np.interp(times, time, value)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (last - first))


def window_point(time, diff, vtail, vbp, settle=GAIN_SETTLE, count=GAIN_COUNT):
    """(frequency, mean vtail, mean vbp) over count periods of diff after settle rising crossings."""
    time, diff = measure.checked_waveform(time, diff, "clkp - clkn")
    _, vtail = measure.checked_waveform(time, vtail, "vtail")
    _, vbp = measure.checked_waveform(time, vbp, "vbp")
    period, first, last = oscillator.counted_period(time, diff, settle, count)
    return 1 / period, window_mean(time, vtail, first, last), window_mean(time, vbp, first, last)


def checked_points(points, size=None):
    """points as a float array of (frequency, vtail, vbp) rows, finite, with positive frequencies."""
    try:
        points = np.asarray(points, dtype=float)
    except (TypeError, ValueError):
        raise SimulationError(f"the gain points {points!r} are not numbers") from None
    if points.ndim != 2 or points.shape[1] != 3 or (size is not None and points.shape[0] != size):
        raise SimulationError(f"the gain points have the shape {points.shape}, {size or 'some'} rows of "
                              "(frequency, vtail, vbp) are expected")
    if not np.all(np.isfinite(points)) or np.any(points[:, 0] <= 0):
        raise SimulationError("the gain points hold a value that is not finite or a frequency that is not positive")
    return points


def solved_gains(nominal, first, second):
    """(df/dvtail, df/dvbp) in Hz/V through the nominal point and two moved ones, each (frequency, vtail, vbp)."""
    nominal, first, second = checked_points([nominal, first, second], 3)
    moves = np.array([first, second]) - nominal
    voltages = moves[:, 1:]
    lengths = np.linalg.norm(voltages, axis=1)
    if np.any(lengths == 0):
        raise SimulationError("an injection moved neither vtail nor vbp")
    determinant = np.linalg.det(voltages)
    if abs(determinant) < INDEPENDENCE_LIMIT * lengths.prod():
        raise SimulationError(f"the two injections move vtail and vbp alike (sine of their angle "
                              f"{abs(determinant) / lengths.prod():.3g}, at least {INDEPENDENCE_LIMIT:g} is needed)")
    tail_gain, bias_gain = np.linalg.solve(voltages, moves[:, 0])
    return float(tail_gain), float(bias_gain)


def ring_gains(points):
    """df/dvtail and df/dvbp from the gain points in the order of GAIN_POINTS, with their checks.

    The single injections give the gains. Each current must raise its own node and move the ring within
    MOVE_RANGE, and the gains must predict the double vbp point's move within LINEARITY_TOLERANCE.
    """
    points = checked_points(points, len(GAIN_POINTS))
    nominal = points[0]
    for position, node in ((1, "vtail"), (2, "vbp")):
        rows = [row for row, (tail, bias) in zip(points, GAIN_POINTS) if (tail, bias)[position - 1] > 0]
        for row in rows:
            rise = row[position] - nominal[position]
            if not rise > 0:
                raise SimulationError(f"a current into {node} moved it by {rise * 1e3:+.4f} mV, so it did not "
                                      "reach the node")
        move = abs(points[position][0] / nominal[0] - 1)
        if not MOVE_RANGE[0] <= move <= MOVE_RANGE[1]:
            raise SimulationError(f"the current into {node} moved the ring by {100 * move:.3f} %, outside "
                                  f"{100 * MOVE_RANGE[0]:g} to {100 * MOVE_RANGE[1]:g} %")
    tail_gain, bias_gain = solved_gains(nominal, points[1], points[2])
    move = points[3] - nominal
    predicted = tail_gain * move[1] + bias_gain * move[2]
    error = predicted / move[0] - 1
    if not abs(error) <= LINEARITY_TOLERANCE:
        raise SimulationError(f"the gains predict {predicted / 1e6:+.3f} MHz at twice the vbp current, which "
                              f"moved the ring by {move[0] / 1e6:+.3f} MHz, more than "
                              f"{100 * LINEARITY_TOLERANCE:g} % off")
    return {"tail_hz_per_v": tail_gain, "bias_hz_per_v": bias_gain, "points": points.tolist(), "linearity": error}


def gain_point_lines(index, band, vctrl, injection, step, end, waveform):
    """Control lines of one gain point at a fixed step, with its currents into vtail and vbp."""
    tail, bias = injection
    return [f"alterparam vctl={vctrl:.6f}", "alterparam supply_scale=1", *oscillator.band_lines(band),
            f"alterparam inject_tail={tail:.6e}", f"alterparam inject_bias={bias:.6e}",
            "reset", oscillator.RETRY_OPTIONS, "delete all", "save clkp clkn xvco.vtail xvco.vbp",
            f"tran {step:.4e} {end:.6e} 0 {step:.4e}",
            "let diff = v(clkp) - v(clkn)",
            f"wrdata {waveform} diff v(xvco.vtail) v(xvco.vbp)",
            f"echo gain_point {index}",
            "destroy all"]


def measured_ring_gains(corner, band, vctrl):
    """The ring's frequency gains in vtail and vbp at a lock point, from oscillator points with small currents
    into each node."""
    netlist, _ = merge_cells(corner.netlist, corner.directory)
    step = min(1 / LOCK_HZ / oscillator.STEPS_PER_PERIOD, oscillator.LARGEST_STEP)
    end = GAIN_RUN_PERIODS / LOCK_HZ
    waveforms = [corner.directory / f"ring_gain_point{index}.txt" for index in range(len(GAIN_POINTS))]
    control = oscillator.tracker_lines()
    for index, (injection, waveform) in enumerate(zip(GAIN_POINTS, waveforms)):
        waveform.unlink(missing_ok=True)
        control += gain_point_lines(index, band, vctrl, injection, step, end, waveform.name)

    # run the points in one ngspice run
    deck = deck_path(GAIN_DECK)
    title = deck.read_text().splitlines()[0].lstrip("* ").strip()
    log, _, cpu = run(corner, "ring_gain", title, GAIN_BODY, "\n".join(control), extra=(deck,), solver="sparse",
                      params={"inject_tail": 0, "inject_bias": 0}, levels=(), netlist=netlist,
                      check=oscillator.error_line)
    oscillator.checked_zero(log, "ring_gain")
    ended = [int(number) for number in re.findall(r"^gain_point (\d+)\s*$", log, re.M)]
    if ended != list(range(len(GAIN_POINTS))):
        raise SimulationError(f"ring_gain: points {ended} ended, {len(GAIN_POINTS)} are expected")

    # count each point's periods
    points = []
    for (tail, bias), waveform in zip(GAIN_POINTS, waveforms):
        try:
            time, columns = measure.load_columns(waveform, ["diff", "vtail", "vbp"])
            points.append(window_point(time, columns["diff"], columns["vtail"], columns["vbp"]))
        except measure.WaveformError as error:
            raise SimulationError(f"ring_gain: no period at {tail * 1e6:g} uA into vtail and {bias * 1e6:g} uA "
                                  f"into vbp ({error})") from error
        waveform.unlink()
        print(f"ring at {tail * 1e6:.2f} uA into vtail, {bias * 1e6:.2f} uA into vbp: "
              f"{points[-1][0] / 1e9:.5f} GHz, vtail {points[-1][1] * 1e3:.3f} mV, vbp {points[-1][2] * 1e3:.3f} mV "
              f"over {GAIN_COUNT} periods", flush=True)
    if abs(points[0][0] / LOCK_HZ - 1) > LOCK_TOLERANCE:
        raise SimulationError(f"the ring runs at {points[0][0] / 1e9:.4f} GHz at the lock point, not "
                              f"{LOCK_HZ / 1e9:g} GHz")

    gains = ring_gains(points)
    moves = [100 * (row[0] / points[0][0] - 1) for row in points[1:3]]
    print(f"ring gains: {gains['tail_hz_per_v'] / 1e9:.3f} GHz/V in vtail, {gains['bias_hz_per_v'] / 1e9:.3f} GHz/V "
          f"in vbp, from moves of {moves[0]:+.3f} % and {moves[1]:+.3f} %; twice the vbp current is predicted to "
          f"{100 * gains['linearity']:+.2f} %", flush=True)
    gains["cpu_s"] = cpu
    return gains


# the part

def point_lines():
    """Control lines of the tracker's zero point and the chain's operating point with its slopes."""
    slopes = []
    for output, name in (("i(vsense)", "gain"), ("v(vtail)", "tail_slope"), ("v(vbp)", "vbp_slope")):
        slopes += [f"tf {output} vctl", "let slope = transfer_function", f"set {name} = $&slope", "destroy all"]
    return [*tracker.released_lines(), "reset", "op",
            *(f"set {name} = $&{vector}" for name, vector in (("isum_v", "v(isum)"), ("isum_a", "i(vsense)"),
                                                              ("vtail_v", "v(vtail)"), ("vbp_v", "v(vbp)"))),
            "destroy all",
            *slopes,
            "let tail_gain = $tail_slope / $gain",
            "let vbp_gain = $vbp_slope / $gain",
            "echo chain_point isum_v=$isum_v isum_a=$isum_a gain=$gain vtail=$vtail_v vbp=$vbp_v "
            "tail_gain=$&tail_gain vbp_gain=$&vbp_gain"]


def control():
    """Control lines of the chain's run: the operating point and both noise runs."""
    sweep = f"dec {PER_DECADE} {START_HZ:g} {STOP_HZ:g} 1"
    return "\n".join([
        *point_lines(),
        "set filetype=ascii",
        f"noise v(isum_sense) vctl {sweep}",
        "setplot noise1",
        f"write {NOISE_FILES['isum']}",
        f"noise v(ring_frequency) iprobe {sweep}",
        "setplot noise3",
        f"write {NOISE_FILES['frequency']}"])


def chain_point(corner, band, vctrl):
    """isum's level and current, G = d isum / d vctrl and the tracker's zero point at a lock point, from the
    chain's operating point in lock."""
    params = {"vctl": f"{vctrl:.6f}", **{f"band_bit{bit}": (band >> bit) & 1 for bit in range(4)}}
    title = deck_path(DECK).read_text().splitlines()[0].lstrip("* ").strip()
    log, _, cpu = run(corner, "chain_point", title, "", "\n".join(point_lines()), extra=(deck_path(DECK),),
                      solver="sparse", params=params, levels=())
    point = echoed(log, "chain_point")
    if not point["isum_a"] > 0 or not point["gain"] > 0:
        raise SimulationError(f"isum {point['isum_a']:g} A and its gain {point['gain']:g} A/V must be positive")
    return {"isum_v": point["isum_v"], "isum_a": point["isum_a"], "gain_a_per_v": point["gain"],
            "zero_v": tracker.checked_zero(log, "chain_point"), "cpu_s": cpu}


def measured_chain_noise(corner, band, vctrl, kvco):
    gains = measured_ring_gains(corner, band, vctrl)
    tail_gain, bias_gain = gains["tail_hz_per_v"], gains["bias_hz_per_v"]
    cpu = gains["cpu_s"]
    devices = block_devices(corner, (*CHAIN_BLOCKS, REPLICA, RING, FORCE))
    devices[TRACKER].update(devices.pop(FORCE))
    params = {"vctl": vctrl, **{f"band_bit{bit}": (band >> bit) & 1 for bit in range(4)},
              "tail_ghz_per_v": f"{tail_gain / HZ_PER_GHZ:.9g}", "bias_ghz_per_v": f"{bias_gain / HZ_PER_GHZ:.9g}"}
    title = deck_path(DECK).read_text().splitlines()[0].lstrip("* ").strip()
    setting = {"extra": (deck_path(DECK),), "solver": "sparse", "params": params, "levels": ()}

    # tracker's zero point, the chain's operating point and its noise in one run
    log, _, seconds = run(corner, "chain_noise", title, "", control(), **setting)
    cpu += seconds
    zero = tracker.checked_zero(log, "chain_noise")
    point = echoed(log, "chain_point")
    gain = point["gain"]
    if not point["isum_a"] > 0 or not gain > 0:
        raise SimulationError(f"isum {point['isum_a']:g} A and its gain {gain:g} A/V must be positive")
    print(f"chain at band {band}, vctrl {vctrl:.4f} V: isum {point['isum_a'] * 1e6:.2f} uA at {point['isum_v']:.4f} V, "
          f"vtail {point['vtail']:.4f} V, vbp {point['vbp']:.4f} V, tracker zero point {zero:.4f} V", flush=True)
    print(f"chain gain G {gain * 1e6:.3f} uA/V; d vtail / d isum {point['tail_gain'] / 1e3:.3f} kOhm, "
          f"d vbp / d isum {point['vbp_gain'] / 1e3:.3f} kOhm", flush=True)

    # isum path through the ring gains against Kvco / G
    expected = kvco / gain
    current_gain = tail_gain * point["tail_gain"] + bias_gain * point["vbp_gain"]
    ratio = current_gain / expected
    print(f"K_I {current_gain * 1e-12:.4f} MHz/uA through the ring gains, {expected * 1e-12:.4f} MHz/uA as "
          f"Kvco / G from Kvco {kvco / 1e9:.3f} GHz/V; ratio {ratio:.4f}", flush=True)
    if not abs(ratio - 1) <= CURRENT_GAIN_TOLERANCE:
        raise SimulationError(f"K_I through the ring gains, {current_gain * 1e-12:.4f} MHz/uA, is off Kvco / G, "
                              f"{expected * 1e-12:.4f} MHz/uA, by more than {100 * CURRENT_GAIN_TOLERANCE:g} %")

    # chain into the held isum
    runs = {node: checked_run(*read_raw(corner.directory / name, NOISE_PLOT), devices) for node, name in NOISE_FILES.items()}
    frequency, output, vctrl_referred, shares = runs["isum"]
    currents = {block: shares[block] for block in CHAIN_BLOCKS}

    # every block at the weighted frequency
    weighted_frequency, weighted_output, weighted_input, weighted_shares = runs["frequency"]
    if not np.allclose(weighted_frequency, frequency, rtol=1e-9):
        raise SimulationError("the weighted frequency run has other frequencies than the isum run")
    transfer = math.sqrt(weighted_output[0] / weighted_input[0]) * HZ_PER_GHZ
    if not abs(transfer / abs(current_gain) - 1) <= TRANSFER_TOLERANCE:
        raise SimulationError(f"the weighted frequency moves {transfer * 1e-12:.4f} MHz/uA with isum at "
                              f"{frequency[0]:g} Hz, not the {current_gain * 1e-12:.4f} MHz/uA of the ring gains")
    chain = referred(sum(weighted_shares[block] for block in CHAIN_BLOCKS), weighted_output, weighted_input)
    error = np.max(np.abs(chain / sum(currents.values()) - 1))
    if error > REFERRAL_TOLERANCE:
        raise SimulationError(f"the chain's noise referred back from the weighted frequency is off its isum share "
                              f"by {100 * error:.2f} %")
    noise = {block: weighted_shares[block] * HZ_PER_GHZ ** 2 for block in (*CHAIN_BLOCKS, REPLICA)}

    # report each block
    whole = sum(currents.values())
    for target in REPORT_HZ:
        label = f"{target / 1e6:g} MHz"
        print(f"at {label}: chain current noise {at(frequency, whole, target) ** 0.5 * 1e12:.2f} pA/rtHz, "
              f"{at(frequency, whole, target) ** 0.5 / gain * 1e9:.2f} nV/rtHz at vctrl through G "
              f"({at(frequency, vctrl_referred, target) ** 0.5 * 1e9:.2f} nV/rtHz input-referred by ngspice)",
              flush=True)
        for block, density in noise.items():
            held = (f", {at(frequency, currents[block], target) ** 0.5 * 1e12:.2f} pA/rtHz at isum"
                    if block in currents else "")
            print(f"  {SOURCE_NAMES[block]} at {label}: {at(frequency, density, target) ** 0.5:.2f} Hz/rtHz{held}",
                  flush=True)

    # sources
    sources = [{"source": SOURCE_NAMES[block], "kind": "oscillator", "frequency_hz": frequency,
                "density": oscillator_phase(frequency, density)} for block, density in noise.items()]
    for source in sources:
        if not np.all(np.isfinite(source["density"])) or np.any(source["density"] <= 0):
            raise SimulationError(f"the {source['source']} source is not finite and positive at every frequency")
    np.savetxt(corner.directory / SPECTRA_FILE, np.column_stack([frequency, *noise.values()]),
               header="frequency (Hz), frequency noise (Hz^2/Hz) of " + ", ".join(SOURCE_NAMES[b] for b in noise) +
               f"; df/dvtail {tail_gain:.6e} Hz/V, df/dvbp {bias_gain:.6e} Hz/V, G {gain:.6e} A/V, "
               f"K_I {current_gain:.6e} Hz/A through the gains, {expected:.6e} Hz/A as Kvco / G")
    for name in NOISE_FILES.values():
        (corner.directory / name).unlink()
    print(f"chain noise took {cpu:.1f} s of CPU", flush=True)
    return sources


def chain_part(corner, lock):
    """The isum chain's noise at the lock point as oscillator sources, one for each block."""
    band, vctrl, kvco = int(lock["band"]), round(float(lock["vctrl"]), 4), float(lock["kvco"])
    if not 0 <= band < 16 or not kvco > 0:
        raise SimulationError(f"band {band} and Kvco {kvco:g} Hz/V make no lock point")
    return measured_chain_noise(corner, band, vctrl, kvco)
