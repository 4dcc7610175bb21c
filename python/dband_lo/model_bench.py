"""The model bench: tuning, amplitude, leakage and phase-noise inputs from AC, .noise and transient
runs, the model, and the whole LO at five Vtune points to hold it against."""

import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from .measure import MeasurementError  # noqa: E402
from .model import (  # noqa: E402
    COMMON_MODE_WEIGHT,
    MISMATCH_WEIGHT,
    OFFSET_HZ,
    amplitude_scale,
    base_amplitude,
    base_capacitance,
    base_conductance,
    imbalance_limit,
    loop_excess,
    output_power_dbm,
    rejection_db,
    table_value,
    drive_power,
    follow_ratios,
    large_signal_shift,
    node_gains,
    node_sensitivities,
    vtune_sensitivity,
    leave_one_out_error_pct,
    output_frequency,
    tank_quality_frequency,
    worst_error_pct,
    CORE_CELL,
    core_device_groups,
    device_noise,
    npn_devices,
    tail_device_groups,
    group_noise,
    load_inputs,
    local_slope,
    noise_ohms,
    phase_noise,
    read_noise_print,
    read_print,
    tank_inductance,
    thermal_density,
)
from .post import CORE_PROBES, TARGET_GHZ, drive_share, emit, lo_figures  # noqa: E402
from .runs import (  # noqa: E402
    CORE_DECK, SEARCH_RUNS, START_S, START_VTUNE, TOP, VTUNE_RANGE, bench_text, deck_vtune, next_vtune, run_deck,
    simulate, within,
)

LOW_HZ = 1e6
SLOPE_STEP_V = 0.05  # one run each side of the 140 GHz point
SHORT_LIMIT_A = 1e-6
AGREEMENT_VTUNE = (0.0, 0.3, 0.6, 0.9, 1.2)
AC_HZ = 70e9
FUND_REJECTION_DB = 15.0  # the specification's fund_rejection row
AC_STEP_V = 0.05
AC_VTUNE = tuple(VTUNE_RANGE[0] + index * AC_STEP_V
                 for index in range(round((VTUNE_RANGE[1] - VTUNE_RANGE[0]) / AC_STEP_V) + 1))

# Nets as the benches name them, with the LO instance xlo
EMITTERS = {"emit_p": "xlo.emit_p", "emit_n": "xlo.emit_n"}
PAIRS = {"emitter": tuple(EMITTERS.values()), "base": ("xlo.base_p", "xlo.base_n")}
CT = "xlo.ct"
VTUNE = "vtune"

# Every varactor well node of colpitts_core, one per section and side. A name that the netlist
# lacks fails the run, and so does a varactor well on a node not listed here.
TUNE_NODES = {name: f"xlo.xcore.{name}" for name in ("tune_hi_p", "tune_hi_n", "tune_lo_p", "tune_lo_n")}

# Low-frequency nodes that move Cb, each given a DC current in turn. 20 uA moves ct (about 90 ohm)
# and vtune (the 100 ohm driver) by 1 to 2 mV and a tune node by a few mV. Each node is pushed both
# ways and the difference taken, so the varactor's curvature cancels.
LOW_NODES = {"ct": CT, "vtune": VTUNE, **TUNE_NODES}
INJECT_A = 20e-6
INJECT_MOVE_V = (0.2e-3, 20e-3)

# Device groups for the noise shares, first match wins. Every npn13G2 of the core and the tail is
# named in its group (model.core_device_groups, tail_device_groups), so that the extracted core
# groups like its schematic, and any other transistor there is refused ahead of the catch-alls.
UNNAMED_TRANSISTORS = r"^q\.xlo\.x(core|tail)\."
OTHER_GROUPS = (
    ("tail", r"xlo\.xtail\."),
    ("filter", r"xlo\.xfilter\."),
    ("tank", r"xlo\.xtank\."),
    ("bias", r"xlo\.xcore\."),
    ("doubler", r"xlo\.x(match|doubler|out)\."),
    ("bench", r"^[^.]*$"),
)

