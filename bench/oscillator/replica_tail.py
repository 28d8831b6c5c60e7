"""Replica amplifier tail"""

import re
import resource

from bench.common import spice_text
from bench.common.measure import finite_number
from bench.common.spice_run import SimulationError, deck_path, failure_line, run
from bench.oscillator.oscillator import POINT_OPTIONS, RETRY_OPTIONS, band_lines, checked_zero, tracker_lines
from bench.pump.pump import seed_header

DECK = "replica_tail.sp"
SEEDS = range(1, 21)
REPLICA = "replica_bias"
INSTANCE = "xvco.xreplica"
TAIL_PREFIX = "namp_tail"
DIODE_PREFIX = "nbias_diode"
TAIL_SOURCE = "amp_tail"

# The tail counts as a current source only with its Vsd this far above its own Vdsat, at every corner, point
# and seed. Below it the tail's current moves with the pair's common-mode level.
SATURATION_MARGIN = 0.015

# Each run tries source stepping on the default solver first, which finds most points in a third of the
# iterations, and then gmin stepping on KLU, which run repeats on the default solver if KLU fails. KLU with
# source stepping missed most seeds at ss_cold, and a missed point costs about 15 s of CPU.
# The first attempt turns off ngspice's pseudo-transient fallback (optran, on by default), because it ran for
# about 120 s on a point that source stepping missed and then stopped on a time step too small. A zero optran
# step turns it off for the rest of that ngspice run. The first three flags are the defaults, which every
# reset restores anyway.
# Each attempt runs only the points that no attempt before it found, because the attempts miss different
# points. At ss_cold seed 18 the first attempt missed band 0 at both taps, which KLU found alone, while whole
# runs on KLU and on the default solver each missed a point. A fixed ladder of 50 source steps, the last
# attempt, found band 0 at the low tap in that run but missed band 15 at the high tap.
OPTRAN_OFF = "optran 1 1 1 0 0 0"
LADDER_OPTIONS = "option gminsteps=0 noopiter srcsteps=50 trtol=3"
ATTEMPTS = (("sparse", POINT_OPTIONS, (OPTRAN_OFF,)), ("klu", RETRY_OPTIONS, ()),
            ("sparse", LADDER_OPTIONS, (OPTRAN_OFF,)))

DEVICE_LINE = re.compile(r"^replica_tail_device (\d+) (tail|diode) (\S+) (\S+) (\S+)\s*$", re.M)
VSD_LINE = re.compile(r"^replica_tail_vsd (\d+) (\S+)\s*$", re.M)
END_LINE = re.compile(r"^replica_tail_point (\d+)\s*$", re.M)
START_LINE = re.compile(r"^replica_tail_start (\d+)\s*$", re.M)
TEMPERATURE_LINE = re.compile(r"^Doing analysis at TEMP = (\S+)", re.M)


def mirror_devices(cell_text):
    """({tail instance: fins}, {diode instance: fins}, length) of the replica_bias subcircuit's text.

    Every tail and diode instance must have the same length, so that the fins give the mirror ratio.
    """
    tails, diodes, lengths = {}, {}, set()
    for line in spice_text.logical_lines(cell_text):
        words = line.split("$")[0].split()
        if not words:
            continue
        name = words[0].lower()
        if not name.startswith((TAIL_PREFIX, DIODE_PREFIX)):
            continue
        settings = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "nfin" not in settings or "l" not in settings:
            raise SimulationError(f"{name} gives no fins or length")
        try:
            fins = int(settings["nfin"])
        except ValueError:
            raise SimulationError(f"{name} has nfin={settings['nfin']}, not a whole number") from None
        if fins <= 0:
            raise SimulationError(f"{name} has {fins} fins")
        (tails if name.startswith(TAIL_PREFIX) else diodes)[name] = fins
        lengths.add(settings["l"])
    if not tails or not diodes:
        raise SimulationError(f"{REPLICA} has {len(tails)} tail and {len(diodes)} bias diode instances, "
                              "one or more of each expected")
    if len(lengths) != 1:
        raise SimulationError(f"the tail and bias diode instances have lengths {sorted(lengths)}, one expected")
    return tails, diodes, lengths.pop()


