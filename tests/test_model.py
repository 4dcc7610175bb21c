import json
import math
import re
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
    follow_ratios,
    large_signal_shift,
    node_gains,
    node_sensitivities,
    vtune_sensitivity,
    leave_one_out_error_pct,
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
    tail_device_groups,
    span_average,
    tank_inductance,
    thermal_density,
)
import dband_lo.model_bench as model_bench
from dband_lo.model_bench import (
    TUNE_NODES, across_deck, agreement_figures, base_loss, capacitance, capacitance_deck, check_emitter_shares,
    device_counts, doubler_load, emitter_deck, noise_groups, sensitivity_deck, shares, tuning_gains,
)

from waves import F1, lo_columns, time_grid, tone, write_wrdata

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
    # ct at its own gain of -K: (4e10)^2 * 4kT * 1000 / 2e12 = 1.6e21 * 1.6568e-17 / 2e12 = 1.3254e-8, -78.776
    assert terms["pn_fm_ct_dbc"] == pytest.approx(-78.776, abs=0.002)
    # driver: a tenth of ct, -88.776
    assert terms["pn_fm_driver_dbc"] == pytest.approx(-88.776, abs=0.002)
    # feeds: hi nodes 322.25 - 0.85^2 * 100 = 250 ohm of their own at 16 GHz/V, lo nodes
    # 286 - 0.6^2 * 100 = 250 ohm at 10 GHz/V: 2 * 4kT * 250 * (2.56e20 + 1e20) / 2e12 = 1.4745e-9, -88.313
    assert terms["pn_fm_feeds_dbc"] == pytest.approx(-88.313, abs=0.002)
    # 1.2969e-8 + 4.0528e-9 + 1.3254e-8 + 1.3254e-9 + 1.4745e-9 = 3.3076e-8, -74.805
    assert terms["pn_1mhz_dbc"] == pytest.approx(-74.805, abs=0.002)


def one_node(gain, ohms, ratio, vtune_ohm=100.0):
    values = json.loads((CASES / "model_inputs.json").read_text())
    values.update(vtune_ohm=vtune_ohm, tune_ohm={"tune_x": ohms}, tune_gain_hz_per_v={"tune_x": gain},
                  tune_ratio={"tune_x": ratio})
    return phase_noise(values)


def test_a_node_at_half_k_is_six_db_down():
    full = one_node(4e10, 350.0, 1.0)["pn_fm_feeds_dbc"]
    assert one_node(2e10, 350.0, 1.0)["pn_fm_feeds_dbc"] == pytest.approx(full - 6.0206, abs=1e-4)
    # the sign of a gain does not matter
    assert one_node(-2e10, 350.0, 1.0)["pn_fm_feeds_dbc"] == pytest.approx(full - 6.0206, abs=1e-4)


def test_a_ratio_takes_its_square_of_vtune():
    # 136 - 0.6^2 * 100 = 100 ohm of its own at 26 GHz/V, the -92.52 dBc/Hz of the check value above
    assert one_node(26e9, 136.0, 0.6)["pn_fm_feeds_dbc"] == pytest.approx(-92.52, abs=0.01)
    # at a ratio of 1 it keeps 36 ohm: -92.52 + 10 log10(0.36) = -96.96
    assert one_node(26e9, 136.0, 1.0)["pn_fm_feeds_dbc"] == pytest.approx(-96.96, abs=0.01)


def test_unequal_gains_in_both_orders():
    values = json.loads((CASES / "model_inputs.json").read_text())
    values.update(vtune_ohm=100.0, tune_ohm={"tune_a": 300.0, "tune_b": 200.0},
                  tune_ratio={"tune_a": 1.0, "tune_b": 1.0})
    # tune_a has 200 ohm of its own, tune_b 100 ohm
    # a at K, b at K/2: 4kT (1.6e21 * 200 + 4e20 * 100) / 2e12 = 2.9822e-9, -85.255
    values["tune_gain_hz_per_v"] = {"tune_a": 4e10, "tune_b": 2e10}
    assert phase_noise(values)["pn_fm_feeds_dbc"] == pytest.approx(-85.255, abs=0.002)
    # a at K/2, b at K: 4kT (4e20 * 200 + 1.6e21 * 100) / 2e12 = 1.9881e-9, -87.016
    values["tune_gain_hz_per_v"] = {"tune_a": 2e10, "tune_b": 4e10}
    assert phase_noise(values)["pn_fm_feeds_dbc"] == pytest.approx(-87.016, abs=0.002)
    # the tables' order does not matter
    values["tune_gain_hz_per_v"] = {"tune_b": 4e10, "tune_a": 2e10}
    values["tune_ohm"] = {"tune_b": 200.0, "tune_a": 300.0}
    assert phase_noise(values)["pn_fm_feeds_dbc"] == pytest.approx(-87.016, abs=0.002)


