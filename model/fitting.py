"""Curve, pole and delay fits for the model's parameters."""

import math

import numpy as np

from slif import crossings


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 4:
        raise ValueError(f"{name} needs at least four points")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a non-finite value at point {int(np.argmin(np.isfinite(values)))}")
    return values


def saturate(u, knee):
    """The degenerated-pair limiter of the model: slope 1 at zero, limits at +/-1."""
    u = np.asarray(u, dtype=float)
    return u / (1.0 + np.abs(u) ** knee) ** (1.0 / knee)


def limiter(x, gain, linear_range, knee, offset=0.0):
    """gain x linear_range x saturate((x - offset) / linear_range, knee)."""
    return gain * linear_range * saturate((np.asarray(x, dtype=float) - offset) / linear_range, knee)


def least_squares(residual, start, scale=None, iterations=200):
    """Levenberg-Marquardt on residual(p), with a forward-difference Jacobian.

    scale gives each parameter's typical size, for the difference step.
    Returns the parameters and the final RMS residual.
    """
    p = np.array(start, dtype=float)
    scale = np.abs(p) + 1e-12 if scale is None else np.asarray(scale, dtype=float)
    r = residual(p)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        # forward-difference Jacobian
        jacobian = np.empty((r.size, p.size))
        for i in range(p.size):
            step = 1e-6 * scale[i]
            shifted = p.copy()
            shifted[i] += step
            jacobian[:, i] = (residual(shifted) - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r

        # damped step, shrunk until the cost falls
        improved = False
        while damping < 1e12:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = p + step
            trial_r = residual(trial)
            trial_cost = float(trial_r @ trial_r)
            if np.isfinite(trial_cost) and trial_cost < cost:
                improved = True
                break
            damping *= 10
        if not improved:
            break
        converged = cost - trial_cost < 1e-12 * cost
        p, r, cost = trial, trial_r, trial_cost
        damping = max(damping / 10, 1e-9)
        if converged:
            break
    return p, math.sqrt(cost / r.size)


def fit_limiter(x, y, window=None, knee=2.5):
    """Fit gain, linear range, knee and input offset of a limiter to y(x).

    window keeps the points within that distance of the crossing. Returns a dict with the
    four parameters and the RMS error.
    """
    x = _finite("x", x)
    y = _finite("y", y)
    if x.size != y.size:
        raise ValueError(f"x has {x.size} points but y has {y.size}")
    if np.ptp(y) <= 0:
        raise ValueError("y is flat, so it has no crossing")

    # start from the crossing and the slope there
    order = np.argsort(x)
    x, y = x[order], y[order]
    signs = np.flatnonzero(np.diff(np.sign(y)) != 0)
    if signs.size == 0:
        raise ValueError("y never changes sign, so it has no crossing")
    i = signs[np.argmin(np.abs(x[signs] - x[signs].mean()))]
    crossing = x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i])
    if window is not None:
        keep = np.abs(x - crossing) <= window
        x, y = x[keep], y[keep]
        if x.size < 8:
            raise ValueError(f"only {x.size} points lie within {window} of the crossing")
    slope = (y[i + 1] - y[i]) / (x[i + 1] - x[i]) if window is None else np.polyfit(
        x[np.abs(x - crossing) < 0.2 * window], y[np.abs(x - crossing) < 0.2 * window], 1)[0]
    limit = 0.5 * np.ptp(y)
    start = [slope, limit / abs(slope), knee, crossing]

    def residual(p):
        gain, linear_range, shape, offset = p
        if linear_range <= 0 or shape <= 0.5:
            return np.full(x.size, 1e3)
        return limiter(x, gain, linear_range, shape, offset) - y

    p, rms = least_squares(residual, start, scale=[abs(slope), start[1], 1.0, start[1]])
    return {"gain": p[0], "range": p[1], "knee": p[2], "offset": p[3], "rms": rms}


def harmonics(time, values, frequency, count):
    """Complex amplitudes of harmonics 1 to count over the last whole period of a record.

    The record is resampled at 512 points a period.
    """
    time = _finite("time", time)
    values = _finite("values", values)
    if values.size != time.size:
        raise ValueError(f"time has {time.size} points but values has {values.size}")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not ascending")
    period = 1.0 / frequency
    if time[-1] - time[0] < period:
        raise ValueError(f"the record spans {time[-1] - time[0]:.3g} s, less than a period of {period:.3g} s")
    points = 512
    grid = time[-1] - period + period * np.arange(points) / points
    spectrum = np.fft.rfft(np.interp(grid, time, values)) / points * 2
    # refer the phases to time zero
    k = np.arange(1, count + 1)
    return spectrum[k] * np.exp(-2j * np.pi * k * (time[-1] - period) / period)


def pole_delay_response(frequency, pole_hz, delay_s):
    frequency = np.asarray(frequency, dtype=float)
    pole = np.inf if pole_hz <= 0 else pole_hz
    return np.exp(-2j * np.pi * frequency * delay_s) / (1 + 1j * frequency / pole)


