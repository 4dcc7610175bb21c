"""Output spectrum and start-up envelope for the datasheet, from the waveforms of a signoff run.

python3 doc/plots/waves.py LO_DAT STARTUP_DAT
  LO_DAT       lo.dat of a whole-LO run (for example build/signoff/dband_lo/spec/lo/tt/lo.dat)
  STARTUP_DAT  startup_vt0.dat of the startup bench (for example .../spec/startup/slow_cold/startup_vt0.dat)
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from dband_lo.measure import edge_time, envelope, final_frequency, frequency, power_dbm, read_wrdata  # noqa: E402

SETTLED_S = 3e-9


def spectrum(lo_dat, out):
    wave = read_wrdata(lo_dat, ["v(xlo.emit_p)", "v(xlo.emit_n)", "v(rfout)"])
    time, rfout = wave["time"], wave["v(rfout)"]
    f1 = frequency(time, wave["v(xlo.emit_p)"] - wave["v(xlo.emit_n)"], SETTLED_S)

    # a whole number of fundamental periods on a uniform grid, Hann window
    periods = int((time[-1] - SETTLED_S) * f1)
    grid = np.linspace(SETTLED_S, SETTLED_S + periods / f1, periods * 64, endpoint=False)
    samples = np.interp(grid, time, rfout)
    window = np.hanning(len(samples))
    amplitudes = 2 * np.abs(np.fft.rfft(samples * window)) / window.sum()
    freqs = np.fft.rfftfreq(len(samples), grid[1] - grid[0])
    power = [power_dbm(amplitude) for amplitude in np.maximum(amplitudes, 1e-9)]

    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.plot(freqs / 1e9, power, linewidth=0.8)
    axes.set_xlim(0, 5 * f1 / 1e9)
    axes.set_ylim(-90, 10)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("power into 50 ohm (dBm)")
    axes.set_title("rfout spectrum, tt, Vtune = 0.6 V, Hann window", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def startup(startup_dat, out):
    wave = read_wrdata(startup_dat, ["v(xlo.emit_p)", "v(xlo.emit_n)", "v(en)"])
    time = wave["time"]
    emitters = wave["v(xlo.emit_p)"] - wave["v(xlo.emit_n)"]
    enable = edge_time(time, wave["v(en)"], 0.5)
    f1 = final_frequency(time, emitters)
    centres, amplitudes = envelope(time, emitters, f1, enable)

    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.plot((time - enable) * 1e9, emitters, linewidth=0.3, color="0.6", label="emit_p - emit_n")
    axes.plot((centres - enable) * 1e9, amplitudes, color="C0", label="envelope")
    axes.axhline(0.9 * np.mean(amplitudes[-20:]), color="C1", linestyle="--", label="90% of final")
    axes.set_xlim(0, (time[-1] - enable) * 1e9)
    axes.set_xlabel("time from en (ns)")
    axes.set_ylabel("volts")
    axes.legend(fontsize=7, loc="lower right")
    axes.set_title("start-up from en, slow_cold, Vtune = 0", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def main(lo_dat, startup_dat, folder=Path("doc/plots")):
    spectrum(Path(lo_dat), folder / "spectrum.png")
    startup(Path(startup_dat), folder / "startup.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
