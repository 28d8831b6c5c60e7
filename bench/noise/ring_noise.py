"""Ring phase noise"""

import math
import re
import sys
from collections import namedtuple

import numpy as np

from bench.common import measure, spice_text
from bench.common.merge_parallel import merge_cells
from bench.common.spice_run import ROOT, SimulationError
from bench.common.spice_run import run_deck as run_plain_deck
from bench.oscillator.oscillator import RETRY_OPTIONS, POINT_KICK, band_lines, run_deck, tracker_lines
from model import noise_budget


KICK_DECK = "ring_kicks.sp"
NOISE_DECK = "ring_cell_noise.sp"
DIVIDE = 16
REFERENCE_HZ = 250e6
STAGES = 4

# Kicked nodes and the pins of stage 1 in the oscillator deck
OUTP = "xvco.xring.s1p"
TAIL = "xvco.xring.xstage1.tail"
PINS = {"inp": "clkp", "inn": "clkn", "outp": OUTP, "outn": "xvco.xring.s1n", "vtail": "xvco.vtail",
        "vbp": "xvco.vbp", "vdd": "vdd", "tail": TAIL}

# Run lengths and steps
# The kick run takes exactly 200 steps a period of the first run, so that every period meets the same grid.
# Off the grid, the crossings move by about 10 fs from one period to the next as the grid slips under them.
STEPS_PER_PERIOD = 200
SETTLE_PERIODS = 20
PERIOD_EDGES = 5
END_PERIODS = 0.5

# Newton's default reltol of 1e-3 leaves the periods scattered by about 4 fs rms in a run without kicks, and
# 1e-5 by under 1 fs for about a seventh more iterations.
KICK_OPTIONS = RETRY_OPTIONS + " reltol=1e-5"

# Kicks
# Each kick is a Gaussian current pulse of 2 ps full width at half height. It sets no breakpoint, so the steps
# stay on the grid, and at 200 steps a period the trapezoid rule takes its charge to within 0.02 %. A kick of
# 0.06 fC at outp (0.5 % of its q_max) moves the phase by up to 4.5 mrad, about a hundred times the run's own
# timing residual, and 0.16 fC came out 4 % from linear at the ISF's peak at tt. The tail's q_max is ten times
# smaller and its pair turns on exponentially, so 0.16 fC there came out 13 % from linear, and its kicks take
# 0.04 fC. The kick count is set by the CPU budget.
KICK_CHARGE = {"outp": 0.06e-15, "tail": 0.04e-15}

# The charges above are for a delay cell with a 160-fin tail. A larger cell at the same densities has its node
# charges in proportion, so the kicks follow the tail's fin count.
KICK_TAIL_FINS = 160
KICK_WIDTH = 2e-12
KICK_SPAN = 4
KICK_POINTS = 65

# outp is kicked at 14 phases and the tail at 5, which its half-period symmetry makes 10
OUTP_PHASES = 14
TAIL_KICKS = 5

# Kicks at twice the charge repeat outp at both extremes of its ISF and at a small value, and the tail at its
# extreme. Mid-cycle, where the ISF of outp is steepest, twice the charge came out 4.6 % from linear at ss_hot.
DOUBLED_OUTP = (1, 8, 11)
DOUBLED_TAIL = (1,)

# The amplitude takes one to two periods to recover after a kick. Crossings within 1.25 periods of a kick are left
# out, and each fit takes two or three settled crossings either side.
RECOVERY_PERIODS = 1.25
SETTLED_EDGES = 2
WINDOW_EDGES = 3
PLAN_MARGIN = 0.05
FLOOR_RATIO = 10

# Bias points and noise
BIAS_PHASES = 16
NOISE_POINTS_PER_DECADE = 10
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 1e9
ADMITTANCE_HZ = 100e6

# Weights are written in rad per fC, so that the weighted sum stays near unity in the deck.
CHARGE_UNIT = 1e-15

KickShifts = namedtuple("KickShifts", "phase shift residual windows")


