import math
from pathlib import Path

import numpy as np
import pytest

from dband_lo.measure import (
    MeasurementError,
    check_drift,
    check_phase,
    common_mode_share,
    drift,
    edge_time,
    frequency,
    gate_oxide,
    harmonic_power_dbm,
    phase_deg,
    power_dbm,
    read_wrdata,
    settled_extreme,
    settling_time,
    span_minimum,
    window_values,
    worst,
    zero_crossings,
)
from waves import F1, chirp, enable, growing, time_grid, tone, write_wrdata

CASES = Path(__file__).parent / "cases"


# Frequency and crossings

def test_frequency_of_nonuniform_sine():
    time = time_grid(1e-9)
    wave = tone(time, 0.3, F1, 30.0)
    assert frequency(time, wave, 0.1e-9) == pytest.approx(F1, rel=1e-6)
    assert frequency(time, wave, 0.1e-9, edge="falling") == pytest.approx(F1, rel=1e-6)


def test_crossing_edges_are_not_swapped():
    time = time_grid(0.1e-9)
    wave = tone(time, 0.3, F1, -90.0)
    period = 1 / F1
    assert zero_crossings(time, wave, "rising")[0] == pytest.approx(0.25 * period, abs=1e-15)
    assert zero_crossings(time, wave, "falling")[0] == pytest.approx(0.75 * period, abs=1e-15)


def test_frequency_needs_whole_periods():
    time = time_grid(0.1e-9)
    with pytest.raises(MeasurementError, match="whole periods"):
        frequency(time, tone(time, 0.3, F1), 0.0, min_periods=10)


# Power and harmonics

def test_power_of_known_amplitude():
    assert power_dbm(0.1) == pytest.approx(-10.0, abs=1e-9)
    assert power_dbm(0.1, load=100.0) == pytest.approx(-13.0103, abs=1e-4)
    time = time_grid(0.5e-9)
    assert harmonic_power_dbm(time, tone(time, 0.1, 2 * F1), F1, 2, 0.0) == pytest.approx(-10.0, abs=0.02)


def test_mixture_gives_each_harmonic():
    time = time_grid(0.5e-9)
    wave = tone(time, 0.1, 2 * F1, 10.0) + tone(time, 0.02, F1, 50.0)
    assert harmonic_power_dbm(time, wave, F1, 2, 0.0) == pytest.approx(-10.0, abs=0.1)
    assert harmonic_power_dbm(time, wave, F1, 1, 0.0) == pytest.approx(power_dbm(0.02), abs=0.1)


@pytest.mark.parametrize("output_periods", [40, 41])
def test_rejection_over_even_and_odd_windows(output_periods):
    stop = output_periods / (2 * F1)
    time = time_grid(stop)
    wave = tone(time, 0.1, 2 * F1, 15.0) + tone(time, 0.1 * 10 ** (-15 / 20), F1, 70.0)
    rejection = harmonic_power_dbm(time, wave, F1, 2, 0.0) - harmonic_power_dbm(time, wave, F1, 1, 0.0)
    assert rejection == pytest.approx(15.0, abs=0.1)


# Drift

def test_chirp_fails_drift_check():
    time = time_grid(1e-9)
    wave = chirp(time, 0.002)
    assert drift(time, wave, 0.0) == pytest.approx(0.002, abs=1e-4)
    assert drift(time, chirp(time, -0.002), 0.0) == pytest.approx(-0.002, abs=1e-4)
    with pytest.raises(MeasurementError, match="drifts"):
        check_drift(time, wave, 0.0, limit=1e-3)


def test_clean_tone_passes_drift_check():
    time = time_grid(1e-9)
    assert abs(check_drift(time, tone(time, 0.3, F1), 0.0, limit=1e-3)) < 1e-6


# Settling

def test_enable_edge_at_half_swing():
    time = time_grid(0.3e-9)
    assert edge_time(time, enable(time)) == pytest.approx(100e-12, abs=1e-15)


def test_settling_time_of_growing_envelope():
    time = time_grid(2e-9)
    start = edge_time(time, enable(time))
    expected = 500e-12 + 50e-12 * math.log(9) - 100e-12
    assert settling_time(time, growing(time, 500e-12), start, F1) == pytest.approx(expected, abs=1e-12)


def test_settling_fails_without_oscillation():
    time = time_grid(2e-9)
    with pytest.raises(MeasurementError, match="no oscillation"):
        settling_time(time, tone(time, 1e-4, F1), 100e-12, F1)


