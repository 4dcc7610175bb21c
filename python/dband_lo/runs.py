"""Bench decks run from a command bench with the run's own models and cells, and the step of the
140 GHz search that the reject and model benches share."""

import re
import subprocess
import sys
from pathlib import Path

from .measure import MeasurementError
from .model import spice_number
from .post import TARGET_GHZ, lo_figures

ROOT = Path(__file__).resolve().parents[2]
TOP = ROOT / "spice" / "dband_lo.spice"
LO_DECK = ROOT / "benches" / "lo.sp"
CORE_DECK = ROOT / "benches" / "core.sp"
VTUNE_SOURCE = r"(?m)^(vtune_drive\s+\S+\s+\S+\s+)(\S+)"
TOLERANCE_GHZ = 0.5
VTUNE_RANGE = (0.0, 1.2)
START_VTUNE = 0.58  # the extracted tt curve's 140 GHz point, so most samples need one run
SEARCH_RUNS = 5  # runs after the starting points, a count and not a time
START_S = 3e-9


def bench_text(deck, header, netlist):
    """A bench deck with the run's own models and cells, and the top level of this tree."""
    text = deck.read_text()
    top = f".include {TOP}"
    text, found = re.subn(r"(?m)^\.include\s+\S*dband_lo\.spice\s*$", lambda match: top, text)
    if found != 1:
        raise MeasurementError(f"{deck}: no single .include of dband_lo.spice")
    title, body = text.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def deck_text(vtune, header, netlist):
    """The lo bench at another Vtune, with the run's own models and cells."""
    text, found = re.subn(VTUNE_SOURCE, rf"\g<1>{vtune:.6f}", bench_text(LO_DECK, header, netlist))
    if found != 1:
        raise MeasurementError(f"{LO_DECK}: no single vtune_drive source to set")
    return text


def deck_vtune(text, where):
    """The DC level of a deck's vtune_drive source."""
    found = re.findall(VTUNE_SOURCE, text)
    if len(found) != 1:
        raise MeasurementError(f"{where}: no single vtune_drive source to read")
    return spice_number(found[0][1])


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
