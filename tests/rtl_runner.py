"""Icarus helpers for the RTL tests"""

import re

from bench.logic.logic_reset import RTL_SOURCES, TESTBENCH_DIR, compile_icarus, run_icarus

WINDOW_LINE = re.compile(r"^window band=(\d+) tap=(\w+) cycles=(\d+) count=(\d+)$")
RESULT_LINE = re.compile(r"^result band=(\d+) trim=(\d+) fail=(\d+) delta=(\d+)$")


def build(top, workdir, sources=RTL_SOURCES):
    print(f"compiling {top}", flush=True)
    return compile_icarus(TESTBENCH_DIR / f"{top}.sv", sources, workdir, top)


def run_checked(image, plusargs=()):
    """Run a self-checking testbench and fail on any of its own failed checks."""
    print(f"running {image.stem} {' '.join(plusargs)}", flush=True)
    log = run_icarus(image, plusargs)
    failures = [line for line in log.splitlines() if line.startswith("FAIL")]
    assert not failures, "\n".join(failures)
    assert "errors = 0" in log.splitlines(), log
    return log


def windows(log):
    """(band, tap, cycles, count) of every calibration window in the log."""
    return [(int(band), tap, int(cycles), int(count))
            for band, tap, cycles, count in (WINDOW_LINE.match(line).groups()
                                             for line in log.splitlines() if line.startswith("window "))]


def result(log):
    matches = [RESULT_LINE.match(line) for line in log.splitlines() if line.startswith("result ")]
    assert len(matches) == 1 and matches[0], f"no single result line in:\n{log}"
    band, trim, fail, delta = map(int, matches[0].groups())
    return {"band": band, "trim": trim, "fail": bool(fail), "delta": delta}
