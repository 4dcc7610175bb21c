"""Post-processing of the lo, tune, startup, vce, core and doubler benches."""

import argparse
import os
import sys
from pathlib import Path

# One BLAS thread, because the command runs beside the simulations on shared cores
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from .model import local_slope, span_average  # noqa: E402
from .measure import (  # noqa: E402
    MeasurementError,
    check_drift,
    check_phase,
    common_mode_share,
    edge_time,
    final_frequency,
    frequency,
    harmonic_amplitude,
    harmonic_power_dbm,
    phase_deg,
    read_wrdata,
    settling_time,
    span_minimum,
    edge_values,
    gate_oxide,
    settled_extreme,
    worst,
)

# The benches name the LO instance xlo, so its inner nets carry that prefix
LO_PROBES = {"emit_p": "v(xlo.emit_p)", "emit_n": "v(xlo.emit_n)", "rfout": "v(rfout)", "base_p": "v(xlo.base_p)",
             "base_n": "v(xlo.base_n)", "dbase_p": "v(xlo.dbase_p)", "dbase_n": "v(xlo.dbase_n)"}
# The doubler bench drives the doubler alone, so its nets are at the top level
DOUBLER_PROBES = {"base_p": "v(base_p)", "base_n": "v(base_n)", "rfout": "v(rfout)"}
# The core bench has no LO instance, so its nets are at the top
CORE_PROBES = {net: f"v({net})" for net in LO_PROBES}
# A case named cm_* or dm_* is read off the copy of the LO that took the common-mode or the
# differential kick in the modes bench, with that copy's own enable.
STARTUP_COPIES = {"cm": ("xlo_cm", "en_cm"), "dm": ("xlo_dm", "en_dm")}


def startup_probes(case):
    copy, enable = STARTUP_COPIES.get(case.split("_")[0], ("xlo", "en"))
    return {"emit_p": f"v({copy}.emit_p)", "emit_n": f"v({copy}.emit_n)", "en": f"v({enable})"}


# Gate, drain, source and bulk of every MOS device in the LO, as the vce bench writes them.
# The drawn core and doubler keep these net names in their extracted netlists. vss is ground.
GROUND = "0"
MOS_TERMINALS = {
    "xcore.MI1": ("v(en)", "v(xlo.xcore.en_b)", "v(vcc)", "v(vcc)"),
    "xcore.MI2": ("v(en)", "v(xlo.xcore.en_b)", GROUND, GROUND),
    "xcore.MS": ("v(xlo.xcore.en_b)", "v(xlo.xcore.feed)", "v(vcc)", "v(vcc)"),
    "xcore.MPD": ("v(xlo.xcore.en_b)", "v(xlo.xcore.feed)", GROUND, GROUND),
    "xcore.MB": ("v(xlo.xcore.diode)", "v(xlo.xcore.diode)", "v(xlo.ct)", "v(xlo.ct)"),
    "xcore.MVH1": ("v(xlo.base_p)", "v(xlo.xcore.tune_lo_p)", "v(xlo.xcore.tune_lo_p)", "v(xlo.xcore.tune_hi_p)"),
    "xcore.MVL1": ("v(xlo.base_p)", "v(xlo.xcore.tune_lo_p)", "v(xlo.xcore.tune_lo_p)", "v(xlo.xcore.tune_lo_p)"),
    "xcore.MVH2": ("v(xlo.base_n)", "v(xlo.xcore.tune_lo_n)", "v(xlo.xcore.tune_lo_n)", "v(xlo.xcore.tune_hi_n)"),
    "xcore.MVL2": ("v(xlo.base_n)", "v(xlo.xcore.tune_lo_n)", "v(xlo.xcore.tune_lo_n)", "v(xlo.xcore.tune_lo_n)"),
    "xtail.MP1": ("v(en)", "v(xlo.xtail.en_b)", "v(vcc)", "v(vcc)"),
    "xtail.MN1": ("v(en)", "v(xlo.xtail.en_b)", GROUND, GROUND),
    "xtail.MN2": ("v(xlo.xtail.en_b)", "v(iref)", GROUND, GROUND),
    "xdoubler.M1": ("v(en)", "v(xlo.xdoubler.en_b)", GROUND, GROUND),
    "xdoubler.M2": ("v(en)", "v(xlo.xdoubler.en_b)", "v(vcc)", "v(vcc)"),
    "xdoubler.M3": ("v(xlo.xdoubler.en_b)", "v(xlo.xdoubler.feed)", "v(vcc)", "v(vcc)"),
    "xout.M1": ("v(en)", "v(xlo.xout.stand)", GROUND, GROUND),
}
TAIL_COLUMNS = ("tail_vce_p", "tail_vce_n", "tail_vbc_p", "tail_vbc_n")
# The tail trough still rises by a few mV after start-up at slow_cold, as the base level
# settles, so the halves of the window may differ by this much and no more
SETTLED_TOLERANCE_V = 0.01
ENABLE_FRACTION = 0.1