def fit_pole_delay(frequency, output, drive, pole_hz=None, delay=True, max_delay=1e-9):
    """Fit a pole and a delay to output = H(f) x drive at the given frequencies.

    output and drive are complex amplitudes, one row a block for several blocks, and each
    harmonic weighs by the drive's power. pole_hz None fits one pole shared by every row, a
    number fixes it (0 for none). Each row gets its own delay, or none with delay False.
    Returns the pole, the delays and the error left, relative to the output.
    """
    frequency = np.asarray(frequency, dtype=float)
    output = np.atleast_2d(np.asarray(output, dtype=complex))
    drive = np.atleast_2d(np.asarray(drive, dtype=complex))
    if output.shape != drive.shape or output.shape[-1] != frequency.size or frequency.size < 1:
        raise ValueError("output and drive need one amplitude for every frequency")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(drive))):
        raise ValueError("the amplitudes hold a non-finite value")
    if np.any(np.sum(np.abs(drive) ** 2, axis=-1) <= 0):
        raise ValueError("a drive is zero at every frequency")

    def error(poles, delays):
        # cost[row, pole, delay]
        shift = np.exp(-2j * np.pi * delays[None, None, :, None] * frequency)
        lag = 1.0 / (1.0 + 1j * frequency / np.where(poles > 0, poles, np.inf)[None, :, None, None])
        model = shift * lag * drive[:, None, None, :]
        return np.sum(np.abs(output[:, None, None, :] - model) ** 2, axis=-1)

    # search a grid, then refine around the best point twice
    delays = np.linspace(-0.2 * max_delay, max_delay, 241) if delay else np.array([0.0])
    poles = np.geomspace(0.1e9, 50e9, 121) if pole_hz is None else np.array([float(pole_hz)])
    for _ in range(3):
        cost = error(poles, delays)
        best = cost.min(axis=2).sum(axis=0)
        pole = poles[np.argmin(best)]
        chosen = np.argmin(cost[:, np.argmin(best), :], axis=1)
        row_delays = delays[chosen]
        if delay:
            span = delays[1] - delays[0]
            delays = np.linspace(row_delays.min() - 2 * span, row_delays.max() + 2 * span,
                                 41 + int((row_delays.max() - row_delays.min()) / span * 10))
        if pole_hz is None:
            ratio = poles[1] / poles[0]
            poles = np.geomspace(pole / ratio ** 2, pole * ratio ** 2, 41)
    final = np.array([error(np.array([pole]), np.array([d]))[row, 0, 0] for row, d in enumerate(row_delays)])
    left = math.sqrt(final.sum() / np.sum(np.abs(output) ** 2))
    return float(pole), [float(d) for d in row_delays], left


def balance_point(x, master, signal):
    """Values of signal where a saturating master output crosses zero, one a crossing.

    Between the two sweep points around a crossing the master is taken as M tanh(...) of
    signal, with M its largest magnitude over the sweep, so atanh(master / M) is interpolated
    linearly. Where both points are within 1 % of M the midpoint is taken.
    """
    x = _finite("x", x)
    master = _finite("master", master)
    signal = _finite("signal", signal)
    if not (x.size == master.size == signal.size):
        raise ValueError("x, master and signal need the same length")
    limit = np.max(np.abs(master))
    if limit <= 0:
        raise ValueError("the master output is zero everywhere")
    points = np.flatnonzero(np.sign(master[:-1]) * np.sign(master[1:]) < 0)
    if points.size == 0:
        raise ValueError("the master output never crosses zero")
    values = []
    for i in points:
        low, high = master[i] / limit, master[i + 1] / limit
        if min(abs(low), abs(high)) > 0.99:
            values.append(0.5 * (signal[i] + signal[i + 1]))
            continue
        a, b = np.arctanh(np.clip([low, high], -0.999999, 0.999999))
        values.append(signal[i] + (signal[i + 1] - signal[i]) * a / (a - b))
    return np.array(values)


def crossing_lags(time, leading, lagging, direction="both", within=1e-9):
    """Times by which the zero crossings of lagging follow those of leading, one a crossing.

    Each crossing of leading in the given direction pairs with the next crossing of lagging in
    the same direction, if it comes within the given time.
    """
    time = _finite("time", time)
    leading = _finite("leading", leading)
    lagging = _finite("lagging", lagging)
    first = crossings(time, leading, direction)
    second = crossings(time, lagging, direction)
    if first.size == 0 or second.size == 0:
        raise ValueError("a signal has no zero crossing")
    lags = []
    for t in first:
        later = second[second > t]
        if later.size and later[0] - t < within:
            lags.append(later[0] - t)
    if not lags:
        raise ValueError("no crossing of the lagging signal follows one of the leading signal")
    return np.array(lags)


def crossing_lag(time, leading, lagging, direction="both"):
    """Mean time by which the zero crossings of lagging follow those of leading."""
    return float(np.mean(crossing_lags(time, leading, lagging, direction)))


def lowpass(time, values, pole_hz):
    """values through one pole, on a uniform time grid, starting settled at the first value."""
    time = _finite("time", time)
    values = _finite("values", values)
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise ValueError("the time grid is not uniform")
    if pole_hz <= 0:
        return values.copy()
    decay = math.exp(-2 * math.pi * pole_hz * step.mean())
    out = np.empty_like(values)
    state = values[0]
    for i, value in enumerate(values):
        state = decay * state + (1 - decay) * value
        out[i] = state
    return out
