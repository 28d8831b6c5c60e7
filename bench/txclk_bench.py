#!/usr/bin/env python3
"""txclk command benches"""

import os
import sys
from functools import lru_cache

import numpy as np

import measure
import search
from spice_run import BEHAVIOURAL, Corner, SimulationError, run

DIVIDE = 16
REFERENCE_PERIOD = 1 / search.REFERENCE_HZ
PHASE_STEP = 400e-12
LOOP_CYCLES = 250
MAX_STEP = 5e-12
DIVIDER_RELEASE = 2e-9

# Step the whole transistor loop at 2 ps or less, because at 5 ps its time step collapses on the divider clock's
# 3.5 ps edges and the run stops.
WHOLE_LOOP_MAX_STEP = 2e-12

LOOP_WAVES = ["ref", "fb", "vctrl", "supply", "vc1"]

BENCH_CELLS = """
.subckt bench_inverter in out vdd vss
Nn out in vss vss nmos_lvt l=21n nfin=2
Np out in vdd vdd pmos_lvt l=21n nfin=3
.ends
"""


def n_select(divide):
    code = divide // 2 - 6
    if divide % 2 or not 0 <= code <= 3:
        raise ValueError(f"N = {divide} is not one of 12, 14, 16, 18")
    return code


def static_inputs(values, vdd):
    """Logic levels into the IP through 1 kOhm, as from a logic cell."""
    lines = []
    for name, level in values.items():
        lines.append(f"V{name}_src {name}_src 0 {vdd if level else 0}")
        lines.append(f"R{name}_src {name}_src {name} 1k")
        lines.append(f"C{name}_wire {name} 0 {{wire_between*wire_scale*cap_scale}}")
    return "\n".join(lines)


def code_bits(prefix, value, width):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


class Oscillator:
    """Ring frequency at given band and control voltage, from the transistor oscillator with its bias."""

    def __init__(self, corner):
        self.corner = corner
        self.runs = 0

    def measure(self, points):
        """Frequencies at (band, vctrl) or (band, vctrl, supply scale) points."""
        vdd = self.corner.vdd
        inputs = {"pll_en": 1, "div_rst": 0}
        bands = [f"Vband{bit}_src band{bit}_src 0 {{band_level{bit}}}\nRband{bit}_src band{bit}_src band{bit} 1k\n"
                 f"Cband{bit}_wire band{bit} 0 {{wire_between*wire_scale*cap_scale}}" for bit in range(4)]
        body = [BENCH_CELLS, "Vdd vdd 0 {vdd*supply_scale}", static_inputs(inputs, vdd), *bands,
                ".param vctl=0.3 supply_scale=1 band_level0=0 band_level1=0 band_level2=0 band_level3=0",
                "Vctl vctrl_src 0 {vctl}",
                "Rctl vctrl_src vctrl 100",
                "Xbias pll_en vbn vbn_pump vdd 0 bias_gen",

                # oscillator, loaded as in the loop up to the first divider
                "Xvtoi vctrl vbn isum vdd 0 vtoi",
                "Xband band0 band1 band2 band3 vbn isum vdd 0 band_dac",
                "Xreplica isum pll_en vtail vbp vdd 0 replica_bias",
                "Xring vtail vbp clkp clkn divp divn vdd 0 ring",
                "Xbuffer_clk clkp clkn clk_out vdd 0 buffer",
                "Xbuffer_div divp divn divclk vdd 0 buffer",
                "Xdiv2 divclk div_rst half vdd 0 div2_tspc",
                *wire_loads(("vbn", "vctrl", "isum", "vtail", "vbp", "clkp", "clkn", "divp", "divn", "divclk", "half")),
                "Cserializer clk_out 0 20f",
                "Cprog_div_clock half 0 2.2f",
                # start the ring off balance, with the divider clocks low so that the TSPC stage has an operating point
                f".ic v(clkp)={vdd} v(clkn)={0.5 * vdd} v(divclk)=0 v(half)=0"]
        control = []
        for index, point in enumerate(points):
            band, vctrl, supply = (*point, 1.0)[:3]
            control.append(f"alterparam vctl={vctrl:.6f}")
            control.append(f"alterparam supply_scale={supply:.4f}")
            for bit in range(4):
                control.append(f"alterparam band_level{bit}={vdd if (band >> bit) & 1 else 0}")
            control += ["reset",
                        "tran 2p 5.5n",
                        "meas tran t_start when v(clkp)=v(clkn) rise=4",
                        "meas tran t_stop when v(clkp)=v(clkn) rise=10",
                        f"echo oscillator_point {index} $&t_start $&t_stop"]
        self.runs += 1
        log, _, _ = run(self.corner, f"oscillator_{self.runs}", "oscillator tuning", "\n".join(body), "\n".join(control),
                        solver="sparse")
        results = {}
        for line in log.splitlines():
            if line.startswith("oscillator_point"):
                _, index, start, stop = line.split()
                start, stop = float(start), float(stop)
                if not 0 < start < stop:
                    raise SimulationError(f"oscillator point {index}: edges {start} and {stop} make no period")
                results[int(index)] = 6 / (stop - start)
        if len(results) != len(points):
            raise SimulationError(f"oscillator run gave {len(results)} of {len(points)} points")
        return [results[index] for index in range(len(points))]


