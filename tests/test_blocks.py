from pathlib import Path

import pytest

from maiwell import blocks, corners

CASES = Path(__file__).parent / "cases"


def test_header_names_the_corner(tmp_path):
    kit = tmp_path / "sky130A/libs.tech/combined"
    for name in ["continuous/parameters_fet_ss.spice", "continuous/parameters_res_low.spice",
                 "continuous/parameters_cap_high.spice", "corners/ss.spice", "corners/ss/specialized_cells.spice",
                 "rescap/res_low__cap_high.spice", "rescap/res_low__cap_high__lin.spice"] + \
            [f"continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]:
        (kit / name).parent.mkdir(parents=True, exist_ok=True)
        (kit / name).write_text("")
    text = corners.header("ss", "low", "high", -20, 1.62, root=tmp_path)
    assert f".include {kit}/continuous/parameters_res_low.spice" in text
    assert f".include {kit}/rescap/res_low__cap_high.spice" in text
    assert ".temp -20\n" in text and ".param vdd=1.62\n" in text
    assert "parameters_fet_tt" not in text


def test_header_of_a_missing_kit_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        corners.header("nokit", "typical", "typical", 27, 1.8, root=tmp_path)


def test_deck_points_at_the_chosen_corner(tmp_path):
    copy = blocks.prepare(CASES / "block_deck.sp", "ff_hot", tmp_path)
    text = copy.read_text()
    assert f".include {blocks.ROOT}/build/corners/ff_hot.spice" in text
    assert "build/corners/tt.spice" not in text
    assert f".include {blocks.ROOT}/spice/tapsw.spice" in text


def test_deck_without_a_corner_line_fails(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("plain\n.lib /somewhere/sky130.lib.spice tt\n.end\n")
    with pytest.raises(blocks.BlockError):
        blocks.prepare(deck, "tt", tmp_path / "out")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.prepare(CASES / "block_deck.sp", "nokit_cold", tmp_path)


def test_figures_are_read_from_measure_lines():
    log = "pm_tester           =  6.25e+01\nidd = -8.29e-03 from=  4.5e-08 to=  6.5e-08\nTotal analysis time (seconds) = 11.1\n"
    assert blocks.FIGURE.findall(log) == [("pm_tester", "6.25e+01"), ("idd", "-8.29e-03")]
