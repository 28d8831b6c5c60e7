"""Drift tracker state in bench decks"""

import math
import re

from bench.common.spice_run import SimulationError

# A deck that holds the tracker names its integrator node vdrift and has the parameters drift_hold_level (0 or 1,
# of vdd), drift_level (V) and drift_forced (1 forces vdrift at drift_level, 0 leaves it free). A zero point is
# taken with drift_hold high and vdrift free, which is where the correction nets to zero whatever the mismatch.
ZERO_LINE = re.compile(r"^tracker_zero (\S+) (\S+)\s*$", re.M)


def zero_lines(name, options="", supply=None):
    """Control lines that take the tracker's zero point, keep it in the variable name and echo it, then leave the
    parameters in the tracking state, drift_hold low and vdrift forced, for the next reset."""
    lines = [f"alterparam supply_scale={supply:.4f}"] if supply is not None else []
    lines += ["alterparam drift_hold_level=1", "alterparam drift_forced=0", "reset"]
    lines += [options] if options else []
    return lines + ["op", "let tracker_zero = v(vdrift)", f"set {name} = $&tracker_zero",
                    f"echo tracker_zero {name} $&tracker_zero",
                    "alterparam drift_hold_level=0", "alterparam drift_forced=1", "destroy all"]


def level_lines(name, offset=0.0):
    """Control lines that force vdrift at the zero point kept in the variable name plus offset volts."""
    return [f"let forced_drift = ${name} + {offset:.6f}", "alterparam drift_level=$&forced_drift"]


def released_lines(options="", name="tracker_zero"):
    """Control lines that leave the tracker just released from its zero point at the present supply, for a run
    whose own lines reset the circuit after them."""
    return zero_lines(name, options) + level_lines(name)


def zeros(log):
    """{name: volts} of every zero point that a run echoed, each finite."""
    found = {}
    for name, text in ZERO_LINE.findall(log):
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SimulationError(f"the tracker's zero point {name} reads {text!r}")
        found[name] = value
    return found


def checked_zero(log, run, name="tracker_zero"):
    """The zero point that a run of released_lines echoed."""
    found = zeros(log)
    if name not in found:
        raise SimulationError(f"{run}: the tracker's zero point was not taken")
    return found[name]
