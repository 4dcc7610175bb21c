"""The lo bench from a command bench, and the step of the 140 GHz search, on made-up tuning points."""

import pytest

from dband_lo.measure import MeasurementError
from dband_lo.runs import CORE_DECK, TOP, bench_text, deck_text, deck_vtune, next_vtune


def test_secant_step_before_the_target_is_bracketed():
    # 136 GHz at 0.6 V, 138 GHz at 0.8 V: 140 GHz lies on the line at 1.0 V
    assert next_vtune([(0.6, 136.0), (0.8, 138.0)]) == pytest.approx(1.0)


@pytest.mark.parametrize("points", [
    [(0.6, 136.0), (0.8, 146.0), (0.7, 139.0)],
    [(0.8, 146.0), (0.6, 136.0), (0.7, 139.0)],
])
def test_interpolates_between_the_nearest_runs_on_each_side(points):
    # nearest below is 139 GHz at 0.7 V, nearest above 146 GHz at 0.8 V, in either order of runs
    assert next_vtune(points) == pytest.approx(0.7 + 0.1 / 7)


def test_falling_tuning_curve():
    # the search must not assume a rising curve
    assert next_vtune([(0.6, 144.0), (0.8, 136.0)]) == pytest.approx(0.7)


def test_clamped_to_the_tuning_range_and_stops_there():
    assert next_vtune([(0.6, 120.0), (0.8, 121.0)]) == pytest.approx(1.2)
    with pytest.raises(MeasurementError, match="outside the tuning range"):
        next_vtune([(0.6, 120.0), (0.8, 121.0), (1.2, 123.0)])


def test_flat_curve_fails():
    with pytest.raises(MeasurementError, match="does not move"):
        next_vtune([(0.6, 130.0), (0.8, 130.0)])


def test_deck_text_sets_vtune_and_includes_the_run(tmp_path):
    text = deck_text(0.6815, "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert any(line.split()[:4] == ["vtune_drive", "tune_drive", "0", "0.681500"] for line in lines)


def test_core_deck_keeps_its_own_vtune_and_includes_the_run():
    text = bench_text(CORE_DECK, "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0] == CORE_DECK.read_text().splitlines()[0]
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {TOP}" in lines
    assert deck_vtune(text, "core") == deck_vtune(CORE_DECK.read_text(), "core")


def test_deck_vtune_reads_the_source(tmp_path):
    assert deck_vtune("title\nvtune_drive tune_drive 0 0.6\n", "deck") == pytest.approx(0.6)
    assert deck_vtune("title\nvtune_drive tune_drive 0 750m\n", "deck") == pytest.approx(0.75)
    for text in ("title\nvdd vdd 0 1.5\n", "title\nvtune_drive a 0 0.3\nvtune_drive b 0 0.9\n",
                 "title\nvtune_drive a 0 high\n"):
        with pytest.raises(MeasurementError):
            deck_vtune(text, "deck")


def test_bench_text_needs_one_top_level(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include ../spice/other.spice\n.end\n")
    with pytest.raises(MeasurementError, match="no single .include of dband_lo.spice"):
        bench_text(deck, "h", "n")
