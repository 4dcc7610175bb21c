"""Synthetic waveforms and wrdata files for the tests."""

import numpy as np

F1 = 70e9


def time_grid(stop, step=0.15e-12, seed=1):
    """Non-uniform time points from 0 to exactly stop, as a transient run gives."""
    rng = np.random.default_rng(seed)
    count = int(stop / step) + 10
    time = np.concatenate([[0.0], np.cumsum(step * (0.5 + rng.random(count)))])
    return np.append(time[time < stop], stop)


def tone(time, amplitude, frequency, phase_deg=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * time + np.radians(phase_deg))


def chirp(time, relative_step):
    # Instantaneous frequency moves by relative_step from one half-window centre to the other
    span = time[-1]
    rate = relative_step / (span / 2)
    phase = 2 * np.pi * F1 * (time + rate * (time ** 2 / 2 - span * time / 4))
    return 0.3 * np.sin(phase)


def growing(time, middle, slope=50e-12, final=0.4):
    return final / (1 + np.exp(-(time - middle) / slope)) * np.sin(2 * np.pi * F1 * time)


def enable(time, edge=100e-12, rise=20e-12):
    return 1.5 * np.clip((time - edge) / rise + 0.5, 0.0, 1.0)


def write_wrdata(path, time, columns):
    """Write columns in the layout ngspice wrdata uses with wr_vecnames and wr_singlescale."""
    names = ["time"] + list(columns)
    header = "".join(f" {name:<15}" for name in names)
    data = np.column_stack([time] + [np.broadcast_to(columns[name], time.shape) for name in columns])
    np.savetxt(path, data, fmt="% .8e", delimiter=" ", header=header, comments="")
    return path


def lo_columns(time, rfout, frequency=F1, emitter_phase_deg=180.0):
    """Columns of the lo bench around a differential oscillation at frequency."""
    return {
        "v(xlo.emit_p)": 1.0 + tone(time, 0.3, frequency),
        "v(xlo.emit_n)": 1.0 + tone(time, 0.3, frequency, emitter_phase_deg),
        "v(rfout)": rfout,
        "v(xlo.base_p)": 1.3 + tone(time, 0.25, frequency, 20.0),
        "v(xlo.base_n)": 1.3 + tone(time, 0.25, frequency, 200.0),
        "v(xlo.dbase_p)": 0.8 + tone(time, 0.35, frequency, 40.0),
        "v(xlo.dbase_n)": 0.8 + tone(time, 0.35, frequency, 220.0),
    }
