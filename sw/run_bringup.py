#!/usr/bin/env python3
"""Bring-up code on the real-number model"""

import argparse
import hashlib
import json
import re
import subprocess
import sys
from pathlib import Path

from model import run_model
from model.run_model import ModelError, cpu_of_children

ROOT = Path(__file__).resolve().parent.parent
SW = ROOT / "sw"

RATES = {"6G": 12, "7G": 14, "8G": 16, "9G": 18}
BINARY = "txclk_bringup"
TOP = "txclk_bringup_top"
LOCK_LIMIT_US = 10.0
C_SOURCES = (SW / "nes.h", SW / "nes.c", SW / "sim" / "nes_sim.cpp")

# The C code is compiled by g++ as C++, like the generated model, and linked into one binary.
VERILATOR_FLAGS = ["--cc", "--exe", "--build", "--timing", "--assert", "-Wall", "--timescale", "1ps/1fs", "-j", "1",
                   "-Wno-ZERODLY", "-Wno-SYNCASYNCNET", "--top-module", TOP, "-o", BINARY,
                   "-MAKEFLAGS", "CC=g++ CXX=g++ LINK=g++"]

CODES = ("NES_OK", "NES_FAIL", "NES_TIMEOUT", "NES_REF_LOST", "NES_BAD_DIVIDE", "NES_BAD_ID", "NES_NOT_STARTED")

PATTERNS = {
    "reset_us": r"reset released at ([\d.]+) us",
    "init": r"nes_init\(&pll, (-?\d+)\) returned (\w+) with (\d+) register writes",
    "start_us": r"start written at ([\d.]+) us",
    "wait": r"nes_wait_lock\(&pll, (\d+)\) returned (\w+) at ([\d.]+) us, ([\d.]+) us after the start",
    "status": r"nes_status\(&pll\): (.*)",
    "lock_rise": r"lock rose at ([\d.]+) us, ([\d.]+) us after the start",
    "summary": r"register writes (\d+), reads (\d+), simulated time ([\d.]+) us",
}


def sources():
    """The model's sources with the bring-up top, then the C code."""
    return [*run_model.sources(top=TOP), *C_SOURCES]


def source_digest():
    digest = hashlib.sha256(" ".join(VERILATOR_FLAGS).encode())
    for path in sources():
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def build(directory):
    """Build the bring-up binary in directory, unless it was built from the present sources. Returns the binary."""
    directory = Path(directory).resolve()
    binary, stamp = directory / BINARY, directory / "sources.sha256"
    digest = source_digest()
    if binary.is_file() and stamp.is_file() and stamp.read_text().strip() == digest:
        print(f"the bring-up binary in {directory} is up to date", flush=True)
        return binary
    compiled = [str(path.resolve()) for path in sources() if path.suffix != ".h"]
    command = ["verilator", *VERILATOR_FLAGS, "--Mdir", str(directory), *compiled]
    return run_model.verilate(command, directory, BINARY, digest, "the bring-up binary with Verilator and g++")


def parse(text):
    """The figures of one bring-up run from its output."""
    found = {}
    for key, pattern in PATTERNS.items():
        match = re.search(pattern, text)
        if match:
            found[key] = match.groups()
    for key in ("reset_us", "init", "summary"):
        if key not in found:
            raise ModelError(f"the bring-up output has no {key} line")
    result = {
        "reset_us": float(found["reset_us"][0]),
        "init": found["init"][1], "init_writes": int(found["init"][2]),
        "writes": int(found["summary"][0]), "reads": int(found["summary"][1]),
        "simulated_us": float(found["summary"][2]), "code": found["init"][1],
        "start_us": None, "wait_us": None, "lock_rise_us": None, "status": None,
    }
    if result["init"] == "NES_OK":
        for key in ("start_us", "wait", "status"):
            if key not in found:
                raise ModelError(f"the bring-up output has no {key} line after a successful nes_init")
        result["start_us"] = float(found["start_us"][0])
        result["code"] = found["wait"][1]
        result["wait_us"] = float(found["wait"][3])
        words = found["status"][0].split()
        if len(words) % 2 or not all(value.isdigit() for value in words[1::2]):
            raise ModelError(f"unparsed status line: {found['status'][0]}")
        result["status"] = {name: int(value) for name, value in zip(words[::2], words[1::2])}
    if "lock_rise" in found:
        result["lock_rise_us"] = float(found["lock_rise"][1])
    if result["code"] not in CODES:
        raise ModelError(f"unknown status code {result['code']}")
    return result


