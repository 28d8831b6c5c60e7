"""Loop noise sources"""

import math
import re
import resource
from collections import namedtuple
from pathlib import Path

import numpy as np

from bench.common import measure, spice_text, tracker
from bench.common.spice_run import SimulationError, run, run_deck, deck_path
from model.noise_budget import NoiseError, read_noise

REFERENCE_HZ = 250e6
DIVIDE = 16
OUTPUT_HZ = DIVIDE * REFERENCE_HZ
SWEEP = "dec 10 1k 10g"
FLICKER_SUFFIX = "_1overf"

# Hold the divider in reset for six edges of half, raise the reference ahead of the first feedback edge, and stop
# a little after that edge. The operating point leaves prog_div's reset flop and count undefined, and the reset
# flop and the five count flops need a rising edge of half each to clear them. A release after fewer edges gave a
# feedback edge from the leftover count. The first feedback edge then comes on the second edge of half after the
# release, 3.86 to 4.4 ns.
CLOCK_PERIOD = 1 / OUTPUT_HZ
RELEASE = 3.3e-9
REFERENCE_RISE = 3.75e-9
EDGE_STOP = 4.7e-9
EDGE_STEP = 1e-12
EDGE_LARGEST_STEP = 4e-12
STAGE_DELAY_LIMIT = 150e-12
RAILS = {"vdd", "0"}

NoiseSplit = namedtuple("NoiseSplit", "frequency_hz total flicker")
Device = namedtuple("Device", "name drain gate source bulk rest")
Instance = namedtuple("Instance", "name nets cell params")
NodeEdge = namedtuple("NodeEdge", "node time slew current window white sigma flicker_timing")

# Edge paths, each node as (instance, node, rising). The anchor is the node whose edge is found first, the others
# are found next to it in order. The reference path starts at the reference input itself, which is not counted.
FEEDBACK_PATH = (("xbuffer_div", "xb", True), ("xbuffer_div", "pd", False), ("xbuffer_div", "out", True),
                 ("xdiv2", "qb", False), ("xdiv2", "out", True),
                 ("xprog", "b0", False), ("xprog", "q0", True), ("xprog", "a1", False), ("xprog", "out", True),
                 ("xpfd", "dn_y", False), ("xpfd", "dn_t", False), ("xpfd", "dn", True))
FEEDBACK_ANCHOR = 8
REFERENCE_PATH = ((None, "ref", True), ("xpfd", "up_y", False), ("xpfd", "up_t", False), ("xpfd", "up", True))
CLOCK_PATH = (("xbuffer_clk", "xb", True), ("xbuffer_clk", "pd", False), ("xbuffer_clk", "out", True))


# Flicker from the per-device noise

