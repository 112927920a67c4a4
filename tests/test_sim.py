import shutil
from types import SimpleNamespace

import pytest

from maiwell import sim

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def setting_with(tmp_path, log):
    shutil.copy(CASES / log, tmp_path / "run.log")
    return SimpleNamespace(folder=tmp_path)


def test_cost_known_answer(tmp_path):
    # 150 s of transient for 2 us simulated
    assert sim.cost(setting_with(tmp_path, "cost_run.log"), "run", 2e-6) == pytest.approx(75.0)


def test_cost_garbled_or_missing_fails(tmp_path):
    with pytest.raises(sim.BenchError, match="no transient analysis time"):
        sim.cost(setting_with(tmp_path, "cost_garbled.log"), "run", 2e-6)
    with pytest.raises(sim.BenchError, match="log"):
        sim.cost(SimpleNamespace(folder=tmp_path / "none"), "run", 2e-6)


def test_scaled_moves_pump_nodes_only():
    state = {"vneg": -6.0, "xpump.l3": -3.0, "xpump.a6": -5.2, "xclkdrv.toggle": 1.8}
    moved = sim.scaled(state, -5.4)
    assert moved == pytest.approx({"xdut.xpump.l3": -2.7, "xdut.xpump.a6": -4.68, "xdut.xclkdrv.toggle": 1.8})
    assert sim.scaled(state, -6.6)["xdut.xpump.l3"] == pytest.approx(-3.3)


def test_sources_swaps_the_top_cell():
    text = sim.sources(100e-6, cell="maiwell_probed")
    assert "tap_pad vneg maiwell_probed\n" in text
    assert "iload 0 vneg 0.0001" in text
    with pytest.raises(sim.BenchError, match="xdut"):
        original = sim.FIXTURE
        try:
            sim.FIXTURE = CASES / "cost_run.log"
            sim.sources()
        finally:
            sim.FIXTURE = original
