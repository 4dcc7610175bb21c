"""The 140 GHz search of the reject bench, on made-up tuning points."""

import pytest

from dband_lo.measure import MeasurementError
from dband_lo import reject
from dband_lo.runs import TOLERANCE_GHZ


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
    # 140.543 GHz at 0.58 V, 24 GHz/V: 0.58 - 0.543 / 24 = 0.557375 V; a far miss is clamped
    assert reject.START_GAIN_GHZ_PER_V == 24.0
    assert reject.second_start((0.58, {"fout_ghz": 140.543})) == pytest.approx(0.557375, abs=1e-6)
    assert reject.second_start((0.58, {"fout_ghz": 138.807})) == pytest.approx(0.629708, abs=1e-6)
    assert reject.second_start((0.58, {"fout_ghz": 100.0})) == pytest.approx(1.2)


def test_search_takes_two_runs_on_a_curve_near_the_tt_slope(monkeypatch):
    # 140.6 GHz at the starting 0.58 V, so one step along the tt slope lands within the tolerance
    calls = straight_curve(monkeypatch, 0.56)
    runs = reject.search(None, "h", "n")
    assert calls == ["reject_0", "reject_1"]
    assert abs(runs[-1][1]["fout_ghz"] - 140.0) <= TOLERANCE_GHZ
