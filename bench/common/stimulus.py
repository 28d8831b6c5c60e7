"""Bench stimulus lines"""

STIMULUS = "stimulus.sp"


def n_select(divide):
    code = divide // 2 - 6
    if divide % 2 or not 0 <= code <= 3:
        raise ValueError(f"N = {divide} is not one of 12, 14, 16, 18")
    return code


def code_bits(prefix, value, width):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


def static_inputs(values, vdd):
    """Logic levels into the IP through 1 kOhm, as from a logic cell."""
    lines = []
    for name, level in values.items():
        lines.append(f"V{name}_src {name}_src 0 {vdd if level else 0}")
        lines.append(f"R{name}_src {name}_src {name} 1k")
        lines.append(f"C{name}_wire {name} 0 {{wire_between*wire_scale*cap_scale}}")
    return "\n".join(lines)


def wire_loads(nets):
    return [f"Cw_{net} {net} 0 {{wire_between*wire_scale*cap_scale}}" for net in nets]
