"""Icarus reset test of the control logic"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL_SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
TESTBENCH_DIR = ROOT / "tests" / "rtl"
RESET_TESTBENCH = TESTBENCH_DIR / "txclk_reset_tb.sv"
END_MARKER = "end of test"

# outputs of txclk_ctrl and their widths
OUTPUTS = {
    "reg_rdata": 8, "band": 4, "trim": 4, "n_sel": 2, "cal_en": 1, "cal_sel": 2,
    "pll_en": 1, "pfd_rst": 1, "div_rst": 1, "drift_hold": 1, "lock": 1, "fail": 1,
}
CASES = ("fb_running", "fb_stopped")
SAMPLES = 2

OUTPUT_LINE = re.compile(r"^output (\S+) (\d+) (\S+) (\S+)$")


class IcarusError(RuntimeError):
    pass


def compile_icarus(testbench, sources, workdir, top):
    """Compile a testbench with its sources and return the vvp image."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(TESTBENCH_DIR), "-s", top, "-o", str(image),
               str(testbench), *map(str, sources)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise IcarusError(f"iverilog is not on PATH: {error}") from error
    if result.returncode != 0:
        raise IcarusError(f"iverilog failed on {testbench}:\n{result.stdout}{result.stderr}")
    return image


def run_icarus(image, plusargs=()):
    """Run a compiled testbench and return its log, which must reach END_MARKER."""
    command = ["vvp", "-n", str(image), *plusargs]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise IcarusError(f"vvp is not on PATH: {error}") from error
    log = result.stdout + result.stderr
    # vvp reports some run-time errors on stderr and still exits 0
    if result.returncode != 0 or result.stderr.strip():
        raise IcarusError(f"vvp exited with {result.returncode} on {image.name} {' '.join(plusargs)}:\n{log}")
    if END_MARKER not in result.stdout.splitlines():
        raise IcarusError(f"{image.name} {' '.join(plusargs)} stopped before its end:\n{log}")
    return result.stdout


def count_unknowns(log, case):
    """Unknown output bits in one case's log. Every output must appear once a sample."""
    seen = {}
    for line in log.splitlines():
        if not line.startswith("output "):
            continue
        match = OUTPUT_LINE.match(line)
        if not match:
            raise IcarusError(f"unreadable output line: {line!r}")
        line_case, sample, name, value = match.groups()
        if line_case != case:
            raise IcarusError(f"line of case {line_case} in the log of case {case}")
        if name not in OUTPUTS:
            raise IcarusError(f"unexpected output {name}")
        if len(value) != OUTPUTS[name] or not set(value) <= set("01xXzZ"):
            raise IcarusError(f"output {name} reads {value!r}, expected {OUTPUTS[name]} bits")
        key = (int(sample), name)
        if key in seen:
            raise IcarusError(f"output {name} appears twice in sample {sample}")
        seen[key] = value
    expected = {(sample, name) for sample in range(SAMPLES) for name in OUTPUTS}
    missing = sorted(expected - set(seen))
    if missing:
        raise IcarusError(f"case {case} lacks outputs: {missing}")
    return sum(value.lower().count("x") + value.lower().count("z") for value in seen.values())


def reset_unknowns(sources=None, workdir=None):
    """Unknown output bits after reset, summed over both fb_clk cases and every sample."""
    sources = RTL_SOURCES if sources is None else [Path(source) for source in sources]
    if not sources:
        raise IcarusError("no RTL sources")
    if workdir is None:
        base = os.environ.get("SIGNOFF_DIR")
        workdir = Path(base) / "logic_reset" if base else Path(tempfile.mkdtemp(prefix="logic_reset_"))
    print(f"reset test: compiling {len(sources)} sources in {workdir}", flush=True)
    image = compile_icarus(RESET_TESTBENCH, sources, workdir, "txclk_reset_tb")
    total = 0
    for case in CASES:
        unknowns = count_unknowns(run_icarus(image, [f"+case={case}"]), case)
        print(f"reset test {case}: {unknowns} unknown output bits", flush=True)
        total += unknowns
    return total


if __name__ == "__main__":
    try:
        print(f"reset_unknowns = {reset_unknowns()}")
    except IcarusError as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        sys.exit(1)
