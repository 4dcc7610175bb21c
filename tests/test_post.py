import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dband_lo import post
from waves import F1, chirp, enable, growing, lo_columns, time_grid, tone, write_wrdata

FIGURE = re.compile(r"^(\w+) = (\S+)$")
PYTHON_DIR = Path(__file__).resolve().parents[1] / "python"


def run_post(monkeypatch, capsys, folder, *argv):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main(list(argv))
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        match = FIGURE.match(line)
        assert match, f"stray stdout line {line!r}"
        figures[match[1]] = float(match[2])
    return status, figures, err


def write_lo(path, rfout_amplitudes=(0.01, 0.1), frequency=F1, stop=1.2e-9, seed=1, **options):
    time = time_grid(stop, seed=seed)
    first, second = rfout_amplitudes
    rfout = tone(time, first, frequency, 25.0) + tone(time, second, 2 * frequency, 60.0)
    return write_wrdata(path, time, lo_columns(time, rfout, frequency, **options))


# lo

def test_lo_prints_figures(monkeypatch, capsys, tmp_path):
    write_lo(tmp_path / "lo.dat")
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "lo", "--start", "0.2e-9")
    assert status == 0
    assert figures["f1_ghz"] == pytest.approx(70.0, abs=1e-3)
    assert figures["fout_ghz"] == pytest.approx(140.0, abs=1e-3)
    assert figures["p2_dbm"] == pytest.approx(-10.0, abs=0.05)
    assert figures["p1_dbm"] == pytest.approx(-30.0, abs=0.05)
    assert figures["h1_below_h2_db"] == pytest.approx(20.0, abs=0.05)
    assert figures["phase_deg"] == pytest.approx(180.0, abs=0.05)
    assert figures["vb_v"] == pytest.approx(0.25, rel=1e-3)
    assert figures["ve_v"] == pytest.approx(0.3, rel=1e-3)
    assert figures["vdrive_v"] == pytest.approx(0.35, rel=1e-3)


def test_lo_catches_fundamental_at_output(monkeypatch, capsys, tmp_path):
    write_lo(tmp_path / "lo.dat", rfout_amplitudes=(0.1, 0.01))
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, "lo", "--start", "0.2e-9")
    assert status == 1 and not figures
    assert "not below the second harmonic" in err


def test_lo_fails_on_drift(monkeypatch, capsys, tmp_path):
    time = time_grid(1.2e-9)
    columns = lo_columns(time, tone(time, 0.1, 2 * F1))
    columns["v(xlo.emit_p)"] = chirp(time, 0.004)
    columns["v(xlo.emit_n)"] = -columns["v(xlo.emit_p)"]
    write_wrdata(tmp_path / "lo.dat", time, columns)
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, "lo", "--start", "0.0")
    assert status == 1 and not figures
    assert "drifts" in err


def test_lo_fails_on_wrong_mode(monkeypatch, capsys, tmp_path):
    write_lo(tmp_path / "lo.dat", emitter_phase_deg=90.0)
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, "lo", "--start", "0.2e-9")
    assert status == 1 and not figures
    assert "differential mode" in err


def test_command_line_end_to_end(tmp_path):
    write_lo(tmp_path / "lo.dat")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(PYTHON_DIR))
    command = [sys.executable, "-m", "dband_lo.post", "lo", "--start", "0.2e-9"]
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert re.search(r"^fout_ghz = 140(\.0*)?$", result.stdout, re.M)

    # Garbled file through the command
    text = (tmp_path / "lo.dat").read_text().splitlines()
    text[300] = text[300].replace("e", "x", 1)
    (tmp_path / "lo.dat").write_text("\n".join(text) + "\n")
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    assert result.returncode == 1
    assert "line 301 does not parse" in result.stderr and not result.stdout


