"""Divider period counts"""

from typing import NamedTuple, Optional

import numpy as np

from bench.common.measure import WaveformError


class PeriodCounts(NamedTuple):
    in_reset: int
    first_edge: Optional[int]
    periods: list
    span: int


def edge_array(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise WaveformError(f"{name} edges must be a list of finite times")
    if np.any(np.diff(edges) <= 0):
        raise WaveformError(f"{name} edges are not in increasing order")
    return edges


def clocks_between(clock_edges, start, stop):
    """Clock edges in (start, stop]."""
    return int(np.searchsorted(clock_edges, stop, side="right") - np.searchsorted(clock_edges, start, side="right"))


def period_counts(stage_edges, output_edges, reset, release, stop):
    """Clock counts of the divider output around one reset.

    stage_edges lists the rising edges of each node of the chain from its input clock onwards, as chain_delays
    takes them. in_reset is the number of rising output edges from reset to release, first_edge the number of
    clock edges from the release to the first rising output edge (None when the output never rose), periods the
    clock edges in each output period up to stop, and span the clock edges from the release to stop. A period
    runs from one rising output edge to the next, so the first period after the release is the first one listed.

    Each period is counted between the clock edges that caused its two output edges, traced back through every
    stage. Counting between the output edges themselves would read an edge that is late by a few ps as a period
    one clock short whenever the chain delay lies just under a whole number of clock periods.
    """
    if not stage_edges:
        raise WaveformError("no clock edges to count")
    clock_edges = edge_array(stage_edges[0], "clock")
    output_edges = edge_array(output_edges, "output")
    if not reset <= release < stop:
        raise WaveformError(f"reset {reset:g} s, release {release:g} s and stop {stop:g} s are out of order")
    if clocks_between(clock_edges, reset, stop) == 0:
        raise WaveformError(f"no clock edge from {reset:g} s to {stop:g} s")

    in_reset = int(np.count_nonzero((output_edges >= reset) & (output_edges <= release)))
    after = output_edges[(output_edges > release) & (output_edges <= stop)]
    span = clocks_between(clock_edges, release, stop)
    if after.size == 0:
        return PeriodCounts(in_reset, None, [], span)
    causes = cause_edges(stage_edges, after)
    counts = [clocks_between(clock_edges, start, end) for start, end in zip(causes[:-1], causes[1:])]
    return PeriodCounts(in_reset, clocks_between(clock_edges, release, after[0]), counts, span)


def wrong_periods(counts, divide, periods, first_edge_limit):
    """Wrong output periods after one reset, from period_counts.

    The output must stay low in reset, rise within first_edge_limit clock edges of the release, and then give
    periods periods of exactly divide clock edges each. The periods are judged over the periods * divide clock
    edges after the first output edge, and the window must hold them after a first edge at the limit. A rising
    edge in reset counts once, a late or missing first edge once, and each expected period that the output does
    not give exactly once, so an extra edge costs the period that it splits and a missing edge the two periods
    that it joins.
    """
    if divide < 1 or periods < 1:
        raise WaveformError(f"divide {divide} and periods {periods} must be positive")
    if counts.span < first_edge_limit + periods * divide:
        raise WaveformError(f"{counts.span} clock edges after the release, too few for the first edge and {periods} "
                            f"periods of {divide}")
    late = counts.first_edge is None or counts.first_edge > first_edge_limit
    exact = 0
    elapsed = 0
    for count in counts.periods:
        elapsed += count
        if elapsed > periods * divide:
            break
        exact += count == divide
    return counts.in_reset + int(late) + periods - exact


def cause_edges(stage_edges, output_edges):
    """The chain input edge that caused each output edge.

    stage_edges lists the rising edges of each node from the chain input onwards. Each output edge is traced
    back to the latest earlier edge on the node before it, node by node, so every stage must switch within one
    period of its own input.
    """
    stages = [edge_array(edges, f"stage {index}") for index, edges in enumerate(stage_edges)]
    output_edges = edge_array(output_edges, "output")
    if not stages or output_edges.size == 0:
        raise WaveformError("no stage or no output edge to trace")
    causes = []
    for edge in output_edges:
        cause = edge
        for index, edges in reversed(list(enumerate(stages))):
            position = np.searchsorted(edges, cause, side="left") - 1
            if position < 0:
                raise WaveformError(f"output edge at {edge:g} s has no earlier edge on stage {index}")
            cause = edges[position]
        causes.append(cause)
    return np.array(causes)


def chain_delays(stage_edges, output_edges):
    """Delay of each output edge from the chain input edge that caused it, traced as cause_edges does."""
    return edge_array(output_edges, "output") - cause_edges(stage_edges, output_edges)


def first_edge_lateness(stage_edges, output_edges):
    """Lateness of the first output edge after a release against the steady chain delay.

    output_edges are the rising output edges after one release. The delay of the first, traced as chain_delays
    does, is taken against the mean delay of the others, so at least two edges are needed.
    """
    output_edges = edge_array(output_edges, "output")
    if output_edges.size < 2:
        raise WaveformError(f"{output_edges.size} output edges after the release, too few to judge the first one")
    delays = chain_delays(stage_edges, output_edges)
    return float(delays[0] - np.mean(delays[1:]))


def latest_first_edge(latenesses):
    """The release with the latest first edge, from {release: lateness in s}, as (release, lateness)."""
    if not latenesses:
        raise WaveformError("no first edge to judge")
    for release, lateness in latenesses.items():
        if not np.isfinite(lateness):
            raise WaveformError(f"first edge lateness {lateness} at {release} is not finite")
    worst = max(latenesses, key=latenesses.get)
    return worst, float(latenesses[worst])