def mirror_ratio(tails, diodes):
    """The tail's nominal current over the bias diode's, from their fins."""
    return sum(tails.values()) / sum(diodes.values())


def tail_point(vsd, devices, ratio):
    """(Vsd, Vdsat, current ratio) of the tail at one operating point.

    devices holds (role, name, drain current, Vdsat) for every tail and diode instance, currents as the
    model gives them, negative into a PMOS drain. The Vdsat is the largest of the tail's instances, and the
    ratio is the tail's current over the diode's, divided by the mirror's nominal ratio.
    """
    vsd = finite_number("the tail's Vsd", vsd, SimulationError)
    ratio = finite_number("the mirror ratio", ratio, SimulationError)
    if not ratio > 0:
        raise SimulationError(f"the mirror ratio {ratio:g} is not positive")
    currents = {"tail": 0.0, "diode": 0.0}
    saturation = []
    for role, name, current, vdsat in devices:
        current = finite_number(f"{name} drain current", current, SimulationError)
        vdsat = finite_number(f"{name} Vdsat", vdsat, SimulationError)
        if role not in currents:
            raise SimulationError(f"{name} has role {role!r}, tail or diode expected")
        if not current < 0:
            raise SimulationError(f"{name} carries {current:g} A into its drain, a PMOS source must carry a "
                                  "negative drain current")
        if not vdsat > 0:
            raise SimulationError(f"{name} has a Vdsat of {vdsat:g} V")
        currents[role] -= current
        if role == "tail":
            saturation.append(vdsat)
    if not saturation or currents["diode"] == 0:
        raise SimulationError("a point lacks its tail or its bias diode")
    return vsd, max(saturation), currents["tail"] / (ratio * currents["diode"])


def parsed_points(log, indices):
    """{index: (Vsd, [(role, name, current, Vdsat)])} of the points of indices that a run's log reports."""
    indices = list(indices)
    count = len(indices)
    ends = [int(index) for index in END_LINE.findall(log)]
    if ends != indices:
        raise SimulationError(f"{len(ends)} of {count} points reported their end")
    vsd = {}
    for index, value in VSD_LINE.findall(log):
        if int(index) in vsd:
            raise SimulationError(f"point {index} reports its Vsd twice")
        vsd[int(index)] = value
    devices = {index: [] for index in indices}
    for index, role, name, current, vdsat in DEVICE_LINE.findall(log):
        if int(index) not in devices:
            raise SimulationError(f"a device line names point {index}, which the run does not have")
        devices[int(index)].append((role, name, current, vdsat))
    if sorted(vsd) != sorted(indices):
        raise SimulationError(f"{len(vsd)} of {count} points report the tail's Vsd")
    return {index: (vsd[index], devices[index]) for index in indices}


def converged_segments(log, indices):
    """{index: log text} of the points of indices whose operating point one attempt's log holds.

    A point counts only between its own start and end lines and without an error line there. Nothing counts
    when the run stopped early or when its lines ahead of the first point report an error.
    """
    starts = {int(found.group(1)): found.end() for found in START_LINE.finditer(log)}
    first = min((found.start() for found in START_LINE.finditer(log)), default=len(log))
    if "run_complete" not in log or failure_line(log[:first]):
        return {}
    segments = {}
    for index in indices:
        if index not in starts:
            continue
        end = re.compile(rf"^replica_tail_point {index}\s*$", re.M).search(log, starts[index])
        if end and not failure_line(log[starts[index]:end.end()]):
            segments[index] = log[starts[index]:end.end()]
    return segments


