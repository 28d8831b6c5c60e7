"""Model bench"""

import json
import resource

from bench.common.spice_run import commit
from bench.model import calibration, loop_parts
from bench.oscillator.oscillator import Oscillator

TAP_NAMES = ("low", "middle", "high")


def main(corner):
    """Detector, pump, filter, force and divider on transistors, the oscillator points that the calibration
    visits, then the model's calibration and linear loop after trim for every N."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # measure the loop's parts
    parameters = loop_parts.model_parameters(corner)

    # calibrate every N on the points it visits
    oscillator = Oscillator(corner)
    found = calibration.calibrate(oscillator, parameters, loop_parts.DIVIDES, corner.directory / "model_runs")
    measured = found["measured"]
    for band in sorted({band for band, _ in measured}):
        taps = [f"{TAP_NAMES[tap]} {measured[band, tap] / 1e9:.4f} GHz" for tap in range(calibration.TAPS)
                if (band, tap) in measured]
        print(f"band {band:2d} measured: {', '.join(taps)}", flush=True)
    print(f"calibration_rounds = {found['rounds']}")
    print(f"calibration_points = {len(measured)}")
    print(f"oscillator_cpu_s = {oscillator.cpu_s:.1f}")

    # write the model's parameters
    parameters = {**found["parameters"],
                  "source": {"bench": "model", "corner": corner.name, "commit": commit(),
                             "measured_points": [list(point) for point in sorted(measured)]}}
    (corner.directory / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    print(f"wrote {corner.directory / 'model_parameters.json'}, oscillator_hz measured at the (band, tap) points of "
          "source.measured_points and filled elsewhere", flush=True)

    # run the linear loop after trim
    loop_parts.model_rows(parameters, found["results"])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime:.1f}")