def test_ct_takes_its_own_gain():
    values = json.loads((CASES / "model_inputs.json").read_text())
    values["ct_gain_hz_per_v"] = 2e10
    assert phase_noise(values)["pn_fm_ct_dbc"] == pytest.approx(-78.776 - 6.0206, abs=0.002)
    # the driver stays at K
    assert phase_noise(values)["pn_fm_driver_dbc"] == pytest.approx(-88.776, abs=0.002)


def test_tune_node_quieter_than_its_share_of_vtune_fails():
    # 30 ohm against 0.6^2 * 100 = 36 ohm of vtune's
    values = json.loads((CASES / "model_inputs.json").read_text())
    values["tune_ohm"]["tune_lo_n"] = 30.0
    with pytest.raises(MeasurementError, match="tune_lo_n .* share of vtune"):
        phase_noise(values)
    # 40 ohm is enough at 0.6, and not at 0.85
    values["tune_ohm"]["tune_lo_n"] = 40.0
    phase_noise(values)
    values["tune_ratio"]["tune_lo_n"] = 0.85
    with pytest.raises(MeasurementError, match="tune_lo_n"):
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
    lambda values: values.pop("ct_gain_hz_per_v"),
    lambda values: values.update(ct_gain_hz_per_v=0.0),
    lambda values: values.update(ct_gain_hz_per_v="-40 GHz/V"),
    lambda values: values.pop("tune_ratio"),
    lambda values: values["tune_ratio"].pop("tune_lo_p"),
    lambda values: values["tune_ratio"].update(tune_lo_p=-0.6),
    lambda values: values["tune_ratio"].update(tune_lo_p=0.0),
    lambda values: values["tune_ratio"].update(tune_lo_p=math.nan),
    lambda values: values["tune_gain_hz_per_v"].update(tune_hi_p=0.0),
    lambda values: values["tune_gain_hz_per_v"].update(tune_x=1e10),
    lambda values: values.update(tune_gain_hz_per_v=[1.6e10, 1.6e10, 1e10, 1e10]),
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
    groups = core_device_groups((CASES / "core_schematic.spice").read_text(), TUNE_NODES)
    assert groups == {
        "xms": "bias", "xrf": "bias", "xmb": "bias", "xqb[1]": "bias", "xq1[1]": "core", "xq2[1]": "core",
        **{f"xmv{index}": "varactor" for index in range(1, 5)}, "xcb1": "varactor", "xcb2": "varactor",
        **{f"xrt{index}": "feed" for index in range(1, 5)},
    }


def test_core_groups_from_the_extracted_netlist():
    # the same devices named X0, X1, ...; the pmos diode X0 (gate on diode) is bias, not varactor,
    # the QB diode X230 (base on diode) is bias, not core, and the bias feed X21 on ct is bias while
    # the tune feed X59 from vcc is feed
    groups = core_device_groups((CASES / "core_extracted.spice").read_text(), TUNE_NODES)
    assert groups == {
        "x0": "bias", "x1": "varactor", "x2": "varactor", "x5": "varactor", "x6": "varactor", "x21": "bias",
        "x58": "feed", "x59": "feed", "x82": "varactor", "x157": "bias", "x198": "core", "x230": "bias",
    }


def test_the_bench_names_the_four_tune_nodes():
    assert TUNE_NODES == {name: f"xlo.xcore.{name}" for name in ("tune_hi_p", "tune_hi_n", "tune_lo_p", "tune_lo_n")}


def test_a_missing_tune_node_fails():
    # the committed core's varactor, one section a side on tune_p and tune_n
    text = (CASES / "core_schematic.spice").read_text().replace("tune_hi_p", "tune_p")
    with pytest.raises(MeasurementError, match=r"no device of colpitts_core sits on the tune nodes \['tune_hi_p'\]"):
        core_device_groups(text, TUNE_NODES)
    with pytest.raises(MeasurementError, match="tune_hi_p"):
        noise_groups(text)