def least_vsd(entries):
    """The entry with the least Vsd."""
    if not entries:
        raise SimulationError("no tail operating point was measured")
    return min(entries, key=lambda entry: entry["vsd"])


def worst_ratio(entries):
    """The entry whose current ratio lies furthest from 1."""
    if not entries:
        raise SimulationError("no tail operating point was measured")
    return max(entries, key=lambda entry: abs(entry["ratio"] - 1))


def least_headroom(entries):
    """The entry with the least Vsd above its Vdsat."""
    if not entries:
        raise SimulationError("no tail operating point was measured")
    return min(entries, key=lambda entry: entry["vsd"] - entry["vdsat"])


def saturated(entry, margin=SATURATION_MARGIN):
    return entry["vsd"] >= entry["vdsat"] + margin


def point_lines(index, band, vctrl, options, tails, diodes):
    """Control lines of one operating point, with the tail's Vsd and every tail and diode instance."""
    lines = [f"echo replica_tail_start {index}", f"alterparam vctl={vctrl:.6f}", *band_lines(band), "reset",
             options, "op",
             f"let vsd = v(vdd) - v({INSTANCE}.{TAIL_SOURCE})",
             f"echo replica_tail_vsd {index} $&vsd"]
    for role, names in (("tail", tails), ("diode", diodes)):
        for name in names:
            lines += [f"let current = @n.{INSTANCE}.{name}[ids]",
                      f"let saturation = @n.{INSTANCE}.{name}[vdssat]",
                      f"echo replica_tail_device {index} {role} {name} $&current $&saturation"]
    return lines + [f"echo replica_tail_point {index}"]


def attempt_lines(preamble, options, points, tails, diodes):
    """Control lines of one attempt at the points, each (index, band, vctrl), after the tracker's zero point."""
    return [*preamble, *tracker_lines(options)] + [line for index, band, vctrl in points
                                                   for line in point_lines(index, band, vctrl, options, tails, diodes)]


def check_temperature(log, temperature, count, name):
    """Fail unless every one of the count operating points ran at temperature."""
    used = [float(value) for value in TEMPERATURE_LINE.findall(log)]
    if len(used) < count:
        raise SimulationError(f"{name}: {len(used)} analyses report a temperature, {count} expected")
    if any(abs(value - temperature) > 0.01 for value in used):
        raise SimulationError(f"{name}: an operating point ran at {used[0]:g} C, not {temperature:g} C")


def seed_run(corner, points, tails, diodes, ratio, seed=None):
    """The tail at every point for one seed, or without mismatch, as a list of entries."""
    name = f"replica_tail_seed{seed}" if seed else "replica_tail_nominal"
    deck = deck_path(DECK)
    title = deck.read_text().splitlines()[0].lstrip("* ").strip()
    seeded = seed_header(corner, seed) if seed else corner
    params = {"mismatch": 1 if seed else 0}
    pending = list(range(len(points)))
    found, failures = {}, []
    for solver, options, preamble in ATTEMPTS:
        control = attempt_lines(preamble, options, [(index, *points[index]) for index in pending], tails, diodes)
        log_path = seeded.directory / f"{name}.log"
        log_path.unlink(missing_ok=True)
        try:
            log, _, _ = run(seeded, name, title, "", "\n".join(control), extra=(deck,), solver=solver, params=params,
                            levels=())
        except SimulationError as error:
            failures.append(str(error))
            log = log_path.read_text(errors="replace") if log_path.is_file() else ""
        segments = converged_segments(log, pending)
        if segments:
            checked_zero(log, name)
        for index, segment in segments.items():
            check_temperature(segment, corner.temperature, 1, name)
            found.update(parsed_points(segment, [index]))
        pending = [index for index in pending if index not in found]
        if not pending:
            break
        print(f"{name}: {len(pending)} of {len(points)} points without an operating point with {solver} and "
              f"'{options}'", flush=True)
    else:
        raise SimulationError(f"{name}: no operating point in any attempt at {len(pending)} of {len(points)} "
                              f"points: {'; '.join(failures)}")
    entries = []
    for index in range(len(points)):
        band, vctrl = points[index]
        vsd, vdsat, current_ratio = tail_point(*found[index], ratio)
        entries.append({"seed": seed, "band": band, "vctrl": vctrl, "vsd": vsd, "vdsat": vdsat,
                        "ratio": current_ratio})
    return entries