DRIFT_LIMIT = 1e-3
DRIVE_TOLERANCE = 0.01
PHASE_TOLERANCE_DEG = 5.0
SPAN_GHZ = (134.0, 146.0)
TARGET_GHZ = 140.0
FINAL_PERIODS = 20


def read_probes(path, probes):
    """The probed columns of a wrdata file, keyed by net name."""
    wave = read_wrdata(path, list(probes.values()))
    return {"time": wave["time"], **{net: wave[column.lower()] for net, column in probes.items()}}


def lo_figures(path, start, probes=LO_PROBES):
    """Figures of one oscillating run, after its drift and phase checks."""
    wave = read_probes(path, probes)
    time = wave["time"]
    emit_p, emit_n = wave["emit_p"], wave["emit_n"]
    emitters = emit_p - emit_n

    f1 = frequency(time, emitters, start)
    check_drift(time, emitters, start, limit=DRIFT_LIMIT)
    phase = check_phase(phase_deg(time, emit_p, emit_n, f1, start), 180.0, PHASE_TOLERANCE_DEG)

    def half_swing(plus, minus):
        return harmonic_amplitude(time, wave[plus] - wave[minus], f1, 1, start) / 2

    rfout = wave["rfout"]
    p1 = harmonic_power_dbm(time, rfout, f1, 1, start)
    p2 = harmonic_power_dbm(time, rfout, f1, 2, start)
    return {
        "f1_ghz": f1 / 1e9,
        "fout_ghz": 2 * f1 / 1e9,
        "p2_dbm": p2,
        "p1_dbm": p1,
        "h1_below_h2_db": p2 - p1,
        "phase_deg": phase,
        "vb_v": half_swing("base_p", "base_n"),
        "ve_v": half_swing("emit_p", "emit_n"),
        "vdrive_v": half_swing("dbase_p", "dbase_n"),
    }


def drive_share(path, start):
    """The common-mode share of the doubler's drive in one LO run, as a complex Vc/Vd."""
    wave = read_probes(path, LO_PROBES)
    time = wave["time"]
    fundamental = frequency(time, wave["emit_p"] - wave["emit_n"], start)
    return common_mode_share(time, wave["dbase_p"], wave["dbase_n"], fundamental, start)


def check_doubled(p1, p2):
    if p1 >= p2:
        raise MeasurementError(
            f"the output fundamental ({p1:.2f} dBm) is not below the second harmonic "
            f"({p2:.2f} dBm) and rfout does not carry the doubled tone")


def run_lo(folder, args):
    figures = lo_figures(folder / "lo.dat", args.start)
    check_doubled(figures["p1_dbm"], figures["p2_dbm"])
    return figures


def run_doubler(folder, args):
    wave = read_probes(folder / "doubler.dat", DOUBLER_PROBES)
    time = wave["time"]
    base_p, base_n = wave["base_p"], wave["base_n"]
    bases = base_p - base_n

    f1 = frequency(time, bases, args.start)
    phase = check_phase(phase_deg(time, base_p, base_n, f1, args.start), 180.0, PHASE_TOLERANCE_DEG)
    drive = harmonic_amplitude(time, bases, f1, 1, args.start) / 2
    if abs(drive / args.drive - 1) > DRIVE_TOLERANCE:
        raise MeasurementError(
            f"each base swings {drive:.4f} V peak, not the {args.drive:g} V that the row is defined at "
            f"(tolerance {100 * DRIVE_TOLERANCE:g}%)")

    rfout = wave["rfout"]
    p1 = harmonic_power_dbm(time, rfout, f1, 1, args.start)
    p2 = harmonic_power_dbm(time, rfout, f1, 2, args.start)
    check_doubled(p1, p2)
    return {"p2_dbm": p2, "p1_dbm": p1, "vdrive_v": drive, "phase_deg": phase}


def run_core(folder, args):
    # The doubler is only the core's load here, so its output is printed but not judged
    return lo_figures(folder / "core.dat", args.start, CORE_PROBES)