def test_a_varactor_on_an_unlisted_well_fails():
    text = (CASES / "core_schematic.spice").read_text().replace(
        ".ends", "XMV9 tune_mid_p base_p tune_mid_p tune_mid_p sg13_lv_pmos w=16e-6 l=1.0e-6 ng=8 m=1\n.ends", 1)
    with pytest.raises(MeasurementError, match="varactor xmv9 of colpitts_core has its well on tune_mid_p"):
        core_device_groups(text, TUNE_NODES)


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
    # x1 must not catch x198 or x19, nor x19 catch x198; a MOS and a plain resistor that no rule
    # names are bias, a transistor that the netlist does not list is refused
    assert group_noise({"n.xlo.xcore.x19.nsg13_lv_pmos": 1.0}, groups)["bias"] == 1.0
    assert group_noise({"r.xlo.xcore.rfloat0": 1.0}, groups)["bias"] == 1.0
    assert group_noise({"r.xlo.xcore.x198.rsub": 1.0}, groups)["core"] == 1.0
    assert group_noise({"q.xlo.xtail.xqr.qnpn13g2": 1.0}, groups)["tail"] == 1.0
    for device in ("q.xlo.xcore.x19.qnpn13g2", "q.xlo.xtail.xqp[2].qnpn13g2"):
        with pytest.raises(MeasurementError, match="not named in any noise group"):
            group_noise({device: 1.0}, groups)


def test_core_groups_need_the_core():
    with pytest.raises(MeasurementError, match="no .subckt colpitts_core"):
        core_device_groups((CASES / "core_schematic.spice").read_text().replace("colpitts_core", "other_cell"),
                           TUNE_NODES)
    with pytest.raises(MeasurementError, match="no npn13G2"):
        core_device_groups(".subckt colpitts_core a b\nX1 a b c rppd w=1u l=1u\n.ends\n", {"c"})
    with pytest.raises(MeasurementError, match="no nodes"):
        core_device_groups(".subckt colpitts_core a b\nX1 w=1u\n.ends\n", {"c"})


# Every npn13G2 of the core and the tail in its group, and the shares that the bench holds

def test_tail_groups_from_the_schematic_netlist():
    assert tail_device_groups((CASES / "core_schematic.spice").read_text()) == {"xqr": "tail", "xqp[1]": "tail"}


def test_device_counts_of_the_extracted_netlist():
    assert device_counts((CASES / "core_extracted.spice").read_text()) == {
        "npn_core_count": 1, "npn_bias_count": 1, "npn_tail_count": 2}


def test_a_core_device_that_the_rule_misses_fails():
    text = (CASES / "core_missed_npn.spice").read_text()
    with pytest.raises(MeasurementError, match="npn13G2 x199 of colpitts_core has its base on a_n312_488#"):
        core_device_groups(text, TUNE_NODES)
    with pytest.raises(MeasurementError, match="x199"):
        noise_groups(text)


def test_a_tail_device_that_the_rule_misses_fails():
    text = (CASES / "tail_missed_npn.spice").read_text()
    with pytest.raises(MeasurementError, match=r"npn13G2 xqn\[1\] of tail_mirror has its base on bias_n"):
        tail_device_groups(text)
    with pytest.raises(MeasurementError, match="xqn"):
        noise_groups(text)


def test_the_tail_must_be_in_the_netlist():
    core = (CASES / "core_schematic.spice").read_text().split(".subckt tail_mirror")[0]
    with pytest.raises(MeasurementError, match="no .subckt tail_mirror"):
        noise_groups(core)
    with pytest.raises(MeasurementError, match="holds no npn13G2"):
        tail_device_groups(core + ".subckt tail_mirror a b\nXR1 a b b rppd w=1u l=1u\n.ends\n")
    with pytest.raises(MeasurementError, match="not collector, base, emitter"):
        tail_device_groups(core + ".subckt tail_mirror a b\nXQ1 a b npn13G2\n.ends\n")


EMITTER_SUMS = {"core": 45.0, "tail": 24.0, "tank": 13.0, "bias": 8.0, "varactor": 6.0, "feed": 2.0, "doubler": 2.0,
                "bench": 0.0}


def test_emitter_shares_in_range_pass():
    check_emitter_shares(EMITTER_SUMS)
    # a filtered tail: the pair takes the tail's place
    check_emitter_shares({**EMITTER_SUMS, "tail": 0.1, "core": 69.0})
    # across the pair at tt the pair gives 37% and the tail 26%
    check_emitter_shares({**EMITTER_SUMS, "core": 37.0, "tail": 26.0, "tank": 22.0, "bias": 0.0, "doubler": 7.0})
    assert shares("emitter", EMITTER_SUMS)["emitter_core_pct"] == pytest.approx(45.0)