def kick_plan(first_edge, period, kicks, settle=SETTLE_PERIODS, recovery=RECOVERY_PERIODS, settled=SETTLED_EDGES,
              margin=PLAN_MARGIN):
    """Times of kicks at planned phases (fractions of a period), in the order given, from a first rising crossing
    and the period.

    After settle periods, each kick lands in the first period that leaves settled crossings after the recovery of
    the kick before it, each crossing kept margin periods clear of either end of its window.
    """
    period = noise_budget.positive_number("period", period)
    times = []
    edge = settle
    for phase in kicks:
        phase = noise_budget.finite_number("kick phase", phase)
        if not 0 <= phase < 1:
            raise SimulationError(f"a kick phase of {phase:g} is not a fraction of a period")
        if phase < margin:
            edge += 1
        times.append(first_edge + (edge + phase) * period)
        first_settled = edge + math.floor(phase + recovery + margin) + 1
        edge = first_settled + settled - 1
    return np.array(times)


def settled_period(edges, count=PERIOD_EDGES):
    """Period and last crossing of the line through the last count crossings."""
    period, first = np.polyfit(np.arange(count), np.asarray(edges)[-count:], 1)
    return float(period), float(first + (count - 1) * period)


def kick_list(charges=KICK_CHARGE):
    """The kicks in run order as (node, number, planned phase, charge), each doubled kick beside its single."""
    outp_phases = (np.arange(OUTP_PHASES) + 0.5) / OUTP_PHASES
    tail_phases = (np.arange(TAIL_KICKS) + 0.5) / (2 * TAIL_KICKS) + 0.5 * (np.arange(TAIL_KICKS) % 2)
    kicks = []
    for number, phase in enumerate(outp_phases):
        kicks.append(("outp", number, phase, charges["outp"]))
        if number in DOUBLED_OUTP:
            kicks.append(("outp", number, phase, 2 * charges["outp"]))
        if number < TAIL_KICKS:
            kicks.append(("tail", number, tail_phases[number], charges["tail"]))
            if number in DOUBLED_TAIL:
                kicks.append(("tail", number, tail_phases[number], 2 * charges["tail"]))
    return kicks


def kick_sources(times, nodes, charges, width=KICK_WIDTH):
    """Netlist lines of one B source a node, giving a Gaussian current pulse of each charge centred on its time.

    The pulses are tabulated by the pwl function of time, which sets no breakpoints and costs far less to
    evaluate than an exponential in each source. Each pulse is cut to zero at four standard deviations and scaled
    so that its table holds exactly its charge.
    """
    sigma = width / (2 * math.sqrt(2 * math.log(2)))
    offsets = np.linspace(-KICK_SPAN * sigma, KICK_SPAN * sigma, KICK_POINTS)
    shape = np.exp(-0.5 * (offsets / sigma) ** 2) - math.exp(-0.5 * KICK_SPAN ** 2)
    area = np.sum((shape[1:] + shape[:-1]) / 2 * np.diff(offsets))
    tables = {}
    for time, node, charge in sorted(zip(times, nodes, charges)):
        tables.setdefault(node, []).extend(zip(time + offsets, charge * shape / area))
    lines = []
    for number, (node, points) in enumerate(tables.items()):
        # pwl continues its last segment, so the table ends on two zeros
        pairs = [(0.0, 0.0), *points, (points[-1][0] + sigma, 0.0), (points[-1][0] + 2 * sigma, 0.0)]
        if np.any(np.diff([point[0] for point in pairs]) <= 0):
            raise SimulationError(f"the kicks on {node} overlap")
        lines.append(f"Bkick{number} 0 {node} I=pwl(time")
        lines += [f"+ , {time:.9e}, {current:.6e}" for time, current in pairs]
        lines.append("+ )")
    return lines


