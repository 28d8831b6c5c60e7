"""Logic bench"""

import json
import resource
from pathlib import Path

import numpy as np

from bench.logic.logic_reset import reset_unknowns
from model import run_model
from model.run_model import ADDRESS, STATUS_BITS

ROOT = Path(__file__).resolve().parents[2]
CORNER_CASES = ROOT / "tests" / "cases" / "corners"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
LOCK_LIMIT = 10e-6


class Checks:
    def __init__(self):
        self.results = []

    def __call__(self, name, passed, detail):
        self.results.append((name, bool(passed)))
        print(f"check {name}: {'pass' if passed else 'fail'} ({detail})", flush=True)

    @property
    def failures(self):
        return sum(not passed for _, passed in self.results)


def corner_parameters(corner):
    path = CORNER_CASES / f"{corner}.json"
    if not path.is_file():
        raise run_model.ModelError(f"corner case {path} does not exist")
    return json.loads(path.read_text())


def scaled(parameters, factor):
    """The same ring with every band's frequency scaled."""
    table = [[float(value) * factor for value in row] for row in parameters["oscillator_hz"]]
    return {**parameters, "oscillator_hz": table}


def expected_band(parameters, divide):
    """The band whose middle tap lies nearest the target."""
    middle = np.array([row[1] for row in parameters["oscillator_hz"]])
    return int(np.argmin(np.abs(middle - divide * REFERENCE_HZ)))


def search_windows(result):
    """The 64-cycle windows of the band search, before the detector is released."""
    release = result["detector_release_s"]
    return [window for window in result["counts"]
            if window["length"] == 64 and not window["tracking"] and (release is None or window["time"] < release)]


def control(divide, start=True, auto_recal=False):
    return int(start) | run_model.n_select(divide) << 1 | int(auto_recal) << 4


def start_commands(divide, auto_recal=False):
    return ["reference 1e-9", "reset 8", "run 4", f"write {ADDRESS['CTRL']} {control(divide, auto_recal=auto_recal)}"]


def status_flags(log):
    value = log.last_read("STATUS")
    return {flag: bool(value >> bit & 1) for flag, bit in STATUS_BITS.items()}


def release_after_lock(held, lock_rises, hold_rises, hold_falls):
    """drift_hold over a span from a reset release or a start: high at its start, never rising, and falling once,
    after the span's first lock rise and within two reference cycles of it. Returns the verdict and its detail."""
    if not lock_rises:
        return False, "no lock"
    if not held:
        return False, "drift_hold low at the start"
    if hold_rises or len(hold_falls) != 1:
        return False, f"drift_hold rose {len(hold_rises)} and fell {len(hold_falls)} times"
    delay = hold_falls[0] - lock_rises[0]
    return 0 < delay <= 2 * PERIOD, f"drift_hold fell {delay * 1e9:.3f} ns after lock rose"


def span_release(log, since, until=float("inf")):
    """release_after_lock on the log between since and until."""
    def inside(times):
        return [time for time in times if since < time < until]
    return release_after_lock(log.level_at("drift_hold", since), inside(log.rises("lock")),
                              inside(log.rises("drift_hold")), inside(log.falls("drift_hold")))


def status_follows_hold(log):
    """Whether every STATUS read shows drift_on as the inverse of drift_hold at the edge that sampled it, with both
    values read at least once."""
    reads = log.reads.get(ADDRESS["STATUS"], [])
    pairs = [(value >> STATUS_BITS["drift_on"] & 1, log.level_at("drift_hold", time - PERIOD / 2))
             for time, value in reads]
    passed = bool(pairs) and all(drift_on != held for drift_on, held in pairs) \
        and {drift_on for drift_on, _ in pairs} == {0, 1}
    return passed, f"drift_on read as {''.join(str(drift_on) for drift_on, _ in pairs)}, " \
                   f"drift_hold {''.join(str(held) for _, held in pairs)}"