def read_flicker(path):
    """Frequency (Hz) and the flicker power density (V^2/Hz at the output) summed over every device, from the
    ASCII raw file of a .noise spectrum plot written with per-device contributions.

    The contributions are amplitude densities, one vector a noise generator of a device, and those whose names end
    in _1overf are the flicker generators.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseError(f"{path}: cannot read the noise plot ({error})") from error

    # read the header
    header = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: not an ASCII raw file with variables and values") from None
    names = []
    for line in lines[start:values_at]:
        fields = line.split()
        if len(fields) < 2:
            raise NoiseError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    if len(names) != count or count < 2 or names[0] != "frequency":
        raise NoiseError(f"{path}: {len(names)} variables against {count}, frequency first")

    # read the values
    numbers = []
    for line in lines[values_at + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise NoiseError(f"{path}: {line.strip()!r} is not a value") from None
    if len(numbers) != count * points or points < 2:
        raise NoiseError(f"{path}: {len(numbers)} values against {count} variables at {points} points")
    table = np.reshape(numbers, (points, count))
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: the noise plot holds values that are not finite")
    flicker = [index for index, name in enumerate(names) if name.endswith(FLICKER_SUFFIX)]
    if not flicker:
        raise NoiseError(f"{path}: no flicker generator among the {count} vectors")
    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequency must be positive and increase")
    return frequency, np.sum(table[:, flicker] ** 2, axis=1)


def noise_split(spectrum_path, plot_path):
    """The output power density and its flicker part from one .noise run."""
    total = read_noise(spectrum_path)
    frequency, flicker = read_flicker(plot_path)
    if frequency.size != total.frequency_hz.size or not np.allclose(frequency, total.frequency_hz, rtol=1e-6):
        raise NoiseError(f"{plot_path}: its frequencies differ from those of {spectrum_path}")
    power = total.density ** 2
    if np.any(power <= 0):
        raise NoiseError(f"{spectrum_path}: the noise is zero at some frequency")
    if np.any(flicker > power * (1 + 1e-6)):
        raise NoiseError(f"{plot_path}: the flicker part exceeds the total noise")
    return NoiseSplit(frequency, power, np.minimum(flicker, power))


def flicker_corner(split):
    """The frequency at which the flicker part falls to the white part, or None when it is below at every point."""
    white = split.total - split.flicker
    above = split.flicker >= white
    if not above[0]:
        return None
    if np.all(above):
        return float(split.frequency_hz[-1])
    last = int(np.nonzero(~above)[0][0])
    ratio = np.log(split.flicker[last - 1:last + 1] / white[last - 1:last + 1])
    log_frequency = np.log(split.frequency_hz[last - 1:last + 1])
    return float(np.exp(log_frequency[0] - ratio[0] * np.diff(log_frequency)[0] / np.diff(ratio)[0]))


# Pump gated by the reset overlap

def gated_pump(on, off, duty):
    """The pump's current density in lock, with both sources on for a fraction duty of every reference period.

    The white part of the on state is weighted by duty and its flicker part by duty squared, because a slow noise
    gated at duty keeps duty of its amplitude. The off state is weighted by 1 - duty.
    """
    duty = float(duty)
    if not 0 < duty < 1:
        raise NoiseError(f"the pump duty {duty:g} must lie between 0 and 1")
    if on.frequency_hz.size != off.frequency_hz.size or not np.allclose(on.frequency_hz, off.frequency_hz, rtol=1e-6):
        raise NoiseError("the on and off states were run at different frequencies")
    white = on.total - on.flicker
    return duty * white + duty ** 2 * on.flicker + (1 - duty) * off.total


# Edge timing from device noise

def node_jitter(white_density, current, window):
    """The rms time error of one edge from a white current noise (A^2/Hz, one-sided) on the node over window
    seconds, against the net current that charges the node at its crossing.

    The noise charge over the window has a variance of white_density * window / 2, and it moves the crossing by
    that charge over the current. This is the rms noise voltage on the node's capacitance over its slew rate.
    """
    white_density, current, window = float(white_density), float(current), float(window)
    if not white_density >= 0 or not window > 0 or current == 0 or not math.isfinite(current):
        raise NoiseError(f"node jitter needs a white density of 0 or more, a positive window and a current, got "
                         f"{white_density:g} A^2/Hz, {window:g} s and {current:g} A")
    return math.sqrt(white_density * window / 2) / abs(current)


def edge_phase(frequency_hz, edge_hz, sigma, flicker_timing=0.0):
    """The phase density (rad^2/Hz) at a clock of edge_hz whose edges carry a white jitter sigma (s) and a slow
    timing noise flicker_timing (s^2/Hz). The white part is spread over 0 to edge_hz / 2 and is given flat above."""
    frequency = np.asarray(frequency_hz, dtype=float)
    timing = sigma ** 2 / (edge_hz / 2) + np.broadcast_to(np.asarray(flicker_timing, dtype=float), frequency.shape)
    return (2 * math.pi * edge_hz) ** 2 * timing


def crossing(time, value, threshold, rising, after=None, before=None):
    """(time, slope) of the first crossing after after, or of the last before before, in the given direction."""
    time, value = measure.checked_waveform(time, value)
    edges = measure.rising_edges(time, value, threshold) if rising else measure.falling_edges(time, value, threshold)
    if after is not None:
        edges = edges[edges > after]
        if not edges.size:
            raise measure.WaveformError(f"no {'rising' if rising else 'falling'} crossing after {after * 1e9:.4f} ns")
        moment = edges[0]
    else:
        edges = edges[edges < before]
        if not edges.size:
            raise measure.WaveformError(f"no {'rising' if rising else 'falling'} crossing before {before * 1e9:.4f} ns")
        moment = edges[-1]
    index = int(np.clip(np.searchsorted(time, moment), 1, time.size - 1))
    slope = (value[index] - value[index - 1]) / (time[index] - time[index - 1])
    return float(moment), float(slope)


def path_crossings(time, waves, path, anchor, after, threshold):
    """The crossing time and slope of every node of a path, the anchor's first after after and the others in
    order next to it. A stage that takes longer than STAGE_DELAY_LIMIT fails, since its edge is another one."""
    found = {anchor: crossing(time, waves[anchor], threshold, path[anchor][2], after=after)}
    for index in range(anchor + 1, len(path)):
        found[index] = crossing(time, waves[index], threshold, path[index][2], after=found[index - 1][0])
    for index in range(anchor - 1, -1, -1):
        found[index] = crossing(time, waves[index], threshold, path[index][2], before=found[index + 1][0])
    moments = [found[index][0] for index in range(len(path))]
    for index, delay in enumerate(np.diff(moments)):
        if delay > STAGE_DELAY_LIMIT:
            raise measure.WaveformError(f"{path[index + 1][1]} of {path[index + 1][0]} crosses "
                                        f"{delay * 1e12:.1f} ps after the stage before it")
    return [found[index] for index in range(len(path))]


def channel_current(reported, node_volts, other_volts):
    """The current into a node through a channel from its other end.

    The OSDI device gives its channel current with the sign of its type, whichever end acts as its drain, so the
    magnitude is taken and the current flows from the higher end to the lower.
    """
    return abs(reported) * float(np.sign(other_volts - node_volts))


def largest(contributions):
    """(name, value) of the largest of {name: value}."""
    if not contributions:
        raise NoiseError("no contributions to compare")
    name = max(contributions, key=lambda key: contributions[key])
    return name, contributions[name]


# Netlist reading

def subckt_devices(text, cell):
    """Ports, default parameters and transistors of one subcircuit."""
    _, subcircuits = spice_text.split_subcircuits(text)
    if cell not in subcircuits:
        raise SimulationError(f"no subcircuit {cell} in the cells")
    lines = subcircuits[cell].splitlines()
    words = lines[0].split()
    ports = [word.lower() for word in words[2:] if "=" not in word]
    params = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
    devices = []
    for line in lines[1:]:
        if not line[:1] in ("N", "n"):
            continue
        fields = line.split("$")[0].split()
        if len(fields) < 6:
            raise SimulationError(f"garbled transistor line in {cell}: {line!r}")
        name, drain, gate, source, bulk = (field.lower() for field in fields[:5])
        devices.append(Device(name, drain, gate, source, bulk, " ".join(fields[5:])))
    return ports, params, devices


def deck_instances(text):
    """{instance: Instance} of the X lines of a deck."""
    instances = {}
    for line in spice_text.logical_lines(text):
        if not line[:1] in ("X", "x"):
            continue
        words = line.split()
        nets = [word.lower() for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        instances[words[0].lower()] = Instance(words[0].lower(), nets[:-1], nets[-1], params)
    return instances


def channel_group(devices, node, stops):
    """The transistors connected to node through their channels, stopping at the rails and at the nets in stops."""
    group, frontier, seen = [], [node], {node}
    while frontier:
        net = frontier.pop()
        for device in devices:
            if device in group or net not in (device.drain, device.source):
                continue
            group.append(device)
            other = device.source if net == device.drain else device.drain
            if other not in seen and other not in stops:
                seen.add(other)
                frontier.append(other)
    return group


class Block:
    """One instance of the edge deck with its transistors, nets named as ngspice names them at the top."""

    def __init__(self, instance, cells_text):
        ports, defaults, self.devices = subckt_devices(cells_text, instance.cell)
        if len(ports) != len(instance.nets):
            raise SimulationError(f"{instance.name} has {len(instance.nets)} nets against {len(ports)} ports")
        self.name = instance.name
        self.ports = dict(zip(ports, instance.nets))
        self.params = {**defaults, **instance.params}
        self.rails = {port for port, net in self.ports.items() if net in RAILS}

    def net(self, local):
        top = self.ports.get(local)
        if top is not None:
            return top
        return f"{self.name}.{local}"

    def vector(self, local):
        net = self.net(local)
        return "0" if net == "0" else f"v({net})"

    def current(self, device):
        return f"@n.{self.name}.{device.name}[ids]"

    def copy_parameters(self, device):
        """The device's parameters with the subcircuit's own parameters written in as numbers."""
        text = device.rest
        for name, value in self.params.items():
            text = re.sub(rf"(?<![A-Za-z0-9_]){re.escape(name)}(?![A-Za-z0-9_])", value, text)
        return text


# Runs

def main(corner, point, parameters):
    """The loop's noise sources at the N = 16 lock point of a corner: pump, filter, divider and detector, and the
    clock buffer."""
    overlap = parameters.get("pfd_overlap_s")
    if overlap is None or not overlap > 0:
        raise NoiseError(f"the blocks parameters give no positive pfd_overlap_s ({overlap!r})")
    figures = {"band": int(point["band"]), "trim": int(point["trim"]), "vctrl_v": float(f"{point['vctrl']:.6f}"),
               "overlap_s": float(overlap)}
    return loop_noise_sources(corner, figures)


def noise_control(output, source, plot, name):
    return [f"noise {output} {source} {SWEEP} 1", f"setplot {plot}", f"wrdata {name}_spectrum.txt onoise_spectrum",
            "set filetype=ascii", f"write {name}_plot.raw"]


def pump_states(corner, figures):
    """The pump's output current noise with UP and DN both on and both off, at the lock vctrl and trim."""
    params = {"vhold_v": f"{figures['vctrl_v']:.6f}",
              **{f"trim_level{bit}": (figures["trim"] >> bit) & 1 for bit in range(4)}}
    control = []
    for index, (state, level) in enumerate((("on", 1), ("off", 0))):
        control += [f"alterparam up_level={level}", f"alterparam dn_level={level}", "reset", "op",
                    f"echo pump_state {state} $&i(Vhold)"]
        control += noise_control("v(sense)", "Vhold", f"noise{2 * index + 1}", f"pump_noise_{state}")
    log, _, cpu = run_deck(corner, "pump_noise", "pump_noise.sp", "\n".join(control), params=params, solver="sparse")
    net = measure_echoes(log, "pump_state", ("on", "off"))
    states = {state: noise_split(corner.directory / f"pump_noise_{state}_spectrum.txt",
                                 corner.directory / f"pump_noise_{state}_plot.raw") for state in ("on", "off")}
    return states, net, cpu