def run_tune(folder, args):
    points = []
    for index in range(args.points):
        path = folder / f"tune_{index}.dat"
        try:
            points.append(lo_figures(path, args.start))
        except MeasurementError as error:
            raise MeasurementError(f"{path.name}: {error}") from None

    fout = [point["fout_ghz"] for point in points]
    p2 = [point["p2_dbm"] for point in points]
    for index, point in enumerate(points):
        summary = (f"fout {point['fout_ghz']:.3f} GHz, p2 {point['p2_dbm']:.2f} dBm, "
                   f"base {point['vb_v']:.3f} V, doubler base {point['vdrive_v']:.3f} V")
        print(f"tune point {index}: {summary}", file=sys.stderr)

    # A failed post voids every figure it printed, so a figure that cannot be measured is left
    # out with its reason, and its row then fails as not measured while the span rows keep theirs
    figures = {"fout_min_ghz": min(fout), "fout_max_ghz": max(fout)}
    for name, measure in (("p2_min_dbm", lambda: {"p2_min_dbm": span_minimum(fout, p2, *SPAN_GHZ)}),
                          ("band-edge power", lambda: band_edge_power(fout, p2)),
                          ("tuning gain", lambda: tuning_gain(fout, args.step))):
        try:
            figures.update(measure())
        except MeasurementError as error:
            print(f"tune: no {name}: {error}", file=sys.stderr)
    return figures


def band_edge_power(fout, p2):
    """Second-harmonic power where the tuning curve passes each band edge (the lower if twice)."""
    figures = {}
    for name, edge in zip(("low", "high"), SPAN_GHZ):
        found = edge_values(fout, p2, edge)
        if not found:
            raise MeasurementError(f"the tuning curve never passes {edge:g} GHz")
        figures[f"p2_{name}_edge_dbm"] = min(found)
    return figures


def tuning_gain(fout, step):
    """Local K where the curve passes 140 GHz, against the average over the whole Vtune range."""
    points = [(index * step, ghz) for index, ghz in enumerate(fout)]
    local = local_slope(points, TARGET_GHZ)
    average = span_average(points)
    return {"k_140_ghz_per_v": local, "k_average_ghz_per_v": average, "k_140_over_average": local / average}


def run_startup(folder, args):
    cases = [case for case in args.cases.split(",") if case]
    if not cases:
        raise MeasurementError("no start-up cases given")

    settling = {}
    for case in cases:
        path = folder / f"startup_{case}.dat"
        try:
            settling[case], phase = startup_case(path, startup_probes(case))
        except MeasurementError as error:
            raise MeasurementError(f"case {case}: {error}") from None
        print(f"start-up case {case}: t90 {settling[case] * 1e9:.4f} ns, emitter phase {phase:.2f} deg",
              file=sys.stderr)

    case, t90 = worst(settling, largest=True)
    print(f"slowest start-up case: {case}", file=sys.stderr)
    return {"t90_ns": t90 * 1e9}


def startup_case(path, probes):
    wave = read_probes(path, probes)
    time = wave["time"]
    emit_p, emit_n = wave["emit_p"], wave["emit_n"]
    emitters = emit_p - emit_n

    enable = edge_time(time, wave["en"], 0.5)
    f1 = final_frequency(time, emitters, FINAL_PERIODS)
    t90 = settling_time(time, emitters, enable, f1, 0.9, FINAL_PERIODS)

    tail = time[-1] - FINAL_PERIODS / f1
    phase = check_phase(phase_deg(time, emit_p, emit_n, f1, tail), 180.0, PHASE_TOLERANCE_DEG)
    return t90, phase


def run_vce(folder, args):
    cases = [case for case in args.cases.split(",") if case]
    if not cases:
        raise MeasurementError("no vce cases given")

    nets = sorted({net for terminals in MOS_TERMINALS.values() for net in terminals if net != GROUND})
    columns = list(TAIL_COLUMNS) + ["v(xlo.emit_p)", "v(xlo.emit_n)"] + nets
    waves = {}
    for case in cases:
        try:
            waves[case] = read_wrdata(folder / f"vce_{case}.dat", columns)
        except MeasurementError as error:
            raise MeasurementError(f"case {case}: {error}") from None

    # A figure that cannot be measured is left out with its reason, and its row fails as not
    # measured, while the other group keeps its figures
    figures = {}
    for name, measure in (("tail headroom", lambda: tail_headroom(waves, args.start)),
                          ("gate oxide", lambda: mos_oxide(waves))):
        try:
            figures.update(measure())
        except MeasurementError as error:
            print(f"vce: no {name}: {error}", file=sys.stderr)
    return figures


def tail_headroom(waves, start):
    """Lowest collector-emitter and highest forward base-collector voltage of the tail units."""
    troughs, peaks = {}, {}
    for case, wave in waves.items():
        time = wave["time"]
        emit_p, emit_n = wave["v(xlo.emit_p)"], wave["v(xlo.emit_n)"]
        try:
            fundamental = frequency(time, emit_p - emit_n, start)
            phase = check_phase(phase_deg(time, emit_p, emit_n, fundamental, start), 180.0, PHASE_TOLERANCE_DEG)
            vce = np.minimum(wave["tail_vce_p"], wave["tail_vce_n"])
            vbc = np.maximum(wave["tail_vbc_p"], wave["tail_vbc_n"])
            troughs[case] = settled_extreme(time, vce, start, tolerance=SETTLED_TOLERANCE_V)
            peaks[case] = settled_extreme(time, vbc, start, largest=True, tolerance=SETTLED_TOLERANCE_V)
        except MeasurementError as error:
            raise MeasurementError(f"case {case}: {error}") from None
        print(f"vce case {case}: tail vce min {troughs[case]:.4f} V, tail vbc max {peaks[case]:.4f} V, "
              f"f1 {fundamental / 1e9:.2f} GHz, emitter phase {phase:.2f} deg", file=sys.stderr)

    low_case, low = worst(troughs, largest=False)
    high_case, high = worst(peaks, largest=True)
    print(f"lowest tail vce: case {low_case}; highest tail vbc: case {high_case}", file=sys.stderr)
    return {"tail_vce_min_v": low, "tail_vbc_max_v": high}