# The tail filter's loss sits in the tail's path, so it is counted at the emitter with the tail
EMITTER_GROUPS = ("core", "tail", "filter")

# Shares of the emitter noise, in percent, that the core pair and the tail must give. At tt the pair
# gives 45% at each emitter and 37% across the pair, the tail 25%. The corners move them by a few
# points, and a tail noise filter would take the tail down to a fraction of a percent and the pair
# up to about 60%, so the ranges are wide: they catch a group that lost its devices (the extracted
# core's pair once read 0%).
CORE_SHARE_PCT = (20.0, 85.0)
TAIL_SHARE_PCT = (0.01, 50.0)


def named(instance, names):
    """A pattern for the devices of the given instances under one cell instance."""
    if not names:
        return r"(?!)"
    return rf"(^|\.)xlo\.{instance}\.(" + "|".join(sorted(re.escape(name) for name in names)) + r")(\.|$)"


def noise_groups(netlist_text):
    """The (group, pattern) list for group_noise, from the netlist that the runs include."""
    core = core_device_groups(netlist_text, TUNE_NODES)
    tail = tail_device_groups(netlist_text)
    npn = {name for name, _ in npn_devices(netlist_text, CORE_CELL)}

    def core_devices(group, transistors):
        return named("xcore", [name for name, found in core.items() if found == group and (name in npn) == transistors])

    transistors = (("core", core_devices("core", True)), ("bias", core_devices("bias", True)),
                   ("tail", named("xtail", tail)), (None, UNNAMED_TRANSISTORS))
    return transistors + (("varactor", core_devices("varactor", False)),
                          ("feed", core_devices("feed", False))) + OTHER_GROUPS


def device_counts(netlist_text):
    """How many npn13G2 of the core and the tail each group names."""
    core = core_device_groups(netlist_text, TUNE_NODES)
    counts = {f"npn_{group}_count": 0 for group in ("core", "bias")}
    for name, _ in npn_devices(netlist_text, CORE_CELL):
        counts[f"npn_{core[name]}_count"] += 1
    counts["npn_tail_count"] = len(tail_device_groups(netlist_text))
    return counts


# Decks

def deck(title, vtune, header, netlist, probes, control):
    """The lo bench's circuit at its operating point: enabled, vtune from 100 ohm, rfout into 50 ohm."""
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {TOP}",
        "",
        "vcc vcc 0 {vdd}",
        f"vtune_drive tune_drive 0 dc {vtune:.6f} ac 1",
        "rtune_drive tune_drive vtune 100",
        "ven en 0 {vdd}",
        "iref vcc iref 0.5m",
        "xlo vcc 0 vtune en iref rfout dband_lo",
        "rload rfout 0 50",
        *probes,
        "",
        ".control",
        "* KLU breaks .noise",
        "option sparse",
        *control,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def noise_lines(node, frequency, name):
    # With one point there is no integrated plot, so the spectrum stays the current plot
    return [f"noise v({node}) vtune_drive lin 1 {frequency:.9g} {frequency:.9g} 1", f"print all > {name}.txt"]


def capacitance_deck(header, netlist):
    # a unit current across the bases reads the impedance there, tank in place
    volts = " ".join(f"{point:.4f}" for point in AC_VTUNE)
    control = [
        f"foreach volts {volts}",
        "  alter vtune_drive dc = $volts",
        f"  ac lin 1 {AC_HZ:.9g} {AC_HZ:.9g}",
        "  let across_re = re(v(xlo.base_p) - v(xlo.base_n))",
        "  let across_im = im(v(xlo.base_p) - v(xlo.base_n))",
        "  echo \"cb_point $volts $&across_re $&across_im\"",
        "  destroy all",
        "end",
    ]
    return deck("model: impedance across the bases at 70 GHz over Vtune, at the DC operating point",
                0.0, header, netlist, ["iprobe xlo.base_n xlo.base_p dc 0 ac 1"], control)


def injections():
    """(node, sign) of each run of the sensitivity deck: every low-frequency node pushed up, then down."""
    return [(name, sign) for name in LOW_NODES for sign in (1, -1)]