def measure_echoes(log, tag, labels):
    values = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == [tag]:
            if len(fields) != 3:
                raise SimulationError(f"garbled '{tag}' line in the ngspice log: {line!r}")
            try:
                values[fields[1]] = float(fields[2])
            except ValueError:
                raise SimulationError(f"garbled '{tag}' line in the ngspice log: {line!r}") from None
    if sorted(values) != sorted(labels):
        raise SimulationError(f"the ngspice log gives '{tag}' for {sorted(values)}, not {sorted(labels)}")
    return values


def filter_spectrum(corner, figures):
    """The noise voltage density at vctrl (V^2/Hz) of the filter, the force switched off and the vtoi input."""
    control = [*tracker.released_lines(), "reset", "op", *noise_control("v(vctrl)", "Vhold", "noise1", "filter_noise")]
    log, _, cpu = run_deck(corner, "filter_noise", "filter_noise.sp", "\n".join(control),
                           params={"vhold_v": f"{figures['vctrl_v']:.6f}"}, solver="sparse")
    tracker.checked_zero(log, "filter_noise")
    return noise_split(corner.directory / "filter_noise_spectrum.txt", corner.directory / "filter_noise_plot.raw"), cpu


def ring_bias(corner, figures):
    """vtail and vbp of the replica bias at the lock band and vctrl."""
    params = {"vctl": f"{figures['vctrl_v']:.6f}",
              **{f"band_level{bit}": (figures["band"] >> bit) & 1 for bit in range(4)}}
    control = [*tracker.released_lines(), "reset", "op", "echo ring_bias tail $&v(vtail)",
               "echo ring_bias load $&v(vbp)"]
    log, _, cpu = run_deck(corner, "edge_bias", "edge_bias.sp", "\n".join(control), params=params, solver="sparse")
    tracker.checked_zero(log, "edge_bias")
    bias = measure_echoes(log, "ring_bias", ("tail", "load"))
    if not all(0 < value < corner.vdd for value in bias.values()):
        raise SimulationError(f"ring bias {bias} lies outside the supply")
    return bias, cpu