# Phase

def test_phase_of_differential_and_common_mode():
    time = time_grid(0.5e-9)
    plus = tone(time, 0.3, F1)
    assert phase_deg(time, plus, tone(time, 0.3, F1, 180.0), F1, 0.0) == pytest.approx(180.0, abs=0.05)
    common = phase_deg(time, plus, tone(time, 0.2, F1, 0.0), F1, 0.0)
    assert min(common, 360.0 - common) < 0.05


def test_swapped_inputs_give_opposite_phase():
    time = time_grid(0.5e-9)
    reference, leading = tone(time, 0.3, F1), tone(time, 0.3, F1, 90.0)
    assert phase_deg(time, reference, leading, F1, 0.0) == pytest.approx(90.0, abs=0.05)
    assert phase_deg(time, leading, reference, F1, 0.0) == pytest.approx(270.0, abs=0.05)


def test_common_mode_share_of_an_unbalanced_pair():
    time = time_grid(0.5e-9)
    common = tone(time, 0.02, F1, 90.0)
    plus, minus = tone(time, 0.25, F1) + common, tone(time, 0.25, F1, 180.0) + common
    share = common_mode_share(time, plus, minus, F1, 0.0)
    assert abs(share) == pytest.approx(0.08, rel=1e-3)
    assert math.degrees(np.angle(share)) == pytest.approx(90.0, abs=0.1)
    assert common_mode_share(time, minus, plus, F1, 0.0) == pytest.approx(-share, rel=1e-6)


def test_common_mode_share_needs_a_differential_pair():
    time = time_grid(0.5e-9)
    wave = tone(time, 0.25, F1)
    with pytest.raises(MeasurementError, match="no differential"):
        common_mode_share(time, wave, wave, F1, 0.0)
    with pytest.raises(MeasurementError, match="NaN"):
        common_mode_share(time, np.where(time > 0.2e-9, np.nan, wave), -wave, F1, 0.0)


def test_phase_check_window():
    assert check_phase(183.0) == 183.0
    for phase in (0.0, 174.0, 186.0):
        with pytest.raises(MeasurementError, match="differential mode"):
            check_phase(phase)


# Headroom and gate oxide

def test_settled_trough_and_peak():
    time = time_grid(1e-9)
    wave = 0.5 + tone(time, 0.25, F1)
    assert settled_extreme(time, wave, 0.2e-9) == pytest.approx(0.25, abs=1e-3)
    assert settled_extreme(time, wave, 0.2e-9, largest=True) == pytest.approx(0.75, abs=1e-3)


def test_settled_extreme_takes_the_worse_half():
    # The trough falls by 6 mV across the window: within 10 mV, and the lower half is read
    time = time_grid(1e-9)
    for ramp in (-0.006, 0.006):
        wave = 0.5 + ramp * time / 1e-9 + tone(time, 0.25, F1)
        low = settled_extreme(time, wave, 0.0)
        assert low == pytest.approx(0.25 + min(ramp, 0.0), abs=1e-3)


def test_settled_extreme_refuses_a_moving_trough():
    time = time_grid(1e-9)
    wave = 0.5 + tone(time, 0.25 * (1 + time / 1e-9), F1)
    with pytest.raises(MeasurementError, match="trough moves"):
        settled_extreme(time, wave, 0.0)
    with pytest.raises(MeasurementError, match="peak moves"):
        settled_extreme(time, wave, 0.0, largest=True)


def test_window_refuses_outside_the_run():
    time = time_grid(1e-9)
    with pytest.raises(MeasurementError, match="outside the run"):
        window_values(time, time, 0.5e-9, 2e-9)
    with pytest.raises(MeasurementError, match="outside the run"):
        settled_extreme(time, time, 2e-9)


@pytest.mark.parametrize("terminals, expected", [
    ((1.5, 0.2, 0.0, 0.0), 1.5),    # gate to source
    ((1.5, -0.1, 0.0, 0.5), 1.6),   # gate to drain, below ground
    ((0.0, 0.1, 0.2, 1.575), 1.575),  # gate to bulk
    ((1.2, 1.4, 1.4, 1.4), 0.2),    # varactor with its gate below the channel
])
def test_gate_oxide_takes_the_largest_terminal(terminals, expected):
    gate, drain, source, bulk = (np.array([value]) for value in terminals)
    assert gate_oxide(gate, drain, source, bulk)[0] == pytest.approx(expected)