def sensitivity_deck(vtune, header, netlist):
    # Cb is read as in the capacitance deck, after an operating point whose levels are printed. The
    # impedance is printed rather than echoed, since echo keeps six digits.
    probes = ["iprobe xlo.base_n xlo.base_p dc 0 ac 1"]
    probes += [f"iinject_{name} 0 {net} dc 0" for name, net in LOW_NODES.items()]
    levels = "print " + " ".join(f"v({net})" for net in LOW_NODES.values())
    control = []
    for index, (name, sign) in enumerate(injections()):
        control += [
            f"alter iinject_{name} dc = {sign * INJECT_A:.6g}",
            "op",
            f"{levels} > inject_{index}.txt",
            f"ac lin 1 {AC_HZ:.9g} {AC_HZ:.9g}",
            "let across_re = re(v(xlo.base_p) - v(xlo.base_n))",
            "let across_im = im(v(xlo.base_p) - v(xlo.base_n))",
            f"print across_re across_im > inject_{index}_ac.txt",
            "destroy all",
            f"alter iinject_{name} dc = 0",
        ]
    return deck("model: Cb at 70 GHz with a DC current into each low-frequency node in turn",
                vtune, header, netlist, probes, control)


def transimpedance_deck(vtune, frequencies, header, netlist):
    # a unit current into the doubler's collector, read at rfout
    points = " ".join(f"{frequency:.6g}" for frequency in frequencies)
    control = [
        f"foreach hertz {points}",
        "  ac lin 1 $hertz $hertz",
        "  let z21_re = re(v(rfout))",
        "  let z21_im = im(v(rfout))",
        "  echo \"z21_point $hertz $&z21_re $&z21_im\"",
        "  destroy all",
        "end",
    ]
    return deck("model: transimpedance from the doubler's collector to rfout",
                vtune, header, netlist, ["icol 0 xlo.col dc 0 ac 1"], control)


def levels_deck(vtune, header, netlist):
    nodes = {"ct": CT, "vtune": VTUNE, **TUNE_NODES}
    control = ["op", "print " + " ".join(f"v({net})" for net in EMITTERS.values()) + " > levels.txt"]
    for name, net in nodes.items():
        control += noise_lines(net, LOW_HZ, f"low_{name}")
    return deck("model: emitter levels and low-frequency noise at ct, vtune and the tune nodes",
                vtune, header, netlist, [], control)


def emitter_deck(vtune, levels, frequency, header, netlist):
    # Each emitter is held at its own DC level, so the operating point does not move
    probes = []
    for name, net in EMITTERS.items():
        probes += [f"vshort_{name} {net} 0 dc {levels[name]:.10g}", f"hsense_{name} sense_{name} 0 vshort_{name} 1"]
    control = ["op", "print " + " ".join(f"i(vshort_{name})" for name in EMITTERS) + " > shorts.txt"]
    for name in EMITTERS:
        control += noise_lines(f"sense_{name}", frequency, name)
    return deck("model: noise current into each emitter, short-circuited to ground at the fundamental",
                vtune, header, netlist, probes, control)


def across_deck(pair, vtune, frequency, header, netlist):
    """A short across a symmetric pair of nets, whose DC levels are equal.

    A short from each net to ground also holds the common mode, which the oscillation never sees:
    at the bases it grounds ct through the other half's inductor. The short across the pair carries
    the difference of the halves' own currents over two, so one half's density is twice the reading.
    """
    probes = [f"vshort {pair[0]} {pair[1]} dc 0", "hsense sense 0 vshort 1"]
    control = ["op", "print i(vshort) > shorts.txt", *noise_lines("sense", frequency, "across")]
    return deck(f"model: noise current across {pair[0]} and {pair[1]}, short-circuited at the fundamental",
                vtune, header, netlist, probes, control)


def check_shorts(path, count):
    currents = read_print(path)
    if len(currents) != count:
        raise MeasurementError(f"{path}: {len(currents)} short currents, expected {count}")
    for name, amps in currents.items():
        if abs(amps) > SHORT_LIMIT_A:
            raise MeasurementError(f"{name} carries {amps:.3g} A of DC, so the short moved the operating point")


