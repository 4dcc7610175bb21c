import json
import math
from pathlib import Path

import numpy as np
import pytest

from dband_lo.measure import MeasurementError
from dband_lo.model import (
    COMMON_MODE_WEIGHT,
    MISMATCH_WEIGHT,
    amplitude_scale,
    at_output_dbc,
    base_amplitude,
    base_capacitance,
    base_conductance,
    imbalance_limit,
    limiting_factor,
    loop_excess,
    output_power_dbm,
    rejection_db,
    settled_drive,
    colpitts_half,
    drive_power,
    large_signal_shift,
    output_frequency,
    resonance,
    resonant_capacitance,
    small_signal_cb,
    tank_quality_frequency,
    worst_error_pct,
    core_device_groups,
    device_noise,
    fm,
    group_noise,
    load_inputs,
    local_slope,
    noise_ohms,
    phase_noise,
    power_sum_dbc,
    read_noise_print,
    spice_number,
    span_average,
    tank_inductance,
    thermal_density,
)
import dband_lo.model_bench as model_bench
from dband_lo.model_bench import (
    across_deck, agreement_figures, base_loss, capacitance, capacitance_deck, emitter_deck, noise_groups,
)

CASES = Path(__file__).parent / "cases"
TOP = Path(__file__).parents[1] / "spice" / "dband_lo.spice"


# Colpitts equation

def test_one_half_by_hand():
    # 4e-21 * 0.4^2 / (4 * (2 pi 1e6)^2 * (100f)^2 * 0.25^2)
    #   = 6.4e-22 / (4 * 3.9478e13 * 1e-26 * 0.0625) = 6.4e-22 / 9.8696e-14 = 6.4846e-9
    assert colpitts_half(4e-21, 0.4, 100e-15, 0.25) == pytest.approx(6.4846e-9, rel=1e-4)


def test_full_form_is_the_thesis_form_when_cb_is_ceq():
    # C1 = 100f, C2 = 150f: n = 0.4, Ceq = 60f, and n / Ceq = 1 / C2
    # thesis: 4e-21 / (4 * 3.9478e13 * (150f)^2 * 0.25^2) = 4e-21 / 2.2207e-13 = 1.8013e-8
    full = colpitts_half(4e-21, 0.4, 60e-15, 0.25)
    thesis = 4e-21 / (4 * (2 * math.pi * 1e6) ** 2 * (150e-15) ** 2 * 0.25 ** 2)
    assert full == pytest.approx(thesis, rel=1e-12)
    assert full == pytest.approx(1.8013e-8, rel=1e-4)


def test_output_halves_then_doubles():
    # 1e-8 is -80 dBc/Hz; -3.0103 for the two halves, +6.0206 for doubling
    assert at_output_dbc(1e-8) == pytest.approx(-76.9897, abs=1e-4)


# FM terms

def test_fm_check_value():
    # K = 26 GHz/V, 100 ohm at 300 K: 6.76e20 * 1.6568e-18 / 2e12 = 5.600e-10, -92.52 dBc/Hz
    density = thermal_density(100, 300.0)
    assert density == pytest.approx(1.6568e-18, rel=1e-4)
    assert 10 * math.log10(fm(26e9, density)) == pytest.approx(-92.52, abs=0.01)


def test_noise_ohms_is_the_inverse_of_thermal_density():
    assert noise_ohms(thermal_density(1500.0, 253.15), 253.15) == pytest.approx(1500.0)


# The whole model

def test_terms_and_total_by_hand():
    terms = phase_noise(load_inputs(CASES / "model_inputs.json"))
    # devices: one half 6.4846e-9 (above), at the output * 2 = 1.2969e-8, -78.871
    assert terms["pn_devices_dbc"] == pytest.approx(-78.871, abs=0.002)
    # tank: 2e-22 / 9.8696e-14 = 2.0264e-9, at the output 4.0528e-9, -83.922
    assert terms["pn_tank_dbc"] == pytest.approx(-83.922, abs=0.002)
    # ct: (4e10)^2 * 4kT * 1000 / 2e12 = 1.6e21 * 1.6568e-17 / 2e12 = 1.3254e-8, -78.776
    assert terms["pn_fm_ct_dbc"] == pytest.approx(-78.776, abs=0.002)
    # driver: a tenth of ct, -88.776
    assert terms["pn_fm_driver_dbc"] == pytest.approx(-88.776, abs=0.002)
    # feeds: 350 - 100 = 250 ohm of each node's own at K/2,
    # 2 * (2e10)^2 * 4kT * 250 / 2e12 = 1.6568e-9, -87.807
    assert terms["pn_fm_feeds_dbc"] == pytest.approx(-87.807, abs=0.002)
    # 1.2969e-8 + 4.0528e-9 + 1.3254e-8 + 1.3254e-9 + 1.6568e-9 = 3.3258e-8, -74.781
    assert terms["pn_1mhz_dbc"] == pytest.approx(-74.781, abs=0.002)