@pytest.mark.parametrize("change, group", [
    ({"core": 0.0, "bias": 53.0}, "core"),
    ({"core": 19.0, "bias": 34.0}, "core"),
    ({"core": 90.0, "tail": 1.0, "tank": 9.0, "bias": 0.0, "varactor": 0.0, "feed": 0.0, "doubler": 0.0}, "core"),
    ({"tail": 0.0, "tank": 37.0}, "tail"),
    ({"tail": 55.0, "core": 30.0, "tank": 7.0, "bias": 8.0, "varactor": 0.0, "feed": 0.0, "doubler": 0.0}, "tail"),
])
def test_emitter_share_out_of_range_fails(change, group):
    sums = {**EMITTER_SUMS, **change}
    assert sum(sums.values()) == pytest.approx(100.0)
    with pytest.raises(MeasurementError, match=f"the {group} group gives .* at emit_p, outside"):
        check_emitter_shares(sums, "emit_p")


def test_doubler_load_by_hand_and_with_no_share():
    # 4kT / 480 ohm at 300 K is the noise of a 480 ohm load
    sums = {"doubler": thermal_density(1.0, 300.0) / 480.0, "tank": 1e-22}
    assert doubler_load(sums, 300.0) == pytest.approx(480.0, rel=1e-12)
    with pytest.raises(MeasurementError, match="doubler group holds no noise"):
        doubler_load({**sums, "doubler": 0.0}, 300.0)


def test_no_noise_fails_cleanly():
    with pytest.raises(MeasurementError, match="holds no noise"):
        shares("base_half", {name: 0.0 for name in EMITTER_SUMS})
    with pytest.raises(MeasurementError, match="loss can't be read"):
        base_loss({"core": 1e-22, "tail": 1e-22, "tank": 0.0, "doubler": 0.0})
    assert base_loss({"core": 1e-22, "tail": 1e-22, "tank": 3e-23, "doubler": 1e-23}) == pytest.approx(4e-23)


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