def shares(prefix, groups):
    total = sum(groups.values())
    if not total > 0:
        raise MeasurementError(f"the {prefix} noise print holds no noise in any group")
    return {f"{prefix}_{name}_pct": 100 * value / total for name, value in groups.items()}


def check_emitter_shares(sums, where="the emitters"):
    """The core pair's and the tail's shares of the noise at the emitters, each within its range."""
    percent = shares("emitter", sums)
    for group, (low, high) in (("core", CORE_SHARE_PCT), ("tail", TAIL_SHARE_PCT)):
        share = percent[f"emitter_{group}_pct"]
        if not low <= share <= high:
            raise MeasurementError(f"the {group} group gives {share:.3g}% of the noise at {where}, outside {low:g} "
                                   f"to {high:g}%, so a device of the core or the tail may sit in the wrong group")


def doubler_load(sums, kelvin):
    """The doubler's load at each base, as the resistance whose noise its share is (S3)."""
    if not sums["doubler"] > 0:
        raise MeasurementError("the doubler group holds no noise at the bases, so its load can't be read")
    return thermal_density(1.0, kelvin) / sums["doubler"]


# Bench

def together(folder, jobs, header, netlist):
    """Whole-LO runs given as (name, vtune), one ngspice process each, all at once; a failure of any
    fails the bench."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [(volts, pool.submit(simulate, folder, name, volts, header, netlist)) for name, volts in jobs]
        return [(volts, future.result()) for volts, future in futures]


def sides(vtune, runs):
    """The two slope points beside vtune, clamped to the range, that no run has taken yet."""
    points = [min(max(vtune + step, VTUNE_RANGE[0]), VTUNE_RANGE[1]) for step in (-SLOPE_STEP_V, SLOPE_STEP_V)]
    return [volts for volts in points if all(abs(volts - done) > 1e-4 for done, _ in runs)]


def tuning(folder, header, netlist):
    """The 140 GHz run, the local K from one more run each side, and the runs at AGREEMENT_VTUNE.

    The reject bench's starting point runs together with its two slope points and the five
    agreement points. If it is not within the tolerance of 140 GHz, each further step of the
    search runs together with its own two slope points, so the last step needs no more runs.
    """
    jobs = [("model_0", START_VTUNE)] + [(f"model_slope_{index}", volts)
                                         for index, volts in enumerate(sides(START_VTUNE, []))]
    points = [(f"model_point_{index}", volts) for index, volts in enumerate(AGREEMENT_VTUNE)]
    runs = together(folder, jobs + points, header, netlist)
    runs, agreement = runs[:len(jobs)], runs[len(jobs):]
    step = 0
    while not within(runs[-len(jobs)]):
        if step == SEARCH_RUNS:
            raise MeasurementError(f"search ended at {runs[-len(jobs)][1]['fout_ghz']:.2f} GHz after {step} steps")
        step += 1
        volts = next_vtune([(done, run["fout_ghz"]) for done, run in runs])
        jobs = [(f"model_{step}", volts)] + [(f"model_{step}_slope_{index}", beside)
                                            for index, beside in enumerate(sides(volts, runs))]
        runs += together(folder, jobs, header, netlist)
    vtune, found = runs[-len(jobs)]
    gain = local_slope([(volts, run["fout_ghz"] * 1e9) for volts, run in runs], TARGET_GHZ * 1e9)
    return vtune, found, gain, agreement


def echoed_points(log, key, place):
    """The (x, real, imaginary) triples that a deck echoed after key."""
    points = []
    for line in re.findall(rf"(?m)^{key} .*$", log):
        try:
            where, real, imaginary = map(float, line.split()[1:])
        except ValueError:
            raise MeasurementError(f"{place / 'run.log'}: {line!r} does not parse") from None
        points.append((where, complex(real, imaginary)))
    return points


def capacitance(folder, header, netlist, inductance, quality_hz):
    """Small-signal Cb and the net conductance at each base over Vtune, as two (vtune, value) tables."""
    place = folder / "model_capacitance"
    log = run_deck(place, capacitance_deck(header, netlist), "in the base capacitance deck")
    points = echoed_points(log, "cb_point", place)
    if len(points) != len(AC_VTUNE):
        raise MeasurementError(f"{place / 'run.log'}: {len(points)} base capacitance points, expected {len(AC_VTUNE)}")
    table = [(volts, base_capacitance(impedance, AC_HZ, inductance, quality_hz)) for volts, impedance in points]
    conductance = [(volts, base_conductance(impedance)) for volts, impedance in points]
    return table, conductance


def sensitivity(folder, vtune, header, netlist, inductance, quality_hz):
    """The DC change of every low-frequency node and the change of Cb in each node's injection, from
    the runs pushing it up and down, as (moves, changes) in the order of LOW_NODES."""
    place = folder / "model_sensitivity"
    run_deck(place, sensitivity_deck(vtune, header, netlist), "in the sensitivity deck")
    levels, cb = {}, {}
    for index, case in enumerate(injections()):
        path = place / f"inject_{index}.txt"
        values = read_print(path)
        missing = [net for net in LOW_NODES.values() if f"v({net})" not in values]
        if missing:
            raise MeasurementError(f"{path}: no DC level for {missing}")
        levels[case] = [values[f"v({net})"] for net in LOW_NODES.values()]

        path = place / f"inject_{index}_ac.txt"
        values = read_print(path)
        if "across_re" not in values or "across_im" not in values:
            raise MeasurementError(f"{path}: no impedance across the bases")
        cb[case] = base_capacitance(complex(values["across_re"], values["across_im"]), AC_HZ, inductance, quality_hz)

    moves, changes = [], []
    for index, name in enumerate(LOW_NODES):
        moves.append([up - down for up, down in zip(levels[name, 1], levels[name, -1])])
        changes.append(cb[name, 1] - cb[name, -1])
        own = moves[-1][index] / 2
        if not INJECT_MOVE_V[0] <= own <= INJECT_MOVE_V[1]:
            raise MeasurementError(f"{INJECT_A * 1e6:g} uA into {name} moves it by {own * 1e3:.4g} mV, outside "
                                   f"{INJECT_MOVE_V[0] * 1e3:g} to {INJECT_MOVE_V[1] * 1e3:g} mV")
    return moves, changes


def tuning_gains(moves, changes, gain):
    """Each low-frequency node's dCb/dV, ratio to vtune and gain at the output, as figures, and the
    gains and ratios themselves."""
    names = list(LOW_NODES)
    sensitivities = node_sensitivities(names, moves, changes)
    ratios = follow_ratios(names, moves, "vtune")
    gains = node_gains(sensitivities, ratios, gain)
    figures = {"dcb_dvtune_ff_per_v": vtune_sensitivity(sensitivities, ratios) * 1e15}
    for index, name in enumerate(names):
        figures.update({
            f"{name}_inject_mv": moves[index][index] / 2 * 1e3,
            f"{name}_dcb_ff_per_v": sensitivities[name] * 1e15,
            f"{name}_ratio": ratios[name],
            f"{name}_gain_ghz_per_v": gains[name] / 1e9,
        })
    return figures, gains, ratios


def transimpedance(folder, vtune, frequencies, header, netlist):
    """|Z21| from the doubler's collector to rfout at each frequency, in ohms, in the order given."""
    place = folder / "model_output"
    log = run_deck(place, transimpedance_deck(vtune, frequencies, header, netlist), "in the output deck")
    points = echoed_points(log, "z21_point", place)
    if len(points) != len(frequencies):
        raise MeasurementError(f"{place / 'run.log'}: {len(points)} transimpedance points, expected {len(frequencies)}")
    return [abs(z21) for _, z21 in points]


