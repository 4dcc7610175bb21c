"""Tuning curves and output power across the band at three corners, from the tune logs of a signoff run."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["slow_cold", "tt", "fast_hot"]
POINT = re.compile(r"tune point (\d+): fout ([-\d.]+) GHz, p2 ([-\d.]+) dBm")
VTUNE_STEP = 0.2


def read_points(log):
    points = [(int(index) * VTUNE_STEP, float(fout), float(p2)) for index, fout, p2 in POINT.findall(log.read_text())]
    if len(points) != 7:
        raise SystemExit(f"{log}: found {len(points)} tune points, expected 7")
    return zip(*points)


def main(run=Path("build/signoff/dband_lo/spec/tune"), out=Path("doc/plots/tuning.png"),
         power_out=Path("doc/plots/power.png")):
    curves = {corner: list(read_points(run / corner / "post.log")) for corner in CORNERS}
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 5), dpi=100)
    for corner, (vtune, fout, p2) in curves.items():
        top.plot(vtune, fout, marker="o", label=corner)
        bottom.plot(vtune, p2, marker="o", label=corner)

    top.axhspan(134, 146, color="0.9", label="134 to 146 GHz")
    top.set_ylabel("fout (GHz)")
    top.legend(fontsize=8)
    bottom.axhline(-10, color="0.5", linestyle="--")
    bottom.set_ylabel("P2 into 50 ohm (dBm)")
    bottom.set_xlabel("Vtune (V)")
    figure.suptitle("dband_lo tuning, core and doubler extracted", fontsize=10)
    figure.tight_layout()
    figure.savefig(out)

    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    for corner, (_, fout, p2) in curves.items():
        axes.plot(fout, p2, marker="o", label=corner)
    axes.axvspan(134, 146, color="0.9", label="134 to 146 GHz")
    axes.axhline(-10, color="0.5", linestyle="--")
    axes.set_xlabel("fout (GHz)")
    axes.set_ylabel("P2 into 50 ohm (dBm)")
    axes.legend(fontsize=8)
    axes.set_title("output power across the band, core and doubler extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(power_out)


if __name__ == "__main__":
    main(*map(Path, sys.argv[1:]))