def kick_shifts(edges, kick_times, start, recovery=RECOVERY_PERIODS, settled=SETTLED_EDGES, window=WINDOW_EDGES):
    """Phase (fraction of its period) and excess phase (rad, positive for an earlier output) of each kick.

    edges are the rising zero crossings of the whole run. Each kick is measured between the settled crossings
    before it (after start or the recovery of the kick before) and those after its own recovery, by one line
    through both windows with a common period and an offset between them. The crossings are counted, so a kick
    must not add or drop one. residual is the rms distance of the crossings from their lines in rad.
    """
    edges = noise_budget.finite_array("crossings", edges, 2 * settled + 1)
    kicks = noise_budget.finite_array("kick times", kick_times, 1)
    if np.any(np.diff(edges) <= 0):
        raise measure.WaveformError("the crossings do not increase")
    if np.any(np.diff(kicks) <= 0):
        raise measure.WaveformError("the kicks are not in time order")
    period = float(np.median(np.diff(edges)))
    if np.any(np.abs(np.diff(edges) / period - 1) > 0.2):
        raise measure.WaveformError("a period differs from the median by more than 20 %, a crossing is lost or added")
    index = np.arange(edges.size)
    ends = np.concatenate([[start], kicks, [np.inf]])

    phases, shifts, squares, freedom, windows = [], [], 0.0, 0, []
    for number, kick in enumerate(kicks):
        low = ends[number] + (recovery * period if number else 0.0)
        before = (edges > low) & (edges < kick)
        after = (edges > kick + recovery * period) & (edges < ends[number + 2])
        before[np.flatnonzero(before)[:-window]] = False
        after[np.flatnonzero(after)[window:]] = False
        counts = (int(before.sum()), int(after.sum()))
        if min(counts) < settled:
            raise measure.WaveformError(f"kick {number} at {kick * 1e9:.4f} ns has {counts[0]} settled crossings "
                                        f"before it and {counts[1]} after it, {settled} are needed on each side")

        # one period, two offsets
        chosen = before | after
        design = np.column_stack([before[chosen], after[chosen], index[chosen]]).astype(float)
        solution, _, rank, _ = np.linalg.lstsq(design, edges[chosen], rcond=None)
        if rank < 3:
            raise measure.WaveformError(f"kick {number}: the crossings do not fix a period and two offsets")
        offset_before, offset_after, fitted = solution
        residual = edges[chosen] - design @ solution
        squares += float(np.sum((2 * np.pi * residual / fitted) ** 2))
        freedom += int(chosen.sum()) - 3
        phases.append(((kick - offset_before) / fitted) % 1)
        shifts.append(2 * np.pi * (offset_before - offset_after) / fitted)
        windows.append(counts)
    residual = math.sqrt(squares / freedom) if freedom else float("nan")
    return KickShifts(np.array(phases), np.array(shifts), residual, windows)


def bias_points(time, columns, first, second, count=BIAS_PHASES):
    """Each column at count phases of the period from crossing first to crossing second, as {name: array}."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= first < second <= time[-1]:
        raise measure.WaveformError(f"the period {first:g} to {second:g} s lies outside the run")
    at = first + (second - first) * np.arange(count) / count
    return {name: np.interp(at, time, np.asarray(values, dtype=float)) for name, values in columns.items()}


def swing(time, values, first, second):
    """Peak-to-peak value over the period from first to second."""
    inside = (time >= first) & (time <= second)
    if np.count_nonzero(inside) < 10:
        raise measure.WaveformError("the clean period holds fewer than 10 samples")
    return float(np.ptp(np.asarray(values)[inside]))


def delay_cell_text(netlist):
    """The delay cell's subcircuit text from the corner's cells."""
    library = {}
    for text in spice_text.spice_files(netlist).values():
        library.update(spice_text.split_subcircuits(text)[1])
    if "delay_cell" not in library:
        raise SimulationError(f"{netlist} defines no delay_cell")
    return library["delay_cell"]


def cell_devices(netlist):
    """{device: (drain, source)} of the delay cell's transistors, lower case, from the corner's cells."""
    devices = {}
    for line in delay_cell_text(netlist).splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0] in "Nn":
            devices[words[0].lower()] = (words[1].lower(), words[3].lower())
    if not devices:
        raise SimulationError("the delay cell holds no transistor")
    return devices


def noise_control(points, weights, devices):
    """Control lines that run .noise and the node admittances at each bias point."""
    vectors = " ".join(f"onoise_n.xcell.{device}_1overf" for device in devices)
    lines = []
    names = ("inp", "inn", "outp", "outn", "vtail", "vbp", "vdd", "tail")
    for number in range(len(points["inp"])):
        lines += [f"alterparam v_{name}={points[name][number]:.6f}" for name in names]
        lines += [f"alterparam w_{node}={weights[node][number]:.6e}" for node in ("outp", "outn", "tail")]
        lines += ["reset",
                  f"noise v(weighted) vinp dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g} 1",
                  "setplot previous",
                  f"wrdata cell_noise_{number}.txt onoise_spectrum {vectors}",
                  "alter @vinp[acmag]=0"]
        for source in ("vtail", "voutp", "vinp"):
            lines += [f"alter @{source}[acmag]=1", f"ac lin 1 {ADMITTANCE_HZ:g} {ADMITTANCE_HZ:g}",
                      f"let capacitance = -imag(i({source})) / {2 * math.pi * ADMITTANCE_HZ:.6e}",
                      f"echo cell_capacitance {number} {source} $&capacitance", f"alter @{source}[acmag]=0"]
    return lines


def kick_charges(netlist):
    """KICK_CHARGE scaled by the delay cell's tail fins against KICK_TAIL_FINS."""
    fins = re.findall(r"^ntail\s.*\bnfin=(\d+)", delay_cell_text(netlist), re.M | re.I)
    if len(fins) != 1:
        raise SimulationError(f"the delay cell holds {len(fins)} tails with a fin count, one is expected")
    scale = int(fins[0]) / KICK_TAIL_FINS
    return {node: charge * scale for node, charge in KICK_CHARGE.items()}