def preset(corner):
    """Band, trim and locked control voltage for N = 16 at this corner, with the fitted tuning curve."""
    vdd = corner.vdd
    oscillator = Oscillator(corner)

    # count the taps of every band the search visits
    @lru_cache(maxsize=None)
    def frequency_at(band, tap):
        return oscillator.measure([(band, search.TAPS[tap] * vdd)])[0]

    calibration = search.calibrate(frequency_at, DIVIDE)
    band, trim = calibration["band"], calibration["trim"]
    print(f"band {band}, trim {trim}, delta {calibration['delta']}, fail {int(calibration['fail'])}", flush=True)
    if calibration["fail"]:
        raise SimulationError("calibration set the fail flag, no band reaches the rate")

    # solve the tuning curve for the locked control voltage
    taps = np.array([search.TAPS[tap] * vdd for tap in ("low", "mid", "high")])
    curve = np.array([frequency_at(band, tap) for tap in ("low", "mid", "high")])
    target = DIVIDE * search.REFERENCE_HZ
    if not curve[0] < target < curve[2]:
        raise SimulationError(f"band {band} spans {curve[0] / 1e9:.3f} to {curve[2] / 1e9:.3f} GHz, not {target / 1e9} GHz")
    fit = np.polyfit(taps - taps[1], curve, 2)
    vctrl = float(np.interp(target, curve, taps))
    for _ in range(2):
        measured = oscillator.measure([(band, vctrl)])[0]
        vctrl += (target - measured) / np.polyval(np.polyder(fit), vctrl - taps[1])
    kvco = float(np.polyval(np.polyder(fit), vctrl - taps[1]))
    print(f"locked control voltage {vctrl:.4f} V, gain {kvco / 1e9:.3f} GHz/V", flush=True)
    return {"band": band, "trim": trim, "vctrl": vctrl, "kvco": kvco, "delta": calibration["delta"],
            "model": {"f0": float(fit[2]), "v0": float(taps[1]), "kv": float(fit[1]), "kv2": float(fit[0])}}


def first_feedback_edge(corner, codes, stage):
    """With the detector held in reset, the time of the divider's first edge after its release."""
    closed_loop(corner, codes, cycles=None, stage=stage)
    time, waves = measure.load_columns(corner.directory / f"open_loop_{stage}.txt", LOOP_WAVES)
    feedback = measure.rising_edges(time, waves["fb"], corner.vdd / 2)
    if feedback.size < 1:
        raise SimulationError("the divider gave no edge after its reset")
    return feedback[0]


