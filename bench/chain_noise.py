"""isum chain noise"""

import math
import re

import numpy as np

import result_store
from spice_run import BENCH, SimulationError, run

DECK = "chain_noise.sp"
CHAIN_BLOCKS = ("xbias", "xvtoi", "xband")
REPLICA = "xreplica"
RING = "xring"
SOURCE_NAMES = {"xbias": "bias_gen", "xvtoi": "vtoi", "xband": "band_dac", "xreplica": "replica_bias"}
START_HZ, STOP_HZ, PER_DECADE = 1e3, 1e9, 10
STEP_V = 1e-3
REPORT_HZ = (100e3, 1e6)
OPERATING_POINT_FILE = "chain_op.raw"
OPERATING_POINT_PLOT = "Operating Point"
NOISE_PLOT = "Noise Spectral Density Curves"
NOISE_FILES = {"isum": "chain_isum.raw", "vtail": "chain_vtail.raw", "vbp": "chain_vbp.raw"}
SPECTRA_FILE = "chain_noise.txt"

# The named blocks and the ring must carry the whole output noise of every run to this fraction, or a device
# was missed in the grouping.
COVERAGE_TOLERANCE = 0.01

# The chain's current reaches the replica through an ideal copy, so the chain's share at vtail or vbp referred
# back through the transfer must give its share at isum again.
REFERRAL_TOLERANCE = 0.01

# Tighten the tolerances, because a 1 mV step of vctrl moves isum by 0.2 %, only twice the default reltol. At
# these tolerances the operating point failed from a cold start at ff_cold, so the tight run starts from a
# nodeset of every node, which a run at the default tolerances gives.
TIGHT_OPTIONS = "option reltol=1e-6 vntol=1e-9 abstol=1e-12"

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

def nodeset_lines(names, data):
    """A .nodeset line for every circuit node of an operating point, leaving out the devices' own nodes."""
    lines = [f".nodeset {name}={data[position][0]:.9g}" for position, name in enumerate(names)
             if name.startswith("v(") and "#" not in name]
    if not lines:
        raise SimulationError("the operating point holds no node voltages")
    return lines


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
    for line in result_store.logical_lines(library[subcircuit])[1:-1]:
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
    for path, text in {**result_store.spice_files(corner.netlist), **result_store.spice_files(BENCH / DECK)}.items():
        library.update(result_store.split_subcircuits(text)[1])
    top = result_store.split_subcircuits((BENCH / DECK).read_text())[0]
    cells = dict(instance_line(line) for line in result_store.logical_lines(top) if line[:1] in ("X", "x"))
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