def ring_noise(corner, band, vctrl):
    """ISF of stage 1's outp and tail from kicks, device noise from .noise at bias points, and the ring's
    free-running phase noise as budget sources."""
    cpu = {}
    netlist, _ = merge_cells(corner.netlist, corner.directory)
    settings = [*tracker_lines(), f"alterparam vctl={vctrl:.6f}", *band_lines(band), "reset"]

    # measure the period
    estimate = 1 / (DIVIDE * REFERENCE_HZ)
    step = estimate / STEPS_PER_PERIOD
    length = (SETTLE_PERIODS + 0.5) * estimate
    control = [*settings, KICK_OPTIONS, "save clkp clkn", f"tran {step:.4e} {length:.4e} 0 {step:.4e}",
               "wrdata ring_period.txt v(clkp) v(clkn)"]
    _, cpu["period"] = run_deck(corner, "ring_period", KICK_DECK, "\n".join(control), body=POINT_KICK,
                                netlist=netlist)
    time, columns = measure.load_columns(corner.directory / "ring_period.txt", ["clkp", "clkn"])
    edges = measure.rising_edges(time, columns["clkp"] - columns["clkn"], 0.0)
    if edges.size < SETTLE_PERIODS // 2:
        raise SimulationError(f"the ring gave {edges.size} rising crossings in {SETTLE_PERIODS} periods")
    period, last = settled_period(edges)
    print(f"ring at band {band}, vctrl {vctrl:.4f} V: {1 / period / 1e9:.4f} GHz", flush=True)

    # plan the kicks
    charges = kick_charges(corner.netlist)
    kicks = kick_list(charges)
    times = kick_plan(last, period, [kick[2] for kick in kicks], settle=0)
    nodes = [OUTP if kick[0] == "outp" else TAIL for kick in kicks]
    stop = times[-1] + (RECOVERY_PERIODS + WINDOW_EDGES + END_PERIODS) * period
    print(f"{len(kicks)} kicks of {charges['outp'] * 1e15:.2f} fC at outp and "
          f"{charges['tail'] * 1e15:.2f} fC at the tail and twice that, {stop / period:.0f} periods "
          f"at {STEPS_PER_PERIOD} steps a period", flush=True)

    # kick the ring
    step = period / STEPS_PER_PERIOD
    saved = " ".join(PINS.values())
    control = [*settings, KICK_OPTIONS, f"save {saved}", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
               "wrdata ring_kicks.txt " + " ".join(f"v({node})" for node in PINS.values())]
    body = "\n".join([POINT_KICK, *kick_sources(times, nodes, [kick[3] for kick in kicks])])
    _, cpu["kicks"] = run_deck(corner, "ring_kicks", KICK_DECK, "\n".join(control), body=body, netlist=netlist)
    time, columns = measure.load_columns(corner.directory / "ring_kicks.txt", list(PINS))
    edges = measure.rising_edges(time, columns["inp"] - columns["inn"], 0.0)
    start = edges[0] + SETTLE_PERIODS // 2 * period
    measured = kick_shifts(edges, times, start)
    floor = measured.residual
    print(f"timing residual of the fits {floor * 1e3:.4f} mrad rms", flush=True)

    # A kick on a misspelt node lands on a new floating node and moves nothing, which this check catches.
    for node in (OUTP, TAIL):
        peak = max(abs(shift) for shift, kicked in zip(measured.shift, nodes) if kicked == node)
        print(f"kicks on {node} move the phase by up to {peak * 1e3:.3f} mrad", flush=True)
        if not peak > FLOOR_RATIO * floor:
            raise SimulationError(f"the largest kick shift at {node} is {peak / floor:.1f} times the run's timing "
                                  f"residual, {FLOOR_RATIO} or more is needed")

    # read the bias points and swings from the period before the first kick
    clean = edges[(edges > start) & (edges < times[0] - period)]
    if clean.size < 2:
        raise SimulationError("no clean period before the first kick")
    first, second = clean[-2], clean[-1]
    points = bias_points(time, columns, first, second)
    swings = {node: swing(time, columns[node], first, second) for node in ("outp", "tail")}

    # check the doubled kicks
    single, double = [], []
    for position, kick in enumerate(kicks):
        if kick[3] == 2 * charges[kick[0]]:
            partner = next(index for index, other in enumerate(kicks)
                           if other[:2] == kick[:2] and other[3] == charges[kick[0]])
            single.append(measured.shift[partner])
            double.append(measured.shift[position])
    linearity = noise_budget.check_linearity(single, double)
    print(f"kicks at 2q: {100 * linearity.deviation:.2f} % from linear at worst (kick pair {linearity.kick})",
          flush=True)

    # take the ISF in rad per fC
    single_kicks = [position for position, kick in enumerate(kicks) if kick[3] == charges[kick[0]]]
    sensitivity = {}
    for node in ("outp", "tail"):
        chosen = [position for position in single_kicks if kicks[position][0] == node]
        phase = measured.phase[chosen]
        shift = measured.shift[chosen]
        if node == "tail":
            # The tail sees both halves of the cycle alike, so its ISF repeats every half period.
            phase = np.concatenate([phase, (phase + 0.5) % 1])
            shift = np.concatenate([shift, shift])
        sensitivity[node] = noise_budget.impulse_sensitivity(phase, shift, charges[node], CHARGE_UNIT)
    bias_phase = np.arange(BIAS_PHASES) / BIAS_PHASES

    # weight the node currents at the bias points
    # By the ring's differential symmetry the ISF of outn is that of outp half a period later.
    weights = {"outp": noise_budget.isf_at(sensitivity["outp"], bias_phase),
               "outn": noise_budget.isf_at(sensitivity["outp"], bias_phase - 0.5),
               "tail": noise_budget.isf_at(sensitivity["tail"], bias_phase)}

    # run .noise at every bias point
    devices = cell_devices(corner.netlist)
    control = noise_control(points, weights, devices)
    log, _, cpu["noise"] = run_plain_deck(corner, "ring_cell_noise", NOISE_DECK, "\n".join(control), solver="sparse")
    capacitance = cell_capacitances(log, BIAS_PHASES)

    # read each phase's weighted noise
    frequency, white, flicker = None, [], []
    for number in range(BIAS_PHASES):
        names = ["total", *devices]
        spectrum, values = measure.load_columns(corner.directory / f"cell_noise_{number}.txt", names)
        if frequency is None:
            frequency = spectrum
        elif spectrum.shape != frequency.shape or np.any(spectrum != frequency):
            raise SimulationError(f"bias point {number} has other noise frequencies")
        parts = np.array([values[device] ** 2 for device in devices])
        rest = values["total"] ** 2 - parts.sum(axis=0)
        if np.any(rest < -1e-9 * values["total"] ** 2):
            raise SimulationError(f"bias point {number}: the flicker parts exceed the total noise")
        white.append(np.maximum(rest, 0))
        flicker.append(parts)
    white = np.array(white) / CHARGE_UNIT ** 2
    flicker = np.transpose(np.array(flicker), (1, 0, 2)) / CHARGE_UNIT ** 2
    node_weight = {**weights, "vdd": np.zeros(BIAS_PHASES), "vss": np.zeros(BIAS_PHASES)}
    signs = []
    for device, (drain, source) in devices.items():
        if drain not in node_weight or source not in node_weight:
            raise SimulationError(f"delay cell device {device} connects {drain} and {source}, which are not held")
        signs.append(np.sign(node_weight[source] - node_weight[drain]))
    white_phase, flicker_phase = noise_budget.cycle_phase_noise(frequency, bias_phase, white, flicker,
                                                                np.array(signs), STAGES)

    # report the ISF against each node's own q_max
    # q_max is the node's capacitance at its bias (the cell's own, with the next stage's input and the wire between
    # stages for outp), as a cycle mean, times its peak-to-peak swing over the clean period.
    wire = corner_parameter(corner, "wire_between") * corner_parameter(corner, "wire_scale") * \
        corner_parameter(corner, "cap_scale")
    node_capacitance = {"outp": float(np.mean(capacitance["voutp"] + capacitance["vinp"])) + wire,
                        "tail": float(np.mean(capacitance["vtail"]))}
    report = {}
    for node in ("outp", "tail"):
        q_max = node_capacitance[node] * swings[node]
        scaled = noise_budget.impulse_sensitivity(sensitivity[node].phase, sensitivity[node].gamma, CHARGE_UNIT,
                                                  q_max)
        report[node] = {"gamma_rms": scaled.rms, "gamma_dc": scaled.dc, "q_max_c": q_max,
                        "capacitance_f": node_capacitance[node], "swing_v": swings[node],
                        "phase": scaled.phase.tolist(), "gamma": scaled.gamma.tolist()}
        print(f"ISF of stage 1 {node}: Gamma_rms {scaled.rms:.4f}, Gamma_dc {scaled.dc:+.4f} with q_max "
              f"{q_max * 1e15:.3f} fC ({node_capacitance[node] * 1e15:.2f} fF, {swings[node] * 1e3:.1f} mV)",
              flush=True)

    # give the sources
    levels = {}
    for name, density in (("white", white_phase), ("flicker", flicker_phase)):
        if not np.all(np.isfinite(density)) or np.any(density <= 0):
            raise SimulationError(f"the ring's {name} phase noise is not positive at every frequency")
        levels[name] = {offset: float(noise_budget.phase_to_dbc(np.interp(np.log(offset), np.log(frequency),
                                                                          density)))
                        for offset in (100e3, 1e6)}
    print(f"ring 1/f^2 part: L {levels['white'][1e6]:.2f} dBc/Hz at 1 MHz, {levels['white'][100e3]:.2f} dBc/Hz "
          f"at 100 kHz", flush=True)
    print(f"ring 1/f^3 part: L {levels['flicker'][1e6]:.2f} dBc/Hz at 1 MHz, {levels['flicker'][100e3]:.2f} dBc/Hz "
          f"at 100 kHz", flush=True)
    total = sum(cpu.values())
    print(f"ring noise runs: {cpu['period']:.1f} s period, {cpu['kicks']:.1f} s kicks, {cpu['noise']:.1f} s noise, "
          f"{total:.1f} s of CPU in all", flush=True)
    sources = [{"source": "ring white", "kind": "oscillator", "frequency_hz": frequency.tolist(),
                "density": white_phase.tolist()},
               {"source": "ring flicker", "kind": "oscillator", "frequency_hz": frequency.tolist(),
                "density": flicker_phase.tolist()}]
    return {"sources": sources, "isf": report, "linearity": linearity.deviation, "residual_rad": floor,
            "period_s": period, "cpu_s": cpu}


