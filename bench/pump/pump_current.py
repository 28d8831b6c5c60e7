"""Pump current by trim code"""

from bench.common.spice_run import run_deck
from bench.pump.measure_pump import echoed_values

DECK = "pump_current.sp"
CODES = tuple(range(16))


def pump_currents(corner, vctrl, codes=CODES, netlist=None, name=None):
    """UP and DN currents in A at a held vctrl (V) for each trim code, from the pump and bias_gen transistors.

    UP is the current into vctrl with only UP on, DN the current out of vctrl with only DN on, so both are
    positive in a working pump. Returns {"up": [...], "dn": [...]} in the order of codes.
    """
    codes = tuple(codes)
    if not codes or any(code not in CODES for code in codes):
        raise ValueError(f"trim codes must be 0 to 15, got {codes}")
    control = []
    for code in codes:
        for switch, up_level, dn_level in (("up", 1, 0), ("dn", 0, 1)):
            control += [f"alterparam trim_level{bit}={(code >> bit) & 1}" for bit in range(4)]
            control += [f"alterparam up_level={up_level}", f"alterparam dn_level={dn_level}",
                        "reset", "op", f"echo pump_current {switch}_{code} $&i(Vhold)"]
    name = name or f"pump_current_{vctrl * 1e3:.0f}mv"
    log, _, _ = run_deck(corner, name, DECK, "\n".join(control), params={"vhold_v": f"{vctrl:.6f}"}, netlist=netlist)
    values = echoed_values(log, "pump_current", 2 * len(codes))
    return {"up": [values[f"up_{code}"] for code in codes], "dn": [-values[f"dn_{code}"] for code in codes]}
