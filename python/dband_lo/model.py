"""Model of the D-band LO: tuning, amplitude, fundamental leakage and phase noise at 1 MHz from
the 140 GHz carrier."""

import json
import math
import re
from pathlib import Path

import numpy as np

from .measure import MeasurementError

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6
DOUBLING_DB = 20 * math.log10(2)


def _number(name, value, positive=True, nonzero=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasurementError(f"{name} is {value!r}, not a number")
    if not math.isfinite(value) or (positive and value < 0) or (nonzero and value == 0):
        kind = "positive" if positive else "nonzero" if nonzero else "finite"
        raise MeasurementError(f"{name} is {value!r}, not a {kind} number")
    return float(value)


# Thermal noise

def thermal_density(ohms, kelvin):
    """4kTR, in V^2/Hz."""
    return 4 * BOLTZMANN * kelvin * ohms


def noise_ohms(density, kelvin):
    """A voltage noise density as the resistance that would make it, vn^2 / 4kT."""
    return density / (4 * BOLTZMANN * kelvin)


# Colpitts core
#
# "A Wide Tuning Range and Power Efficient Differential Colpitts VCO for D-Band Applications"
# (diploma thesis), chapter 2, section 2.1.4 (phase noise of the Colpitts oscillator), gives
# L = (in^2/df) / (4 (2 pi df)^2 C2^2 Vb^2) with only C1 and C2 at the base. We use the full form
# with Cb all the capacitance at the base and n = C1/(C1 + C2) the share of the emitter current
# that reaches it. With Cb = C1 C2/(C1 + C2), n/Cb = 1/C2 and the two agree.

def colpitts_half(noise, n, cb, vb, offset=OFFSET_HZ):
    """L(df) of one half at the fundamental, in 1/Hz: (in^2/df) n^2 / (4 (2 pi df)^2 Cb^2 Vb^2)."""
    return noise * n ** 2 / (4 * (2 * math.pi * offset) ** 2 * cb ** 2 * vb ** 2)


def at_output_dbc(half):
    """One half's L at the fundamental, carried to the doubled output.

    The two halves are independent, so the differential signal has half of one half's, and the
    doubler adds 20 log10(2).
    """
    return 10 * math.log10(half / 2) + DOUBLING_DB


# Oscillation frequency
#
# The D-band thesis, chapter 2, section 2.1.3 (tuning the oscillation frequency): f0 = 1 / (2 pi
# sqrt(L Cb)), with Cb all the capacitance at the base. Each base sees its tank half, L in series
# with R = 2 pi fq L / Q (the ind_q15 model), so the tank resonates where w Cb = w L / (R^2 + w^2 L^2).
# Cb is the small-signal base capacitance from an AC run plus a large-signal shift: the HBT's Cpi
# and the varactor over a whole cycle (fundamental charge over fundamental voltage) hold more
# charge than at the DC point. The shift is read from one transient of the core that no row
# judges, the core bench's circuit at its own Vtune, and held across the band.

TANK_Q = 15.0


def tank_resistance(inductance, quality_hz, q=TANK_Q):
    """R of one tank half, set for Q at quality_hz."""
    return 2 * math.pi * quality_hz * inductance / q


def resonant_capacitance(frequency, inductance, quality_hz, q=TANK_Q):
    """The base capacitance that resonates one tank half at frequency: L / (R^2 + w^2 L^2)."""
    resistance = tank_resistance(inductance, quality_hz, q)
    omega = 2 * math.pi * _number("frequency", frequency)
    return inductance / (resistance ** 2 + (omega * inductance) ** 2)


def resonance(capacitance, inductance, quality_hz, q=TANK_Q):
    """The frequency at which one tank half resonates with capacitance at its base."""
    resistance = tank_resistance(inductance, quality_hz, q)
    omega_squared = (inductance / _number("capacitance", capacitance) - resistance ** 2) / inductance ** 2
    if omega_squared <= 0:
        raise MeasurementError(f"{capacitance:.4g} F does not resonate with {inductance:.4g} H of Q {q:g}")
    return math.sqrt(omega_squared) / (2 * math.pi)


def base_capacitance(impedance, frequency, inductance, quality_hz, q=TANK_Q):
    """Cb from the impedance across the two bases at frequency, tank in place.

    The two tank halves in series are taken out of the admittance. Each base carries twice the
    capacitance seen across the pair.
    """
    omega = 2 * math.pi * frequency
    tank = 2 * complex(tank_resistance(inductance, quality_hz, q), omega * inductance)
    if impedance == 0:
        raise MeasurementError("zero impedance across the bases")
    return 2 * (1 / impedance - 1 / tank).imag / omega


def _capacitance_table(table):
    volts, farads = _tuning_points(table, 2)
    if np.any(farads <= 0):
        raise MeasurementError("a base capacitance is not positive")
    return volts, farads


def table_value(table, vtune):
    """A value at vtune, interpolated in a table of (vtune, value) that must cover it."""
    volts, values = _tuning_points(table, 2)
    if not volts[0] <= vtune <= volts[-1]:
        raise MeasurementError(f"Vtune {vtune:.4g} V lies outside the table's {volts[0]:.4g} to {volts[-1]:.4g} V")
    return float(np.interp(vtune, volts, values))


def small_signal_cb(table, vtune):
    """Cb at vtune, interpolated in a table of (vtune, Cb) that must cover it."""
    _capacitance_table(table)
    return table_value(table, vtune)


def large_signal_shift(table, vtune, frequency, inductance, quality_hz, q=TANK_Q):
    """The capacitance that the oscillation adds to the small-signal Cb, from one run at vtune
    that oscillated at frequency (the fundamental)."""
    return resonant_capacitance(frequency, inductance, quality_hz, q) - small_signal_cb(table, vtune)


def output_frequency(table, shift, vtune, inductance, quality_hz, q=TANK_Q):
    """The doubled output frequency at vtune."""
    return 2 * resonance(small_signal_cb(table, vtune) + shift, inductance, quality_hz, q)


def leave_one_out_error_pct(table, runs, inductance, quality_hz, q=TANK_Q):
    """The worst error over runs given as (vtune, fout), each predicted with the mean shift of the
    others, in percent."""
    if len(runs) < 2:
        raise MeasurementError(f"{len(runs)} runs, and leaving one out needs at least two")
    shifts = [large_signal_shift(table, volts, fout / 2, inductance, quality_hz, q) for volts, fout in runs]
    predicted = []
    for index, (volts, _) in enumerate(runs):
        others = shifts[:index] + shifts[index + 1:]
        predicted.append(output_frequency(table, sum(others) / len(others), volts, inductance, quality_hz, q))
    return worst_error_pct(predicted, [fout for _, fout in runs])


def worst_error_pct(predicted, measured):
    """The largest |predicted - measured| / measured, in percent, over paired points."""
    if len(predicted) != len(measured) or not predicted:
        raise MeasurementError(f"{len(predicted)} predictions for {len(measured)} measurements")
    errors = [abs(_number("prediction", guess) - _number("measurement", value)) / value
              for guess, value in zip(predicted, measured)]
    return 100 * max(errors)


# Amplitude
#
# Across the bases the small-signal circuit, tank and all, shows a net conductance G at each base,
# negative while the core can start. The loss there, Gl, is the noise of everything but the core
# and its tail read as a conductance, so the core alone gives Gl - G, r = 1 - G/Gl times the loss.
# The core limits as an exponential junction does: its fundamental conductance falls by
# 2 I1(x) / (x I0(x)) at a swing of x scale voltages, and the swing settles where that factor is
# 1/r. At 70 GHz the series resistances soften the junction, so the scale voltage at the base is
# read once from the 140 GHz transient (Vb/x there) and held across the band, as the capacitance
# shift is.

def scaled_bessel(order, x):
    """I_order(x) exp(-x), from its integral over half a cycle."""
    theta = np.linspace(0.0, math.pi, 4001)
    values = np.exp(_number("x", x, nonzero=False) * (np.cos(theta) - 1)) * np.cos(order * theta)
    return float(np.trapezoid(values, theta) / math.pi)


def limiting_factor(x):
    """2 I1(x) / (x I0(x)): an exponential junction's fundamental conductance at a drive of x scale
    voltages, over its small-signal value."""
    x = _number("drive", x)
    return 2 * scaled_bessel(1, x) / (x * scaled_bessel(0, x))


def loop_excess(net, loss):
    """The core's conductance over the loss, 1 - G/Gl."""
    return 1 - _number("net conductance", net, positive=False, nonzero=False) / _number("loss", loss)


def settled_drive(excess):
    """The drive x at which limiting_factor(x) = 1/excess."""
    excess = _number("loop excess", excess)
    if excess <= 1:
        raise MeasurementError(f"the core gives {excess:.4g} times the loss and does not oscillate")
    # the factor falls monotonically and stays below 2/x
    low, high = 1e-9, 2 * excess + 1
    for _ in range(100):
        middle = (low + high) / 2
        if limiting_factor(middle) > 1 / excess:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def base_conductance(impedance):
    """The net conductance at each base from the impedance across the pair, Re(2/Z)."""
    if impedance == 0:
        raise MeasurementError("zero impedance across the bases")
    return (2 / impedance).real


def amplitude_scale(swing, excess):
    """Base volts per unit of drive, from one run's swing and its loop excess."""
    return _number("swing", swing) / settled_drive(excess)


def base_amplitude(scale, excess):
    return _number("scale", scale) * settled_drive(excess)


# Push-push doubler
#
# Near class B the two transistors conduct on alternate half cycles, so the collector current is
# a full-wave rectified sine. Its second harmonic, 4 g Vd / (3 pi), grows as the drive Vd at each
# base, and the output match turns it into power through its transimpedance Z21 at 2 f0. P2 is
# read once from the 140 GHz run and scaled from there.
#
# The fundamentals cancel at the collector, except for two imbalances. A common-mode share
# c = Vc/Vd of the drive reaches both transistors alike and adds g Vc, and a current mismatch d
# between them adds g d Vd / 2. Against the second harmonic that is (3 pi / 4) c + (3 pi / 8) d,
# and the output match weighs the two harmonics by Z21 at f0 and 2 f0.

COMMON_MODE_WEIGHT = 3 * math.pi / 4
MISMATCH_WEIGHT = 3 * math.pi / 8


def output_power_dbm(reference_dbm, drive, reference_drive, z21, reference_z21):
    """P2 at another drive and Z21 at 2 f0, from a reference run."""
    return (_number("reference power", reference_dbm, positive=False, nonzero=False)
            + 20 * math.log10(_number("drive", drive) / _number("reference drive", reference_drive))
            + 20 * math.log10(_number("Z21", z21) / _number("reference Z21", reference_z21)))


def _match_gain_db(z21_fundamental, z21_second):
    """How much better the output match passes the second harmonic than the fundamental."""
    return 20 * math.log10(_number("Z21 at 2 f0", z21_second) / _number("Z21 at f0", z21_fundamental))


def rejection_db(common_mode, mismatch, z21_fundamental, z21_second):
    """P2 - P1 at the output, in dB, for a common-mode share (complex, of the drive) and a current
    mismatch between the pair."""
    if isinstance(common_mode, bool) or not isinstance(common_mode, (int, float, complex)) \
            or not math.isfinite(abs(common_mode)):
        raise MeasurementError(f"common-mode share is {common_mode!r}, not a number")
    ratio = abs(COMMON_MODE_WEIGHT * common_mode
                + MISMATCH_WEIGHT * _number("mismatch", mismatch, positive=False, nonzero=False))
    if ratio == 0:
        raise MeasurementError("no imbalance, so no fundamental to reject")
    return _match_gain_db(z21_fundamental, z21_second) - 20 * math.log10(ratio)


def imbalance_limit(rejection, weight, z21_fundamental, z21_second):
    """The imbalance alone (common-mode share or mismatch, by its weight) that leaves rejection dB."""
    room = _match_gain_db(z21_fundamental, z21_second) - _number("rejection", rejection, positive=False, nonzero=False)
    return 10 ** (room / 20) / _number("weight", weight)


# Doubler drive (S3)

def drive_power(swing, ohms):
    """Power that a load of ohms at each base takes from a swing of amplitude swing, both halves."""
    return 2 * _number("swing", swing) ** 2 / (2 * _number("load", ohms))


# FM terms

def fm(gain, density, offset=OFFSET_HZ):
    """L(df) from a low-frequency noise voltage density vn^2 on a node that tunes the output with
    gain K (Hz/V at the output): K^2 vn^2 / (2 df^2)."""
    return gain ** 2 * density / (2 * offset ** 2)


# Gain of each low-frequency node
#
# A small DC current into each node in turn moves every node a little and changes Cb. With one row
# per injection (the DC change of every node) the changes of Cb give dCb/dV of each node with the
# others held. The local K is the output's slope against vtune with every node following it, so a
# node tunes the output with K (dCb/dV of the node) / (dCb/dVtune of vtune and all that follows).

# condition number of the injections' moves, each row over its own node's, above which the solve
# is refused
MAX_CONDITION = 1e4


def node_sensitivities(names, moves, changes):
    """dCb/dV of each named node, from rows of DC changes (one row per injection, one column per
    node, both in the order of names) and the change of Cb in each injection."""
    try:
        matrix = np.asarray(moves, dtype=float)
        vector = np.asarray(changes, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("the injections' node and Cb changes are not numbers") from None
    count = len(names)
    if count == 0 or matrix.shape != (count, count) or vector.shape != (count,):
        raise MeasurementError(f"{matrix.shape} node changes and {vector.shape} Cb changes for {count} nodes")
    if not (np.all(np.isfinite(matrix)) and np.all(np.isfinite(vector))):
        raise MeasurementError("an injection's node or Cb change is NaN or infinite")
    own = np.diag(matrix)
    if np.any(own == 0):
        raise MeasurementError(f"the injection into {names[int(np.argmin(np.abs(own)))]} does not move it")

    scaled = matrix / own[:, None]
    if np.linalg.cond(scaled) > MAX_CONDITION:
        raise MeasurementError("the injections do not move the nodes independently, so their sensitivities "
                               "can't be told apart")
    return dict(zip(names, (float(value) for value in np.linalg.solve(matrix, vector))))


def follow_ratios(names, moves, reference):
    """Each node's DC change over the reference node's, in the reference node's own injection."""
    if reference not in names:
        raise MeasurementError(f"no injection into {reference}")
    row = [float(value) for value in moves[names.index(reference)]]
    own = row[names.index(reference)]
    if not math.isfinite(own) or own == 0:
        raise MeasurementError(f"the injection into {reference} does not move it")
    return {name: _number(f"{name}'s change", value, positive=False, nonzero=False) / own
            for name, value in zip(names, row)}


def vtune_sensitivity(sensitivities, ratios):
    """dCb/dVtune with every node following vtune by its ratio (vtune's own ratio is 1)."""
    if set(ratios) != set(sensitivities):
        raise MeasurementError(f"ratios for {sorted(ratios)} but sensitivities for {sorted(sensitivities)}")
    total = sum(sensitivities[name] * ratios[name] for name in sensitivities)
    if not math.isfinite(total) or total == 0:
        raise MeasurementError(f"Cb moves by {total:.4g} F/V with vtune, so no node's gain can be scaled from K")
    return total


def node_gains(sensitivities, ratios, gain):
    """Each node's tuning gain at the output, in Hz/V, from its dCb/dV, its DC ratio to vtune and
    the local K."""
    total = vtune_sensitivity(sensitivities, ratios)
    return {name: _number("K", gain, positive=False) * value / total for name, value in sensitivities.items()}


# Tuning slope

def _tuning_points(points, least):
    try:
        array = np.asarray(points, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"tuning points {points!r} are not (vtune, fout) numbers") from None
    if array.ndim != 2 or array.shape[1] != 2 or array.shape[0] < least:
        raise MeasurementError(f"need at least {least} (vtune, fout) points, got {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError("a tuning point is NaN or infinite")
    array = array[np.argsort(array[:, 0], kind="stable")]
    if np.any(np.diff(array[:, 0]) <= 0):
        raise MeasurementError("two tuning points share one Vtune")
    return array[:, 0], array[:, 1]


def local_slope(points, target):
    """dfout/dVtune where the tuning curve crosses target, from sampled (vtune, fout) points.

    A parabola is drawn through the three points nearest the crossing. A chord over a wide step
    would read nearer the span's average, which understates K where the varactor is steepest.
    """
    volts, freqs = _tuning_points(points, 3)
    offsets = freqs - target
    crossings = []
    for index in range(len(volts) - 1):
        before, after = offsets[index], offsets[index + 1]
        if before * after > 0 or before == after:
            continue
        where = volts[index] + before / (before - after) * (volts[index + 1] - volts[index])
        if not crossings or where - crossings[-1] > 1e-9:
            crossings.append(where)
    if not crossings:
        raise MeasurementError(
            f"the points ({freqs.min():.6g} to {freqs.max():.6g}) never reach {target:.6g}")
    if len(crossings) > 1:
        raise MeasurementError(f"the tuning curve crosses {target:.6g} at {len(crossings)} places")

    nearest = np.sort(np.argsort(np.abs(volts - crossings[0]), kind="stable")[:3])
    parabola = np.polyfit(volts[nearest], freqs[nearest], 2)
    slope = np.polyder(parabola)

    # Newton steps from the straight-line crossing onto the parabola's
    where = crossings[0]
    for _ in range(5):
        where -= (np.polyval(parabola, where) - target) / np.polyval(slope, where)
    result = float(np.polyval(slope, where))
    if not math.isfinite(result) or result == 0:
        raise MeasurementError(f"no slope at {target:.6g}: the curve is flat there")
    return result


def span_average(points):
    """Average slope from the lowest to the highest Vtune."""
    volts, freqs = _tuning_points(points, 2)
    return float((freqs[-1] - freqs[0]) / (volts[-1] - volts[0]))


# Adding the terms

def power_sum_dbc(terms):
    """Power sum of terms given in dBc/Hz."""
    if not terms:
        raise MeasurementError("no phase-noise terms to add")
    for name, value in terms.items():
        _number(name, value, positive=False, nonzero=False)
    return 10 * math.log10(sum(10 ** (value / 10) for value in terms.values()))


# Inputs

SCALARS = ("kelvin", "offset_hz", "emitter_a2hz", "base_a2hz", "n", "cb_f", "vb_v", "k_hz_per_v", "ct_ohm",
           "vtune_ohm", "ct_gain_hz_per_v")
TABLES = ("tune_ohm", "tune_gain_hz_per_v", "tune_ratio")
SIGNED = ("k_hz_per_v", "ct_gain_hz_per_v", "tune_gain_hz_per_v")


def check_inputs(values):
    """The model's inputs, checked: every key there, every number finite, nonzero and positive (gains
    may be negative), and every table naming the same tune nodes."""
    if not isinstance(values, dict):
        raise MeasurementError(f"model inputs are {type(values).__name__}, not a table")
    missing = [key for key in SCALARS + TABLES if key not in values]
    unknown = [key for key in values if key not in SCALARS + TABLES]
    if missing or unknown:
        raise MeasurementError(f"model inputs lack {missing} or hold unknown {unknown}")
    checked = {key: _number(key, values[key], positive=key not in SIGNED) for key in SCALARS}
    for key in TABLES:
        table = values[key]
        if not isinstance(table, dict) or not table:
            raise MeasurementError(f"{key} is {table!r}, not a table of named values")
        checked[key] = {name: _number(f"{key}.{name}", value, positive=key not in SIGNED)
                        for name, value in table.items()}
    nodes = set(checked[TABLES[0]])
    for key in TABLES[1:]:
        if set(checked[key]) != nodes:
            raise MeasurementError(f"{key} names {sorted(checked[key])}, but {TABLES[0]} names {sorted(nodes)}")
    return checked


def load_inputs(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return check_inputs(values)


def phase_noise(inputs):
    """Each term at the 140 GHz output in dBc/Hz, and their power sum as pn_1mhz_dbc.

    emitter_a2hz is the core and tail noise current at the emitter of one half, and base_a2hz the
    loaded tank's at its base. The FM terms come out at the output already, since every gain is
    taken there.
    """
    inputs = check_inputs(inputs)
    kelvin, offset = inputs["kelvin"], inputs["offset_hz"]
    cb, vb, gain = inputs["cb_f"], inputs["vb_v"], inputs["k_hz_per_v"]

    # emitter sources reach the base through n; the tank's loss is at the base, n = 1
    devices = colpitts_half(inputs["emitter_a2hz"], inputs["n"], cb, vb, offset)
    tank = colpitts_half(inputs["base_a2hz"], 1.0, cb, vb, offset)

    # The driver moves vtune and every node that follows it, so it tunes with K. A tune node's noise
    # holds the driver's times its ratio to vtune, which the driver's term already counts.
    ct = fm(inputs["ct_gain_hz_per_v"], thermal_density(inputs["ct_ohm"], kelvin), offset)
    driver = fm(gain, thermal_density(inputs["vtune_ohm"], kelvin), offset)
    feeds = 0.0
    for node, ohms in inputs["tune_ohm"].items():
        share = inputs["tune_ratio"][node] ** 2 * inputs["vtune_ohm"]
        own = ohms - share
        if own <= 0:
            raise MeasurementError(
                f"tune node {node} ({ohms:.4g} ohm) is no noisier than its share of vtune ({share:.4g} ohm), "
                "so its feed's own noise cannot be told apart")
        feeds += fm(inputs["tune_gain_hz_per_v"][node], thermal_density(own, kelvin), offset)

    terms = {
        "pn_devices_dbc": at_output_dbc(devices),
        "pn_tank_dbc": at_output_dbc(tank),
        "pn_fm_ct_dbc": 10 * math.log10(ct),
        "pn_fm_feeds_dbc": 10 * math.log10(feeds),
        "pn_fm_driver_dbc": 10 * math.log10(driver),
    }
    return {"pn_1mhz_dbc": power_sum_dbc(terms), **terms}


# Reading ngspice prints

def read_print(path):
    """The 'name = value' lines of an ngspice print at one point, as a dict."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.rpartition(" = ")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not name.strip() or not math.isfinite(value):
            raise MeasurementError(f"{path}: line {number} does not parse: {line.strip()[:60]!r}")
        values[name.strip()] = value
    if not values:
        raise MeasurementError(f"{path}: file is empty")
    return values


def read_noise_print(path, frequency):
    """A 'print all' of a noise spectrum at one frequency; the spectrum plot, not the integrated one."""
    values = read_print(path)
    for name in ("frequency", "onoise_spectrum"):
        if name not in values:
            raise MeasurementError(f"{path}: no {name}, so this is not a noise spectrum")
    if not math.isclose(values["frequency"], frequency, rel_tol=1e-6):
        raise MeasurementError(f"{path}: spectrum at {values['frequency']:.6g} Hz, not {frequency:.6g} Hz")
    return values


def device_noise(values):
    """Each device's output noise density (squared, so in V^2/Hz or A^2/Hz), from a noise print.

    ngspice prints each device's total under onoise_DEVICE and its sources under onoise_DEVICE_SOURCE,
    so a name that extends another by '_' is a source and is left out. The totals must add up to
    the spectrum.
    """
    names = {name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {}
    for name in names:
        cuts = [match.start() for match in re.finditer("_", name)]
        if any(name[:cut] in names for cut in cuts):
            continue
        devices[name[len("onoise_"):]] = values[name] ** 2
    total = values["onoise_spectrum"] ** 2
    found = sum(devices.values())
    if not devices or not math.isclose(found, total, rel_tol=1e-3):
        raise MeasurementError(f"the {len(devices)} device totals add to {found:.6g}, not the spectrum's {total:.6g}")
    return devices


# Core and tail devices by connection. A netlist extracted from the layout names its devices X0,
# X1, ..., so the core's devices are told apart by what they connect to, the same way in either
# netlist. Every npn13G2 must meet a rule of its own: one that no rule places fails the run rather
# than falling into bias, whose noise is read at the base, where a transistor shunts it.

CORE_CELL = "colpitts_core"
TAIL_CELL = "tail_mirror"
CORE_BASES = {"base_p", "base_n"}
NPN = "npn13g2"


def subckt_instances(text, cell):
    """Each X instance of one .subckt as (name, nodes, model), lower case, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    found, inside, instances = False, False, []
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise MeasurementError(f"instance {words[0]} of {cell} has no nodes and model: {line!r}")
            instances.append((words[0], positional[:-1], positional[-1]))
    if not found:
        raise MeasurementError(f"no .subckt {cell} in the netlist")
    if not instances:
        raise MeasurementError(f".subckt {cell} has no instances")
    return instances


def npn_devices(text, cell):
    """The npn13G2 instances of one .subckt as (name, nodes), collector and base first."""
    devices = [(name, nodes) for name, nodes, model in subckt_instances(text, cell) if model == NPN]
    for name, nodes in devices:
        if len(nodes) < 3:
            raise MeasurementError(f"npn13G2 {name} of {cell} has {len(nodes)} nodes, not collector, base, emitter")
    return devices


def core_device_groups(text, tunes, cell=CORE_CELL):
    """Each device of the core in its noise group: core (an npn13G2 on a base), bias (an npn13G2
    wired as a diode, and every other device that no rule names), varactor (a MOS gated by a base,
    or a cap_cmim on a tune node) or feed (an rppd on a tune node). Any other npn13G2 fails, and so
    do a tune node that no device sits on and a varactor whose well is not a tune node."""
    tunes = set(tunes)
    instances = subckt_instances(text, cell)
    missing = tunes - {node for _, nodes, _ in instances for node in nodes}
    if missing:
        raise MeasurementError(f"no device of {cell} sits on the tune nodes {sorted(missing)}")
    groups = {}
    for name, nodes, model in instances:
        groups[name] = "bias"
        if model.startswith("sg13_lv_") and len(nodes) == 4 and nodes[1] in CORE_BASES:
            if nodes[3] not in tunes:
                raise MeasurementError(f"varactor {name} of {cell} has its well on {nodes[3]}, which is not "
                                       f"one of the tune nodes {sorted(tunes)}")
            groups[name] = "varactor"
        elif model == "cap_cmim" and tunes & set(nodes):
            groups[name] = "varactor"
        elif model == "rppd" and tunes & set(nodes):
            groups[name] = "feed"
    for name, nodes in npn_devices(text, cell):
        if nodes[1] in CORE_BASES:
            groups[name] = "core"
        elif nodes[0] != nodes[1]:
            raise MeasurementError(f"npn13G2 {name} of {cell} has its base on {nodes[1]}, neither a core base "
                                   f"{sorted(CORE_BASES)} nor its own collector, so no rule places it in a noise group")
    if "core" not in groups.values():
        raise MeasurementError(f"no npn13G2 of {cell} sits on {sorted(CORE_BASES)}")
    return groups


def tail_device_groups(text, cell=TAIL_CELL):
    """Each npn13G2 of the tail mirror in the tail group: a reference wired as a diode, or a unit whose
    base is a reference's. Any other npn13G2 fails."""
    devices = npn_devices(text, cell)
    references = {nodes[1] for _, nodes in devices if nodes[0] == nodes[1]}
    groups = {}
    for name, nodes in devices:
        if nodes[1] not in references:
            raise MeasurementError(f"npn13G2 {name} of {cell} has its base on {nodes[1]}, which no reference diode "
                                   "sets, so no rule places it in a noise group")
        groups[name] = "tail"
    if not groups:
        raise MeasurementError(f"{cell} holds no npn13G2")
    return groups


def group_noise(devices, groups):
    """Device densities summed into groups, given as (name, pattern) with the first match winning.

    A group named None refuses the devices that it matches: it stands ahead of a catch-all group
    for devices that must be named in a group of their own.
    """
    sums = {name: 0.0 for name, _ in groups if name is not None}
    for device, density in devices.items():
        for name, pattern in groups:
            if re.search(pattern, device):
                if name is None:
                    raise MeasurementError(f"device {device} is not named in any noise group, so the netlist's "
                                           "device list missed it")
                sums[name] += density
                break
        else:
            raise MeasurementError(f"device {device} falls in no noise group")
    return sums


# Tank inductance

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasurementError(f"{text!r} is not a SPICE number")
    return float(match[1]) * _SCALE.get(match[2], 1.0)


def tank_value(path, key):
    """One parameter of the tank halves (l or f0), from the xtank_p and xtank_n lines of the top
    level's lo_tank, which must agree."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    lines = re.findall(r"(?im)^xtank_[pn]\b.*$", path.read_text())
    values = []
    for line in lines:
        found = re.findall(rf"\b{key}\s*=\s*(\S+)", line, re.I)
        if len(found) != 1:
            raise MeasurementError(f"{path}: no single {key}= on {line.strip()!r}")
        values.append(spice_number(found[0]))
    if len(values) != 2:
        raise MeasurementError(f"{path}: {len(values)} tank halves, need xtank_p and xtank_n")
    if not math.isclose(values[0], values[1], rel_tol=1e-9) or not values[0] > 0:
        raise MeasurementError(f"{path}: the tank halves' {key} are {values[0]:.4g} and {values[1]:.4g}")
    return values[0]


def tank_inductance(path):
    """The inductance of one tank half, in henry."""
    return tank_value(path, "l")


def tank_quality_frequency(path):
    """The frequency at which the tank halves have their Q, in hertz."""
    return tank_value(path, "f0")
