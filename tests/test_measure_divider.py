import numpy as np
import pytest

from bench.common.measure import WaveformError, load_columns, rising_edges
from bench.divider.measure_divider import (PeriodCounts, cause_edges, chain_delays, first_edge_lateness,
                                           latest_first_edge, period_counts, wrong_periods)

PERIOD = 150e-12
DELAY = 118e-12


def clock_edges(count=200):
    return np.arange(count) * PERIOD


def divided(divide, release_clock=20, first_clocks=2, count=200):
    """Output edges of a clean divider released just after clock edge release_clock."""
    clocks = clock_edges(count)
    first = release_clock + first_clocks
    return clocks[first::divide] + DELAY, clocks[release_clock] + 0.3 * PERIOD


def judge(output, release, divide, reset=0.0, periods=4, stop=None):
    clocks = clock_edges()
    stop = clocks[-1] if stop is None else stop
    counts = period_counts([clocks], output, reset, release, stop)
    return counts, wrong_periods(counts, divide, periods, 8)


@pytest.mark.parametrize("divide", [12, 14, 16, 18])
def test_clean_divider_counts_whole_periods(divide):
    print(f"clean divide by {divide}")
    output, release = divided(divide)
    counts, wrong = judge(output, release, divide)
    assert counts.periods[:4] == [divide] * 4
    assert counts.first_edge == 2 and counts.in_reset == 0
    assert wrong == 0


def test_half_rate_output_is_wrong_in_every_period():
    print("divide by 8 judged as 16")
    output, release = divided(8)
    counts, wrong = judge(output, release, 16)
    assert counts.periods[:8] == [8] * 8
    assert wrong == 4


def test_twice_the_ratio_is_wrong_in_every_period():
    print("divide by 24 judged as 12")
    output, release = divided(24)
    assert judge(output, release, 12)[1] == 4


def test_missing_edge_costs_the_two_periods_it_joins():
    print("one missing edge")
    output, release = divided(14)
    counts, wrong = judge(np.delete(output, 2), release, 14)
    assert counts.periods[:2] == [14, 28]
    assert wrong == 2


def test_extra_edge_costs_the_period_it_splits():
    print("one extra edge")
    output, release = divided(14)
    extra = np.sort(np.append(output, output[1] + 5 * PERIOD))
    counts, wrong = judge(extra, release, 14)
    assert counts.periods[:3] == [14, 5, 9]
    assert wrong == 1


def test_short_first_period_is_counted():
    print("runt first period after the release")
    output, release = divided(16)
    runt = np.sort(np.append(output, output[0] + 6 * PERIOD))
    counts, wrong = judge(runt, release, 16)
    assert counts.periods[0] == 6
    assert wrong == 1


def test_edge_in_reset_counts():
    print("output rises while in reset")
    output, release = divided(12)
    glitch = np.sort(np.append(output, release - 3 * PERIOD))
    counts, wrong = judge(glitch, release, 12)
    assert counts.in_reset == 1 and wrong == 1


def test_late_first_edge_counts():
    print("first edge 10 clocks after the release")
    output, release = divided(12, first_clocks=10)
    counts, wrong = judge(output, release, 12)
    assert counts.first_edge == 10 and wrong == 1


def test_first_edge_too_late_for_the_window_costs_the_periods_left_out():
    print("first edge 30 clocks after the release in a window of 45")
    output, release = divided(12, first_clocks=30)
    counts, wrong = judge(output, release, 12, periods=3, stop=release + 45.5 * PERIOD)
    assert counts.first_edge == 30 and counts.periods == [12]
    assert wrong == 1 + 2


def test_dead_output_misses_every_period():
    print("no output edge after the release")
    _, release = divided(12)
    counts, wrong = judge(np.array([]), release, 12)
    assert counts.first_edge is None
    assert wrong == 5


def test_output_that_stops_early_misses_the_rest():
    print("output stops after two periods")
    output, release = divided(18)
    assert judge(output[:3], release, 18)[1] == 2


def test_wrong_count_is_the_same_in_either_order_of_faults():
    print("missing then extra edge, and extra then missing")
    output, release = divided(12)
    missing_first = np.sort(np.append(np.delete(output, 1), output[3] + 4 * PERIOD))
    extra_first = np.sort(np.append(np.delete(output, 3), output[1] + 4 * PERIOD))
    assert judge(missing_first, release, 12, periods=5)[1] == judge(extra_first, release, 12, periods=5)[1] == 3