def edge_paths(corner):
    """The three edge paths as lists of (Block or None, local node, rising) with the deck's blocks."""
    cells = "\n".join(spice_text.spice_files(corner.netlist).values())
    instances = deck_instances(deck_path("edge_noise.sp").read_text())
    blocks = {name: Block(instances[name], cells) for name in ("xbuffer_clk", "xbuffer_div", "xdiv2", "xprog", "xpfd")}
    return {label: [(blocks[name] if name else None, node, rising) for name, node, rising in path]
            for label, path in (("feedback", FEEDBACK_PATH), ("reference", REFERENCE_PATH), ("clock", CLOCK_PATH))}


def node_groups(paths):
    """{(block, node): (channel group, direct devices)} for every counted node of the paths."""
    groups = {}
    for path in paths.values():
        for block, node, _ in path:
            if block is None:
                continue
            stops = {local for other, local, _ in path if other is block and local != node} | block.rails
            group = channel_group(block.devices, node, stops)
            direct = [device for device in group if node in (device.drain, device.source)]
            if not direct:
                raise SimulationError(f"no transistor drives {node} in {block.name}")
            groups[(block.name, node)] = (block, group, direct)
    return groups


def edge_transient(corner, figures, bias, paths, groups):
    """One transient from the operating point past the first feedback edge, with every net and drain current that
    the groups need saved."""
    vectors = {}
    for path in paths.values():
        for block, node, _ in path:
            vectors[f"node {block.name if block else ''} {node}"] = block.vector(node) if block else f"v({node})"
    for block, group, direct in groups.values():
        for device in group:
            for terminal in ("drain", "gate", "source", "bulk"):
                vector = block.vector(getattr(device, terminal))
                if vector != "0":
                    vectors[vector] = vector
        for device in direct:
            vectors[block.current(device)] = block.current(device)
    names = list(dict.fromkeys(vectors.values()))
    params = {"vtail_level": f"{bias['tail']:.6f}", "vbp_level": f"{bias['load']:.6f}",
              "vhold_v": f"{figures['vctrl_v']:.6f}", "period": f"{CLOCK_PERIOD:.6e}", "release": f"{RELEASE:.4e}",
              "ref_rise": f"{REFERENCE_RISE:.4e}", **{f"trim_level{bit}": (figures["trim"] >> bit) & 1 for bit in range(4)}}
    control = [f"save {' '.join(names)}", f"tran {EDGE_STEP:.2e} {EDGE_STOP:.4e} 0 {EDGE_LARGEST_STEP:.2e}",
               f"wrdata edge_noise.txt {' '.join(names)}"]
    _, statistics, cpu = run_deck(corner, "edge_noise", "edge_noise.sp", "\n".join(control), params=params)
    time, columns = measure.load_columns(corner.directory / "edge_noise.txt", names)
    return time, columns, statistics, cpu


