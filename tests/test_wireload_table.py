import textwrap

import pytest

from bench.docs.wireload_table import NOT_RUN, collect, main, read_rows, read_values, table_lines

LIMITS = textwrap.dedent("""\
    kind = "models"

    [[spec]]
    name = "dead_zone"
    figure = "pump.dead_zone_ps"
    max = 2
    unit = "ps"
    about = "Dead zone (schematic, detector and pump bench)"

    [[spec]]
    name = "tuning_high"
    figure = "blocks.fmax_ghz"
    min = 4.5
    unit = "GHz"
    about = "Highest frequency (schematic, oscillator bench)"

    [[spec]]
    name = "loop_bandwidth"
    figure = "model.loop_bw_mhz"
    min = 3
    max = 8
    unit = "MHz"
    about = "Bandwidth (model)"

    [[spec]]
    name = "power_analog"
    figure = "loop.power_mw"
    max = 20
    unit = "mW"
    corners = ["tt"]
    about = "Power (schematic, closed-loop run)"

    [[spec]]
    name = "tuning_low"
    figure = "blocks.fmin_ghz"
    max = 3.0
    unit = "GHz"
    about = "Lowest frequency (schematic, oscillator bench)"

    [[spec]]
    name = "logic_bench"
    figure = "logic.failures"
    max = 0
    about = "Failed checks (RTL)"
    """)


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return path


def write_run(runs, bench, corner, scale, values):
    where = corner if scale == 1 else f"{corner} wire_scale={float(scale)}"
    folder = runs / f"{bench}_{corner}_{scale}" / "spec"
    folder.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},u,configured" for row, value in values]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")
    return folder / "values.csv"


def write_all(runs, corner="tt", blocks=((), ()), model=((), ()), pump=((), ()), loop=((), ())):
    for bench, pair in (("blocks", blocks), ("model", model), ("pump", pump), ("loop", loop)):
        for scale, values in zip((1, 2), pair):
            write_run(runs, bench, corner, scale, values or [("placeholder", 0)])


def lines_by_row(limits, runs, corners=("tt",)):
    found, failed = collect(runs, corners)
    lines = table_lines(read_rows(limits), found, corners)
    return {(line["row"].name, line["corner"]): line for line in lines}, failed


def test_rows_come_ring_first_then_in_file_order(limits):
    names = [row.name for row in read_rows(limits)]
    print(names)
    assert names == ["tuning_low", "tuning_high", "dead_zone", "loop_bandwidth", "power_analog"]


def test_margin_and_move_on_known_numbers(limits, tmp_path):
    write_all(tmp_path, blocks=([("tuning_high", 6.0), ("tuning_low", 1.5)], [("tuning_high", 4.2), ("tuning_low", 1.2)]),
              pump=([("dead_zone", 0.5)], [("dead_zone", 1.0)]))
    lines, failed = lines_by_row(limits, tmp_path)
    assert not failed

    # min only: 6.0 against at least 4.5, then 4.2
    high = lines["tuning_high", "tt"]
    print(high)
    assert high["at"][0][:3] == pytest.approx((6.0, 1.5, 100 * 1.5 / 4.5))
    assert high["at"][1][:3] == pytest.approx((4.2, -0.3, -100 * 0.3 / 4.5))
    assert high["move"] == pytest.approx((-1.8, -40.0))
    assert "fails at 2" in high["notes"]

    # max only: 0.5 against at most 2, then 1.0
    dead = lines["dead_zone", "tt"]
    assert dead["at"][0][:3] == pytest.approx((0.5, 1.5, 75.0))
    assert dead["at"][1][:3] == pytest.approx((1.0, 1.0, 50.0))
    assert dead["move"] == pytest.approx((0.5, 25.0))
    assert "fails at 2" not in dead["notes"]

    # the largest move in percent is marked once
    low = lines["tuning_low", "tt"]
    assert low["move"] == pytest.approx((-0.3, -10.0))
    marked = [key for key, line in lines.items() if "largest move" in line["notes"]]
    assert marked == [("tuning_high", "tt")]


@pytest.mark.parametrize("high_at_2, dead_at_2, marked", [(4.6, 1.7, "dead_zone"), (4.0, 0.6, "tuning_high")])
def test_largest_move_in_either_row(limits, tmp_path, high_at_2, dead_at_2, marked):
    write_all(tmp_path, blocks=([("tuning_high", 5.0)], [("tuning_high", high_at_2)]),
              pump=([("dead_zone", 0.5)], [("dead_zone", dead_at_2)]))
    lines, _ = lines_by_row(limits, tmp_path)
    for name, line in lines.items():
        print(name, line["move"], line["notes"])
    assert [name for name, line in lines.items() if "largest move" in line["notes"]] == [(marked, "tt")]


@pytest.mark.parametrize("value, margin, limit", [(4.0, 1.0, 3), (7.5, 0.5, 8), (2.0, -1.0, 3), (9.0, -1.0, 8)])
def test_both_limits_take_the_nearer(limits, value, margin, limit):
    row = next(row for row in read_rows(limits) if row.name == "loop_bandwidth")
    assert row.margin(value) == pytest.approx((margin, limit))