def block_run(folder, header, netlist):
    """The core bench's circuit at its own Vtune, with the run's own models and cells, as (vtune,
    figures).

    This block run, not a judged one, sets the shift. Its circuit and Vtune are those of the 0.6 V
    agreement point, so the model's error there is zero by construction; fout_error_loo_pct is the
    figure that predicts every point from runs other than its own.
    """
    place = folder / "model_core"
    text = bench_text(CORE_DECK, header, netlist)
    volts = deck_vtune(text, CORE_DECK)
    run_deck(place, text, "in the core bench's circuit")
    figures = lo_figures(place / "core.dat", START_S, CORE_PROBES)
    print(f"run model_core: Vtune {volts:.4f} V, fout {figures['fout_ghz']:.3f} GHz", file=sys.stderr)
    return volts, figures


def agreement_figures(table, shift, agreement, inductance, quality_hz):
    """The model's output frequency beside each agreement run's, and the worst error; beside it the
    worst error with no shift, and with each point's shift taken from the other runs."""
    figures, predicted, uncalibrated, measured = {}, [], [], []
    for index, (volts, run) in enumerate(agreement):
        guess = output_frequency(table, shift, volts, inductance, quality_hz) / 1e9
        predicted.append(guess)
        uncalibrated.append(output_frequency(table, 0.0, volts, inductance, quality_hz) / 1e9)
        measured.append(run["fout_ghz"])
        own = large_signal_shift(table, volts, run["fout_ghz"] * 0.5e9, inductance, quality_hz)
        figures.update({f"point_{index}_vtune_v": volts, f"point_{index}_fout_model_ghz": guess,
                        f"point_{index}_fout_ghz": run["fout_ghz"], f"point_{index}_vb_v": run["vb_v"],
                        f"point_{index}_p2_dbm": run["p2_dbm"], f"point_{index}_cb_shift_ff": own * 1e15})
    figures["fout_error_pct"] = worst_error_pct(predicted, measured)
    figures["fout_error_uncal_pct"] = worst_error_pct(uncalibrated, measured)
    figures["fout_error_loo_pct"] = leave_one_out_error_pct(
        table, [(volts, run["fout_ghz"] * 1e9) for volts, run in agreement], inductance, quality_hz)
    return figures