def bias_at(time, columns, moment):
    return lambda vector: 0.0 if vector == "0" else float(np.interp(moment, time, columns[vector]))


def device_noise(corner, edges):
    """Drain current noise of every transistor of each node's group, each copied alone at the terminal voltages
    that it has at the node's crossing. Returns {node: NoiseSplit} of each group's sum."""
    body, control = [], []
    for number, (key, (block, group, at)) in enumerate(edges.items()):
        previous = "0"
        for index, device in enumerate(group):
            tag = f"{number}_{index}"
            nets = []
            for terminal in ("drain", "gate", "source", "bulk"):
                volts = at(block.vector(getattr(device, terminal)))
                body.append(f"V{terminal[0]}_{tag} {terminal[0]}_{tag} 0 dc {volts:.6f} ac 1")
                nets.append(f"{terminal[0]}_{tag}")
            body.append(f"Ncopy_{tag} {' '.join(nets)} {block.copy_parameters(device)}")
            body.append(f"Hsum_{tag} sum_{tag} {previous} Vd_{tag} 1")
            previous = f"sum_{tag}"
        control += noise_control(f"v({previous})", f"Vg_{number}_0", f"noise{2 * number + 1}", f"edge_device_{number}")
    title = "transistors of the edge paths at their crossings"
    _, _, cpu = run(corner, "edge_devices", title, "\n".join(body), "op\n" + "\n".join(control), solver="sparse",
                    levels=())
    splits = {key: noise_split(corner.directory / f"edge_device_{number}_spectrum.txt",
                               corner.directory / f"edge_device_{number}_plot.raw")
              for number, key in enumerate(edges)}
    return splits, cpu