def larger(first, second):
    """The larger of two spectra at each frequency, and a mask of where the second is larger."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.shape != second.shape:
        raise SimulationError(f"spectra of {first.size} and {second.size} points")
    wins = second > first
    return np.where(wins, second, first), wins


def oscillator_phase(frequency, current_density, current_gain):
    """S_phi (rad^2/Hz) of a current noise density (A^2/Hz) through the frequency gain K_I (Hz/A)."""
    frequency = np.asarray(frequency, dtype=float)
    return current_gain ** 2 * np.asarray(current_density, dtype=float) / frequency ** 2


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


# the part

def control(vctrl):
    low, high = vctrl - STEP_V, vctrl + STEP_V
    sweep = f"dec {PER_DECADE} {START_HZ:g} {STOP_HZ:g} 1"
    return "\n".join([
        TIGHT_OPTIONS,
        f"dc vctl {low:.6f} {high:.6f} {STEP_V:.6f}",
        "let isum_v = v(isum)[1]",
        "let isum_a = i(vsense)[1]",
        f"let gain = (i(vsense)[2] - i(vsense)[0]) / {2 * STEP_V:g}",
        "let vtail_v = v(vtail)[1]",
        "let vbp_v = v(vbp)[1]",
        "let tail_gain = (v(vtail)[2] - v(vtail)[0]) / (i(vsense)[2] - i(vsense)[0])",
        "let vbp_gain = (v(vbp)[2] - v(vbp)[0]) / (i(vsense)[2] - i(vsense)[0])",
        "echo chain_point isum_v=$&isum_v isum_a=$&isum_a gain=$&gain vtail=$&vtail_v vbp=$&vbp_v "
        "tail_gain=$&tail_gain vbp_gain=$&vbp_gain",
        "set filetype=ascii",
        f"noise v(isum_sense) vctl {sweep}",
        "setplot noise1",
        f"write {NOISE_FILES['isum']}",
        f"noise v(vtail) iprobe {sweep}",
        "setplot noise3",
        f"write {NOISE_FILES['vtail']}",
        f"noise v(vbp) iprobe {sweep}",
        "setplot noise5",
        f"write {NOISE_FILES['vbp']}"])


def measured_chain_noise(corner, band, vctrl, kvco):
    devices = block_devices(corner, (*CHAIN_BLOCKS, REPLICA, RING))
    params = {"vctl": vctrl, **{f"band_bit{bit}": (band >> bit) & 1 for bit in range(4)}}
    title = (BENCH / DECK).read_text().splitlines()[0].lstrip("* ").strip()
    setting = {"extra": (BENCH / DECK,), "solver": "sparse", "params": params, "levels": ()}

    # operating point at the default tolerances, then the tight run from it
    _, _, cpu = run(corner, "chain_noise_op", title, "", "\n".join(["op", "set filetype=ascii",
                                                                    f"write {OPERATING_POINT_FILE}"]), **setting)
    body = "\n".join(nodeset_lines(*read_raw(corner.directory / OPERATING_POINT_FILE, OPERATING_POINT_PLOT)))
    log, _, seconds = run(corner, "chain_noise", title, body, control(vctrl), **setting)
    cpu += seconds
    point = echoed(log, "chain_point")
    gain = point["gain"]
    if not point["isum_a"] > 0 or not gain > 0:
        raise SimulationError(f"isum {point['isum_a']:g} A and its gain {gain:g} A/V must be positive")
    current_gain = kvco / gain
    print(f"chain at band {band}, vctrl {vctrl:.4f} V: isum {point['isum_a'] * 1e6:.2f} uA at {point['isum_v']:.4f} V, "
          f"vtail {point['vtail']:.4f} V, vbp {point['vbp']:.4f} V", flush=True)
    print(f"chain gain G {gain * 1e6:.3f} uA/V, K_I {current_gain * 1e-12:.4f} MHz/uA from Kvco "
          f"{kvco / 1e9:.3f} GHz/V; d vtail / d isum {point['tail_gain'] / 1e3:.3f} kOhm, "
          f"d vbp / d isum {point['vbp_gain'] / 1e3:.3f} kOhm", flush=True)

    # chain into the held isum
    runs = {node: checked_run(*read_raw(corner.directory / name, NOISE_PLOT), devices) for node, name in NOISE_FILES.items()}
    frequency, output, vctrl_referred, shares = runs["isum"]
    currents = {block: shares[block] for block in CHAIN_BLOCKS}

    # replica_bias at vtail and vbp, referred to isum
    through = {}
    for node in ("vtail", "vbp"):
        node_frequency, node_output, node_input, node_shares = runs[node]
        if not np.allclose(node_frequency, frequency, rtol=1e-9):
            raise SimulationError(f"the {node} run has other frequencies than the isum run")
        through[node] = referred(node_shares[REPLICA], node_output, node_input)
        chain = referred(sum(node_shares[block] for block in CHAIN_BLOCKS), node_output, node_input)
        error = np.max(np.abs(chain / sum(currents.values()) - 1))
        if error > REFERRAL_TOLERANCE:
            raise SimulationError(f"the chain's noise referred back from {node} is off its isum share by "
                                  f"{100 * error:.2f} %")
    currents[REPLICA], vbp_larger = larger(through["vtail"], through["vbp"])
    tail, bias = (at(frequency, through[node], REPORT_HZ[1]) ** 0.5 * 1e12 for node in ("vtail", "vbp"))
    print(f"replica_bias referred to isum at 1 MHz: {tail:.2f} pA/rtHz through vtail, {bias:.2f} pA/rtHz through "
          f"vbp; the larger is taken at each frequency, which is vbp at {vbp_larger.sum()} of {frequency.size} "
          f"points", flush=True)

    # report against the held chain
    whole = sum(currents[block] for block in CHAIN_BLOCKS)
    for target in REPORT_HZ:
        label = f"{target / 1e6:g} MHz"
        print(f"at {label}: chain current noise {at(frequency, whole, target) ** 0.5 * 1e12:.2f} pA/rtHz, "
              f"{at(frequency, whole, target) ** 0.5 / gain * 1e9:.2f} nV/rtHz at vctrl through G "
              f"({at(frequency, vctrl_referred, target) ** 0.5 * 1e9:.2f} nV/rtHz input-referred by ngspice)",
              flush=True)
        for block, density in currents.items():
            print(f"  {SOURCE_NAMES[block]} at {label}: {at(frequency, density, target) ** 0.5 * 1e12:.2f} pA/rtHz "
                  f"at isum, {at(frequency, density, target) ** 0.5 * current_gain:.2f} Hz/rtHz", flush=True)

    # sources
    sources = [{"source": SOURCE_NAMES[block], "kind": "oscillator", "frequency_hz": frequency,
                "density": oscillator_phase(frequency, density, current_gain)} for block, density in currents.items()]
    for source in sources:
        if not np.all(np.isfinite(source["density"])) or np.any(source["density"] <= 0):
            raise SimulationError(f"the {source['source']} source is not finite and positive at every frequency")
    np.savetxt(corner.directory / SPECTRA_FILE,
               np.column_stack([frequency, *(currents[block] for block in currents)]),
               header="frequency (Hz), isum current noise (A^2/Hz) of " + ", ".join(SOURCE_NAMES[b] for b in currents) +
               f"; G {gain:.6e} A/V, K_I {current_gain:.6e} Hz/A")
    for name in (OPERATING_POINT_FILE, *NOISE_FILES.values()):
        (corner.directory / name).unlink()
    print(f"chain noise took {cpu:.1f} s of CPU", flush=True)
    return sources


def chain_part(corner, lock):
    """The isum chain's noise at the lock point as oscillator sources, one for each block."""
    band, vctrl, kvco = int(lock["band"]), round(float(lock["vctrl"]), 4), float(lock["kvco"])
    if not 0 <= band < 16 or not kvco > 0:
        raise SimulationError(f"band {band} and Kvco {kvco:g} Hz/V make no lock point")
    figures = {"band": band, "vctrl_v": vctrl, "kvco_hz_per_v": kvco}
    return result_store.remembered(corner, "chain_noise", (DECK,), figures,
                                   lambda: measured_chain_noise(corner, band, vctrl, kvco), files=(SPECTRA_FILE,))