def test_gate_oxide_against_ground_and_over_time():
    gate = np.array([0.0, 1.5, -0.2])
    drain = np.array([1.5, 0.0, 0.0])
    assert list(gate_oxide(gate, drain, 0.0, 0.0)) == pytest.approx([1.5, 1.5, 0.2])


# Worst and span

@pytest.mark.parametrize("figures", [{"vt0": 0.8, "vt12": 1.3}, {"vt12": 1.3, "vt0": 0.8}])
def test_worst_in_both_orders(figures):
    assert worst(figures, largest=True) == ("vt12", 1.3)
    assert worst(figures, largest=False) == ("vt0", 0.8)


def test_worst_refuses_empty_and_nan():
    with pytest.raises(MeasurementError):
        worst({})
    with pytest.raises(MeasurementError, match="nan"):
        worst({"vt0": 0.8, "vt12": float("nan")})


def test_span_minimum_interpolates_band_edges():
    fout = [131, 133, 137, 140, 143, 147, 149]
    p2 = [-14, -12, -9, -8, -9, -11, -13]
    assert span_minimum(fout, p2, 134, 146) == pytest.approx(-11.25)
    assert span_minimum(fout[::-1], p2[::-1], 134, 146) == pytest.approx(-11.25)


def test_span_minimum_on_folded_curve():
    assert span_minimum([150, 140, 130], [-5, -8, -11], 134, 146) == pytest.approx(-9.8)
    assert span_minimum([130, 150, 138], [-20, -6, -7], 134, 146) == pytest.approx(-17.2)


def test_span_minimum_fails_without_coverage():
    with pytest.raises(MeasurementError, match="no point covers"):
        span_minimum([120, 125, 130], [-5, -5, -5], 134, 146)


# Reading

def test_read_selects_columns(tmp_path):
    time = time_grid(0.1e-9)
    path = write_wrdata(tmp_path / "w.dat", time, {"v(a)": 1.0 + 0 * time, "v(b)": 2.0 + 0 * time})
    wave = read_wrdata(path, ["v(b)"])
    assert sorted(wave) == ["time", "v(b)"]
    assert wave["v(b)"][0] == 2.0 and wave["time"][-1] == pytest.approx(0.1e-9)


def test_read_refuses_missing_and_empty(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        read_wrdata(tmp_path / "none.dat")
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(MeasurementError, match="empty"):
        read_wrdata(tmp_path / "empty.dat")
    (tmp_path / "header.dat").write_text(" time v(a)\n")
    with pytest.raises(MeasurementError, match="only 0 data rows"):
        read_wrdata(tmp_path / "header.dat")


def test_read_refuses_missing_column(tmp_path):
    time = time_grid(0.1e-9)
    path = write_wrdata(tmp_path / "w.dat", time, {"v(a)": time})
    with pytest.raises(MeasurementError, match=r"no column v\(rfout\)"):
        read_wrdata(path, ["v(a)", "v(rfout)"])


def test_read_refuses_garbled_and_truncated_lines():
    with pytest.raises(MeasurementError, match="line 4 does not parse"):
        read_wrdata(CASES / "garbled.dat", min_points=2)
    with pytest.raises(MeasurementError, match="line 5 has 2 values"):
        read_wrdata(CASES / "truncated.dat", min_points=2)


def test_read_refuses_nan_and_short_runs(tmp_path):
    time = time_grid(0.1e-9)
    wave = tone(time, 0.3, F1)
    wave[100] = np.nan
    with pytest.raises(MeasurementError, match="NaN or inf from data row 101"):
        read_wrdata(write_wrdata(tmp_path / "nan.dat", time, {"v(a)": wave}))
    with pytest.raises(MeasurementError, match="only 20 data rows"):
        read_wrdata(write_wrdata(tmp_path / "short.dat", time[:20], {"v(a)": time[:20]}))


def test_read_refuses_time_going_back(tmp_path):
    time = time_grid(0.1e-9)
    time[50] = time[48]
    with pytest.raises(MeasurementError, match="time goes back at data row 51"):
        read_wrdata(write_wrdata(tmp_path / "back.dat", time, {"v(a)": time}))


def test_read_drops_repeated_times(tmp_path):
    time = time_grid(0.1e-9)
    time[50] = time[49]
    wave = read_wrdata(write_wrdata(tmp_path / "repeat.dat", time, {"v(a)": np.arange(time.size)}))
    assert wave["time"].size == time.size - 1
    assert wave["v(a)"][50] == 51