def edge_timing(corner, figures):
    """Per-edge timing of every counted node of the three paths, from a transient and the device noise."""
    bias, bias_cpu = ring_bias(corner, figures)
    paths = edge_paths(corner)
    groups = node_groups(paths)
    time, columns, statistics, transient_cpu = edge_transient(corner, figures, bias, paths, groups)
    print(f"edge transient: {statistics.steps} steps, ring bias vtail {bias['tail']:.4f} V, vbp {bias['load']:.4f} V",
          flush=True)

    # find each path's crossings
    threshold = corner.vdd / 2
    anchors = {"feedback": (FEEDBACK_ANCHOR, RELEASE), "reference": (0, REFERENCE_RISE),
               "clock": (len(CLOCK_PATH) - 1, EDGE_STOP - 1.5 * CLOCK_PERIOD)}
    crossings = {}
    for label, path in paths.items():
        waves = [columns[block.vector(node) if block else f"v({node})"] for block, node, _ in path]
        anchor, after = anchors[label]
        for (block, node, _), found in zip(path, path_crossings(time, waves, path, anchor, after, threshold)):
            if block is not None:
                crossings[(block.name, node)] = found

    # bias each group at its crossing
    edges = {key: (block, group, bias_at(time, columns, crossings[key][0]))
             for key, (block, group, _) in groups.items()}
    splits, device_cpu = device_noise(corner, edges)

    # time each node
    results = {}
    for key, (block, group, direct) in groups.items():
        moment, slew = crossings[key]
        at = edges[key][2]
        node = key[1]
        current = sum(channel_current(at(block.current(device)), at(block.vector(node)),
                                      at(block.vector(device.source if device.drain == node else device.drain)))
                      for device in direct)
        if current * slew <= 0:
            raise measure.WaveformError(f"{node} of {block.name} slews at {slew:.3g} V/s against a net drain current "
                                        f"of {current:.3g} A")
        window = threshold / abs(slew)
        split = splits[key]
        white = float(np.median(split.total - split.flicker))
        sigma = node_jitter(white, current, window)
        results[key] = NodeEdge(node, moment, slew, current, window, white, sigma,
                                split.flicker * window ** 2 / current ** 2)
    return splits[next(iter(splits))].frequency_hz, results, bias_cpu + transient_cpu + device_cpu


