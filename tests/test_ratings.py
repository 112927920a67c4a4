import pytest

from maiwell import netlist, rawfile, ratings

CASES = __import__("pathlib").Path(__file__).parent / "cases"
NAMES = ["time", "n1", "n2", "n3", "vdd"]
TABLE = [[0, 0.0, 0.0, 0.0, 1.8], [1e-9, 1.0, 0.2, 0.5, 1.8], [2e-9, 0.5, 0.1, 0.0, 1.8]]


def figures(deck, table, tmp_path, names=NAMES):
    raw = tmp_path / "wave.raw"
    rawfile.write(raw, names, table)
    return ratings.measure(netlist.flatten(CASES / deck), rawfile.read(raw))


def test_known_answer(tmp_path):
    forward, stress = figures("ratings_cell.sp", TABLE, tmp_path)
    assert forward.value == pytest.approx(0.3)
    assert forward.where == "x1.xd1 a-c"
    assert stress.value == pytest.approx(1.8 / 1.98)
    assert stress.where.startswith("xm2 ")


def test_order_does_not_pick_the_worst(tmp_path):
    first = figures("ratings_cell.sp", TABLE, tmp_path)
    second = figures("ratings_reordered.sp", TABLE, tmp_path)
    assert [figure.value for figure in first] == pytest.approx([figure.value for figure in second])
    assert first[0].where == second[0].where == "x1.xd1 a-c"


def test_worst_of_unequal_junctions_both_ways(tmp_path):
    # the nfet body-drain junction forward by 0.45 V, the diode by 0.3 V; then the other way round
    table = [row[:] for row in TABLE]
    table[2] = [2e-9, -0.45, 0.1, 0.0, 1.8]
    forward, _ = figures("ratings_cell.sp", table, tmp_path)
    assert forward.value == pytest.approx(0.45) and forward.where == "x1.xm1 b-d"
    table[2] = [2e-9, -0.2, -0.6, 0.0, 1.8]
    forward, _ = figures("ratings_cell.sp", table, tmp_path)
    assert forward.value == pytest.approx(0.6) and forward.where == "x1.xd1 a-c"


def test_time_of_the_worst(tmp_path):
    forward, stress = figures("ratings_cell.sp", TABLE, tmp_path)
    assert forward.time == pytest.approx(1e-9)
    table = [row[:] for row in TABLE]
    table[2] = [2e-9, -0.45, 0.1, 0.0, 1.8]
    forward, _ = figures("ratings_cell.sp", table, tmp_path)
    assert forward.time == pytest.approx(2e-9)


def test_report_names_figures_and_worst_cases():
    forward = ratings.Figure(0.45, "x1.xm1 b-d", 2e-9)
    stress = ratings.Figure(1.0606, "xm2 d-s", 1e-9)
    assert ratings.report(forward, stress).split("\n") == [
        "forward = 0.45", "stress = 1.061", "worst forward at x1.xm1 b-d, 0.002 us", "worst stress at xm2 d-s, 0.001 us"]
    assert ratings.report(forward, stress, "_late", digits=6).split("\n")[1] == "stress_late = 1.0606"


def test_pfet_junction_sign(tmp_path):
    # drain 0.25 V above the n-well forward-biases the pfet, not the reverse
    table = [row[:] for row in TABLE]
    table[1] = [1e-9, 1.0, 2.05, 0.5, 1.8]
    forward, _ = figures("ratings_cell.sp", table, tmp_path)
    assert forward.value == pytest.approx(0.25) and forward.where == "xm2 d-b"


def test_shunt_gate_bound(tmp_path):
    names = ["time", "gate", "vneg"]
    forward, stress = figures("ratings_shunt.sp", [[0, -6.0, -6.0], [1e-9, -4.2, -6.0]], tmp_path, names)
    assert stress.value == pytest.approx(1.8 / 1.8)
    assert stress.where == "xshunt.xm1 g-s"


def test_missing_node_fails(tmp_path):
    with pytest.raises(ratings.RatingsError, match="node vdd was not saved"):
        figures("ratings_cell.sp", [row[:4] for row in TABLE], tmp_path, NAMES[:4])


def test_cut_raw_fails(tmp_path):
    raw = tmp_path / "wave.raw"
    rawfile.write(raw, NAMES, TABLE)
    raw.write_bytes(raw.read_bytes()[:-12])
    with pytest.raises(rawfile.RawError, match="cut off"):
        rawfile.read(raw)


