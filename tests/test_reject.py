"""The 140 GHz search of the reject bench, on made-up tuning points."""

import pytest

from dband_lo.measure import MeasurementError
from dband_lo import reject
from dband_lo.reject import deck_text, next_vtune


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


def straight_curve(monkeypatch, vtune_at_140):
    """Stand in a made-up curve of 30 GHz/V through 140 GHz for the simulator; returns the run names."""
    calls = []

    def fake(folder, name, vtune, header, netlist):
        calls.append(name)
        return {"fout_ghz": 140.0 + 30.0 * (vtune - vtune_at_140)}

    monkeypatch.setattr(reject, "simulate", fake)
    return calls


def test_refine_steps_until_within_the_tolerance(monkeypatch):
    # 140 GHz at 0.5 V; runs at 0.3 V (134) and 0.4 V (137)
    calls = straight_curve(monkeypatch, 0.5)
    runs = [(0.3, {"fout_ghz": 134.0}), (0.4, {"fout_ghz": 137.0})]
    new = reject.refine(None, "h", "n", runs, "model", 3)
    assert calls == ["model_3"]
    assert new[-1][0] == pytest.approx(0.5)


def test_refine_gives_up_after_its_count(monkeypatch):
    # a curve that jumps across 140 GHz and never comes within 0.5 GHz of it
    monkeypatch.setattr(reject, "simulate",
                        lambda folder, name, vtune, header, netlist: {"fout_ghz": 138.0 if vtune < 0.5 else 142.0})
    runs = [(0.3, {"fout_ghz": 138.0}), (0.7, {"fout_ghz": 142.0})]
    with pytest.raises(MeasurementError, match="search ended"):
        reject.refine(None, "h", "n", runs, "model", 2)


def test_second_start_steps_along_the_tt_slope():
    # 140.543 GHz at 0.459 V, 36 GHz/V: 0.459 - 0.543 / 36 = 0.44392 V; a far miss is clamped
    assert reject.second_start((0.459, {"fout_ghz": 140.543})) == pytest.approx(0.44392, abs=1e-5)
    assert reject.second_start((0.459, {"fout_ghz": 138.807})) == pytest.approx(0.49214, abs=1e-5)
    assert reject.second_start((0.459, {"fout_ghz": 100.0})) == pytest.approx(1.2)


def test_search_takes_two_runs_on_a_curve_near_the_tt_slope(monkeypatch):
    calls = straight_curve(monkeypatch, 0.44)
    runs = reject.search(None, "h", "n")
    assert calls == ["reject_0", "reject_1"]
    assert abs(runs[-1][1]["fout_ghz"] - 140.0) <= reject.TOLERANCE_GHZ