def settle(corner, codes, stage, cycles=LOOP_CYCLES):
    """Close the loop from a 400 ps reference lead and judge lock over the last 50 cycles."""
    first_reference = first_feedback_edge(corner, codes, stage) - PHASE_STEP
    _, statistics, cpu = closed_loop(corner, codes, cycles=cycles, first_reference=first_reference, stage=stage)
    time, waves = measure.load_columns(corner.directory / f"closed_loop_{stage}.txt", LOOP_WAVES)
    reference = measure.rising_edges(time, waves["ref"], corner.vdd / 2)
    feedback = measure.rising_edges(time, waves["fb"], corner.vdd / 2)
    errors = measure.phase_errors(reference, feedback)
    np.savetxt(corner.directory / f"phase_error_{stage}.txt", np.column_stack([reference[:errors.size], errors]),
               header="reference edge (s), feedback minus reference (s)")
    result = {"errors": errors, "cpu": cpu, "steps": statistics.steps, "iterations": statistics.iterations}
    if errors.size >= 50:
        result["locked"], result["final"], result["worst"] = measure.lock_state(errors)
        result["power"] = measure.average_power(time, waves["supply"], corner.vdd, reference[-51], reference[-1])
    return result


def main_loop(corner):
    """The closed loop as the specification's two runs, or whole on transistors with TXCLK_LOOP_RUN=full."""
    if os.environ.get("TXCLK_LOOP_RUN") == "bringup":
        main_bringup(corner)
        return
    codes = preset(corner)
    print(f"kvco_ghz_per_v = {codes['kvco'] / 1e9:.4f}")
    print(f"band = {codes['band']}")
    print(f"trim = {codes['trim']}")
    print(f"vctrl_lock_v = {codes['vctrl']:.4f}")
    if os.environ.get("TXCLK_LOOP_RUN") == "full":
        result = settle(corner, codes, "full")
        print("run: whole loop on transistors, 250 reference cycles")
        print_settling(result)
        print(f"locked = {int(result['locked'])}")
        print(f"power_mw = {result['power'] * 1e3:.3f}")
        print(f"cpu_s = {result['cpu']:.0f}")
        print(f"steps = {result['steps']}")
        print(f"newton_iterations = {result['iterations']}")
        return

    settling = settle(corner, codes, "settling")
    print("run: settling, 250 reference cycles, oscillator and dividers behavioural and fitted at this corner")
    print_settling(settling)
    check = in_lock_check(corner, codes)
    right_sign = check["vc1_change"] > 0
    print(f"run: in lock, {check['cycles']} reference cycles on transistors alone, 50 ps reference lead")
    print(f"transistor_count_error = {check['count_error']}")
    print(f"transistor_vc1_change_mv = {check['vc1_change'] * 1e3:.4f}")
    print(f"transistor_correction_sign = {int(right_sign)}")
    print(f"locked = {int(settling['locked'] and check['count_error'] == 0 and right_sign)}")
    print(f"power_mw = {check['power'] * 1e3:.3f}")
    print(f"settling_cpu_s = {settling['cpu']:.0f}")
    print(f"settling_steps = {settling['steps']}")
    print(f"cpu_s = {check['cpu']:.0f}")
    print(f"steps = {check['steps']}")
    print(f"newton_iterations = {check['iterations']}")


def print_settling(result):
    print(f"initial_phase_error_ps = {abs(result['errors'][0]) * 1e12:.1f}")
    print(f"lock_deviation_ps = {result['worst'] * 1e12:.2f}")
    print(f"settled = {int(result['locked'])}")
    print(f"static_phase_error_ps = {abs(result['final']) * 1e12:.2f}")


def main_blocks(corner):
    """Oscillator bench: every band at the window's ends and middle, and the middle at 1 % either side of vdd."""
    vdd = corner.vdd
    oscillator = Oscillator(corner)
    taps = [search.TAPS[tap] * vdd for tap in ("low", "mid", "high")]
    points = [(band, vctrl) for band in range(16) for vctrl in taps]
    points += [(band, taps[1], scale) for band in range(16) for scale in (0.99, 1.01)]
    frequencies = np.array(oscillator.measure(points))
    curves = frequencies[:48].reshape(16, 3)
    pushed = frequencies[48:].reshape(16, 2)
    np.savetxt(corner.directory / "tuning.txt", np.column_stack([np.arange(16), curves / 1e9]), fmt="%.5f",
               header=f"band, GHz at vctrl = {taps[0]:.4f} {taps[1]:.4f} {taps[2]:.4f} V ({corner.name}, vdd {vdd} V)")
    span = curves[:, 2] - curves[:, 0]
    if np.any(span <= 0) or np.any(np.diff(curves[:, 1]) <= 0):
        raise SimulationError("a band does not tune upwards, or the bands are not in order")
    overlap = 100 * (curves[:-1, 2] - curves[1:, 0]) / span[:-1]
    pushing = np.abs(pushed[:, 1] - pushed[:, 0]) / curves[:, 1] / 0.02
    for band in range(16):
        print(f"band {band:2d}: {curves[band, 0] / 1e9:.3f} {curves[band, 1] / 1e9:.3f} {curves[band, 2] / 1e9:.3f} GHz, "
              f"gain {span[band] / (taps[2] - taps[0]) / 1e9:.3f} GHz/V, pushing {pushing[band]:.4f} %/%")
    print(f"fmin_ghz = {curves[0, 0] / 1e9:.4f}")
    print(f"fmax_ghz = {curves[15, 2] / 1e9:.4f}")
    print(f"band_overlap_pct = {overlap.min():.2f}")
    print(f"supply_pushing = {pushing.max():.4f}")
    print(f"kvco_mid_band_ghz_per_v = {span[8] / (taps[2] - taps[0]) / 1e9:.4f}")