def test_garbled_raw_fails(tmp_path):
    raw = tmp_path / "wave.raw"
    raw.write_text("Title: x\nNo. Points: 3\nBinary:\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(raw)
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "absent.raw")


def test_nan_in_raw_fails(tmp_path):
    table = [row[:] for row in TABLE]
    table[1][2] = float("nan")
    raw = tmp_path / "wave.raw"
    rawfile.write(raw, NAMES, table)
    with pytest.raises(rawfile.RawError, match="nan"):
        rawfile.read(raw)


def test_unclosed_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.flatten(CASES / "ratings_unclosed.sp")


def test_command_line(tmp_path, capsys):
    raw = tmp_path / "wave.raw"
    rawfile.write(raw, NAMES, TABLE)
    assert ratings.main([str(CASES / "ratings_cell.sp"), str(raw)]) == 0
    out = capsys.readouterr().out
    assert "forward = 0.3\n" in out and "stress = 0.909091\n" in out
    assert ratings.main([str(CASES / "ratings_cell.sp"), str(tmp_path / "absent.raw")]) == 1


def test_extracted_shunt_gate_bound(tmp_path):
    # both devices see 1.8 V gate to source, but only the one gated by a shunt net is held to 1.8 V
    names = ["time", "xcore.xshunt_gate", "xcore.other", "vneg"]
    forward, stress = figures("ratings_extracted.sp", [[0, -6.0, -6.0, -6.0], [1e-9, -4.2, -4.2, -6.0]], tmp_path, names)
    assert stress.value == pytest.approx(1.0)
    assert stress.where == "xcore.x0 g-s"


def test_extracted_core_without_bounded_device_fails(tmp_path):
    names = ["time", "xcore.other", "vneg"]
    with pytest.raises(ratings.RatingsError, match="own gate-source bound"):
        figures("ratings_extracted_unbounded.sp", [[0, -6.0, -6.0], [1e-9, -4.2, -6.0]], tmp_path, names)


def test_exchanged_drain_and_source_rate_alike(tmp_path):
    # gate 5 V over the low end and 1 V over the high end: gate to source is 5 V for both devices
    names = ["time", "hi", "gate", "lo"]
    table = [[0, 0.0, 0.0, 0.0], [1e-9, 4.0, 5.0, 0.0]]
    raw = tmp_path / "wave.raw"
    rawfile.write(raw, names, table)
    junctions, pairs = ratings.checks(netlist.flatten(CASES / "ratings_swapped.sp"))
    waves = rawfile.read(raw)
    for device in ("xfirst", "xsecond"):
        where, first, second, rating = next(pair for pair in pairs if pair[0] == f"{device} g-s")
        value = ratings._trace(waves, first, waves["time"] >= 0) - ratings._trace(waves, second, waves["time"] >= 0)
        assert value[-1] == pytest.approx(5.0) and rating == 5.5
    _, stress = figures("ratings_swapped.sp", table, tmp_path, names)
    assert stress.value == pytest.approx(5.0 / 5.5)


def test_exchanged_pfet_source_is_the_higher_end(tmp_path):
    # the pfet's source is hi (4 V), its gate at 0 V: 4 V gate to source, 0 V gate to drain, both ways round
    names = ["time", "hi", "gate", "lo"]
    table = [[0, 0.0, 0.0, 0.0], [1e-9, 4.0, 0.0, 0.0]]
    raw = tmp_path / "wave.raw"
    rawfile.write(raw, names, table)
    _, pairs = ratings.checks(netlist.flatten(CASES / "ratings_swapped_pfet.sp"))
    waves = rawfile.read(raw)
    start = waves["time"] >= 0
    for device in ("xfirst", "xsecond"):
        gate_source = next(pair for pair in pairs if pair[0] == f"{device} g-s")
        gate_drain = next(pair for pair in pairs if pair[0] == f"{device} g-d")
        assert (ratings._trace(waves, gate_source[1], start) - ratings._trace(waves, gate_source[2], start))[-1] == pytest.approx(-4.0)
        assert (ratings._trace(waves, gate_drain[1], start) - ratings._trace(waves, gate_drain[2], start))[-1] == pytest.approx(0.0)