@pytest.mark.parametrize("damage", ["empty", "nan", "truncated", "missing"])
def test_lo_fails_on_damaged_file(monkeypatch, capsys, tmp_path, damage):
    path = write_lo(tmp_path / "lo.dat")
    lines = path.read_text().splitlines()
    if damage == "empty":
        path.write_text("")
    elif damage == "nan":
        path.write_text("\n".join(lines[:500] + [re.sub(r"\S+\s*$", "nan", lines[500])] + lines[501:]))
    elif damage == "truncated":
        path.write_text("\n".join(lines[:1000]) + "\n" + lines[1000][:40])
    else:
        path.unlink()
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, "lo", "--start", "0.2e-9")
    assert status == 1 and not figures
    assert err.startswith("lo: ")


def test_missing_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["lo", "--start", "0"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# core

def write_core(path, emitter_phase_deg=180.0):
    time = time_grid(1.2e-9)
    columns = lo_columns(time, tone(time, 0.1, 2 * F1), emitter_phase_deg=emitter_phase_deg)
    return write_wrdata(path, time, {name.replace("xlo.", ""): value for name, value in columns.items()})


def test_core_reads_top_level_nets(monkeypatch, capsys, tmp_path):
    write_core(tmp_path / "core.dat")
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "core", "--start", "0.2e-9")
    assert status == 0
    assert figures["fout_ghz"] == pytest.approx(140.0, abs=1e-3)
    assert figures["phase_deg"] == pytest.approx(180.0, abs=0.05)


def test_core_fails_on_wrong_mode(monkeypatch, capsys, tmp_path):
    write_core(tmp_path / "core.dat", emitter_phase_deg=170.0)
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, "core", "--start", "0.2e-9")
    assert status == 1 and not figures
    assert err.startswith("core: ") and "differential mode" in err


# tune

FOUT_GHZ = [131, 133, 137, 140, 143, 147, 149]
P2_DBM = [-14, -12, -9, -8, -9, -11, -13]


def write_tune(folder, fout_ghz=FOUT_GHZ, p2_dbm=P2_DBM):
    for index, (fout, p2) in enumerate(zip(fout_ghz, p2_dbm)):
        second = np.sqrt(2 * 50 * 1e-3 * 10 ** (p2 / 10))
        write_lo(folder / f"tune_{index}.dat", (0.001, second), fout * 1e9 / 2, 0.8e-9, seed=index)


def test_tune_prints_span_and_power(monkeypatch, capsys, tmp_path):
    write_tune(tmp_path)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "tune", "--start", "0.1e-9")
    assert status == 0
    assert figures["fout_min_ghz"] == pytest.approx(131.0, abs=1e-3)
    assert figures["fout_max_ghz"] == pytest.approx(149.0, abs=1e-3)
    assert figures["p2_min_dbm"] == pytest.approx(-11.25, abs=0.05)


def test_tune_outside_span_gives_no_power(monkeypatch, capsys, tmp_path):
    # signoff voids every figure of a post that exits non-zero, so the span figures are printed
    # and the power figures, which cannot be measured, are left out with the reason
    write_tune(tmp_path, [120, 121, 122, 123, 124, 125, 126])
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, "tune", "--start", "0.1e-9")
    assert status == 0
    assert figures["fout_max_ghz"] == pytest.approx(126.0, abs=1e-3)
    assert "p2_min_dbm" not in figures and "p2_high_edge_dbm" not in figures and "k_140_ghz_per_v" not in figures
    assert "no point covers" in err and "never passes 134" in err


def test_tune_fails_on_missing_point(monkeypatch, capsys, tmp_path):
    write_tune(tmp_path)
    (tmp_path / "tune_6.dat").unlink()
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, "tune", "--start", "0.1e-9")
    assert status == 1 and not figures
    assert "tune_6.dat" in err


# startup

def write_startup(path, middle, final=0.4, copy="xlo", minus_sign=-1.0):
    time = time_grid(2e-9)
    plus = growing(time, middle, final=final) / 2
    enable_net = {"xlo": "en", "xlo_cm": "en_cm", "xlo_dm": "en_dm"}[copy]
    write_wrdata(path, time, {f"v({copy}.emit_p)": 1.0 + plus, f"v({copy}.emit_n)": 1.0 + minus_sign * plus,
                              f"v({enable_net})": enable(time)})