def loop_noise_sources(corner, figures):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    duty = figures["overlap_s"] * REFERENCE_HZ

    # pump in its two states
    states, net, _ = pump_states(corner, figures)
    pump = gated_pump(states["on"], states["off"], duty)
    frequency = states["on"].frequency_hz
    on = states["on"]
    corner_hz = flicker_corner(on)
    print(f"pump on: net {net['on'] * 1e9:+.3f} nA, white {np.interp(1e6, frequency, on.total - on.flicker):.4g} "
          f"A^2/Hz, flicker corner {corner_hz / 1e3 if corner_hz else 0:.1f} kHz; off: "
          f"{np.interp(1e6, frequency, states['off'].total):.4g} A^2/Hz at 1 MHz", flush=True)
    print(f"pump gated by the {figures['overlap_s'] * 1e12:.2f} ps overlap, duty {duty:.5f}: white times duty, "
          f"flicker times duty squared", flush=True)
    sources = [source("pump", "pump", frequency, pump)]

    # filter and force
    vctrl, _ = filter_spectrum(corner, figures)
    sources.append(source("loop filter and force", "vctrl", vctrl.frequency_hz, vctrl.total))

    # feedback, reference and clock edges
    edge_frequency, nodes, _ = edge_timing(corner, figures)
    for key, edge in nodes.items():
        print(f"{key[0]} {edge.node}: {edge.slew / 1e9:+8.2f} V/ns, net current {edge.current * 1e6:+8.2f} uA, "
              f"window {edge.window * 1e12:5.2f} ps, white {edge.white:.3g} A^2/Hz, "
              f"{edge.sigma * 1e15:7.3f} fs an edge", flush=True)
    detector = [key for key in nodes if key[0] != "xbuffer_clk"]
    clock = [key for key in nodes if key[0] == "xbuffer_clk"]
    name, _ = largest({f"{key[0]} {key[1]}": nodes[key].sigma for key in detector})
    detector_sigma = math.sqrt(sum(nodes[key].sigma ** 2 for key in detector))
    clock_sigma = math.sqrt(sum(nodes[key].sigma ** 2 for key in clock))
    detector_flicker = sum(nodes[key].flicker_timing for key in detector)
    clock_flicker = sum(nodes[key].flicker_timing for key in clock)
    sources.append(source("divider and detector", "input", edge_frequency,
                          edge_phase(edge_frequency, REFERENCE_HZ, detector_sigma, detector_flicker)))
    sources.append(source("clock buffer", "output", edge_frequency,
                          edge_phase(edge_frequency, OUTPUT_HZ, clock_sigma, clock_flicker)))

    # report
    for entry in sources:
        density = float(np.interp(1e6, entry["frequency_hz"], entry["density"]))
        unit = {"pump": "A^2/Hz", "vctrl": "V^2/Hz"}.get(entry["kind"], "rad^2/Hz")
        jitter = {"divider and detector": detector_sigma, "clock buffer": clock_sigma}.get(entry["source"])
        edge = f", {jitter * 1e15:.3f} fs rms an edge" if jitter is not None else ""
        print(f"noise source {entry['source']} ({entry['kind']}): {density:.4g} {unit} at 1 MHz{edge}", flush=True)
    print(f"largest edge contribution at the detector: {name}", flush=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"loop noise: {after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime:.1f} s of CPU", flush=True)
    return sources


def source(name, kind, frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size != density.size or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise NoiseError(f"the {name} source has densities that are not finite and positive")
    if frequency[0] > 1e3 or frequency[-1] < 1e9 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"the {name} source must run upwards from 1 kHz to 1 GHz")
    return {"source": name, "kind": kind, "frequency_hz": frequency.tolist(), "density": density.tolist()}

