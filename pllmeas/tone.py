"""Complex amplitude of one known frequency in a sampled waveform."""

import numpy as np

from pllmeas import MeasurementError
from pllmeas.checks import number, positive, waveform

# samples a period on the uniform grid the record is interpolated onto
GRID = 64
SHORTEST = 0.5


def tone(t, values, frequency, start=None, stop=None, ramp=True):
    """Peak amplitude and phase of `frequency` in values(t), as A with values ~ Re(A exp(j 2 pi f t)).

    The record is interpolated onto a uniform grid over [start, stop] and fitted by least squares with a
    constant and, when ramp is set, a straight line, so a settling drift does not leak into the tone. The
    window must hold at least half a period.
    """
    t, values = waveform(t, values, "values")
    frequency = positive("frequency", frequency)
    start = float(t[0]) if start is None else number("start", start)
    stop = float(t[-1]) if stop is None else number("stop", stop)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is not inside the record "
                               f"{t[0]:.4g} to {t[-1]:.4g} s")
    periods = (stop - start) * frequency
    if periods < SHORTEST:
        raise MeasurementError(f"window holds {periods:.3f} periods, fewer than {SHORTEST}")

    # cell midpoints, so a whole number of periods weights every phase alike
    count = max(int(np.ceil(periods * GRID)), 4 * GRID)
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    sampled = np.interp(grid, t, values)
    phase = 2 * np.pi * frequency * grid
    columns = [np.cos(phase), np.sin(phase), np.ones_like(grid)]
    if ramp:
        columns.append((grid - grid.mean()) / (stop - start))
    basis = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(basis, sampled, rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError("the tone, offset and drift cannot be told apart in this window")
    return complex(solution[0], -solution[1])