@pytest.mark.parametrize("order", [(0.3, 1.9, 0.7), (1.9, 0.7, 0.3)])
def test_worst_of_several_printed_values(limits, tmp_path, order):
    write_all(tmp_path, pump=([("dead_zone", value) for value in order], [("dead_zone", 0.2)]),
              model=([("loop_bandwidth", 7.0), ("loop_bandwidth", 3.2)], [("loop_bandwidth", 3.2), ("loop_bandwidth", 7.0)]))
    lines, _ = lines_by_row(limits, tmp_path)
    assert lines["dead_zone", "tt"]["at"][0][0] == 1.9
    assert lines["dead_zone", "tt"]["at"][1][0] == 0.2
    assert lines["loop_bandwidth", "tt"]["at"][0][0] == 3.2
    assert lines["loop_bandwidth", "tt"]["at"][1][0] == 3.2


def test_model_rows_come_from_the_model_bench(limits, tmp_path):
    write_all(tmp_path, blocks=([("loop_bandwidth", 9.0)], [("loop_bandwidth", 9.5)]),
              model=([("loop_bandwidth", 5.0)], [("loop_bandwidth", 5.5)]))
    lines, failed = lines_by_row(limits, tmp_path)
    assert not failed
    bandwidth = lines["loop_bandwidth", "tt"]
    print(bandwidth)
    assert bandwidth["row"].bench == "model"
    assert [cells[0] for cells in bandwidth["at"]] == [5.0, 5.5]


def test_row_absent_at_one_scale_reads_not_run(limits, tmp_path):
    write_all(tmp_path, blocks=([("tuning_low", 1.5)], [("tuning_high", 5.0)]))
    lines, failed = lines_by_row(limits, tmp_path)
    assert not failed
    assert lines["tuning_low", "tt"]["at"][1] is None
    assert lines["tuning_low", "tt"]["move"] is None
    assert lines["tuning_high", "tt"]["at"][0] is None

    out = tmp_path / "wireload.md"
    assert main(["--limits", str(limits), "--runs", str(tmp_path), "--corners", "tt", "--commit", "abc", "--out", str(out)]) == 0
    text = out.read_text()
    print(text)
    low = next(line for line in text.splitlines() if line.startswith("| tuning_low "))
    assert low.count(NOT_RUN) == 3
    assert "| 0 " not in low
    assert "commit abc" in text and "pump" in text.splitlines()[2]
    assert "The figures are schematic simulations and model results" in text


def test_row_with_own_corners_is_shown_only_there(limits, tmp_path):
    for corner in ("tt", "ss_hot"):
        write_all(tmp_path, corner=corner, loop=([("power_analog", 5.0)], [("power_analog", 6.0)]))
    lines, failed = lines_by_row(limits, tmp_path, ("tt", "ss_hot"))
    assert not failed
    assert ("power_analog", "tt") in lines
    assert ("power_analog", "ss_hot") not in lines
    assert ("dead_zone", "ss_hot") in lines


@pytest.mark.parametrize("content", [
    "",
    "row,value\ndead_zone,0.5\n",
    "row,where,value,unit,netlist\ndead_zone,tt,zero,ps,configured\n",
    "row,where,value,unit,netlist\ndead_zone,tt,nan,ps,configured\n",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\ndead_zone,ss_hot,0.5,ps,configured\n",
    "row,where,value,unit,netlist\ndead_zone,tt wire_scale=2.0,0.5,ps,configured\n",
    "row,where,value,unit,netlist\ndead_zone,tt\n",
    "row,where,value,unit,netlist\ndead_zone,tt,0.5,ps,configured,extra\n",
])
def test_garbled_values_fail(tmp_path, content):
    path = tmp_path / "values.csv"
    path.write_text(content)
    with pytest.raises(ValueError):
        read_values(path, "tt", 1)


def test_scale_2_needs_its_own_header(tmp_path):
    path = write_run(tmp_path, "pump", "tt", 1, [("dead_zone", 0.5)])
    with pytest.raises(ValueError):
        read_values(path, "tt", 2)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_failed_run_writes_the_table_and_fails(limits, tmp_path, damage):
    runs = tmp_path / "runs"
    write_all(runs, pump=([("dead_zone", 0.5)], [("dead_zone", 0.6)]))
    values = runs / "pump_tt_2" / "spec" / "values.csv"
    if damage == "missing":
        values.unlink()
    else:
        values.write_text("row,where,value,unit,netlist\ndead_zone,tt wire_scale=2.0,\n")
    out = tmp_path / "wireload.md"
    assert main(["--limits", str(limits), "--runs", str(runs), "--corners", "tt", "--commit", "abc", "--out", str(out)]) == 1
    text = out.read_text()
    print(text)
    dead = next(line for line in text.splitlines() if line.startswith("| dead_zone "))
    assert "| 0.5 ps |" in dead and dead.count(NOT_RUN) == 3
    assert "- pump at tt, wire_scale 2:" in text


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_rows(tmp_path / "absent.toml")