def test_periods_beyond_the_count_are_ignored():
    print("a fault after the counted periods")
    output, release = divided(12)
    assert judge(np.delete(output, 6), release, 12, periods=4)[1] == 0


def test_wrong_periods_checks_its_arguments():
    with pytest.raises(WaveformError):
        wrong_periods(PeriodCounts(0, 2, [12], 100), 0, 4, 8)


def test_wrong_periods_needs_a_span():
    with pytest.raises(WaveformError):
        wrong_periods(PeriodCounts(0, 2, [12, 12, 12], 40), 12, 3, 8)


def test_window_too_short_for_the_periods_fails():
    print("window of three periods judged for four")
    output, release = divided(12)
    with pytest.raises(WaveformError):
        judge(output, release, 12, stop=release + 50 * PERIOD)


def test_unordered_edges_fail():
    output, release = divided(12)
    with pytest.raises(WaveformError):
        judge(output[::-1], release, 12)


def test_edges_with_nan_fail():
    output, release = divided(12)
    output[3] = np.nan
    with pytest.raises(WaveformError):
        judge(output, release, 12)


def test_window_out_of_order_fails():
    output, release = divided(12)
    with pytest.raises(WaveformError):
        judge(output, release, 12, reset=release + 1e-9)


def test_window_without_clock_fails():
    output, release = divided(12)
    with pytest.raises(WaveformError):
        period_counts([np.array([])], output, 0.0, release, 30e-9)


def test_window_without_stages_fails():
    output, release = divided(12)
    with pytest.raises(WaveformError):
        period_counts([], output, 0.0, release, 30e-9)


