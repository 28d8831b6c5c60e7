from pathlib import Path

import pytest

from bench.docs.results_table import markdown, read_values

CASES = Path(__file__).resolve().parent / "cases" / "results"


def test_table_puts_each_value_under_its_corner():
    table = read_values(CASES / "values.csv")
    lines = markdown(table, {"dead_zone": "pump bench, schematic"}).splitlines()
    print("\n".join(lines))
    assert lines[2] == "| dead_zone | ps | 0.25 | 0.177 | not run | not run | not run | pump bench, schematic |"
    assert lines[3].startswith("| vctrl_leakage | nA | 0.708 | not run")


@pytest.mark.parametrize("name", ["garbled.csv", "absent.csv"])
def test_garbled_or_missing_values_fail(name):
    with pytest.raises((ValueError, OSError)):
        read_values(CASES / name)
