import json
import math
from types import SimpleNamespace

import pytest

from bench.common.spice_run import SimulationError
from bench.noise import jitter

PARAMETERS = {"pump_up_a": [6e-6, 7.5e-6, 9e-6], "pump_dn_a": [6.2e-6, 7.7e-6, 9.2e-6],
              "filter": {"r_ohm": 3.33e3, "c1_f": 57e-12, "c2_f": 3.9e-12}}
LOCK = {"band": 8, "trim": 2, "vctrl": 0.33, "kvco": 7.4e9}


def flat(name, kind, density):
    return {"source": name, "kind": kind, "frequency_hz": [1e3, 1e9], "density": [density, density]}


def test_loop_takes_the_mean_pump_current_of_the_lock_trim():
    loop = jitter.loop_at_lock(PARAMETERS, LOCK)
    assert loop["icp_a"] == pytest.approx(9.1e-6)
    assert loop["kvco_hz_per_v"] == 7.4e9 and loop["divide"] == 16 and loop["r_ohm"] == 3.33e3


def test_estimate_prints_the_total_and_writes_the_budget(tmp_path, capsys):
    corner = SimpleNamespace(name="tt", directory=tmp_path)
    budget = jitter.estimate(corner, PARAMETERS, LOCK, [flat("buffer", "output", 1e-11)], "abc1234")
    printed = capsys.readouterr().out
    figure = [line for line in printed.splitlines() if line.startswith("jitter_ps = ")]
    print(printed)
    assert len(figure) == 1
    alone = math.sqrt(1e-11 * (100e6 - 10e3)) / (2 * math.pi * 4e9)
    assert budget.jitter_s > alone
    assert float(figure[0].split("=")[1]) == pytest.approx(budget.jitter_s * 1e12, rel=1e-3)
    assert "-150 dBc/Hz" in printed and "estimate" in printed
    record = json.loads((tmp_path / "noise_budget.json").read_text())
    assert record["commit"] == "abc1234" and {share["source"] for share in record["shares"]} == {"buffer", "reference"}


def test_estimate_fails_on_a_bad_source_and_writes_nothing(tmp_path):
    corner = SimpleNamespace(name="tt", directory=tmp_path)
    with pytest.raises(SimulationError):
        jitter.estimate(corner, PARAMETERS, LOCK, [flat("buffer", "output", -1e-16)], "abc1234")
    assert not (tmp_path / "noise_budget.json").exists()
