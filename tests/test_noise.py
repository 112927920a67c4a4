import numpy as np
import pytest

from maiwell import noise, rawfile, sim

DECK = """maiwell loop0u
.include "/run/header.spice"
.include "/run/cells.spice"
.subckt pump_equivalent vdd vss en pa pb qa qb vneg
vthevenin open vss -9.2051
rthevenin open vneg 9816.53
.ends
vref vref_source 0 1.0
.param probe_voltage=1 probe_current=0

.control
set num_threads=1
op
ac dec 40 10 1g
write loop0u_v.raw
.endc

.end
"""


def test_noise_deck_from_the_loop_deck(tmp_path):
    text = noise.noise_deck(DECK, tmp_path, "noise0u", 9.2051, 9816.5)
    assert "rthevenin open vneg 9816.53 noisy=0" in text
    assert "vref vref_source 0 dc 1.0 ac 1" in text
    assert ".param probe_voltage=0 probe_current=0" in text
    assert ".option sparse" in text and "noise v(vneg) vref dec 40 10 1e+07 1" in text
    assert "ac dec" not in text and text.startswith("maiwell noise noise0u\n")


def test_noise_deck_garbled_fails(tmp_path):
    with pytest.raises(sim.BenchError, match="equivalent"):
        noise.noise_deck(DECK.replace("rthevenin", "rpump"), tmp_path, "noise0u", 9.2051, 9816.5)
    with pytest.raises(sim.BenchError, match="differs"):
        noise.noise_deck(DECK, tmp_path, "noise0u", 9.2051, 2 * 9816.5)
    with pytest.raises(sim.BenchError, match="does not match"):
        noise.noise_deck(DECK.replace("vref vref_source", "vbias vref_source"), tmp_path, "noise0u", 9.2051, 9816.5)


def test_fit_from_the_bench_log(tmp_path):
    (tmp_path / "command.log").write_text("vth_fit = 9.2051\nrout_fit = 9.8165\npm = 83.69\n")
    assert noise.fitted(tmp_path) == pytest.approx((9.2051, 9816.5))
    (tmp_path / "command.log").write_text("vth_fit = 9.2051\n")
    with pytest.raises(sim.BenchError):
        noise.fitted(tmp_path)


FREQUENCY = np.logspace(1, 4, 13)
CELLS = """.subckt core vdd vss vref en test_open tap vneg
X1 first right vss vss sky130_fd_pr__nfet_01v8 w=2 l=20
X2 first right vss vss sky130_fd_pr__nfet_01v8 w=2 l=20
.ends
"""


def parts():
    # two fingers of 3 nV and a resistor of 4 nV: 5 nV in all, the fingers 9/25 of the power
    finger = np.full(FREQUENCY.shape, 3e-9 / np.sqrt(2))
    resistor = np.full(FREQUENCY.shape, 4e-9)
    return {"m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8": finger, "m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8.id": finger,
            "m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8": finger, "m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8.1overf": finger,
            "rtester": resistor, "rtester_thermal": resistor}


def test_contributors_group_fingers():
    rows = noise.contributors(parts(), 1e3, FREQUENCY, np.full(FREQUENCY.shape, 5e-9), CELLS)
    assert rows[0] == ("rtester", 1, pytest.approx(16 / 25))
    assert rows[1] == ("nfet_01v8 first right vss vss", 2, pytest.approx(9 / 25))


def test_contributors_that_miss_the_total_fail():
    with pytest.raises(sim.BenchError, match="add up"):
        noise.contributors(parts(), 1e3, FREQUENCY, np.full(FREQUENCY.shape, 10e-9), CELLS)
    with pytest.raises(sim.BenchError, match="no point"):
        noise.contributors(parts(), 1.5e3, FREQUENCY, np.full(FREQUENCY.shape, 5e-9), CELLS)


def test_spectrum_absent_or_garbled_fails(tmp_path):
    with pytest.raises(rawfile.RawError):
        noise.spectrum(tmp_path / "absent.raw")
    rawfile.write(tmp_path / "other.raw", ["frequency", "inoise_spectrum"], np.column_stack([FREQUENCY, FREQUENCY]))
    with pytest.raises(sim.BenchError, match="no output noise"):
        noise.spectrum(tmp_path / "other.raw")
    rawfile.write(tmp_path / "cut.raw", ["frequency", "onoise_spectrum"], np.column_stack([FREQUENCY, FREQUENCY]))
    data = (tmp_path / "cut.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-40])
    with pytest.raises(rawfile.RawError, match="cut off"):
        noise.spectrum(tmp_path / "cut.raw")


def test_spectrum_reads_the_total(tmp_path):
    rawfile.write(tmp_path / "noise.raw", ["frequency", "onoise_spectrum", "onoise_rtester"],
                  np.column_stack([FREQUENCY, 2 * FREQUENCY, 3 * FREQUENCY]))
    frequency, density, found = noise.spectrum(tmp_path / "noise.raw")
    assert np.allclose(density, 2 * frequency) and list(found) == ["rtester"]