def in_lock_check(corner, codes, cycles=10, lead=50e-12):
    """Ten reference cycles on transistors alone, started in lock with a small reference lead.

    Returns the count error (reference periods without exactly one feedback edge) and the change of vc1, the
    filter's integrating node, which must be positive for a reference that leads.
    """
    first_reference = first_feedback_edge(corner, codes, "full") - lead
    _, statistics, cpu = closed_loop(corner, codes, cycles=cycles, first_reference=first_reference, stage="full")
    time, waves = measure.load_columns(corner.directory / "closed_loop_full.txt", LOOP_WAVES)
    reference = measure.rising_edges(time, waves["ref"], corner.vdd / 2)
    feedback = measure.rising_edges(time, waves["fb"], corner.vdd / 2)
    count_error = measure.count_errors(reference, feedback, REFERENCE_PERIOD)
    vc1_change = float(np.interp(reference[-1], time, waves["vc1"]) - np.interp(reference[0], time, waves["vc1"]))
    power = measure.average_power(time, waves["supply"], corner.vdd, reference[1], reference[-1])
    return {"count_error": count_error, "vc1_change": vc1_change, "power": power, "cpu": cpu,
            "steps": statistics.steps, "iterations": statistics.iterations, "cycles": reference.size}


def main_bringup(corner):
    """Close the loop on behavioural blocks, then swap them for transistors one group at a time.

    The last swap, the oscillator and dividers, is the whole loop of make loop-full.
    """
    codes = preset(corner)
    for stage in ("behavioural", "pfd", "pump", "settling"):
        result = settle(corner, codes, stage)
        print(f"stage {stage}: locked {int(result['locked'])}, static phase error {result['final'] * 1e12:.2f} ps, "
              f"deviation {result['worst'] * 1e12:.2f} ps, {result['cpu']:.0f} s CPU, {result['steps']} steps, "
              f"{result['iterations']} iterations", flush=True)


CORE_NETS = ("vbn_pump", "up", "upb", "dn", "dnb", "vc1")


def loop_instances(stage, codes):
    """The loop as a stage of the bring-up: behavioural blocks swapped for transistors one at a time."""
    tune = codes["model"]
    oscillator = (f"Xosc vctrl vbn pll_en div_rst band0 band1 band2 band3 n_sel0 n_sel1 fb clk_out vdd 0 oscillator_model "
                  f"f0={tune['f0']:.6e} v0={tune['v0']:.5f} kv={tune['kv']:.6e} kv2={tune['kv2']:.6e} divide={DIVIDE}")
    if stage == "full":
        return ["Xpll ref pll_en pfd_rst div_rst cal_en cal_sel0 cal_sel1 band0 band1 band2 band3 "
                "trim0 trim1 trim2 trim3 n_sel0 n_sel1 fb clk_out vctrl vdd 0 txclk_pll"], "xpll.xcore.vc1"
    if stage == "settling":
        return ["Xcore ref fb pll_en pfd_rst cal_en cal_sel0 cal_sel1 trim0 trim1 trim2 trim3 vctrl vbn vdd 0 txclk_core",
                oscillator, *wire_loads(("vctrl", "vbn", "fb"))], "xcore.vc1"
    pfd = "pfd" if stage in ("pfd", "pump") else "pfd_model"
    pump = "pump" if stage == "pump" else "pump_model"
    return [f"Xpfd ref fb pfd_rst up upb dn dnb vdd 0 {pfd}",
            f"Xpump up upb dn dnb trim0 trim1 trim2 trim3 vbn_pump vctrl vdd 0 {pump}",
            "Xbias pll_en vbn vbn_pump vdd 0 bias_gen",
            "Xfilter vctrl vc1 0 loop_filter",
            oscillator, *wire_loads(CORE_NETS + ("vctrl", "vbn", "fb"))], "vc1"