def label(entry):
    seed = f"seed {entry['seed']}" if entry["seed"] else "no mismatch"
    return f"{seed}, band {entry['band']}, {entry['vctrl']:.4f} V"


def tail_part(corner, taps):
    """The amplifier tail's Vsd, Vdsat and current against its bias diode at both band ends and the window's
    ends, without mismatch and for every seed, and a failure wherever the tail leaves saturation."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    library = {}
    for text in spice_text.spice_files(corner.netlist).values():
        library.update(spice_text.split_subcircuits(text)[1])
    if REPLICA not in library:
        raise SimulationError(f"the corner's cells define no {REPLICA}")
    tails, diodes, length = mirror_devices(library[REPLICA])
    ratio = mirror_ratio(tails, diodes)
    print(f"replica tail: {len(tails)} instances of {sum(tails.values())} fins against a bias diode of "
          f"{len(diodes)} instances of {sum(diodes.values())} fins at l={length}, mirror ratio {ratio:g}",
          flush=True)
    points = [(band, vctrl) for band in (0, 15) for vctrl in (taps[0], taps[-1])]

    # without mismatch, then every seed
    nominal = seed_run(corner, points, tails, diodes, ratio)
    for entry in nominal:
        print(f"replica tail at {label(entry)}: Vsd {entry['vsd'] * 1e3:.1f} mV, Vdsat {entry['vdsat'] * 1e3:.1f} mV, "
              f"current ratio {entry['ratio']:.4f}", flush=True)
    seeded = []
    for seed in SEEDS:
        entries = seed_run(corner, points, tails, diodes, ratio, seed)
        seeded += entries
        low, far = least_vsd(entries), worst_ratio(entries)
        print(f"seed {seed}: least Vsd {low['vsd'] * 1e3:.1f} mV (Vdsat {low['vdsat'] * 1e3:.1f} mV) at band "
              f"{low['band']}, {low['vctrl']:.4f} V; current ratio {far['ratio']:.4f} at band {far['band']}, "
              f"{far['vctrl']:.4f} V", flush=True)

    # report the worst
    everything = nominal + seeded
    low, far, tight = least_vsd(everything), worst_ratio(everything), least_headroom(everything)
    print(f"least tail Vsd at {label(low)}: {low['vsd'] * 1e3:.1f} mV, Vdsat {low['vdsat'] * 1e3:.1f} mV", flush=True)
    print(f"current ratio furthest from 1 at {label(far)}: {far['ratio']:.4f}", flush=True)
    print(f"least Vsd above Vdsat at {label(tight)}: {(tight['vsd'] - tight['vdsat']) * 1e3:.1f} mV", flush=True)
    print(f"replica_tail_vsd_mv = {low['vsd'] * 1e3:.2f}")
    print(f"replica_tail_current_ratio = {far['ratio']:.4f}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    print(f"replica_tail_cpu_s = {cpu:.1f}")
    if not saturated(tight):
        raise SimulationError(f"the replica amplifier's tail leaves saturation at {label(tight)}: Vsd "
                              f"{tight['vsd'] * 1e3:.1f} mV against a Vdsat of {tight['vdsat'] * 1e3:.1f} mV and "
                              f"a margin of {SATURATION_MARGIN * 1e3:.0f} mV")
    return {"nominal": nominal, "seeded": seeded, "least_vsd": low, "worst_ratio": far, "cpu_s": cpu}
