import numpy as np
import pytest

from bench.common.measure import WaveformError, load_columns
from bench.pump import pump

VDD = 0.7
REST = 6e-6
START, STOP = 1.0e-9, 3.0e-9
UP_WIDTH, DN_WIDTH = 90e-12, 80e-12
DECAY = 8e-12


def ramp(time, leading, trailing, edge=20e-12):
    """0 to 1 and back, crossing one half at leading and at trailing."""
    return np.clip((time - leading) / edge + 0.5, 0, 1) - np.clip((time - trailing) / edge + 0.5, 0, 1)


def branch(time, leading, trailing, settled):
    """Switch current that overshoots to twice settled at leading, decays towards it, and stops at trailing."""
    on = (time >= leading) & (time < trailing)
    return np.where(on, settled * (1 + np.exp(-(time - leading) / DECAY)), 0.0)


def fine_waves(time, up_width=UP_WIDTH, dn_width=DN_WIDTH):
    """The fine sweep's waves for one cycle at balance, with the PMOS currents negative as ids reads them."""
    edge = 1.5e-9
    up, dn = ramp(time, edge, edge + up_width), ramp(time, edge, edge + dn_width)
    return {"hold": np.zeros_like(time), "up": VDD * up, "dn": VDD * dn,
            "up_idle": -REST * (1 - up), "dn_idle": REST * (1 - dn), "upb": VDD * (1 - up),
            "up_switch": branch(time, edge, edge + up_width, -REST), "dn_switch": branch(time, edge, edge + dn_width, REST)}


def write_wrdata(path, time, waves):
    columns = []
    for name in pump.FINE_WAVES:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def read_pulses(path):
    time, waves = load_columns(path, list(pump.FINE_WAVES))
    return pump.switch_pulses(time, waves, VDD, START, STOP)


def test_pulse_widths_and_time_on_from_a_written_sweep(tmp_path):
    print("UP 90 ps and DN 80 ps wide, each overshooting by its rest current and decaying over 8 ps")
    time = np.arange(0, 4e-9, 0.5e-12)
    write_wrdata(tmp_path / "pump_fine.txt", time, fine_waves(time))
    pulses = read_pulses(tmp_path / "pump_fine.txt")
    assert pulses["up"]["pulse_s"] == pytest.approx(UP_WIDTH, abs=0.1e-12)
    assert pulses["dn"]["pulse_s"] == pytest.approx(DN_WIDTH, abs=0.1e-12)
    assert pulses["up"]["settled_a"] == pytest.approx(-REST)
    assert pulses["dn"]["settled_a"] == pytest.approx(REST)
    for name, width in (("up", UP_WIDTH), ("dn", DN_WIDTH)):
        assert pulses[name]["on_s"] == pytest.approx(width - DECAY * np.log(1 / pump.ON_TOLERANCE), abs=0.6e-12)


def test_swapped_widths_follow_their_branches(tmp_path):
    print("with DN the longer pulse the two widths swap places")
    time = np.arange(0, 4e-9, 0.5e-12)
    write_wrdata(tmp_path / "pump_fine.txt", time, fine_waves(time, up_width=DN_WIDTH, dn_width=UP_WIDTH))
    pulses = read_pulses(tmp_path / "pump_fine.txt")
    assert pulses["up"]["pulse_s"] == pytest.approx(DN_WIDTH, abs=0.1e-12)
    assert pulses["dn"]["pulse_s"] == pytest.approx(UP_WIDTH, abs=0.1e-12)


def test_swapped_switch_inputs_fail(tmp_path):
    print("upb written with the polarity of up must fail")
    time = np.arange(0, 4e-9, 0.5e-12)
    waves = fine_waves(time)
    waves["upb"] = waves["up"]
    write_wrdata(tmp_path / "pump_fine.txt", time, waves)
    with pytest.raises(WaveformError):
        read_pulses(tmp_path / "pump_fine.txt")


def test_missing_or_garbled_sweep_fails(tmp_path):
    print("a missing file, a missing column and a garbled line must fail")
    time = np.arange(0, 4e-9, 0.5e-12)
    with pytest.raises(WaveformError):
        read_pulses(tmp_path / "absent.txt")
    waves = fine_waves(time)
    columns = []
    for name in list(pump.FINE_WAVES)[:-1]:
        columns += [time, waves[name]]
    np.savetxt(tmp_path / "short.txt", np.column_stack(columns), fmt="%.12e")
    with pytest.raises(WaveformError):
        read_pulses(tmp_path / "short.txt")
    write_wrdata(tmp_path / "garbled.txt", time, waves)
    lines = (tmp_path / "garbled.txt").read_text().splitlines()
    lines[3000] = lines[3000].replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        read_pulses(tmp_path / "garbled.txt")