def wire_loads(nets):
    return [f"Cw_{net} {net} 0 {{wire_between*wire_scale*cap_scale}}" for net in nets]


def closed_loop(corner, codes, cycles, first_reference=None, stage="full"):
    """The loop at a bring-up stage. With cycles None, the detector stays in reset and the run ends 1.25 reference
    periods after the divider's release."""
    vdd = corner.vdd
    open_loop = cycles is None
    select = code_bits("n_sel", n_select(DIVIDE), 2)
    inputs = {"pll_en": 1, "cal_en": 0, "cal_sel0": 1, "cal_sel1": 0,
              **code_bits("band", codes["band"], 4), **code_bits("trim", codes["trim"], 4), **select}
    release = DIVIDER_RELEASE
    if open_loop:
        stop = release + 1.25 * REFERENCE_PERIOD
        reference_delay = stop
        detector_release = 2 * stop
    else:
        stop = first_reference + (cycles - 0.5) * REFERENCE_PERIOD
        reference_delay = first_reference
        detector_release = first_reference - 1e-9
    edge = 20e-12
    instances, filter_node = loop_instances(stage, codes)
    kick = (f" v(xpll.xoscillator.clkp)={vdd} v(xpll.xoscillator.clkn)={0.5 * vdd} v(xpll.xoscillator.half)=0"
            if stage == "full" else "")
    body = [BENCH_CELLS, f"Vdd vdd 0 {vdd}", f"Vbench vbench 0 {vdd}", static_inputs(inputs, vdd),

            # reference with real edges
            f"Vref_src ref_src 0 pulse(0 {vdd} {reference_delay - 2 * edge} {edge} {edge} "
            f"{REFERENCE_PERIOD / 2 - edge} {REFERENCE_PERIOD})",
            "Xref_first ref_src ref_mid vbench 0 bench_inverter",
            "Xref_second ref_mid ref_drive vbench 0 bench_inverter",
            "Rref ref_drive ref 200",

            # resets from the sequencer
            f"Vpfd_rst pfd_rst_src 0 pwl(0 {vdd} {detector_release} {vdd} {detector_release + edge} 0)",
            "Rpfd_rst pfd_rst_src pfd_rst 1k",
            f"Vdiv_rst div_rst_src 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)",
            "Rdiv_rst div_rst_src div_rst 1k",
            *wire_loads(("ref", "pfd_rst", "div_rst")),

            *instances,
            "Cserializer clk_out 0 20f",
            "Clogic fb 0 1f",
            f".ic v(vctrl)={codes['vctrl']:.5f} v({filter_node})={codes['vctrl']:.5f}{kick}",
            f".save v(ref) v(fb) v(vctrl) vdd#branch v({filter_node})"]
    name = ("open_loop_" if open_loop else "closed_loop_") + stage
    max_step = WHOLE_LOOP_MAX_STEP if stage == "full" else MAX_STEP
    control = [f"tran 2p {stop:.4e} 0 {max_step:.1e}",
               f"wrdata {name}.txt v(ref) v(fb) v(vctrl) vdd#branch v({filter_node})"]
    extra = () if stage == "full" else (BEHAVIOURAL,)
    return run(corner, name, f"closed loop, {stage}", "\n".join(body), "\n".join(control), extra)


def main(arguments):
    benches = {"loop": main_loop, "blocks": main_blocks}
    if len(arguments) != 1 or arguments[0] not in benches:
        print("usage: txclk_bench.py loop|blocks", file=sys.stderr)
        return 2
    try:
        benches[arguments[0]](Corner())
    except (SimulationError, measure.WaveformError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