@pytest.mark.parametrize("cases", ["early,late", "late,early"])
def test_startup_prints_worst_case(monkeypatch, capsys, tmp_path, cases):
    write_startup(tmp_path / "startup_early.dat", 500e-12)
    write_startup(tmp_path / "startup_late.dat", 700e-12)
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, "startup", "--cases", cases)
    assert status == 0
    assert figures == {"t90_ns": pytest.approx(0.7 + 0.05 * np.log(9) - 0.1, abs=1e-3)}
    assert "slowest start-up case: late" in err


def test_startup_fails_without_oscillation(monkeypatch, capsys, tmp_path):
    write_startup(tmp_path / "startup_vt0.dat", 500e-12)
    write_startup(tmp_path / "startup_vt12.dat", 500e-12, final=1e-4)
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, "startup", "--cases", "vt0,vt12")
    assert status == 1 and not figures
    assert "case vt12: no oscillation" in err


def test_startup_reads_each_kicked_copy(monkeypatch, capsys, tmp_path):
    write_startup(tmp_path / "startup_vt0.dat", 500e-12)
    write_startup(tmp_path / "startup_cm_vt0.dat", 600e-12, copy="xlo_cm")
    write_startup(tmp_path / "startup_dm_vt0.dat", 800e-12, copy="xlo_dm")
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, "startup", "--cases", "vt0,cm_vt0,dm_vt0")
    assert status == 0
    assert figures == {"t90_ns": pytest.approx(0.8 + 0.05 * np.log(9) - 0.1, abs=1e-3)}
    assert "slowest start-up case: dm_vt0" in err


def test_startup_fails_on_the_wrong_copy(monkeypatch, capsys, tmp_path):
    write_startup(tmp_path / "startup_cm_vt0.dat", 600e-12)
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, "startup", "--cases", "cm_vt0")
    assert status == 1 and not figures
    assert "no column v(xlo_cm.emit_p)" in err


def test_startup_fails_when_the_emitters_swing_in_phase(monkeypatch, capsys, tmp_path):
    # a common-mode kick that leaves the pair in phase: the envelope of emit_p - emit_n is
    # zero, and with a small imbalance it still must not pass as a start-up
    write_startup(tmp_path / "startup_cm_vt0.dat", 500e-12, copy="xlo_cm", minus_sign=0.9)
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, "startup", "--cases", "cm_vt0")
    assert status == 1 and not figures
    assert "case cm_vt0" in err


# vce

VCE_CASES = ("edge_vt0", "edge_vt12")


def write_vce(folder, case, trough=0.3, peak=0.5, emitter_phase_deg=180.0, growth=0.0, nets=None):
    """One vce case: the tail's swing between trough and trough + 0.5 V, and static MOS nets.

    Every gate oxide of the plain case is at most 1.5 V (the inverters and switches across vcc);
    nets replaces a column with a function of time and the enable.
    """
    time = time_grid(1.2e-9)
    en = enable(time)
    swing = tone(time, 0.25, F1) * (1 + growth * time / 1.2e-9)
    columns = {
        "tail_vce_p": trough + 0.25 + swing, "tail_vce_n": trough + 0.25 - swing,
        "tail_vbc_p": peak - 0.25 - swing, "tail_vbc_n": peak - 0.25 + swing,
        "v(xlo.emit_p)": 1.0 + tone(time, 0.3, F1), "v(xlo.emit_n)": 1.0 + tone(time, 0.3, F1, emitter_phase_deg),
        "v(vcc)": 1.5 + 0 * time, "v(en)": en, "v(iref)": 0.8 * en / 1.5,
        "v(xlo.base_p)": 1.1 + tone(time, 0.3, F1, 20.0), "v(xlo.base_n)": 1.1 + tone(time, 0.3, F1, 200.0),
        "v(xlo.ct)": 1.1 + 0 * time, "v(xlo.xcore.diode)": 0.6 + 0 * time,
        "v(xlo.xcore.tune_hi_p)": 0 * time, "v(xlo.xcore.tune_lo_p)": 0 * time,
        "v(xlo.xcore.tune_hi_n)": 0 * time, "v(xlo.xcore.tune_lo_n)": 0 * time,
        "v(xlo.xcore.en_b)": 1.5 - en, "v(xlo.xcore.feed)": en,
        "v(xlo.xtail.en_b)": 1.5 - en,
        "v(xlo.xdoubler.en_b)": 1.5 - en, "v(xlo.xdoubler.feed)": en,
        "v(xlo.xout.stand)": 0.1 * en / 1.5,
    }
    for name, value in (nets or {}).items():
        columns[name] = value(time, en)
    return write_wrdata(folder / f"vce_{case}.dat", time, columns)