def test_agreement_prints_the_error_with_no_shift_and_left_out():
    # runs exactly on the model with the 12.95 fF shift; with no shift each point reads high by
    # sqrt((Cb + 12.95 fF) / Cb): 3.74% at 0 V, 4.86% at 0.6 V and 5.26% at 1.2 V, the worst, which the
    # tank's loss makes 5.28%
    shift = large_signal_shift(TABLE, 0.6, 70e9, 36e-12, 70e9)
    agreement = [(volts, {"fout_ghz": output_frequency(TABLE, shift, volts, 36e-12, 70e9) / 1e9, "vb_v": 0.3,
                          "p2_dbm": -3.0}) for volts in (0.0, 0.6, 1.2)]
    for runs in (agreement, agreement[::-1]):
        figures = agreement_figures(TABLE, shift, runs, 36e-12, 70e9)
        assert figures["fout_error_pct"] == pytest.approx(0.0, abs=1e-9)
        assert figures["fout_error_uncal_pct"] == pytest.approx(5.28, abs=0.01)
        assert figures["fout_error_loo_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["point_1_cb_shift_ff"] == pytest.approx(12.95, rel=2e-3)


def test_leave_one_out_by_hand():
    # 140 GHz at 0.6 V takes a 12.95 fF shift and 140 GHz at 1.2 V a 22.95 fF shift. Left out, 0.6 V
    # is predicted with 22.95 fF: 140 sqrt(142.95 / 152.95) = 135.35 GHz, 3.32% low; 1.2 V with
    # 12.95 fF: 140 sqrt(142.95 / 132.95) = 145.17 GHz, 3.69% high, the worse (3.71% with the tank's loss)
    runs = [(0.6, 140e9), (1.2, 140e9)]
    assert leave_one_out_error_pct(TABLE, runs, 36e-12, 70e9) == pytest.approx(3.71, abs=0.01)
    assert leave_one_out_error_pct(TABLE, runs[::-1], 36e-12, 70e9) == pytest.approx(3.71, abs=0.01)
    # a third run with the 0.6 V shift at 0 V holds 1.2 V's prediction on the same 12.95 fF
    runs.append((0.0, output_frequency(TABLE, 12.95e-15, 0.0, 36e-12, 70e9)))
    assert leave_one_out_error_pct(TABLE, runs, 36e-12, 70e9) == pytest.approx(3.71, abs=0.01)
    with pytest.raises(MeasurementError, match="at least two"):
        leave_one_out_error_pct(TABLE, runs[:1], 36e-12, 70e9)


def test_block_run_reads_the_core_bench_at_its_own_vtune(monkeypatch, tmp_path):
    deck = tmp_path / "core.sp"
    deck.write_text("core: a stand-in\n.include ../spice/dband_lo.spice\nvtune_drive tune_drive 0 0.45\n.end\n")
    sent = {}

    def fake(place, text, what):
        sent["text"] = text
        place.mkdir(parents=True)
        time = time_grid(1.2e-9)
        columns = lo_columns(time, tone(time, 0.1, 2 * F1))
        write_wrdata(place / "core.dat", time, {name.replace("xlo.", ""): value for name, value in columns.items()})
        return ""

    monkeypatch.setattr(model_bench, "CORE_DECK", deck)
    monkeypatch.setattr(model_bench, "START_S", 0.2e-9)
    monkeypatch.setattr(model_bench, "run_deck", fake)
    volts, figures = model_bench.block_run(tmp_path, "/run/h.spice", "/run/c.spice")
    assert volts == pytest.approx(0.45)
    assert figures["f1_ghz"] == pytest.approx(70.0, abs=1e-3)
    assert sent["text"].splitlines()[1:3] == [".include /run/h.spice", ".include /run/c.spice"]
    assert (tmp_path / "model_core" / "core.dat").is_file()


# The model bench's 140 GHz search

def lo_curve(offset):
    # 36 GHz/V through 140 GHz at the search's starting Vtune plus offset, with a gentle bend
    def fake(folder, name, vtune, header, netlist):
        delta = vtune - model_bench.START_VTUNE - offset
        return {"fout_ghz": 140.0 + 36.0 * delta - 10.0 * delta ** 2, "name": name}
    return fake


def test_model_search_needs_one_batch_on_the_tt_curve(monkeypatch):
    monkeypatch.setattr(model_bench, "simulate", lo_curve(0.0))
    vtune, found, gain, agreement = model_bench.tuning(None, "h", "n")
    assert vtune == pytest.approx(model_bench.START_VTUNE) and found["name"] == "model_0"
    assert gain == pytest.approx(36e9, rel=1e-6)
    assert [volts for volts, _ in agreement] == list(model_bench.AGREEMENT_VTUNE)


def test_model_search_runs_each_step_with_its_slopes(monkeypatch):
    monkeypatch.setattr(model_bench, "simulate", lo_curve(0.08))
    vtune, found, gain, agreement = model_bench.tuning(None, "h", "n")
    assert found["name"] == "model_1"
    assert abs(found["fout_ghz"] - 140.0) <= 0.5
    assert gain == pytest.approx(36e9 - 20e9 * (vtune - model_bench.START_VTUNE - 0.08), rel=1e-3)


# Gain of each low-frequency node

def test_sensitivities_of_a_two_node_case():
    # dCb/dV of 10 and -20 fF/V: the first injection (2 mV, 1 mV) leaves Cb where it was, the second
    # (1 mV, 3 mV) takes 50 aF off it
    moves = [[2e-3, 1e-3], [1e-3, 3e-3]]
    found = node_sensitivities(["a", "b"], moves, [0.0, -50e-18])
    assert found["a"] == pytest.approx(10e-15, rel=1e-9)
    assert found["b"] == pytest.approx(-20e-15, rel=1e-9)
    # the same case with the nodes in the other order
    found = node_sensitivities(["b", "a"], [[3e-3, 1e-3], [1e-3, 2e-3]], [-50e-18, 0.0])
    assert found == pytest.approx({"a": 10e-15, "b": -20e-15}, rel=1e-9)


# the first release's core (one varactor a side) at 0.46 V: ct at 89 ohm, vtune at 100 ohm, each tune
# node 100 ohm behind it
FIRST_RELEASE_NAMES = ["ct", "vtune", "tune_p", "tune_n"]
FIRST_RELEASE_MOVES = [[1.78e-3, 0, 0, 0], [0, 4e-3, 4e-3, 4e-3], [0, 4e-3, 8e-3, 4e-3], [0, 4e-3, 4e-3, 8e-3]]
FIRST_RELEASE_CB = {"ct": 80e-15, "vtune": 0.0, "tune_p": -43e-15, "tune_n": -43e-15}


def test_the_first_release_core_gives_half_k_at_each_tune_node():
    changes = np.asarray(FIRST_RELEASE_MOVES) @ np.asarray([FIRST_RELEASE_CB[name] for name in FIRST_RELEASE_NAMES])
    found = node_sensitivities(FIRST_RELEASE_NAMES, FIRST_RELEASE_MOVES, changes)
    assert found == pytest.approx(FIRST_RELEASE_CB, abs=1e-20)
    ratios = follow_ratios(FIRST_RELEASE_NAMES, FIRST_RELEASE_MOVES, "vtune")
    assert ratios == pytest.approx({"ct": 0.0, "vtune": 1.0, "tune_p": 1.0, "tune_n": 1.0})
    # Cb moves by -86 fF/V with vtune; ct at 80 / -86 of K, each tune node at K/2
    assert vtune_sensitivity(found, ratios) == pytest.approx(-86e-15, rel=1e-9)
    gains = node_gains(found, ratios, 35.6e9)
    assert gains["tune_p"] == pytest.approx(17.8e9, rel=1e-9)
    assert gains["tune_n"] == pytest.approx(17.8e9, rel=1e-9)
    assert gains["ct"] == pytest.approx(-35.6e9 * 80 / 86, rel=1e-9)
    assert gains["vtune"] == pytest.approx(0.0, abs=1.0)


def test_split_sections_take_unequal_gains_in_either_order():
    # ct follows vtune by 0.05, hi nodes by 0.85, lo nodes by 0.6; dCb/dVtune is
    # 0.05 * 80 - 2 * 0.85 * 25 - 2 * 0.6 * 20 = -62.5 fF/V, so hi takes 25 / 62.5 = 0.4 of K, lo 0.32
    # and ct -1.28
    sensitivities = {"ct": 80e-15, "vtune": 0.0, "tune_hi_p": -25e-15, "tune_hi_n": -25e-15,
                     "tune_lo_p": -20e-15, "tune_lo_n": -20e-15}
    ratios = {"ct": 0.05, "vtune": 1.0, "tune_hi_p": 0.85, "tune_hi_n": 0.85, "tune_lo_p": 0.6, "tune_lo_n": 0.6}
    expected = {"ct": -1.28 * 40e9, "vtune": 0.0, "tune_hi_p": 16e9, "tune_hi_n": 16e9, "tune_lo_p": 12.8e9,
                "tune_lo_n": 12.8e9}
    assert node_gains(sensitivities, ratios, 40e9) == pytest.approx(expected, rel=1e-9, abs=1.0)
    backwards = {name: sensitivities[name] for name in reversed(list(sensitivities))}
    assert node_gains(backwards, ratios, 40e9) == pytest.approx(expected, rel=1e-9, abs=1.0)
    # swapping the sections' sensitivities swaps their gains' roles: -0.85 * 40 - 0.6 * 50 + 4 = -60 fF/V
    swapped = {**sensitivities, "tune_hi_p": -20e-15, "tune_hi_n": -20e-15, "tune_lo_p": -25e-15,
               "tune_lo_n": -25e-15}
    gains = node_gains(swapped, ratios, 40e9)
    assert gains["tune_hi_p"] == pytest.approx(40e9 * 20 / 60.0, rel=1e-9)
    assert gains["tune_lo_p"] == pytest.approx(40e9 * 25 / 60.0, rel=1e-9)


@pytest.mark.parametrize("moves, changes", [
    ([[2e-3, 1e-3], [4e-3, 2e-3]], [0.0, 1e-18]),
    ([[2e-3, 1e-3], [2e-3, 1.00001e-3]], [0.0, 1e-18]),
    ([[0.0, 1e-3], [1e-3, 3e-3]], [0.0, 1e-18]),
    ([[2e-3, math.nan], [1e-3, 3e-3]], [0.0, 1e-18]),
    ([[2e-3, 1e-3], [1e-3, 3e-3]], [0.0, math.inf]),
    ([[2e-3, 1e-3], [1e-3, 3e-3]], [0.0]),
    ([[2e-3, 1e-3, 0.0], [1e-3, 3e-3, 0.0]], [0.0, 1e-18]),
    ([[2e-3, "x"], [1e-3, 3e-3]], [0.0, 1e-18]),
])
def test_sensitivities_refuse_dependent_or_garbled_injections(moves, changes):
    with pytest.raises(MeasurementError):
        node_sensitivities(["a", "b"], moves, changes)


def test_gains_refuse_a_flat_vtune_or_unpaired_tables():
    with pytest.raises(MeasurementError, match="no injection into vtune"):
        follow_ratios(["a", "b"], [[2e-3, 1e-3], [1e-3, 3e-3]], "vtune")
    with pytest.raises(MeasurementError, match="does not move it"):
        follow_ratios(["ct", "vtune"], [[2e-3, 0.0], [1e-3, 0.0]], "vtune")
    with pytest.raises(MeasurementError, match="with vtune"):
        node_gains({"ct": 80e-15, "vtune": 0.0}, {"ct": 0.0, "vtune": 1.0}, 35.6e9)
    with pytest.raises(MeasurementError, match="ratios for"):
        node_gains({"ct": 80e-15, "vtune": -1e-15}, {"vtune": 1.0}, 35.6e9)


# DC conductances among the low-frequency nodes of the split core: the 100 ohm driver at vtune, 90 ohm
# of bias at ct, each hi node 353 ohm from vtune and 2 kohm from ct, each lo node 500 ohm from vtune and
# 750 ohm to vss
SPLIT_BRANCHES = [("vtune", None, 100.0), ("ct", None, 90.0)] + [
    branch for side in "pn" for branch in ((f"tune_hi_{side}", "vtune", 353.0), (f"tune_hi_{side}", "ct", 2000.0),
                                           (f"tune_lo_{side}", "vtune", 500.0), (f"tune_lo_{side}", None, 750.0))]
SPLIT_CB = {"ct": 80e-15, "vtune": 0.0, "tune_hi_p": -25e-15, "tune_hi_n": -24e-15, "tune_lo_p": -20e-15,
            "tune_lo_n": -21e-15}
LEVELS = {"ct": 1.23, "vtune": 0.459, "tune_hi_p": 0.5747, "tune_hi_n": 0.5747, "tune_lo_p": 0.2754,
          "tune_lo_n": 0.2754}


def split_resistance(branches=SPLIT_BRANCHES):
    names = list(model_bench.LOW_NODES)
    conductance = np.zeros((len(names), len(names)))
    for first, second, ohms in branches:
        for node, other in ((first, second), (second, first)):
            if node is not None:
                conductance[names.index(node), names.index(node)] += 1 / ohms
                if other is not None:
                    conductance[names.index(node), names.index(other)] -= 1 / ohms
    return np.linalg.inv(conductance)


def write_injections(place, resistance, sensitivities=SPLIT_CB):
    """The sensitivity deck's prints for a linear circuit of the given DC resistances."""
    place.mkdir(parents=True, exist_ok=True)
    names = list(model_bench.LOW_NODES)
    for index, (name, sign) in enumerate(model_bench.injections()):
        current = np.zeros(len(names))
        current[names.index(name)] = sign * model_bench.INJECT_A
        moves = resistance @ current
        lines = [f"v({net}) = {LEVELS[node] + move:.10e}"
                 for (node, net), move in zip(model_bench.LOW_NODES.items(), moves)]
        (place / f"inject_{index}.txt").write_text("\n".join(lines) + "\n")
        impedance = across_bases(137e-15 + sum(sensitivities[node] * move for node, move in zip(names, moves)), -5e-3)
        (place / f"inject_{index}_ac.txt").write_text(
            f"across_re = {impedance.real:.10e}\nacross_im = {impedance.imag:.10e}\n")


def fake_sensitivity_run(monkeypatch, resistance, spoil=None):
    def fake(place, text, what):
        write_injections(place, resistance)
        if spoil:
            spoil(place)
        return ""
    monkeypatch.setattr(model_bench, "run_deck", fake)


def test_sensitivity_run_of_the_split_core(monkeypatch, tmp_path):
    resistance = split_resistance()
    fake_sensitivity_run(monkeypatch, resistance)
    moves, changes = model_bench.sensitivity(tmp_path, 0.459, "h", "c", 36e-12, 70e9)
    figures, gains, ratios = tuning_gains(moves, changes, 35.6e9)
    names = list(model_bench.LOW_NODES)
    for name in names:
        assert figures[f"{name}_dcb_ff_per_v"] == pytest.approx(SPLIT_CB[name] * 1e15, abs=2e-4)
    # the lo nodes sit on a 500 / 750 ohm divider, the hi nodes between vtune (353 ohm) and ct (2 kohm)
    assert ratios["tune_lo_p"] == pytest.approx(0.6, rel=1e-6)
    assert ratios["tune_hi_p"] == pytest.approx((2000 + 353 * ratios["ct"]) / 2353, rel=1e-6)
    # ct follows through the two hi dividers, about 90 / (90 + 2353 / 2)
    assert ratios["ct"] == pytest.approx(90 / (90 + 2353 / 2), rel=0.02)
    # the gains, each node followed by its ratio, add up to K
    assert sum(gains[name] * ratios[name] for name in names) == pytest.approx(35.6e9, rel=1e-6)
    total = sum(SPLIT_CB[name] * ratios[name] for name in names)
    for name in names:
        assert gains[name] == pytest.approx(35.6e9 * SPLIT_CB[name] / total, rel=1e-4, abs=1e3)
    assert figures["vtune_inject_mv"] == pytest.approx(resistance[1, 1] * 20e-3, rel=1e-6)
    assert figures["tune_hi_n_gain_ghz_per_v"] == pytest.approx(gains["tune_hi_n"] / 1e9)


def drop_line(index, text, suffix=""):
    def spoil(place):
        path = place / f"inject_{index}{suffix}.txt"
        path.write_text("".join(line for line in path.read_text().splitlines(True) if text not in line))
    return spoil


def garble(index, suffix=""):
    def spoil(place):
        path = place / f"inject_{index}{suffix}.txt"
        path.write_text(re.sub(r"= (\S+)", "= 1.23x+00", path.read_text(), count=1))
    return spoil


@pytest.mark.parametrize("spoil, message", [
    (lambda place: (place / "inject_5.txt").unlink(), "inject_5.txt: file not found"),
    (lambda place: (place / "inject_7_ac.txt").unlink(), "inject_7_ac.txt: file not found"),
    (drop_line(3, "tune_lo_n"), r"inject_3.txt: no DC level for \['xlo.xcore.tune_lo_n'\]"),
    (drop_line(2, "across_im", "_ac"), "no impedance across the bases"),
    (garble(4), r"inject_4.txt: line 1 does not parse: .v\(xlo.ct\)"),
    (garble(0, "_ac"), "inject_0_ac.txt: line 1 does not parse: .across_re"),
    (lambda place: (place / "inject_9.txt").write_text(""), "file is empty"),
])
def test_missing_or_garbled_sensitivity_print_fails(monkeypatch, tmp_path, spoil, message):
    fake_sensitivity_run(monkeypatch, split_resistance(), spoil)
    with pytest.raises(MeasurementError, match=message):
        model_bench.sensitivity(tmp_path, 0.459, "h", "c", 36e-12, 70e9)


def test_a_node_that_the_injection_does_not_move_fails(monkeypatch, tmp_path):
    # tune_lo_n tied to vss through 1 ohm moves 20 uV
    fake_sensitivity_run(monkeypatch, split_resistance(SPLIT_BRANCHES + [("tune_lo_n", None, 1.0)]))
    with pytest.raises(MeasurementError, match="into tune_lo_n moves it by 0.01994 mV"):
        model_bench.sensitivity(tmp_path, 0.459, "h", "c", 36e-12, 70e9)
    # and a node left floating, held by the 1 Tohm shunt alone, moves by megavolts
    fake_sensitivity_run(monkeypatch, split_resistance(
        [branch for branch in SPLIT_BRANCHES if "tune_hi_p" not in branch] + [("tune_hi_p", None, 1e12)]))
    with pytest.raises(MeasurementError, match="into tune_hi_p moves it by"):
        model_bench.sensitivity(tmp_path, 0.459, "h", "c", 36e-12, 70e9)


def test_sensitivity_deck_pushes_each_node_both_ways():
    lines = sensitivity_deck(0.459, "h", "c").splitlines()
    assert "vtune_drive tune_drive 0 dc 0.459000 ac 1" in lines
    for name, net in model_bench.LOW_NODES.items():
        assert f"iinject_{name} 0 {net} dc 0" in lines
        assert f"alter iinject_{name} dc = 2e-05" in lines
        assert f"alter iinject_{name} dc = -2e-05" in lines
    assert "iinject_tune_hi_p 0 xlo.xcore.tune_hi_p dc 0" in lines
    assert lines.count("op") == 12
    assert "print across_re across_im > inject_11_ac.txt" in lines
    levels = next(line for line in lines if line.endswith("> inject_0.txt"))
    assert levels.split()[1:-2] == [f"v({net})" for net in model_bench.LOW_NODES.values()]
