import numpy as np
import pytest

from maiwell import loopplot, rawfile, sim, stability

LOG = """fit_cpu_s_per_us = 72.21
vth_fit = 9.2051
rout_fit = 9.8165
pm = 83.69
ugf = 91188
dc_loop_gain_db = 60.98
pm = 85.55
ugf = 67653
dc_loop_gain_db = 59.22
"""


def test_bench_figures_in_order(tmp_path):
    (tmp_path / "command.log").write_text(LOG)
    assert loopplot.printed(tmp_path) == [{"pm": "83.69", "ugf": "91188", "dc_loop_gain_db": "60.98"},
                                          {"pm": "85.55", "ugf": "67653", "dc_loop_gain_db": "59.22"}]
    (tmp_path / "command.log").write_text(LOG.replace("ugf = 67653\n", ""))
    with pytest.raises(sim.BenchError, match="without all three"):
        loopplot.printed(tmp_path)


def test_figures_as_the_bench_prints_them():
    frequency = np.logspace(1, 9, 321)
    # 1000 over a pole at 100 Hz: 995 at the sweep's 10 Hz, unity near 100 kHz
    own = stability.figures(frequency, 1000 / (1 + 1j * frequency / 100))
    assert own == {"pm": "90.06", "ugf": "1e+05", "dc_loop_gain_db": "59.96"}


def test_absent_or_incomplete_runs_fail(tmp_path):
    with pytest.raises(rawfile.RawError):
        loopplot.gain(tmp_path, "loop0u")
    frequency = np.logspace(1, 3, 5) + 0j
    rawfile.write(tmp_path / "loop0u_v.raw", ["frequency", "xdut.xcore.ctl"], np.column_stack([frequency, frequency]))
    rawfile.write(tmp_path / "loop0u_i.raw", ["frequency", "xdut.xcore.ctl"], np.column_stack([frequency, frequency]))
    with pytest.raises(sim.BenchError, match="lacks"):
        loopplot.gain(tmp_path, "loop0u")