def run_vce(monkeypatch, capsys, folder, cases=VCE_CASES):
    return run_post(monkeypatch, capsys, folder, "vce", "--start", "0.4e-9", "--cases", ",".join(cases))


@pytest.mark.parametrize("cases", [VCE_CASES, VCE_CASES[::-1]])
def test_vce_prints_the_worst_case(monkeypatch, capsys, tmp_path, cases):
    write_vce(tmp_path, "edge_vt0", trough=0.23, peak=0.45)
    write_vce(tmp_path, "edge_vt12", trough=0.30, peak=0.53)
    status, figures, err = run_vce(monkeypatch, capsys, tmp_path, cases)
    assert status == 0
    assert figures["tail_vce_min_v"] == pytest.approx(0.23, abs=1e-3)
    assert figures["tail_vbc_max_v"] == pytest.approx(0.53, abs=1e-3)
    assert figures["mos_vox_max_v"] == pytest.approx(1.5, abs=1e-6)
    assert "lowest tail vce: case edge_vt0; highest tail vbc: case edge_vt12" in err


@pytest.mark.parametrize("stand, tune, device, case, value", [
    (-0.25, -0.3, "xout.M1", "edge_vt12", 1.75),
    (-0.15, -0.3, "xcore.MVH1", "edge_vt0", 1.7),
])
def test_vce_names_the_worst_device(monkeypatch, capsys, tmp_path, stand, tune, device, case, value):
    # xout.M1 sees en against its drain below ground; MVH1 sees the base peak of 1.4 V over a
    # tune node below ground
    write_vce(tmp_path, "edge_vt0", nets={"v(xlo.xcore.tune_hi_p)": lambda time, en: tune + 0 * time})
    write_vce(tmp_path, "edge_vt12", nets={"v(xlo.xout.stand)": lambda time, en: stand * en / 1.5})
    status, figures, err = run_vce(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert figures["mos_vox_max_v"] == pytest.approx(value, abs=1e-3)
    assert f"largest gate oxide: {value:.4f} V, {device} (case {case}, " in err


def test_vce_reads_the_disabled_state(monkeypatch, capsys, tmp_path):
    # Before en rises, the tail's reference node sits 0.2 V below ground under MN2's gate at vcc
    write_vce(tmp_path, "edge_vt0")
    write_vce(tmp_path, "edge_vt12", nets={"v(iref)": lambda time, en: np.where(en > 0, 0.8 * en / 1.5, -0.2)})
    status, figures, err = run_vce(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert figures["mos_vox_max_v"] == pytest.approx(1.7, abs=1e-6)
    assert "largest gate oxide: 1.7000 V, xtail.MN2 (case edge_vt12, disabled)" in err


@pytest.mark.parametrize("options, message", [
    ({"growth": 0.5}, "trough moves"),
    ({"emitter_phase_deg": 90.0}, "differential mode"),
])
def test_vce_refuses_an_unsettled_or_wrong_mode_tail(monkeypatch, capsys, tmp_path, options, message):
    # The tail's figures are left out, so its row fails as not measured, and the oxide stands
    write_vce(tmp_path, "edge_vt0")
    write_vce(tmp_path, "edge_vt12", **options)
    status, figures, err = run_vce(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert sorted(figures) == ["mos_vox_max_v"]
    assert "vce: no tail headroom: case edge_vt12" in err and message in err


@pytest.mark.parametrize("damage", ["column", "file", "garbled"])
def test_vce_fails_on_damaged_input(monkeypatch, capsys, tmp_path, damage):
    write_vce(tmp_path, "edge_vt0")
    path = write_vce(tmp_path, "edge_vt12")
    if damage == "column":
        text = path.read_text().replace("v(xlo.xout.stand)", "v(xlo.xout.other)", 1)
        path.write_text(text)
    elif damage == "file":
        path.unlink()
    else:
        lines = path.read_text().splitlines()
        lines[400] = lines[400].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    status, figures, err = run_vce(monkeypatch, capsys, tmp_path)
    assert status == 1 and not figures
    assert err.startswith("vce: case edge_vt12: ")


# doubler

def write_doubler(path, drive=0.2, rfout_amplitudes=(0.001, 0.1), base_phase_deg=180.0):
    time = time_grid(1.2e-9)
    first, second = rfout_amplitudes
    rfout = tone(time, first, F1, 25.0) + tone(time, second, 2 * F1, 60.0)
    columns = {"v(base_p)": 0.8 + tone(time, drive, F1), "v(base_n)": 0.8 + tone(time, drive, F1, base_phase_deg),
               "v(rfout)": rfout}
    return write_wrdata(path, time, columns)


def test_doubler_prints_figures(monkeypatch, capsys, tmp_path):
    write_doubler(tmp_path / "doubler.dat")
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "doubler", "--start", "0.2e-9", "--drive", "0.2")
    assert status == 0
    assert figures["p2_dbm"] == pytest.approx(-10.0, abs=0.05)
    assert figures["p1_dbm"] == pytest.approx(-50.0, abs=0.05)
    assert figures["vdrive_v"] == pytest.approx(0.2, rel=1e-3)
    assert figures["phase_deg"] == pytest.approx(180.0, abs=0.05)


@pytest.mark.parametrize("options, message", [
    ({"drive": 0.19}, "not the 0.2 V"),
    ({"base_phase_deg": 150.0}, "differential mode"),
    ({"rfout_amplitudes": (0.1, 0.01)}, "not below the second harmonic"),
])
def test_doubler_refuses(monkeypatch, capsys, tmp_path, options, message):
    write_doubler(tmp_path / "doubler.dat", **options)
    status, figures, err = run_post(monkeypatch, capsys, tmp_path, "doubler", "--start", "0.2e-9", "--drive", "0.2")
    assert status == 1 and not figures
    assert message in err


# Tuning gain and band-edge power of the tune bench

def test_tuning_gain_of_a_straight_curve():
    # 128 to 152 GHz in six 0.2 V steps: 20 GHz/V everywhere, so the ratio is exactly 1
    fout = [128 + 4 * index for index in range(7)]
    figures = post.tuning_gain(fout, 0.2)
    assert figures["k_140_ghz_per_v"] == pytest.approx(20.0, rel=1e-6)
    assert figures["k_average_ghz_per_v"] == pytest.approx(20.0, rel=1e-6)
    assert figures["k_140_over_average"] == pytest.approx(1.0, rel=1e-6)


def test_tuning_gain_steep_in_the_middle():
    # 10 GHz/V outside, 40 GHz/V across 140 GHz: the local figure must not read the average
    fout = [128, 130, 132, 140, 148, 150, 152]
    figures = post.tuning_gain(fout, 0.2)
    assert figures["k_140_ghz_per_v"] == pytest.approx(40.0, rel=0.05)
    assert figures["k_average_ghz_per_v"] == pytest.approx(20.0, rel=1e-6)


def test_band_edge_power_takes_the_lower_pass_in_either_order():
    # The curve passes 146 GHz twice (folding back at the top): -3 dBm and -6 dBm there
    fout = [130, 138, 146, 150, 146]
    for p2, worst in (([0, -1, -3, -4, -6], -6), ([0, -1, -6, -4, -3], -6)):
        figures = post.band_edge_power(fout, p2)
        assert figures["p2_high_edge_dbm"] == pytest.approx(worst)
    assert post.band_edge_power(fout, [0, -1, -3, -4, -6])["p2_low_edge_dbm"] == pytest.approx(-0.5)


def test_band_edge_power_fails_short_of_the_band():
    with pytest.raises(post.MeasurementError, match="never passes 146"):
        post.band_edge_power([130, 135, 140], [0, -1, -2])