def parameter_file(parameters, directory):
    """The model's parameter file for a parameter dict, in the format that run_model writes."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    path = directory / "bringup_parameters.txt"
    path.write_text("\n".join(run_model.parameter_lines(parameters)) + "\n")
    return path


def run(binary, parameters, directory, divide, timeout_us=20000, echo=False):
    """Run the bring-up program on a parameter dict for divide, and return its figures with its output and exit code."""
    arguments = [str(binary), f"+parameters={parameter_file(parameters, directory)}", "--divide", str(divide),
                 "--timeout-us", str(timeout_us)]
    before = cpu_of_children()
    process = subprocess.Popen(arguments, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                               text=True, errors="replace")
    lines = []
    for line in process.stdout:
        lines.append(line)
        if echo:
            print(line, end="", flush=True)
    returncode = process.wait()
    text = "".join(lines)
    (Path(directory) / "bringup_output.txt").write_text(text)
    if "%Error" in text or "%Fatal" in text or "bring-up stopped" in text:
        reason = next(line.strip() for line in lines if "%" in line or "stopped" in line)
        raise ModelError(f"the bring-up run failed: {reason}")
    result = parse(text)
    if returncode != CODES.index(result["code"]):
        raise ModelError(f"the bring-up program exited with {returncode} after printing {result['code']}")
    result.update(output=text, returncode=returncode, cpu_s=cpu_of_children() - before)
    return result


def commit():
    try:
        described = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        return "unknown (no git)"
    return described.stdout.strip() if described.returncode == 0 else "unknown (not a git checkout)"


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rate", default="8G", help="line rate, one of " + ", ".join(RATES))
    parser.add_argument("--parameters", default=str(ROOT / "tests" / "cases" / "corners" / "tt.json"),
                        help="model parameters as JSON")
    parser.add_argument("--build", default=str(ROOT / "build" / "bringup"), help="build folder")
    parser.add_argument("--timeout-us", type=int, default=20000)
    options = parser.parse_args(arguments)
    if options.rate not in RATES:
        raise ModelError(f"unknown rate {options.rate}, the rates are: {', '.join(RATES)}")
    divide = RATES[options.rate]
    source = Path(options.parameters)
    if not source.is_file():
        raise ModelError(f"no model parameter file {source}, name one corner with CORNER or a file with PARAMETERS")
    parameters = json.loads(source.read_text())

    # run header
    origin = parameters.get("source", {})
    named = ", ".join(f"{key} {origin[key]}" for key in ("bench", "corner", "commit") if key in origin)
    print(f"bring-up at {options.rate}: N = {divide}, {divide * parameters['reference_hz'] / 1e9:.2f} GHz, commit {commit()}")
    print(f"model parameters {source}" + (f" ({named})" if named else " (no source named)"), flush=True)

    binary = build(options.build)
    result = run(binary, parameters, Path(options.build) / "run", divide, options.timeout_us, echo=True)

    # verdict
    if result["code"] != "NES_OK":
        print(f"bring-up failed: {result['code']}")
        return 1
    lock_us = result["wait_us"]
    verdict = "within" if lock_us < LOCK_LIMIT_US else "over"
    print(f"lock seen {lock_us:.3f} us after the start write, {verdict} the specification's {LOCK_LIMIT_US:g} us, "
          f"{result['cpu_s']:.2f} s of CPU")
    return 0 if lock_us < LOCK_LIMIT_US else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ModelError as error:
        print(f"bring-up failed: {error}", file=sys.stderr)
        sys.exit(1)