def test_a_split_varactor_shares_k_among_its_nodes():
    values = json.loads((CASES / "model_inputs.json").read_text())
    values["tune_ohm"] = {f"tune_{index}": 350.0 for index in range(4)}
    # four nodes of 250 ohm each at K/4: 4 * (1e10)^2 * 4kT * 250 / 2e12 = 8.2839e-10, -90.817
    assert phase_noise(values)["pn_fm_feeds_dbc"] == pytest.approx(-90.817, abs=0.002)


def test_tune_node_quieter_than_vtune_fails():
    values = json.loads((CASES / "model_inputs.json").read_text())
    values["tune_ohm"]["tune_n"] = 90.0
    with pytest.raises(MeasurementError, match="tune_n"):
        phase_noise(values)


def test_power_sum():
    assert power_sum_dbc({"a": -80.0, "b": -80.0}) == pytest.approx(-76.9897, abs=1e-4)
    with pytest.raises(MeasurementError):
        power_sum_dbc({})
    with pytest.raises(MeasurementError):
        power_sum_dbc({"a": -80.0, "b": math.nan})


# Inputs

def write_inputs(path, change):
    values = json.loads((CASES / "model_inputs.json").read_text())
    change(values)
    path.write_text(json.dumps(values))
    return path


@pytest.mark.parametrize("change", [
    lambda values: values.pop("n"),
    lambda values: values.pop("tune_ohm"),
    lambda values: values.update(vb_v="0.25 V"),
    lambda values: values.update(cb_f=0.0),
    lambda values: values.update(emitter_a2hz=-4e-21),
    lambda values: values.update(k_hz_per_v=0),
    lambda values: values.update(tune_ohm={}),
    lambda values: values.update(tune_ohm={"tune_p": None}),
    lambda values: values.update(extra=1.0),
])
def test_missing_or_garbled_inputs_fail(tmp_path, change):
    with pytest.raises(MeasurementError):
        load_inputs(write_inputs(tmp_path / "inputs.json", change))