def corner_cases(check, binary, directory):
    lock_times = []
    for corner in CORNERS:
        parameters = corner_parameters(corner)
        for divide in run_model.DIVIDES:
            result = run_model.cold_start(parameters, divide, directory, binary, name=f"{corner}_{divide}")
            case = f"{corner} N={divide}"
            windows = search_windows(result)
            expected = expected_band(parameters, divide)
            lock_rise = result["lock_rise_s"]
            print(f"{case}: band {result['band']}, trim {result['trim']}, delta {result['delta']}, search counts "
                  f"{[window['count'] for window in windows]}, {result['cpu_s']:.2f} s of CPU", flush=True)
            check(f"{case} search windows count", windows and all(window["count"] > 0 for window in windows),
                  f"{len(windows)} windows, least {min((window['count'] for window in windows), default=0)}")
            check(f"{case} band", abs(result["band"] - expected) <= 1,
                  f"band {result['band']} found, {expected} expected, within one code")
            check(f"{case} fail clear", not result["fail"], f"fail {int(result['fail'])}")
            check(f"{case} lock time", lock_rise is not None and lock_rise <= LOCK_LIMIT,
                  "no lock" if lock_rise is None else f"lock {lock_rise * 1e6:.3f} us after reset release")
            check(f"{case} lock held", result["lock"] and not result["status"]["loss_of_lock"],
                  f"lock {int(result['lock'])}, loss_of_lock {int(result['status']['loss_of_lock'])} at the end")
            check(f"{case} drift_hold released after lock",
                  *release_after_lock(result["drift_hold_at_reset_release"], [lock_rise] if lock_rise is not None else [],
                                      result["drift_hold_rises_s"], result["drift_hold_falls_s"]))
            if lock_rise is not None:
                lock_times.append(lock_rise)

    # summarise the lock times
    if lock_times:
        print(f"lock after reset release in {len(lock_times)} corner cases: {min(lock_times) * 1e6:.3f} to "
              f"{max(lock_times) * 1e6:.3f} us", flush=True)


def failing_case(check, binary, directory, name, parameters, divide):
    """A ring that calibration cannot use: fail set and lock never attempted."""
    result = run_model.cold_start(parameters, divide, directory, binary, cycle_limit=3000, after_lock=0, name=name)
    check(f"{name} fail set", result["fail"] and result["status"]["fail"],
          f"fail {int(result['fail'])}, band output {result['band_output']}, delta {result['delta']}")
    check(f"{name} no lock", result["lock_rise_s"] is None and result["detector_release_s"] is None,
          "lock never rose and the detector stayed in reset" if result["lock_rise_s"] is None else "lock rose")
    check(f"{name} drift_hold held",
          result["drift_hold_at_reset_release"] and not result["drift_hold_falls_s"]
          and not result["status"]["drift_on"],
          f"drift_hold fell {len(result['drift_hold_falls_s'])} times, drift_on {int(result['status']['drift_on'])}")


def locking_case(check, binary, directory, name, parameters, divide, band):
    result = run_model.cold_start(parameters, divide, directory, binary, name=name)
    lock_rise = result["lock_rise_s"]
    check(f"{name} band", result["band"] == band, f"band {result['band']}, {band} expected")
    check(f"{name} fail clear and locked", not result["fail"] and lock_rise is not None and lock_rise <= LOCK_LIMIT,
          f"fail {int(result['fail'])}, " + ("no lock" if lock_rise is None else f"lock at {lock_rise * 1e6:.3f} us"))


def calibration_ends(check, binary, directory):
    tt = corner_parameters("tt")
    bottom, (_, middle_top, top) = tt["oscillator_hz"][0][0], tt["oscillator_hz"][15]

    # rings that cannot reach the rate at either end
    failing_case(check, binary, directory, "ring too slow", scaled(tt, 3.9e9 / top), 16)
    failing_case(check, binary, directory, "ring too fast", scaled(tt, 3.1e9 / bottom), 12)

    # DR4: band 0 taken with its target just above its low tap, band 15 at the edges of its high tap
    locking_case(check, binary, directory, "DR4 band 0", scaled(tt, 0.99 * 3.0e9 / bottom), 12, 0)
    factor = 4.5e9 / (0.5 * (middle_top + top))
    locking_case(check, binary, directory, "DR4 band 15 short at mid", scaled(tt, factor), 18, 15)
    failing_case(check, binary, directory, "DR4 band 15 short at high", scaled(tt, 0.995 * 4.5e9 / top), 18)


def pinned_slow(check, binary, directory):
    """DR5: a ring pinned 0.3 % slow from the moment the detector is released, auto_recal off."""
    commands = [*start_commands(16), "wait_release 3000", "pin 3.988e9", "run 12500", f"read {ADDRESS['STATUS']}"]
    log = run_model.run(corner_parameters("tt"), commands, directory, binary, "pinned_slow",
                        time_limit=20000 * PERIOD)
    release = log.falls("pfd_rst")
    rises = [time for time in log.rises("lock") if release and time > release[-1]]
    check("DR5 ring pinned 0.3 % slow never locks", release and not rises,
          f"lock rose {len(rises)} times in 50 us" + (f", first {(rises[0] - release[-1]) * 1e6:.2f} us after release"
                                                      if rises else ""))
    print(f"pinned slow: {log.cpu:.2f} s of CPU", flush=True)


