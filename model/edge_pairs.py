"""Edge pairing"""

import numpy as np


def phase_errors(reference_edges, feedback_edges):
    """Feedback minus reference edge time for each reference edge that has a feedback edge within half a period.

    Positive means the feedback lags the reference. Both are float arrays, with at least two reference edges and
    one feedback edge.
    """
    half_period = 0.5 * np.median(np.diff(reference_edges))
    nearest = np.searchsorted(feedback_edges, reference_edges)
    errors = []
    for position, edge in zip(nearest, reference_edges):
        candidates = feedback_edges[max(position - 1, 0):position + 1]
        best = candidates[np.argmin(np.abs(candidates - edge))]
        errors.append(best - edge if abs(best - edge) < half_period else np.nan)
    return np.array(errors)
