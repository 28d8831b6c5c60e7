"""Ring and replica bias from an ideal isum"""

import argparse
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "bench" / "oscillator" / "ring_isum.sp"
LIMITS = ROOT / "signoff" / "txclk.limits.toml"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK / "asap7/models/osdi/bsimcmg.osdi"
CELLS = ("delay_cell", "replica_bias", "buffer")

SWEEP_UA = (30, 40, 60, 90, 120, 180, 250, 300, 350)
PUSHING_UA = (40, 250)
# isum at band 0 and the low tap and at band 15 and the high tap, from the band plan
BAND_PLAN_UA = {"tt": (40, 250), "ss_hot": (39, 227), "ss_cold": (31, 199), "ff_cold": (45, 292), "ff_hot": (55, 330)}
PUSHED_SUPPLY = 1.01
TARGET_HZ = 4e9
SETTLE, COUNT = 2, 3
MAX_STEP = 3e-12
POINT_CHUNKS = 8
STARTUP_CHUNK = 10e-9
STARTUP_CHUNKS = 40
STARTUP_WINDOW = 20
STARTUP_TOLERANCE = 0.01
EN_TIME = 2e-9
STAGES = (1, 2, 3, 4)


class RunError(RuntimeError):
    pass


def corners():
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def header_text(corner):
    """The corner's models and parameters, written as signoff writes them for its benches."""
    lines = [f"* {corner['name']}",
             f".include {PDK}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             ".option seed=1",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def guess_frequency(isum):
    """A deliberately fast guess of the ring frequency, from the tt sweep and 30 % above it."""
    return 1.3 * 3.74e9 * (isum / 120e-6) ** 0.78


def point_step(isum):
    return min(MAX_STEP, 1 / (50 * guess_frequency(isum)))


def wrapper(corner, directory, control):
    includes = [directory / "header.spice", *(ROOT / "spice" / f"{cell}.sp" for cell in CELLS), DECK]
    return "\n".join([
        f"* ring and replica bias from an ideal isum at {corner['name']}",
        *(f".include {path}" for path in includes),
        ".param mismatch=0",
        ".option method=trap trtol=3",
        # Shunt every node with 10 GOhm, so that vbp and the ring outputs have a DC path while disabled.
        ".option rshunt=1e10",
        ".control",
        "set num_threads=1",
        f"pre_osdi {OSDI}",
        control,
        "echo run_complete",
        ".endc",
        ".end",
        ""])


def count_crossings(limit):
    """Control lines that add each new rising crossing of clkp - clkn to the vector crossings, up to limit."""
    return ["  let probe = found + 1",
            "  let more = 1",
            f"  while more > 0 and found < {limit}",
            "    let crossing = -1",
            "    meas tran crossing when v(clkp)=v(clkn) rise=$&probe",
            "    if crossing > 0",
            "      let crossings[found] = crossing",
            "      let found = found + 1",
            "      let probe = found + 1",
            "    else",
            "      let more = 0",
            "    end",
            "  end"]


def point_control(index, isum, supply, step, periods, mirror=0):
    """One oscillator point of a fixed length, followed by a count of its crossings.

    Every point runs its transient to the end, because a transient left paused at a stop breakpoint made
    ngspice crash in the next point's transient after reset.
    """
    length = periods / guess_frequency(isum) * 1.3 ** 2
    last = SETTLE + COUNT + 1
    lines = [f"alterparam isum={isum:.4e}",
             f"alterparam supply_scale={supply:.4f}",
             f"alterparam mirror={mirror}",
             "alterparam en_level=1",
             "reset",
             f"tran 1p {length:.4e} 0 {step:.4e}",
             f"let crossings = vector({last + 1})",
             "let found = 0",
             *count_crossings(last),
             f"if found >= {last}",
             f"  let t_settle = crossings[{SETTLE}]",
             f"  let t_end = crossings[{SETTLE + COUNT}]",
             "  meas tran i_ring avg i(vring) from=$&t_settle to=$&t_end",
             "  meas tran v_isum avg v(isum) from=$&t_settle to=$&t_end",
             "  meas tran v_vtail avg v(vtail) from=$&t_settle to=$&t_end",
             "  meas tran v_vbp avg v(vbp) from=$&t_settle to=$&t_end",
             "  meas tran v_low min v(clkp) from=$&t_settle to=$&t_end",
             "  meas tran v_high max v(clkp) from=$&t_settle to=$&t_end",
             "  meas tran v_amp_tail avg v(xreplica.amp_tail) from=$&t_settle to=$&t_end"]
    for stage in STAGES:
        lines += [f"  meas tran tail{stage}_min min v(xring.xstage{stage}.tail) from=$&t_settle to=$&t_end",
                  f"  meas tran tail{stage}_avg avg v(xring.xstage{stage}.tail) from=$&t_settle to=$&t_end"]
    tails = " ".join(f"$&tail{stage}_min $&tail{stage}_avg" for stage in STAGES)
    lines += [f"  echo ring_point {index} $&t_settle $&t_end $&i_ring $&v_isum $&v_vtail $&v_vbp $&v_low $&v_high $&v_amp_tail {tails}",
              "else",
              f"  echo ring_point {index} missed",
              "end"]
    return lines


def startup_control(isum, step):
    """en raised at EN_TIME, run in chunks until the last periods agree with their mean and with the window before."""
    window = STARTUP_WINDOW
    return [f"alterparam isum={isum:.4e}",
            "alterparam supply_scale=1",
            "alterparam en_level=0",
            f"alterparam en_time={EN_TIME:.4e}",
            "reset",
            "delete all",
            "setplot const",
            "let crossings = vector(20000)",
            "let found = 0",
            "let settled = 0",
            f"let chunk_end = {STARTUP_CHUNK:.4e}",
            "let chunk = 1",
            "stop when time > $&chunk_end",
            f"tran 1p {STARTUP_CHUNKS * STARTUP_CHUNK * 1.01:.4e} 0 {step:.4e}",
            f"while chunk < {STARTUP_CHUNKS + 1}",
            *count_crossings(20000),
            f"  if found > {2 * window}",
            f"    let mean_last = (crossings[found - 1] - crossings[found - 1 - {window}]) / {window}",
            f"    let mean_before = (crossings[found - 1 - {window}] - crossings[found - 1 - {2 * window}]) / {window}",
            "    let worst = 0",
            f"    let position = found - {2 * window}",
            "    while position < found",
            "      let deviation = abs((crossings[position] - crossings[position - 1]) / mean_last - 1)",
            "      if deviation > worst",
            "        let worst = deviation",
            "      end",
            "      let position = position + 1",
            "    end",
            # Take the ring as settled only when both windows agree to a tenth of the tolerance, so that a slow
            # drift of the bias cannot pass for the final period.
            f"    if worst < {STARTUP_TOLERANCE} and abs(mean_last / mean_before - 1) < {STARTUP_TOLERANCE / 10}",
            "      let settled = 1",
            "      break",
            "    end",
            "  end",
            "  let chunk = chunk + 1",
            f"  let chunk_end = chunk_end + {STARTUP_CHUNK:.4e}",
            "  delete all",
            "  stop when time > $&chunk_end",
            "  resume",
            "end",
            "delete all",
            "echo startup_settled $&settled $&chunk_end",
            "let position = 0",
            "while position < found",
            "  let crossing = crossings[position]",
            "  echo startup_crossing $&crossing",
            "  let position = position + 1",
            "end"]


def run_ngspice(directory, name, corner, control):
    deck = directory / f"{name}.sp"
    log_path = directory / f"{name}.log"
    deck.write_text(wrapper(corner, directory, "\n".join(control)))
    print(f"running {name} at {corner['name']}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log_file:
        subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, stdout=log_file, stderr=subprocess.STDOUT,
                       stdin=subprocess.DEVNULL, check=False)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = log_path.read_text(errors="replace")
    if "run_complete" not in log:
        raise RunError(f"{name}: ngspice stopped before the end of its control block, see {log_path}")
    for pattern in (r"simulation\(s\) aborted", r"Timestep too small", r"could not be simulated"):
        if re.search(pattern, log, re.I):
            raise RunError(f"{name}: '{pattern}' in {log_path}")
    print(f"finished {name}: {cpu:.1f} s of CPU", flush=True)
    return log, cpu


def parse_points(log, count):
    points = {}
    for line in log.splitlines():
        if not line.startswith("ring_point"):
            continue
        fields = line.split()
        if fields[2] == "missed":
            points[int(fields[1])] = None
            continue
        values = [float(value) for value in fields[2:]]
        start, stop, current, v_isum, v_vtail, v_vbp, low, high, amp_tail = values[:9]
        tails = values[9:]
        if not 0 < start < stop:
            raise RunError(f"point {fields[1]}: crossings {start} and {stop} make no period")
        points[int(fields[1])] = {
            "frequency": COUNT / (stop - start), "current": -current, "v_isum": v_isum, "v_vtail": v_vtail,
            "v_vbp": v_vbp, "swing": high - low, "amp_tail": amp_tail, "tail_min": min(tails[0::2]), "tail_avg": sum(tails[1::2]) / 4}
    if len(points) != count:
        raise RunError(f"the run reported {len(points)} of {count} points")
    return points


def measure_points(directory, corner, requests, name, mirror=0):
    """Frequency and bias at (isum, supply, step) requests, with one rerun at half the step for any miss."""
    results = [None] * len(requests)
    pending = list(range(len(requests)))
    steps = [request[2] for request in requests]
    cpu = 0.0
    for attempt, periods in ((1, SETTLE + COUNT + 2), (2, 2 * (SETTLE + COUNT + 2))):
        control = []
        for index in pending:
            isum, supply, _ = requests[index]
            control += point_control(index, isum, supply, steps[index], periods, mirror)
        log, seconds = run_ngspice(directory, f"{name}_{attempt}", corner, control)
        cpu += seconds
        points = parse_points(log, len(pending))
        for index in pending:
            results[index] = points[index]
        missed = {requests[index][0] for index in pending if results[index] is None}
        too_coarse = {requests[index][0] for index in pending
                      if results[index] and steps[index] > min(MAX_STEP, 1 / (50 * results[index]["frequency"]))}
        redo = missed | too_coarse
        if not redo:
            return results, cpu
        # Rerun every supply point of an isum together, so that a pushing pair shares one step.
        pending = [index for index, request in enumerate(requests) if request[0] in redo]
        for index in pending:
            steps[index] /= 2
            print(f"rerunning isum {requests[index][0] * 1e6:.0f} uA at {steps[index] * 1e12:.2f} ps and twice the "
                  f"length", flush=True)
    raise RunError(f"{name}: points at {sorted(redo)} A failed their rerun")


def interpolate(points, target):
    """isum and ring current at the target frequency, linear between the two sweep points around it."""
    for low, high in zip(points, points[1:]):
        if low[1]["frequency"] <= target <= high[1]["frequency"]:
            share = (target - low[1]["frequency"]) / (high[1]["frequency"] - low[1]["frequency"])
            isum = low[0] + share * (high[0] - low[0])
            current = low[1]["current"] + share * (high[1]["current"] - low[1]["current"])
            return isum, current
    raise RunError(f"the sweep does not reach {target / 1e9:.2f} GHz")


def startup_time(log):
    crossings = [float(line.split()[1]) for line in log.splitlines() if line.startswith("startup_crossing")]
    settled = [line.split() for line in log.splitlines() if line.startswith("startup_settled")]
    if not settled or len(crossings) < 2 * STARTUP_WINDOW + 2:
        raise RunError("the start-up run gave too few crossings")
    periods = [later - earlier for earlier, later in zip(crossings, crossings[1:])]
    final = sum(periods[-STARTUP_WINDOW:]) / STARTUP_WINDOW
    outside = [index for index, period in enumerate(periods) if abs(period / final - 1) > STARTUP_TOLERANCE]
    last_outside = crossings[outside[-1] + 1] if outside else crossings[0]
    return {"settled": float(settled[0][1]) > 0, "length": float(settled[0][2]), "final": 1 / final,
            "startup": last_outside - EN_TIME, "periods": len(periods)}


def pushing_isums(name):
    return sorted({*PUSHING_UA, *BAND_PLAN_UA[name]})


def measure_pushing(name, corner, directory, mirror):
    """Pushing with the ring and replica supply at PUSHED_SUPPLY, each pair of points at one step."""
    isums = pushing_isums(name)
    requests = [(isum * 1e-6, supply, point_step(isum * 1e-6)) for isum in isums for supply in (1.0, PUSHED_SUPPLY)]
    results, cpu = measure_points(directory, corner, requests, "mirror" if mirror else "pushing", mirror)
    pushing = {}
    for offset, isum in enumerate(isums):
        nominal, pushed = results[2 * offset], results[2 * offset + 1]
        pushing[isum] = (pushed["frequency"] / nominal["frequency"] - 1) / (PUSHED_SUPPLY - 1)
        print(f"{name} pushing at {isum} uA with the {'mirror' if mirror else 'ideal'} isum = {pushing[isum]:+.4f} %/% "
              f"(f {nominal['frequency'] / 1e9:.3f} GHz, v(isum) {nominal['v_isum']:.3f} V moving "
              f"{(pushed['v_isum'] - nominal['v_isum']) * 1e3:.2f} mV)", flush=True)
    return pushing, cpu


def run_startup(name, corner, directory, isum):
    step = min(MAX_STEP, 1 / (50 * guess_frequency(isum)))
    log, cpu = run_ngspice(directory, f"startup_{isum * 1e6:.0f}", corner, startup_control(isum, step))
    startup = startup_time(log)
    print(f"{name} start-up at isum {isum * 1e6:.1f} uA: within 1 % of {startup['final'] / 1e9:.3f} GHz at "
          f"{startup['startup'] * 1e9:.1f} ns after en, settled {startup['settled']} after "
          f"{startup['length'] * 1e9:.0f} ns and {startup['periods']} periods, {cpu:.0f} s of CPU", flush=True)


def run_corner(name, corner, directory, mirror, startup_isums=()):
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "header.spice").write_text(header_text(corner))

    # start-up runs alone at given currents
    if startup_isums:
        for isum in startup_isums:
            run_startup(name, corner, directory, isum)
        return

    # pushing, alone when the mirror is the source
    pushing, cpu = measure_pushing(name, corner, directory, mirror)
    if mirror:
        print(f"{name} CPU {cpu:.0f} s", flush=True)
        return

    # frequency sweep
    requests = [(isum * 1e-6, 1.0, point_step(isum * 1e-6)) for isum in SWEEP_UA]
    results, seconds = measure_points(directory, corner, requests, "sweep")
    cpu += seconds
    sweep = list(zip((request[0] for request in requests), results))
    for isum, point in sweep:
        print(f"{name} isum {isum * 1e6:5.0f} uA: f {point['frequency'] / 1e9:6.3f} GHz, ring current "
              f"{point['current'] * 1e3:6.3f} mA, v(isum) {point['v_isum']:.3f} V, vtail {point['v_vtail']:.3f} V, "
              f"vbp {point['v_vbp']:.3f} V, swing {point['swing']:.3f} V, tail Vds min {point['tail_min']:.3f} V "
              f"mean {point['tail_avg']:.3f} V, amplifier tail headroom {(corner['vdd'] - point['amp_tail']) * 1e3:.0f} mV",
              flush=True)

    # start-up at the isum of 4 GHz
    target_isum, target_current = interpolate(sweep, TARGET_HZ)
    print(f"{name} 4 GHz at isum {target_isum * 1e6:.1f} uA, ring and replica current {target_current * 1e3:.3f} mA "
          f"(interpolated)", flush=True)
    step = min(MAX_STEP, 1 / (50 * 1.3 * TARGET_HZ))
    control = point_control(0, target_isum, 1.0, step, SETTLE + COUNT + 2) + startup_control(target_isum, step)
    log, seconds = run_ngspice(directory, "startup", corner, control)
    cpu += seconds
    target = parse_points("\n".join(line for line in log.splitlines() if line.startswith("ring_point")), 1)[0]
    if target is None:
        raise RunError("the 4 GHz point did not count its periods")
    startup = startup_time(log)
    print(f"{name} at isum {target_isum * 1e6:.1f} uA: f {target['frequency'] / 1e9:.3f} GHz, ring and replica "
          f"current {target['current'] * 1e3:.3f} mA, {target['current'] * corner['vdd'] * 1e3:.3f} mW", flush=True)
    print(f"{name} start-up: within 1 % of {startup['final'] / 1e9:.3f} GHz at {startup['startup'] * 1e9:.1f} ns "
          f"after en, settled {startup['settled']} after {startup['length'] * 1e9:.0f} ns and "
          f"{startup['periods']} periods", flush=True)
    print(f"{name} CPU {cpu:.0f} s", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="+", help="corner names of signoff/txclk.limits.toml")
    parser.add_argument("--directory", type=Path, default=ROOT / "scratch" / "ring_isum",
                        help="run folder, one subfolder a corner")
    parser.add_argument("--mirror", action="store_true",
                        help="feed isum through the PMOS test mirror and run the pushing points only")
    parser.add_argument("--startup-ua", type=float, nargs="+", default=(),
                        help="run only start-up runs, at these isum values in uA")
    arguments = parser.parse_args()
    known = corners()
    unknown = [name for name in arguments.corners if name not in known]
    if unknown:
        parser.error(f"unknown corners {unknown}, the corners are {sorted(known)}")
    failed = False
    for name in arguments.corners:
        try:
            folder = arguments.directory / (f"{name}_mirror" if arguments.mirror else name)
            run_corner(name, known[name], folder, int(arguments.mirror),
                       [value * 1e-6 for value in arguments.startup_ua])
        except RunError as error:
            print(f"{name} failed: {error}", flush=True)
            failed = True
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
