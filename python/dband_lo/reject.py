"""Fundamental rejection at 140 GHz: a Vtune search, then one measured run."""

import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from .measure import MeasurementError  # noqa: E402
from .post import TARGET_GHZ, emit  # noqa: E402
from .runs import SEARCH_RUNS, START_VTUNE, VTUNE_RANGE, next_vtune, simulate, within  # noqa: E402

# The second run steps from START_VTUNE along the extracted tt curve's local slope there
START_GAIN_GHZ_PER_V = 24.0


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
