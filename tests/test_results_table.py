from pathlib import Path

import pytest

from bench.docs.results_table import markdown, read_benches, read_values

CASES = Path(__file__).resolve().parent / "cases" / "results"
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "txclk.limits.toml"


def test_table_puts_each_value_under_its_corner():
    table = read_values(CASES / "values.csv")
    lines = markdown(table, {"dead_zone": "schematic, trim 0"}, read_benches(LIMITS)).splitlines()
    print("\n".join(lines))
    assert lines[2] == "| dead_zone | ps | 0.25 | 0.177 | not run | not run | not run | pump, schematic, trim 0 |"
    assert lines[3].startswith("| vctrl_leakage | nA | 0.708 | not run")
    assert lines[3].endswith("| leakage, schematic, leakage bench |")


def test_model_rows_name_the_model_bench():
    benches = read_benches(LIMITS)
    assert benches["loop_bandwidth"] == ("model", "model")
    assert [benches[row][0] for row in ("phase_margin", "lock_time", "tuning_low")] == ["model", "model", "blocks"]
    line = markdown({"phase_margin": {"tt": (61.4, "deg")}}, {}, benches).splitlines()[2]
    assert line.startswith("| phase_margin | deg | 61.4 | not run") and line.endswith("| model, model |")


def test_row_the_limits_do_not_hold_fails():
    with pytest.raises(ValueError, match="no row"):
        markdown({"nothing_row": {"tt": (1.0, "ps")}}, {}, read_benches(LIMITS))


@pytest.mark.parametrize("name", ["garbled.csv", "absent.csv"])
def test_garbled_or_missing_values_fail(name):
    with pytest.raises((ValueError, OSError)):
        read_values(CASES / name)