def half_rate_chain(divide, late_first=0.0, skip_first=0):
    """Clock, buffer and half-rate edges, and divider output edges 2 ps short of a clock period behind them."""
    clocks = clock_edges()
    buffer = clocks + 40e-12
    half = buffer[::2] + 30e-12
    output = half[11 + skip_first::divide // 2] + (PERIOD - 72e-12)
    output[0] += late_first
    return [clocks, buffer, half], output, clocks[20] + 0.3 * PERIOD


def test_late_first_edge_through_the_chain_counts_right():
    print("first edge 12 ps late, chain delay 2 ps short of a clock period")
    stages, output, release = half_rate_chain(14, late_first=12e-12)
    counts = period_counts(stages, output, 0.0, release, stages[0][-1])
    assert counts.periods[:4] == [14] * 4
    assert wrong_periods(counts, 14, 4, 8) == 0
    assert period_counts(stages[:1], output, 0.0, release, stages[0][-1]).periods[:2] == [13, 14]


def test_first_edge_a_half_period_late_is_wrong():
    print("first edge from the next half-rate edge")
    stages, output, release = half_rate_chain(14)
    skipped = np.concatenate([half_rate_chain(14, skip_first=1)[1][:1], output[1:]])
    counts = period_counts(stages, skipped, 0.0, release, stages[0][-1])
    assert counts.periods[:2] == [12, 14]
    assert wrong_periods(counts, 14, 4, 8) == 1


def test_causes_are_clock_edges():
    stages, output, _ = half_rate_chain(16, late_first=30e-12)
    causes = cause_edges(stages, output)
    assert np.all(np.isin(causes, stages[0]))
    assert np.diff(causes) == pytest.approx(np.full(causes.size - 1, 16 * PERIOD))


def test_causes_need_stages():
    with pytest.raises(WaveformError):
        cause_edges([], [1e-9])


def test_delay_traced_through_each_stage():
    print("chain of three stages with known delays")
    clocks = clock_edges()
    buffer = clocks + 30e-12
    half = buffer[::2] + 25e-12
    output = half[10::8] + 60e-12
    assert chain_delays([clocks, buffer, half], output) == pytest.approx(np.full(output.size, 115e-12))


def test_delay_longer_than_a_clock_period_is_kept_whole():
    print("chain delay of 1.4 clock periods")
    clocks = clock_edges()
    buffer = clocks + 0.5 * PERIOD
    half = buffer[::2] + 0.5 * PERIOD
    output = half[4::6] + 0.4 * PERIOD
    assert chain_delays([clocks, buffer, half], output) == pytest.approx(np.full(output.size, 1.4 * PERIOD))


def test_delay_of_an_edge_before_any_input_fails():
    with pytest.raises(WaveformError):
        chain_delays([clock_edges() + 1e-9], [0.5e-9])


def test_delay_needs_an_output_edge():
    with pytest.raises(WaveformError):
        chain_delays([clock_edges()], [])


def test_first_edge_lateness_is_read_against_the_steady_delay():
    print("first edge 12 ps late, chain delay 2 ps short of a clock period")
    stages, output, _ = half_rate_chain(14, late_first=12e-12)
    assert first_edge_lateness(stages, output[:4]) == pytest.approx(12e-12, abs=0.01e-12)


def test_early_first_edge_reads_negative():
    stages, output, _ = half_rate_chain(16, late_first=-5e-12)
    assert first_edge_lateness(stages, output[:3]) == pytest.approx(-5e-12, abs=0.01e-12)


def test_late_second_edge_is_not_taken_for_the_first():
    print("second edge 20 ps late")
    stages, output, _ = half_rate_chain(14)
    output[1] += 20e-12
    assert first_edge_lateness(stages, output[:3]) == pytest.approx(-10e-12, abs=0.01e-12)


def test_first_edge_lateness_needs_two_edges():
    print("one edge after the release")
    stages, output, _ = half_rate_chain(14)
    with pytest.raises(WaveformError):
        first_edge_lateness(stages, output[:1])
    with pytest.raises(WaveformError):
        first_edge_lateness(stages, [])


def test_latest_first_edge_in_either_order():
    print("worst first edge picked in both orders")
    latenesses = {"N 14 released at 0.25 clocks": 3.5e-12, "N 16 released at 0.50 clocks": -0.2e-12,
                  "N 12 released at 0.00 clocks": 1.0e-12}
    assert latest_first_edge(latenesses) == ("N 14 released at 0.25 clocks", pytest.approx(3.5e-12))
    reversed_order = dict(reversed(list(latenesses.items())))
    assert latest_first_edge(reversed_order) == ("N 14 released at 0.25 clocks", pytest.approx(3.5e-12))


def test_latest_first_edge_needs_finite_values():
    with pytest.raises(WaveformError):
        latest_first_edge({})
    with pytest.raises(WaveformError):
        latest_first_edge({"N 12 released at 0.00 clocks": float("nan"), "N 14 released at 0.25 clocks": 1e-12})


def write_waves(path, time, columns):
    path.write_text("\n".join(" ".join(f"{time[row]:.6e} {column[row]:.6e}" for column in columns)
                              for row in range(time.size)) + "\n")


def test_counts_from_a_written_waveform(tmp_path):
    print("divide by 14 from a waveform file")
    time = np.linspace(0, 200 * PERIOD, 200 * 40 + 1)
    phase = time / PERIOD
    clock_p = 0.5 + 0.2 * np.sin(2 * np.pi * phase)
    clock_n = 0.5 - 0.2 * np.sin(2 * np.pi * phase)
    release = 20.3 * PERIOD
    cycles = np.floor(phase - 0.3) - 21
    output = np.where((time > release) & (cycles >= 0) & (np.mod(cycles, 14) < 7), 0.7, 0.0)
    path = tmp_path / "divider.txt"
    write_waves(path, time, [clock_p, clock_n, output])
    time, waves = load_columns(path, ["divp", "divn", "fb"])
    clocks = rising_edges(time, waves["divp"] - waves["divn"], 0.0)
    edges = rising_edges(time, waves["fb"], 0.35)
    counts = period_counts([clocks], edges, 0.0, release, time[-1])
    assert counts.first_edge == 1 and counts.periods[:4] == [14] * 4
    assert wrong_periods(counts, 14, 4, 8) == 0


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(WaveformError):
        load_columns(tmp_path / "divider.txt", ["divp", "divn", "fb"])


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "divider.txt"
    path.write_text("0 0.5 0 0.5 0 0\n1e-12 0.5 1e-12 garbled 1e-12 0\n")
    with pytest.raises(WaveformError):
        load_columns(path, ["divp", "divn", "fb"])