def mos_oxide(waves):
    """Largest gate-oxide voltage of every MOS device over every case, disabled and enabled.

    A case counts as disabled until en first reaches a tenth of its swing.
    """
    found = {}
    for case, wave in waves.items():
        time = wave["time"]
        try:
            enable = edge_time(time, wave["v(en)"], ENABLE_FRACTION)
        except MeasurementError as error:
            raise MeasurementError(f"case {case}: {error}") from None
        disabled = time < enable
        for device, terminals in MOS_TERMINALS.items():
            oxide = gate_oxide(*(0.0 if net == GROUND else wave[net] for net in terminals))
            for state, inside in (("disabled", disabled), ("enabled", ~disabled)):
                if np.any(inside):
                    index = int(np.argmax(np.where(inside, oxide, -np.inf)))
                    found[(device, case, state)] = (float(oxide[index]), float(time[index]))

    by_device = {}
    for (device, case, state), (value, when) in found.items():
        if device not in by_device or value > by_device[device][0]:
            by_device[device] = (value, when, case, state)
    for device, (value, when, case, state) in by_device.items():
        print(f"gate oxide {device}: {value:.4f} V at {when * 1e12:.1f} ps (case {case}, {state})", file=sys.stderr)

    disabled = {f"{device} (case {case})": value for (device, case, state), (value, _) in found.items()
                if state == "disabled"}
    if disabled:
        name, value = worst(disabled, largest=True)
        print(f"largest gate oxide while disabled: {value:.4f} V, {name}", file=sys.stderr)
    named = {f"{device} (case {case}, {state})": value for (device, case, state), (value, _) in found.items()}
    name, value = worst(named, largest=True)
    print(f"largest gate oxide: {value:.4f} V, {name}", file=sys.stderr)
    return {"mos_vox_max_v": value}


def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def main(argv=None):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", type=Path, default=None,
                        help="folder holding the waveform files (default: $SIGNOFF_DIR)")
    parser = argparse.ArgumentParser(prog="python3 -m dband_lo.post", description=__doc__)
    benches = parser.add_subparsers(dest="bench", required=True)

    lo = benches.add_parser("lo", parents=[common], help="one oscillating run")
    lo.add_argument("--start", type=float, required=True, help="start of the measurement window, seconds")
    lo.set_defaults(run=run_lo)

    tune = benches.add_parser("tune", parents=[common], help="the Vtune sweep")
    tune.add_argument("--start", type=float, required=True, help="start of the measurement window, seconds")
    tune.add_argument("--points", type=int, default=7, help="number of tune_N.dat files (default 7)")
    tune.add_argument("--step", type=float, default=0.2, help="Vtune step between the files, volts (default 0.2)")
    tune.set_defaults(run=run_tune)

    core = benches.add_parser("core", parents=[common], help="the drawn core with its tank, tail and doubler load")
    core.add_argument("--start", type=float, required=True, help="start of the measurement window, seconds")
    core.set_defaults(run=run_core)

    startup = benches.add_parser("startup", parents=[common], help="start-up from the enable edge")
    startup.add_argument("--cases", required=True, help="comma-separated case names, as in startup_CASE.dat")
    startup.set_defaults(run=run_startup)

    vce = benches.add_parser("vce", parents=[common], help="tail headroom and every gate oxide, from en and vcc")
    vce.add_argument("--start", type=float, required=True, help="start of the settled window, seconds")
    vce.add_argument("--cases", required=True, help="comma-separated case names, as in vce_CASE.dat")
    vce.set_defaults(run=run_vce)

    doubler = benches.add_parser("doubler", parents=[common], help="the doubler alone at a set base drive")
    doubler.add_argument("--start", type=float, required=True, help="start of the measurement window, seconds")
    doubler.add_argument("--drive", type=float, required=True, help="peak fundamental at each base, volts")
    doubler.set_defaults(run=run_doubler)

    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{args.bench}: set SIGNOFF_DIR or pass --dir", file=sys.stderr)
        return 2

    try:
        figures = args.run(Path(folder), args)
    except MeasurementError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    emit(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
