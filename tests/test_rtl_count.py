import pytest

from rtl_runner import build, run_checked


def test_gray_count_and_falling_edge_sampling(tmp_path):
    log = run_checked(build("txclk_count_tb", tmp_path))
    assert "763 MHz counts" in log