def low_frequency(folder, vtune, header, netlist, kelvin):
    """The emitters' DC levels, and the noise at ct, vtune and each tune node as ohms."""
    place = folder / "model_levels"
    run_deck(place, levels_deck(vtune, header, netlist), "in the levels and low-frequency noise deck")
    levels = read_print(place / "levels.txt")
    missing = [net for net in EMITTERS.values() if f"v({net})" not in levels]
    if missing:
        raise MeasurementError(f"{place / 'levels.txt'}: no DC level for {missing}")
    ohms = {}
    for name in ("ct", "vtune", *TUNE_NODES):
        spectrum = read_noise_print(place / f"low_{name}.txt", LOW_HZ)["onoise_spectrum"]
        ohms[name] = noise_ohms(spectrum ** 2, kelvin)
    return {name: levels[f"v({net})"] for name, net in EMITTERS.items()}, ohms


def each_emitter(folder, vtune, levels, frequency, header, netlist, groups):
    """Noise current into each emitter shorted to ground, with its groups' shares."""
    place = folder / "model_emitters"
    run_deck(place, emitter_deck(vtune, levels, frequency, header, netlist), "in the emitter noise deck")
    check_shorts(place / "shorts.txt", len(EMITTERS))
    figures = {}
    for name in EMITTERS:
        sums = group_noise(device_noise(read_noise_print(place / f"{name}.txt", frequency)), groups)
        figures[f"{name}_noise_a2hz"] = sum(sums.values())
        figures.update(shares(name, sums))
        check_emitter_shares(sums, name)
    return figures


def one_half(folder, where, vtune, frequency, header, netlist, groups, name=None):
    """One half's noise current at its emitters or bases, by device group."""
    place = folder / (name or f"model_{where}")
    run_deck(place, across_deck(PAIRS[where], vtune, frequency, header, netlist), f"in the {where} noise deck")
    check_shorts(place / "shorts.txt", 1)
    spectrum = read_noise_print(place / "across.txt", frequency)
    return {name: 2 * value for name, value in group_noise(device_noise(spectrum), groups).items()}


