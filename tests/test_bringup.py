import json
import shutil
import subprocess
from pathlib import Path

import pytest

from sw import run_bringup

ROOT = Path(__file__).resolve().parent.parent
TT = json.loads((ROOT / "tests" / "cases" / "corners" / "tt.json").read_text())

# band that the blocks bench's calibration chose at tt for N = 12, 14, 16, 18 (README, Results, Model), and the trim
# that the 3.7 MHz table gives for its gain counts of 64, 53, 44 and 37
TT_CODES = {12: (3, 3), 14: (4, 5), 16: (6, 7), 18: (8, 9)}

# one STATUS read is two reference periods on the model's bus
READ_US = 0.008


@pytest.fixture(scope="module")
def binary():
    print("\nbuilding the bring-up binary once for these tests")
    return run_bringup.build(ROOT / "build" / "bringup")


def bringup(binary, directory, divide, parameters=TT, timeout_us=20000):
    result = run_bringup.run(binary, parameters, directory, divide, timeout_us)
    print(f"N = {divide}: {result['code']}, status {result['status']}, {result['cpu_s']:.2f} s of CPU")
    return result


@pytest.mark.parametrize("rate", list(run_bringup.RATES))
def test_every_rate_locks_at_tt_within_the_lock_time(binary, tmp_path, rate):
    divide = run_bringup.RATES[rate]
    result = bringup(binary, tmp_path, divide)
    assert result["code"] == "NES_OK" and result["returncode"] == 0
    assert result["init_writes"] == 2
    status = result["status"]
    assert (status["band"], status["trim"]) == TT_CODES[divide]
    assert status["lock"] == 1 and status["fail"] == 0 and status["ref_lost"] == 0 and status["cal_done"] == 1

    # drift_hold falls on the edge after lock's rise, before nes_status reads STATUS
    assert status["drift_on"] == 1
    assert status["count"] == 64

    # The logic needs 926 reference cycles (3.7 us) to calibrate band 8, so a lock seen
    # much earlier would come from a stale STATUS.
    assert 3.7 < result["wait_us"] < run_bringup.LOCK_LIMIT_US
    assert result["lock_rise_us"] <= result["wait_us"] <= result["lock_rise_us"] + 2 * READ_US


def test_a_short_time_out_returns_the_time_out_code(binary, tmp_path):
    result = bringup(binary, tmp_path, 16, timeout_us=2)
    assert result["code"] == "NES_TIMEOUT" and result["returncode"] == 2
    assert 2.0 <= result["wait_us"] <= 2.0 + 2 * READ_US
    assert result["status"]["busy"] == 1 and result["status"]["lock"] == 0 and result["status"]["drift_on"] == 0
    assert result["lock_rise_us"] is None


def test_a_ring_too_slow_for_the_rate_returns_the_fail_code(binary, tmp_path):
    parameters = dict(TT, oscillator_hz=[[0.5 * frequency for frequency in band] for band in TT["oscillator_hz"]])
    assert max(parameters["oscillator_hz"][15]) < 16 * parameters["reference_hz"]
    result = bringup(binary, tmp_path, 16, parameters)
    assert result["code"] == "NES_FAIL" and result["returncode"] == 1
    assert result["status"]["fail"] == 1 and result["status"]["lock"] == 0 and result["status"]["busy"] == 0
    assert result["status"]["drift_on"] == 0
    assert result["lock_rise_us"] is None


@pytest.mark.parametrize("divide", [13, 20, 0, -16])
def test_a_divide_outside_the_set_writes_nothing(binary, tmp_path, divide):
    result = bringup(binary, tmp_path, divide)
    assert result["code"] == "NES_BAD_DIVIDE" and result["returncode"] == 4
    assert result["init_writes"] == 0 and result["writes"] == 0 and result["reads"] == 0
    assert result["status"] is None and result["lock_rise_us"] is None


def test_a_missing_parameter_fails(binary, tmp_path):
    parameters = {key: value for key, value in TT.items() if key != "pfd_overlap_s"}
    with pytest.raises(run_bringup.ModelError, match="pfd_overlap_s"):
        bringup(binary, tmp_path, 16, parameters)


def test_garbled_output_fails():
    with pytest.raises(run_bringup.ModelError):
        run_bringup.parse("reset released at 0.031 us\n")
    text = ("reset released at 0.031 us\nnes_init(&pll, 16) returned NES_OK with 2 register writes\n"
            "register writes 2, reads 3, simulated time 0.1 us\n")
    with pytest.raises(run_bringup.ModelError, match="after a successful nes_init"):
        run_bringup.parse(text)


@pytest.mark.parametrize("compiler", [["gcc", "-std=c99"], ["g++", "-x", "c++", "-std=c++11"]])
def test_the_api_on_a_register_array(tmp_path, compiler):
    print(f"\ncompiling the API check with {' '.join(compiler)}")
    program = tmp_path / "nes_check"
    sources = [ROOT / "sw" / "nes.c", ROOT / "sw" / "nes_mmio.c", ROOT / "tests" / "sw" / "nes_check.c"]
    subprocess.run([*compiler, "-Wall", "-Wextra", "-pedantic", "-Werror", f"-I{ROOT / 'sw'}", *map(str, sources),
                    "-o", str(program)], check=True)
    result = subprocess.run([str(program)], capture_output=True, text=True)
    print(result.stdout)
    lines = result.stdout.splitlines()
    assert result.returncode == 0 and lines[-1] == "failures 0"
    assert len(lines) == 18 and all(line.startswith("pass: ") for line in lines[:-1])


def snapshot(directory):
    return sorted(str(path.relative_to(directory)) for path in directory.rglob("*"))


@pytest.mark.parametrize("rate", ["5G", "8g", "8G 9G"])
def test_make_stops_on_an_unknown_rate_and_writes_nothing(tmp_path, rate):
    for name in ("Makefile", "requirements.txt", "signoff/txclk.limits.toml"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    before = snapshot(tmp_path)
    result = subprocess.run(["make", "bringup", f"RATE={rate}"], cwd=tmp_path, capture_output=True, text=True)
    print(f"make bringup RATE={rate}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "6G 7G 8G 9G" in result.stderr
    assert snapshot(tmp_path) == before


def test_make_would_build_at_a_known_rate(tmp_path):
    for name in ("Makefile", "requirements.txt", "signoff/txclk.limits.toml"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    result = subprocess.run(["make", "-n", "bringup", "RATE=9G"], cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0 and "venv" in result.stdout and "--rate 9G" in result.stdout