def stopped_reference(check, binary, directory):
    """DR5: the reference stops for 1 us while locked, with auto_recal set."""
    commands = [*start_commands(16, auto_recal=True), "run_until_lock 3000", "run 100", "pause_reference 1e-6",
                "run 250", "run_until_lock 3000", "run 10", f"read {ADDRESS['STATUS']}"]
    log = run_model.run(corner_parameters("tt"), commands, directory, binary, "stopped_reference",
                        time_limit=8000 * PERIOD)
    pause = next(time for kind, time in log.commands if kind == "pause_reference")
    falls = [time for time in log.falls("lock") if time > pause]
    rises = [time for time in log.rises("lock") if time > pause + 1e-6]
    status = status_flags(log)
    check("DR5 stopped reference drops lock", falls and falls[0] - pause <= 100e-9,
          f"lock fell {(falls[0] - pause) * 1e9:.1f} ns after the reference stopped" if falls else "lock did not fall")
    check("DR5 stopped reference sets ref_lost", status["ref_lost"], f"ref_lost {int(status['ref_lost'])}")
    check("DR5 stopped reference relocks", rises and rises[0] - (pause + 1e-6) <= LOCK_LIMIT,
          f"relocked {(rises[0] - pause - 1e-6) * 1e6:.3f} us after the reference returned" if rises else "no relock")
    restarts = [time for time in log.rises("cal_en") if time > pause]
    hold_rises = [time for time in log.rises("drift_hold") if time > pause]
    passed, detail = span_release(log, restarts[0]) if restarts else (False, "no restart")
    check("stopped reference with auto_recal holds drift_hold from the restart to the relock",
          restarts and hold_rises[:1] == restarts[:1] and passed,
          f"drift_hold rose {'with' if hold_rises[:1] == restarts[:1] else 'apart from'} cal_en, {detail}")
    print(f"stopped reference: {log.cpu:.2f} s of CPU", flush=True)


def clean_lock(check, binary, directory):
    """DR5: 1 ms of clean lock gives no false clear."""
    commands = [*start_commands(16), "run_until_lock 3000", "run 250000", f"read {ADDRESS['STATUS']}"]
    log = run_model.run(corner_parameters("tt"), commands, directory, binary, "clean_lock", time_limit=2e-3)
    rises, falls = log.rises("lock"), log.falls("lock")
    status = status_flags(log)
    check("DR5 1 ms of clean lock", len(rises) == 1 and not falls and status["lock"] and not status["loss_of_lock"],
          f"{len(rises)} lock rises, {len(falls)} falls, loss_of_lock {int(status['loss_of_lock'])}")
    passed, detail = span_release(log, log.reset_release)
    check("1 ms of clean lock keeps drift_hold low", passed and status["drift_on"],
          f"{detail}, drift_on {int(status['drift_on'])} after 1 ms")
    print(f"1 ms of lock: {log.cpu:.2f} s of CPU", flush=True)


def n_sel_write(check, binary, directory):
    """DR13: an n_sel write while locked changes nothing until start."""
    commands = [*start_commands(16), "run_until_lock 3000", "run 20", f"write {ADDRESS['CTRL']} {control(12, False)}",
                "run 5000", f"read {ADDRESS['STATUS']}", f"write {ADDRESS['CTRL']} {control(12)}", "run 20",
                "run_until_lock 3000", "run 10", f"read {ADDRESS['BAND']}"]
    log = run_model.run(corner_parameters("tt"), commands, directory, binary, "n_sel_write", time_limit=12000 * PERIOD)
    writes = [time for kind, time in log.commands if kind == "write"]
    held = [state for time, state in log.states if writes[1] < time < writes[2]]
    before = [state for time, state in log.states if time < writes[1]][-1]
    unchanged = all(state[key] == before[key] for state in held for key in ("n_sel", "band", "trim", "lock"))
    status = log.reads[ADDRESS["STATUS"]][-1][1]
    check("DR13 n_sel write while locked", unchanged and before["lock"] and status & 1,
          f"n_sel {before['n_sel']}, band {before['band']}, trim {before['trim']} and lock held for 20 us")
    rises = [time for time in log.rises("lock") if time > writes[2]]
    final = log.states[-1][1]
    check("DR13 start takes the new n_sel", final["n_sel"] == 0 and rises and rises[0] - writes[2] <= LOCK_LIMIT,
          f"n_sel {final['n_sel']}, " + (f"relock {(rises[0] - writes[2]) * 1e6:.3f} us after start" if rises
                                         else "no relock"))


