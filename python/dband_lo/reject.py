"""Fundamental rejection at 140 GHz: a Vtune search, then one measured run."""

import os
import re
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from .measure import MeasurementError  # noqa: E402
from .post import TARGET_GHZ, emit, lo_figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
LO_DECK = ROOT / "benches" / "lo.sp"
TOLERANCE_GHZ = 0.5
VTUNE_RANGE = (0.0, 1.2)
# The first run sits at the extracted tt curve's 140 GHz point, so most samples need one run,
# and the second steps from it along that curve's local slope there
START_VTUNE = 0.459
START_GAIN_GHZ_PER_V = 36.0
SEARCH_RUNS = 5  # runs after the starting points, a count and not a time
START_S = 3e-9


def deck_text(vtune, header, netlist):
    """The lo bench at another Vtune, with the run's own models and cells."""
    text = LO_DECK.read_text()
    text, found = re.subn(r"(?m)^(vtune_drive\s+\S+\s+\S+\s+)\S+", rf"\g<1>{vtune:.6f}", text)
    if found != 1:
        raise MeasurementError(f"{LO_DECK}: no single vtune_drive source to set")
    top = f".include {ROOT / 'spice' / 'dband_lo.spice'}"
    text, found = re.subn(r"(?m)^\.include\s+\S*dband_lo\.spice\s*$", lambda match: top, text)
    if found != 1:
        raise MeasurementError(f"{LO_DECK}: no single .include of dband_lo.spice")
    title, body = text.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run_deck(run, text, what):
    """Run one deck in its own folder; any ngspice error fails the bench."""
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text(text)
    with open(run / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    log_text = (run / "run.log").read_text(errors="replace")
    if done.returncode or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", log_text):
        raise MeasurementError(f"ngspice failed {what}, see {run / 'run.log'}")
    return log_text


def simulate(folder, name, vtune, header, netlist):
    run = folder / name
    run_deck(run, deck_text(vtune, header, netlist), f"at Vtune = {vtune:.4f} V")
    figures = lo_figures(run / "lo.dat", START_S)
    print(f"run {name}: Vtune {vtune:.4f} V, fout {figures['fout_ghz']:.3f} GHz", file=sys.stderr)
    return figures


def next_vtune(points):
    """Next Vtune for 140 GHz: straight-line interpolation between the nearest runs on each side
    of the target once it is bracketed, otherwise a secant step through the last two runs,
    clamped to the tuning range."""
    low, high = VTUNE_RANGE
    below = [(f, v) for v, f in points if f < TARGET_GHZ]
    above = [(f, v) for v, f in points if f > TARGET_GHZ]
    if below and above:
        (f0, v0), (f1, v1) = max(below), min(above)
    else:
        (v0, f0), (v1, f1) = points[-2:]
        if f1 == f0:
            raise MeasurementError(f"fout does not move between Vtune {v0:.3f} and {v1:.3f} V")
    guess = min(max(v1 + (TARGET_GHZ - f1) * (v1 - v0) / (f1 - f0), low), high)
    if any(abs(guess - volts) < 1e-4 for volts, _ in points):
        raise MeasurementError(f"{TARGET_GHZ} GHz lies outside the tuning range or between runs "
                               f"{1e-4} V apart (last fout {points[-1][1]:.2f} GHz at {points[-1][0]:.3f} V)")
    return guess


def within(run):
    return abs(run[1]["fout_ghz"] - TARGET_GHZ) <= TOLERANCE_GHZ


def refine(folder, header, netlist, runs, prefix, first):
    """Steps from next_vtune after the given runs (named from index first) until fout is within
    the tolerance, at most SEARCH_RUNS runs. Returns the new runs, the one within the tolerance last."""
    points = [(volts, figures["fout_ghz"]) for volts, figures in runs]
    new = []
    for index in range(first, first + SEARCH_RUNS):
        vtune = next_vtune(points)
        new.append((vtune, simulate(folder, f"{prefix}_{index}", vtune, header, netlist)))
        points.append((vtune, new[-1][1]["fout_ghz"]))
        if within(new[-1]):
            return new
    raise MeasurementError(f"search ended at {points[-1][1]:.2f} GHz after {len(runs) + len(new)} runs")


def second_start(first):
    """The second run's Vtune: one step from the first run along the tt curve's slope, in range."""
    volts, figures = first
    step = (TARGET_GHZ - figures["fout_ghz"]) / START_GAIN_GHZ_PER_V
    return min(max(volts + step, VTUNE_RANGE[0]), VTUNE_RANGE[1])


def search(folder, header, netlist, prefix="reject"):
    """A run at START_VTUNE, one step along the tt slope, then steps from next_vtune until fout is
    within the tolerance.

    Returns every run as (vtune, figures), the one within the tolerance last.
    """
    runs = [(START_VTUNE, simulate(folder, f"{prefix}_0", START_VTUNE, header, netlist))]
    if within(runs[-1]):
        return runs
    volts = second_start(runs[0])
    runs.append((volts, simulate(folder, f"{prefix}_1", volts, header, netlist)))
    if within(runs[-1]):
        return runs
    return runs + refine(folder, header, netlist, runs, prefix, len(runs))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"reject: {missing} is not set", file=sys.stderr)
        return 2
    try:
        volts, figures = search(folder, header, netlist)[-1]
    except MeasurementError as error:
        print(f"reject: {error}", file=sys.stderr)
        return 1
    print(f"140 GHz at Vtune = {volts:.4f} V", file=sys.stderr)
    emit({"h1_below_h2_db": figures["h1_below_h2_db"], "phase_deg": figures["phase_deg"], "vtune_v": volts})
    return 0


if __name__ == "__main__":
    sys.exit(main())