def cell_capacitances(log, count):
    """{holding source: array of the node capacitance at each bias point} from the noise run's echo lines."""
    found = {}
    for number, source, value in re.findall(r"^cell_capacitance (\d+) (\S+) (\S+)\s*$", log, re.M):
        found[source, int(number)] = float(value)
    table = {}
    for source in ("vtail", "voutp", "vinp"):
        values = [found.get((source, number)) for number in range(count)]
        if None in values or not all(math.isfinite(value) and value > 0 for value in values):
            raise SimulationError(f"the noise run gave no positive capacitance at {source} for every bias point")
        table[source] = np.array(values)
    return table


def corner_parameter(corner, name):
    """A .param value of the corner's header."""
    values = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", corner.header.read_text(), re.M | re.I)
    if len(values) != 1:
        raise SimulationError(f"{corner.header} sets {name} {len(values)} times, once is expected")
    return float(values[0])


def ring_part(corner, lock):
    """The ring's noise sources at the N = 16 lock point ({"band", "vctrl"})."""
    return ring_noise(corner, int(lock["band"]), round(float(lock["vctrl"]), 4))


if __name__ == "__main__":
    from bench.common.spice_run import Corner
    if len(sys.argv) != 3:
        raise SystemExit("usage: python -m bench.noise.ring_noise BAND VCTRL, "
                         "with the corner in the SIGNOFF_ environment")
    result = ring_part(Corner(), {"band": sys.argv[1], "vctrl": sys.argv[2]})
    print(f"{len(result['sources'])} ring noise sources", flush=True)