def base_loss(sums):
    """The loss at each base as a noise current: every source there but the core and its tail."""
    loss = sum(value for name, value in sums.items() if name not in EMITTER_GROUPS)
    if not loss > 0:
        raise MeasurementError("no source but the core and the tail makes noise at the bases, "
                               "so the loss can't be read")
    return loss


def amplitude_figures(folder, found, vtune, conductance, loss, agreement, figures, header, netlist, groups, kelvin):
    """Base swing, P2 and rejection at each agreement point, from the loop excess there, the 140 GHz
    run's swing and P2, and the output match's transimpedance."""
    excess = loop_excess(table_value(conductance, vtune), loss)
    scale = amplitude_scale(found["vb_v"], excess)
    result = {"loop_excess": excess, "amplitude_scale_mv": scale * 1e3}
    fundamentals = [figures[f"point_{index}_fout_model_ghz"] * 0.5e9 for index in range(len(agreement))]

    # Z21 at f0 and 2 f0, first of the 140 GHz run, then of each point
    ohms = transimpedance(folder, vtune, [hertz * harmonic for hertz in [found["f1_ghz"] * 1e9, *fundamentals]
                                          for harmonic in (1, 2)], header, netlist)
    (own_fundamental, own_second), *point_z21 = zip(ohms[::2], ohms[1::2])
    result.update({"z21_f0_ohm": own_fundamental, "z21_2f0_ohm": own_second})
    for name, weight in (("cm_share", COMMON_MODE_WEIGHT), ("mismatch", MISMATCH_WEIGHT)):
        result[f"{name}_limit_pct"] = 100 * imbalance_limit(FUND_REJECTION_DB, weight, own_fundamental, own_second)

    vb, p2, rejection = [], [], []
    for index, ((volts, run), hertz, (z21_fundamental, z21_second)) in enumerate(zip(agreement, fundamentals,
                                                                                       point_z21)):
        sums = one_half(folder, "base", volts, hertz, header, netlist, groups, f"model_base_point_{index}")
        point_loss = base_loss(sums) / thermal_density(1.0, kelvin)
        point_excess = loop_excess(table_value(conductance, volts), point_loss)
        swing = base_amplitude(scale, point_excess)
        drive = swing * found["vdrive_v"] / found["vb_v"]
        share = drive_share(folder / f"model_point_{index}" / "lo.dat", START_S)
        vb.append((swing, run["vb_v"]))
        p2.append((output_power_dbm(found["p2_dbm"], drive, found["vdrive_v"], z21_second, own_second), run["p2_dbm"]))
        rejection.append((rejection_db(share, 0.0, z21_fundamental, z21_second), run["h1_below_h2_db"]))
        result.update({
            f"point_{index}_loop_excess": point_excess,
            f"point_{index}_vb_model_v": swing,
            f"point_{index}_p2_model_dbm": p2[-1][0],
            f"point_{index}_rejection_model_db": rejection[-1][0],
            f"point_{index}_rejection_db": run["h1_below_h2_db"],
            f"point_{index}_cm_share_db": 20 * math.log10(abs(share)),
        })
    result["vb_error_pct"] = worst_error_pct(*zip(*vb))
    result["p2_error_db"] = max(abs(model - value) for model, value in p2)
    result["rejection_error_db"] = max(abs(model - value) for model, value in rejection)
    return result