def drift_hold_sequence(check, binary, directory):
    """drift_hold through calibration and lock, a slip and a stopped reference without auto_recal, a new start and
    a start that fails, at tt and N = 16."""
    status = f"read {ADDRESS['STATUS']}"
    start = f"write {ADDRESS['CTRL']} {control(16)}"
    commands = [*start_commands(16), "run 300", status, "run_until_lock 3000", "run 20", status,
                "pin 3.96e9", "run 640", "pin 0", status, "run_until_lock 5000", "run 100",
                "pause_reference 1e-6", "run 260", status, "run_until_lock 3000", "run 20",
                start, "run 20", status, "run_until_lock 3000", "run 20", status,
                "pin 3.0e9", start, "run 3000", status]
    log = run_model.run(corner_parameters("tt"), commands, directory, binary, "drift_hold", time_limit=20000 * PERIOD)
    writes = [time for kind, time in log.commands if kind == "write"]
    pin, pause = (next(time for kind, time in log.commands if kind == name) for name in ("pin", "pause_reference"))
    reads = [value for _, value in log.reads[ADDRESS["STATUS"]]]

    def bit(read, flag):
        return reads[read] >> STATUS_BITS[flag] & 1

    def between(times, since, until):
        return [time for time in times if since < time < until]

    # calibration and acquisition
    check("drift_hold held through calibration and acquisition", *span_release(log, log.reset_release, writes[1]))

    # A slip and a stopped reference must move neither drift_hold nor cal_en.
    released = between(log.falls("drift_hold"), log.reset_release, pin)
    for name, since, until, flag, read in (("a loss of lock", pin, pause, "loss_of_lock", 2),
                                           ("a lost reference", pause, writes[1], "ref_lost", 3)):
        raised = between(log.rises("drift_hold") + log.rises("cal_en"), since, until)
        losses, relocks = between(log.falls("lock"), since, until), between(log.rises("lock"), since, until)
        check(f"drift_hold stays low through {name} without auto_recal",
              released and losses and relocks and bit(read, flag) and not raised,
              f"lock fell {len(losses)} and rose {len(relocks)} times, {flag} {bit(read, flag)}, "
              f"{len(raised)} rises of drift_hold or cal_en")

    # a new start, released again after its lock
    holds = between(log.rises("cal_en"), writes[1], writes[2])[:1]
    rises = between(log.rises("drift_hold"), writes[1], writes[2])[:1]
    passed, detail = span_release(log, holds[0], writes[2]) if holds else (False, "no calibration")
    check("drift_hold rises with cal_en at a new start", holds and rises == holds and passed,
          f"drift_hold rose {'with' if holds and rises == holds else 'apart from'} cal_en, {detail}")

    # A ring pinned at 3 GHz fails the next calibration, and drift_hold must stay high after it.
    holds = [time for time in log.rises("cal_en") if time > writes[2]][:1]
    rises = [time for time in log.rises("drift_hold") if time > writes[2]][:1]
    falls = [time for time in log.falls("drift_hold") if time > writes[2]]
    check("drift_hold held through a failed calibration",
          holds and rises == holds and not falls and log.final("fail") and bit(-1, "fail"),
          f"drift_hold rose {'with' if holds and rises == holds else 'apart from'} cal_en and fell {len(falls)} "
          f"times, fail {log.final('fail')}")

    check("STATUS drift_on follows drift_hold", *status_follows_hold(log))
    print(f"drift_hold sequence: {log.cpu:.2f} s of CPU", flush=True)


def main(directory):
    directory = Path(directory)
    check = Checks()
    binary = run_model.build(directory / "model")
    runs = directory / "runs"
    corner_cases(check, binary, runs)
    calibration_ends(check, binary, runs)
    pinned_slow(check, binary, runs)
    stopped_reference(check, binary, runs)
    clean_lock(check, binary, runs)
    n_sel_write(check, binary, runs)
    drift_hold_sequence(check, binary, runs)
    failed = [name for name, passed in check.results if not passed]
    print(f"{len(check.results)} checks, failed: {', '.join(failed) if failed else 'none'}")
    print(f"failures = {check.failures}")
    print(f"reset_unknowns = {reset_unknowns(workdir=directory / 'logic_reset')}")
    print(f"finished logic: {cpu_seconds():.1f} s of CPU", flush=True)


def cpu_seconds():
    """CPU time of this process and its finished children, the model build and runs included."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