def test_unreadable_inputs_fail(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        load_inputs(tmp_path / "absent.json")
    (tmp_path / "cut.json").write_text((CASES / "model_inputs.json").read_text()[:80])
    with pytest.raises(MeasurementError):
        load_inputs(tmp_path / "cut.json")
    (tmp_path / "nan.json").write_text((CASES / "model_inputs.json").read_text().replace("0.25", "NaN"))
    with pytest.raises(MeasurementError):
        load_inputs(tmp_path / "nan.json")


# Tuning slope

L_TANK = 52e-12


def tanh_curve(volts):
    """Output frequency of a tank of 52 pH, 40 fF fixed and a varactor of 60 +- 25 fF around 0.7 V."""
    varactor = 60e-15 - 25e-15 * np.tanh((np.asarray(volts) - 0.7) / 0.25)
    return 2 / (2 * math.pi * np.sqrt(L_TANK * (40e-15 + varactor)))


def tanh_slope_at(fout):
    total = 1 / (L_TANK * (math.pi * fout) ** 2)
    argument = (60e-15 - (total - 40e-15)) / 25e-15
    volts = 0.7 + 0.25 * math.atanh(argument)
    slope = fout / (2 * total) * 25e-15 / 0.25 * (1 - argument ** 2)
    return volts, slope


def test_local_slope_of_a_tanh_varactor():
    volts, slope = tanh_slope_at(140e9)
    grid = np.round(np.arange(0.0, 1.2001, 0.05), 6)
    points = list(zip(grid, tanh_curve(grid)))
    assert local_slope(points, 140e9) == pytest.approx(slope, rel=0.02)
    # 140 GHz sits mid-curve, where the local K is well above the span's average (R3)
    average = span_average(points)
    assert average == pytest.approx((tanh_curve(1.2) - tanh_curve(0.0)) / 1.2, rel=1e-12)
    assert local_slope(points, 140e9) / average > 2


def test_local_slope_from_the_bench_runs_in_any_order():
    volts, slope = tanh_slope_at(140e9)
    runs = [0.6, 0.8, volts + 0.003, volts - 0.047, volts + 0.053]
    points = [(run, float(tanh_curve(run))) for run in runs]
    forward = local_slope(points, 140e9)
    assert forward == pytest.approx(slope, rel=0.02)
    assert local_slope(points[::-1], 140e9) == pytest.approx(forward, rel=1e-12)


def test_falling_curve_gives_a_negative_slope():
    grid = np.linspace(0.0, 1.2, 25)
    points = list(zip(grid, tanh_curve(1.2 - grid)))
    _, slope = tanh_slope_at(140e9)
    assert local_slope(points, 140e9) == pytest.approx(-slope, rel=0.02)


@pytest.mark.parametrize("points", [
    [(0.6, 136e9), (0.8, 144e9)],
    [(0.6, 136e9), (0.7, 138e9), (0.8, 139e9)],
    [(0.6, 136e9), (0.6, 141e9), (0.8, 144e9)],
    [(0.6, 136e9), (0.7, math.nan), (0.8, 144e9)],
    [(0.5, 136e9), (0.6, 142e9), (0.7, 137e9), (0.8, 143e9)],
    [(0.6, "x"), (0.7, 140e9), (0.8, 144e9)],
])
def test_local_slope_refuses_bad_points(points):
    with pytest.raises(MeasurementError):
        local_slope(points, 140e9)


# Noise prints

def test_device_totals_and_groups():
    values = read_noise_print(CASES / "noise_print.txt", 70e9)
    devices = device_noise(values)
    # the sources under each device are left out: 16 + 0 + 4 + 4 + 1 + 0 = 25 (e-22), the spectrum squared
    assert sum(devices.values()) == pytest.approx(2.5e-21, rel=1e-9)
    assert devices["q.xlo.xcore.xq1[1].qnpn13g2"] == pytest.approx(1.6e-21, rel=1e-9)
    groups = group_noise(devices, noise_groups((CASES / "core_schematic.spice").read_text()))
    # core 16, tail 4, tank 4, feed 1 (e-22)
    assert groups["core"] == pytest.approx(1.6e-21, rel=1e-9)
    assert groups["tail"] == pytest.approx(4e-22, rel=1e-9)
    assert groups["tank"] == pytest.approx(4e-22, rel=1e-9)
    assert groups["feed"] == pytest.approx(1e-22, rel=1e-9)
    assert groups["bench"] == 0 and groups["doubler"] == 0


def test_tail_filter_counts_at_the_emitter():
    groups = noise_groups((CASES / "core_schematic.spice").read_text())
    sums = group_noise({"r.xlo.xfilter.xfilter_p.r1": 3e-23, "r.xlo.xtank.xtank_p.r1": 5e-22,
                        "q.xlo.xtail.xqp[1].qnpn13g2": 7e-22}, groups)
    assert sums["filter"] == pytest.approx(3e-23)
    assert sums["tail"] == pytest.approx(7e-22)
    # the base's loss is the tank alone: the filter and the tail sit behind the emitter
    assert base_loss(sums) == pytest.approx(5e-22)


def test_garbled_noise_print_fails():
    with pytest.raises(MeasurementError, match="line 10"):
        read_noise_print(CASES / "noise_garbled.txt", 70e9)


def test_noise_print_missing_a_device_fails(tmp_path):
    text = (CASES / "noise_print.txt").read_text()
    path = tmp_path / "short.txt"
    path.write_text("".join(line for line in text.splitlines(True) if "xtank_p" not in line))
    with pytest.raises(MeasurementError, match="add to"):
        device_noise(read_noise_print(path, 70e9))


def test_noise_print_from_the_wrong_plot_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not 1e"):
        read_noise_print(CASES / "noise_print.txt", 1e6)
    path = tmp_path / "integrated.txt"
    path.write_text("inoise_total = 1.0e-06\nonoise_total = 5.0e-11\n")
    with pytest.raises(MeasurementError, match="not a noise spectrum"):
        read_noise_print(path, 70e9)
    with pytest.raises(MeasurementError, match="not found"):
        read_noise_print(tmp_path / "absent.txt", 70e9)


def test_unknown_device_fails():
    with pytest.raises(MeasurementError, match="no noise group"):
        group_noise({"q.xlo.xnew.xq9.qnpn13g2": 1e-22}, noise_groups((CASES / "core_schematic.spice").read_text()))


# Tank inductance

def test_tank_inductance_from_a_top_level(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text("xtank_p base_p ct ind_q15 l=37.5p f0=70g\nxtank_n ct base_n ind_q15 l=37.5p f0=70g\n")
    assert tank_inductance(path) == pytest.approx(37.5e-12)


def test_the_top_level_has_one_tank_inductance():
    assert 20e-12 < tank_inductance(TOP) < 80e-12


@pytest.mark.parametrize("lines", [
    "xtank_p base_p ct ind_q15 l=52p f0=70g\n",
    "xtank_p base_p ct ind_q15 l=52p f0=70g\nxtank_n ct base_n ind_q15 l=50p f0=70g\n",
    "xtank_p base_p ct ind_q15 l=5x2p f0=70g\nxtank_n ct base_n ind_q15 l=5x2p f0=70g\n",
    "xtank_p base_p ct ind_q15 f0=70g\nxtank_n ct base_n ind_q15 f0=70g\n",
])
def test_tank_inductance_refuses_bad_lines(tmp_path, lines):
    path = tmp_path / "top.spice"
    path.write_text(".subckt dband_lo a b\n" + lines + ".ends\n")
    with pytest.raises(MeasurementError):
        tank_inductance(path)


def test_spice_numbers():
    assert spice_number("52p") == pytest.approx(52e-12)
    assert spice_number("1.5Meg") == pytest.approx(1.5e6)
    assert spice_number("3M") == pytest.approx(3e-3)
    assert spice_number("70g") == pytest.approx(70e9)
    assert spice_number("52pH") == pytest.approx(52e-12)
    with pytest.raises(MeasurementError):
        spice_number("p52")


# Decks

def test_emitter_deck_holds_each_emitter_at_its_level():
    text = emitter_deck(0.7, {"emit_p": 0.2765, "emit_n": 0.2766}, 70e9, "/run/h.spice", "/run/c.spice")
    lines = text.splitlines()
    assert lines[1:3] == [".include /run/h.spice", ".include /run/c.spice"]
    assert "vshort_emit_p xlo.emit_p 0 dc 0.2765" in lines
    assert "vshort_emit_n xlo.emit_n 0 dc 0.2766" in lines
    assert "option sparse" in lines


def test_across_deck_shorts_the_pair_to_each_other():
    lines = across_deck(("xlo.base_p", "xlo.base_n"), 0.7, 70e9, "h", "c").splitlines()
    assert "vshort xlo.base_p xlo.base_n dc 0" in lines
    assert any(line.startswith("noise v(sense) vtune_drive lin 1 7e+10 7e+10 1") for line in lines)


def test_capacitance_deck_sweeps_the_whole_range():
    lines = capacitance_deck("h", "c").splitlines()
    sweep = next(line for line in lines if line.startswith("foreach volts"))
    volts = [float(word) for word in sweep.split()[2:]]
    assert len(volts) == 25 and volts[0] == 0.0 and volts[-1] == pytest.approx(1.2)
    assert "iprobe xlo.base_n xlo.base_p dc 0 ac 1" in lines
    assert "  ac lin 1 7e+10 7e+10" in lines


# Core noise groups by connection

def test_core_groups_from_the_schematic_netlist():
    groups = core_device_groups((CASES / "core_schematic.spice").read_text())
    assert groups == {
        "xms": "bias", "xrf": "bias", "xmb": "bias", "xqb[1]": "bias", "xq1[1]": "core", "xq2[1]": "core",
        "xmv1": "varactor", "xcb1": "varactor", "xrt1": "feed",
    }


def test_core_groups_from_the_extracted_netlist():
    # the same devices named X0, X1, ...; the pmos diode X0 (gate on diode) is bias, not varactor,
    # and the QB diode X230 (base on diode) is bias, not core
    groups = core_device_groups((CASES / "core_extracted.spice").read_text())
    assert groups == {
        "x0": "bias", "x1": "varactor", "x21": "bias", "x58": "feed", "x82": "varactor", "x157": "bias",
        "x198": "core", "x230": "bias",
    }


def test_extracted_core_noise_lands_in_its_groups():
    groups = noise_groups((CASES / "core_extracted.spice").read_text())
    devices = {
        "q.xlo.xcore.x198.qnpn13g2": 4e-22, "q.xlo.xcore.x230.qnpn13g2": 1e-22,
        "n.xlo.xcore.x1.nsg13_lv_pmos": 2e-23, "n.xlo.xcore.x58.nr1": 3e-23, "n.xlo.xcore.x0.nsg13_lv_pmos": 5e-23,
        "q.xlo.xtail.xqp[1].qnpn13g2": 7e-22,
    }
    sums = group_noise(devices, groups)
    assert sums["core"] == pytest.approx(4e-22)
    assert sums["bias"] == pytest.approx(1.5e-22)
    assert sums["varactor"] == pytest.approx(2e-23)
    assert sums["feed"] == pytest.approx(3e-23)
    assert sums["tail"] == pytest.approx(7e-22)
    # x1 must not catch x198 or x19, nor x19 catch x198
    assert group_noise({"q.xlo.xcore.x19.qnpn13g2": 1.0}, groups)["bias"] == 1.0


def test_core_groups_need_the_core():
    with pytest.raises(MeasurementError, match="no .subckt colpitts_core"):
        core_device_groups((CASES / "core_schematic.spice").read_text().replace("colpitts_core", "other_cell"))
    with pytest.raises(MeasurementError, match="no npn13G2"):
        core_device_groups(".subckt colpitts_core a b\nX1 a b c rppd w=1u l=1u\n.ends\n")
    with pytest.raises(MeasurementError, match="no nodes"):
        core_device_groups(".subckt colpitts_core a b\nX1 w=1u\n.ends\n")


# Oscillation frequency

def test_resonant_capacitance_by_hand():
    # w L = 2 pi 70G 36p = 15.834 ohm, R = 15.834 / 15 = 1.0556 ohm
    # C = 36p / (1.0556^2 + 15.834^2) = 36p / 251.83 = 142.95 fF; a lossless tank would take 143.6 fF
    assert resonant_capacitance(70e9, 36e-12, 70e9) == pytest.approx(142.95e-15, rel=2e-4)
    assert resonant_capacitance(70e9, 36e-12, 70e9, q=1e9) == pytest.approx(143.60e-15, rel=2e-4)


def test_resonance_inverts_the_capacitance():
    for frequency in (60e9, 70e9, 77e9):
        farads = resonant_capacitance(frequency, 36e-12, 70e9)
        assert resonance(farads, 36e-12, 70e9) == pytest.approx(frequency, rel=1e-9)


def test_resonance_refuses_a_tank_that_cannot_ring():
    with pytest.raises(MeasurementError):
        resonance(1e-9, 36e-12, 70e9, q=0.1)
    with pytest.raises(MeasurementError):
        resonance(-1e-15, 36e-12, 70e9)


def across_bases(cb, conductance, frequency=70e9, inductance=36e-12):
    # each base carries cb and conductance to ground; across the pair they are halved, and the
    # tank halves add in series
    omega = 2 * math.pi * frequency
    tank = 2 * complex(omega * inductance / 15, omega * inductance)
    return 1 / (complex(conductance, omega * cb) / 2 + 1 / tank)


def test_base_capacitance_takes_out_the_tank():
    for cb in (120e-15, 165e-15):
        impedance = across_bases(cb, -8e-3)
        assert base_capacitance(impedance, 70e9, 36e-12, 70e9) == pytest.approx(cb, rel=1e-9)


def test_base_capacitance_refuses_zero():
    with pytest.raises(MeasurementError):
        base_capacitance(0j, 70e9, 36e-12, 70e9)


TABLE = [(0.0, 170e-15), (0.6, 130e-15), (1.2, 120e-15)]


def test_shift_and_frequency_at_the_measured_point():
    # a run at 0.6 V oscillating at 70 GHz: Cb there is 142.95 fF, so the shift is 12.95 fF
    shift = large_signal_shift(TABLE, 0.6, 70e9, 36e-12, 70e9)
    assert shift == pytest.approx(12.95e-15, rel=2e-3)
    assert output_frequency(TABLE, shift, 0.6, 36e-12, 70e9) == pytest.approx(140e9, rel=1e-9)


def test_frequency_falls_with_capacitance():
    shift = large_signal_shift(TABLE, 0.6, 70e9, 36e-12, 70e9)
    low, high = (output_frequency(TABLE, shift, volts, 36e-12, 70e9) for volts in (0.0, 1.2))
    # 183 fF at 0 V and 133 fF at 1.2 V against 143 fF at 140 GHz
    assert low == pytest.approx(140e9 * math.sqrt(142.95 / 182.95), rel=2e-3)
    assert high == pytest.approx(140e9 * math.sqrt(142.95 / 132.95), rel=2e-3)


def test_table_must_cover_vtune_and_be_whole():
    with pytest.raises(MeasurementError):
        small_signal_cb(TABLE, 1.3)
    with pytest.raises(MeasurementError):
        small_signal_cb([(0.0, 170e-15), (0.0, 160e-15)], 0.0)
    with pytest.raises(MeasurementError):
        small_signal_cb([(0.0, 170e-15), (1.2, -1e-15)], 0.5)
    with pytest.raises(MeasurementError):
        small_signal_cb([(0.0, 170e-15), (1.2, math.nan)], 0.5)


def test_worst_error_in_either_order():
    predicted, measured = [128.0, 140.0], [130.0, 140.7]
    assert worst_error_pct(predicted, measured) == pytest.approx(100 * 2 / 130)
    assert worst_error_pct(predicted[::-1], measured[::-1]) == pytest.approx(100 * 2 / 130)
    assert worst_error_pct([141.0, 150.0], [140.0, 153.0]) == pytest.approx(100 * 3 / 153)


def test_worst_error_refuses_unpaired_or_garbled_points():
    for predicted, measured in (([], []), ([140.0], [140.0, 141.0]), ([math.nan], [140.0]), ([140.0], [0.0])):
        with pytest.raises(MeasurementError):
            worst_error_pct(predicted, measured)


# Amplitude

def test_limiting_factor_by_hand():
    # I1(1) = 0.565159, I0(1) = 1.266066; I1(10) / I0(10) = 0.948599
    assert limiting_factor(1e-3) == pytest.approx(1.0, abs=1e-6)
    assert limiting_factor(1.0) == pytest.approx(2 * 0.565159 / 1.266066, rel=1e-5)
    assert limiting_factor(10.0) == pytest.approx(2 * 0.948599 / 10, rel=1e-5)


def test_settled_drive_grows_with_the_excess():
    for excess in (1.2, 2.27, 8.0):
        assert limiting_factor(settled_drive(excess)) == pytest.approx(1 / excess, rel=1e-9)
    assert settled_drive(2.0) < settled_drive(3.0)
    # hard limiting: x tends to 2 r - 1/2
    assert settled_drive(40.0) == pytest.approx(79.5, rel=2e-3)


@pytest.mark.parametrize("excess", [1.0, 0.5, -2.0, math.nan, "2"])
def test_a_core_short_of_the_loss_does_not_oscillate(excess):
    with pytest.raises(MeasurementError):
        settled_drive(excess)


def test_loop_excess_and_base_conductance():
    assert loop_excess(-9e-3, 7e-3) == pytest.approx(16 / 7)
    assert loop_excess(1e-3, 7e-3) == pytest.approx(6 / 7)
    tank = 1.0556 / (1.0556 ** 2 + (2 * math.pi * 70e9 * 36e-12) ** 2)
    assert base_conductance(across_bases(140e-15, -9e-3)) == pytest.approx(-9e-3 + tank, rel=1e-3)
    with pytest.raises(MeasurementError):
        loop_excess(-9e-3, 0.0)
    with pytest.raises(MeasurementError):
        base_conductance(0j)


def test_amplitude_scales_from_the_reference_run():
    scale = amplitude_scale(0.31, 2.27)
    assert base_amplitude(scale, 2.27) == pytest.approx(0.31, rel=1e-9)
    lower = base_amplitude(scale, 2.05)
    assert lower == pytest.approx(0.31 * settled_drive(2.05) / settled_drive(2.27), rel=1e-9)
    assert lower < 0.31 < base_amplitude(scale, 2.46)
    with pytest.raises(MeasurementError):
        amplitude_scale(-0.31, 2.27)


# Push-push doubler

def test_output_power_follows_drive_and_transimpedance():
    assert output_power_dbm(-1.6, 0.2, 0.1, 30.0, 30.0) == pytest.approx(-1.6 + 6.0206, abs=1e-4)
    assert output_power_dbm(-1.6, 0.1, 0.2, 30.0, 30.0) == pytest.approx(-1.6 - 6.0206, abs=1e-4)
    assert output_power_dbm(-1.6, 0.2, 0.2, 15.0, 30.0) == pytest.approx(-1.6 - 6.0206, abs=1e-4)
    with pytest.raises(MeasurementError):
        output_power_dbm(-1.6, 0.0, 0.2, 30.0, 30.0)


def test_rejection_by_hand():
    # full-wave rectified sine: a 10% common-mode share gives 0.1 (3 pi / 4) of the second harmonic
    assert rejection_db(0.1, 0.0, 1.0, 1.0) == pytest.approx(20 - 20 * math.log10(3 * math.pi / 4))
    assert rejection_db(0.1j, 0.0, 1.0, 1.0) == pytest.approx(12.5558, abs=1e-4)
    assert rejection_db(0.0, 0.1, 1.0, 1.0) == pytest.approx(20 - 20 * math.log10(3 * math.pi / 8))
    assert rejection_db(0.1, 0.0, 14.0, 28.0) == pytest.approx(12.5558 + 6.0206, abs=1e-4)
    assert rejection_db(0.1, 0.0, 28.0, 14.0) == pytest.approx(12.5558 - 6.0206, abs=1e-4)
    # a mismatch of twice the share, of opposite sign, cancels its fundamental
    assert rejection_db(0.05, 0.0, 1.0, 1.0) > rejection_db(0.05, 0.05, 1.0, 1.0)
    with pytest.raises(MeasurementError, match="no imbalance"):
        rejection_db(0.05, -0.1, 1.0, 1.0)


def test_imbalance_limit_inverts_the_rejection():
    for weight in (COMMON_MODE_WEIGHT, MISMATCH_WEIGHT):
        limit = imbalance_limit(15.0, weight, 14.0, 32.0)
        share, mismatch = (limit, 0.0) if weight == COMMON_MODE_WEIGHT else (0.0, limit)
        assert rejection_db(share, mismatch, 14.0, 32.0) == pytest.approx(15.0, abs=1e-9)
    assert imbalance_limit(15.0, MISMATCH_WEIGHT, 14.0, 32.0) == \
        pytest.approx(2 * imbalance_limit(15.0, COMMON_MODE_WEIGHT, 14.0, 32.0))


@pytest.mark.parametrize("arguments", [
    ("0.1", 0.0, 1.0, 1.0), (math.nan, 0.0, 1.0, 1.0), (0.1, math.inf, 1.0, 1.0), (0.1, 0.0, 0.0, 1.0),
    (0.1, 0.0, 1.0, -1.0),
])
def test_rejection_refuses_garbled_inputs(arguments):
    with pytest.raises(MeasurementError):
        rejection_db(*arguments)


def test_drive_power_by_hand():
    # two bases at 0.3 V amplitude into 500 ohm each: 2 * 0.09 / 1000 = 0.18 mW
    assert drive_power(0.3, 500.0) == pytest.approx(0.18e-3)
    with pytest.raises(MeasurementError):
        drive_power(0.3, 0.0)


def test_tank_quality_frequency_from_the_top_level():
    assert tank_quality_frequency(TOP) == pytest.approx(70e9)


# Base capacitance runs

def capacitance_log(points):
    lines = []
    for volts in points:
        impedance = across_bases(170e-15 - 40e-15 * volts, -5e-3)
        lines.append(f"cb_point {volts:.4f} {impedance.real:.6g} {impedance.imag:.6g}")
    return "\n".join(["Circuit: model", *lines, ""])


def test_capacitance_reads_every_point(monkeypatch, tmp_path):
    log = capacitance_log([index * 0.05 for index in range(25)])
    monkeypatch.setattr(model_bench, "run_deck", lambda place, text, what: log)
    table, conductance = capacitance(tmp_path, "h", "c", 36e-12, 70e9)
    assert len(table) == len(conductance) == 25
    assert table[0][1] == pytest.approx(170e-15, rel=1e-4)
    assert table[-1][1] == pytest.approx(122e-15, rel=1e-4)
    # the net conductance keeps the tank's own loss, 4.19 mS at each base
    assert conductance[12][1] == pytest.approx(-5e-3 + 4.192e-3, rel=1e-3)


@pytest.mark.parametrize("log", [
    capacitance_log([index * 0.05 for index in range(24)]),
    capacitance_log([index * 0.05 for index in range(25)]).replace("cb_point 0.6000", "cb_point 0.6000 nan"),
    capacitance_log([index * 0.05 for index in range(25)]).replace("cb_point 0.6000", "cb_point zero"),
])
def test_capacitance_refuses_a_short_or_garbled_log(monkeypatch, tmp_path, log):
    monkeypatch.setattr(model_bench, "run_deck", lambda place, text, what: log)
    with pytest.raises(MeasurementError):
        capacitance(tmp_path, "h", "c", 36e-12, 70e9)


def test_transimpedance_reads_every_frequency(monkeypatch, tmp_path):
    log = "\n".join(["Circuit: model", "z21_point 7e+10 3 -4", "z21_point 1.4e+11 0 32", ""])
    monkeypatch.setattr(model_bench, "run_deck", lambda place, text, what: log)
    assert model_bench.transimpedance(tmp_path, 0.5, [70e9, 140e9], "h", "c") == [5.0, 32.0]
    for short in (log.replace("z21_point 1.4e+11 0 32", ""), log.replace(" -4", " minus")):
        monkeypatch.setattr(model_bench, "run_deck", lambda place, text, what: short)
        with pytest.raises(MeasurementError):
            model_bench.transimpedance(tmp_path, 0.5, [70e9, 140e9], "h", "c")


def test_agreement_takes_the_worst_point():
    shift = large_signal_shift(TABLE, 0.6, 70e9, 36e-12, 70e9)
    model = {volts: output_frequency(TABLE, shift, volts, 36e-12, 70e9) / 1e9 for volts in (0.0, 0.6, 1.2)}
    runs = [(0.0, model[0.0] * 1.01), (0.6, model[0.6]), (1.2, model[1.2] * 0.98)]
    agreement = [(volts, {"fout_ghz": fout, "vb_v": 0.3, "p2_dbm": -3.0}) for volts, fout in runs]
    figures = agreement_figures(TABLE, shift, agreement, 36e-12, 70e9)
    assert figures["fout_error_pct"] == pytest.approx(100 * 0.02 / 0.98)
    assert figures["point_1_fout_model_ghz"] == pytest.approx(140.0, rel=1e-9)
    assert agreement_figures(TABLE, shift, agreement[::-1], 36e-12, 70e9)["fout_error_pct"] == \
        pytest.approx(100 * 0.02 / 0.98)


# The model bench's 140 GHz search

def lo_curve(offset):
    # 36 GHz/V through 140 GHz at 0.459 V plus offset, with a gentle bend
    def fake(folder, name, vtune, header, netlist):
        delta = vtune - 0.459 - offset
        return {"fout_ghz": 140.0 + 36.0 * delta - 10.0 * delta ** 2, "name": name}
    return fake


def test_model_search_needs_one_batch_on_the_tt_curve(monkeypatch):
    monkeypatch.setattr(model_bench, "simulate", lo_curve(0.0))
    vtune, found, gain, agreement = model_bench.tuning(None, "h", "n")
    assert vtune == pytest.approx(0.459) and found["name"] == "model_0"
    assert gain == pytest.approx(36e9, rel=1e-6)
    assert [volts for volts, _ in agreement] == list(model_bench.AGREEMENT_VTUNE)


def test_model_search_runs_each_step_with_its_slopes(monkeypatch):
    monkeypatch.setattr(model_bench, "simulate", lo_curve(0.08))
    vtune, found, gain, agreement = model_bench.tuning(None, "h", "n")
    assert found["name"] == "model_1"
    assert abs(found["fout_ghz"] - 140.0) <= 0.5
    assert gain == pytest.approx(36e9 - 20e9 * (vtune - 0.539), rel=1e-3)