def run(folder, header, netlist, kelvin):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise MeasurementError(f"the netlist can't be read: {error}") from error
    groups = noise_groups(text)
    counts = device_counts(text)
    print(f"npn13G2 named: {counts['npn_core_count']} core, {counts['npn_bias_count']} bias, "
          f"{counts['npn_tail_count']} tail", file=sys.stderr)

    # the core bench's circuit runs beside the first batch of whole-LO runs
    with ThreadPoolExecutor(max_workers=1) as pool:
        block = pool.submit(block_run, folder, header, netlist)
        vtune, found, gain, agreement = tuning(folder, header, netlist)
        block_vtune, block_figures = block.result()
    if not found["vb_v"] > 0:
        raise MeasurementError(f"the 140 GHz run's bases swing {found['vb_v']:.3g} V, so n and the drive can't be read")

    # base capacitance from the fundamental; the emitter sits on the C1, C2 divider, so Ve = n Vb
    fundamental = found["f1_ghz"] * 1e9
    inductance, quality_hz = tank_inductance(TOP), tank_quality_frequency(TOP)
    cb = 1 / ((2 * math.pi * fundamental) ** 2 * inductance)
    n = found["ve_v"] / found["vb_v"]
    figures = {"vtune_v": vtune, "fout_ghz": found["fout_ghz"], "f0_ghz": found["f1_ghz"], "vb_v": found["vb_v"],
               "ve_v": found["ve_v"], "n": n, "l_ph": inductance * 1e12, "cb_ff": cb * 1e15,
               "k_local_ghz_per_v": gain / 1e9, **counts}

    # tuning: small-signal Cb over Vtune plus the large-signal shift of the core bench's run
    table, conductance = capacitance(folder, header, netlist, inductance, quality_hz)
    shift = large_signal_shift(table, block_vtune, block_figures["f1_ghz"] * 1e9, inductance, quality_hz)
    figures.update({"cb_shift_ff": shift * 1e15, "block_vtune_v": block_vtune,
                    "block_fout_ghz": block_figures["fout_ghz"], "block_vb_v": block_figures["vb_v"],
                    "cb_min_ff": min(farads for _, farads in table) * 1e15,
                    "cb_max_ff": max(farads for _, farads in table) * 1e15})
    figures.update(agreement_figures(table, shift, agreement, inductance, quality_hz))

    levels, ohms = low_frequency(folder, vtune, header, netlist, kelvin)
    figures.update({f"{name}_noise_ohm": value for name, value in ohms.items()})
    node_figures, gains, ratios = tuning_gains(*sensitivity(folder, vtune, header, netlist, inductance, quality_hz),
                                               gain)
    figures.update(node_figures)
    figures.update(each_emitter(folder, vtune, levels, fundamental, header, netlist, groups))

    # the model takes the core and tail at the emitter, and every other source at the base
    half = {where: one_half(folder, where, vtune, fundamental, header, netlist, groups) for where in PAIRS}
    for where, sums in half.items():
        figures[f"{where}_half_noise_a2hz"] = sum(sums.values())
        figures.update(shares(f"{where}_half", sums))
    check_emitter_shares(half["emitter"], "one half's emitter across the pair")
    emitter = sum(value for name, value in half["emitter"].items() if name in EMITTER_GROUPS)
    base = base_loss(half["base"])
    loss = base / thermal_density(1.0, kelvin)
    figures["rp_ohm"] = 1 / loss

    figures["doubler_load_ohm"] = doubler_load(half["base"], kelvin)
    figures["drive_mw"] = drive_power(found["vb_v"], figures["doubler_load_ohm"]) * 1e3

    figures.update(amplitude_figures(folder, found, vtune, conductance, loss, agreement, figures, header, netlist,
                                     groups, kelvin))

    # the model reads its inputs back as written
    inputs = {
        "kelvin": kelvin, "offset_hz": OFFSET_HZ, "emitter_a2hz": emitter, "base_a2hz": base, "n": n,
        "cb_f": cb, "vb_v": found["vb_v"], "k_hz_per_v": gain, "ct_ohm": ohms["ct"],
        "vtune_ohm": ohms["vtune"], "ct_gain_hz_per_v": gains["ct"],
        "tune_ohm": {name: ohms[name] for name in TUNE_NODES},
        "tune_gain_hz_per_v": {name: gains[name] for name in TUNE_NODES},
        "tune_ratio": {name: ratios[name] for name in TUNE_NODES},
    }
    (folder / "model_inputs.json").write_text(json.dumps(inputs, indent=2) + "\n")
    return {**phase_noise(load_inputs(folder / "model_inputs.json")), **figures}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"model: SIGNOFF_TEMP is not a number ({error})", file=sys.stderr)
        return 2
    try:
        figures = run(folder, header, netlist, kelvin)
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    emit(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
