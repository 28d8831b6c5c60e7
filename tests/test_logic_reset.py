from pathlib import Path

import pytest

from bench.logic.logic_reset import CASES, OUTPUTS, SAMPLES, IcarusError, count_unknowns, reset_unknowns

CASE_DIR = Path(__file__).resolve().parent / "cases"


def clean_log(case="fb_running"):
    return "\n".join(f"output {case} {sample} {name} {'0' * width}"
                     for sample in range(SAMPLES) for name, width in OUTPUTS.items())


def test_rtl_outputs_are_known_after_reset(tmp_path):
    assert reset_unknowns(workdir=tmp_path) == 0


def test_unreset_register_is_counted(tmp_path):
    # trim's 4 bits in each sample of each case
    unknowns = reset_unknowns([CASE_DIR / "reset_unreset_trim" / "txclk_ctrl.sv"], tmp_path)
    assert unknowns == 4 * SAMPLES * len(CASES)


def test_missing_output_fails(tmp_path):
    with pytest.raises(IcarusError, match="fail"):
        reset_unknowns([CASE_DIR / "reset_missing_output" / "txclk_ctrl.sv"], tmp_path)


def test_crash_fails(tmp_path):
    with pytest.raises(IcarusError, match="exited with"):
        reset_unknowns([CASE_DIR / "reset_crash" / "txclk_ctrl.sv"], tmp_path)


def test_count_reads_x_and_z():
    log = clean_log().replace("band 0000", "band 0x1z")
    assert count_unknowns(log, "fb_running") == 2 * SAMPLES


def test_garbled_or_missing_lines_fail():
    with pytest.raises(IcarusError):
        count_unknowns(clean_log().replace("band 0000", "band 00"), "fb_running")
    with pytest.raises(IcarusError):
        count_unknowns(clean_log().replace("band 0000", "band 0?00"), "fb_running")
    with pytest.raises(IcarusError):
        count_unknowns(clean_log().replace("output fb_running 1 lock 0\n", ""), "fb_running")
    with pytest.raises(IcarusError):
        count_unknowns(clean_log("fb_stopped"), "fb_running")
    with pytest.raises(IcarusError):
        count_unknowns("", "fb_running")
