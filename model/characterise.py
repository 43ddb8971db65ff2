"""Model parameters from the block simulations."""

import numpy as np

from slif import crossings

from model import fitting, parameters
from model.decks import FOLDERS, QUADS

FINE = [f"{j}" for j in range(16)]
COARSE = ["24", "40", "w", "lo", "hi"]
COMPARATORS = FINE + COARSE


def ladder_taps(table):
    """The 17 ladder taps t0 (REFT) to t16 as columns of an array."""
    return np.column_stack([table["reft_tap"], *[table[f"lt{tap}"] for tap in range(1, 17)]])


def tap_levels(table):
    """t(15 - k) - t(k) of every stage k, the input at which its quad balances."""
    taps = ladder_taps(table)
    return np.column_stack([taps[:, 15 - k] - taps[:, k] for k in range(16)])


def coupling(load_ratio):
    """Driver-node differentials from the folders' open-circuit outputs, as slif_ring solves them."""
    system = np.eye(4) * (1 + 2 * load_ratio)
    for row in range(3):
        system[row, row + 1] = system[row + 1, row] = -load_ratio
    system[0, 3] = system[3, 0] = load_ratio
    return np.linalg.inv(system)


def folder_outputs(stages, gain, linear_range, knee, dummy):
    """Open-circuit outputs of the four folders for stage outputs stages[:, k]."""
    outputs = []
    for m in range(4):
        pairs = [fitting.saturate(stages[:, 4 * i + m] / linear_range[m], knee[m]) for i in range(4)]
        outputs.append(gain[m] * linear_range[m] * (pairs[0] - pairs[1] + pairs[2] - pairs[3] - dummy[m]))
    return np.column_stack(outputs)


def interpolate(drivers):
    """Comparator inputs from the driver-node differentials of FA..FD, as slif_ring forms them."""
    extended = np.column_stack([drivers, -drivers[:, 0]])
    fine = np.column_stack([(1 - (i % 4) / 4) * extended[:, i // 4] + (i % 4) / 4 * extended[:, i // 4 + 1]
                            for i in range(16)])
    return np.column_stack([-fine[:, 15], fine[:, :15]])


def static(dc, resistors):
    """Every static parameter from the DC sweep of the front end and the resistor check."""
    params = parameters.nominal()
    report = {}
    vd = dc["v-sweep"]
    vb = dc["vb"]

    # input network: 50 ohm against the input resistance
    slope, _ = np.polyfit(vd, vb, 1)
    params["source_gain"] = float(slope)
    report["source_gain"] = slope

    # ladder taps and gain stages
    levels = tap_levels(dc)
    params["tap_level"] = levels.mean(axis=0).tolist()
    report["tap_static_spread_mv"] = 1e3 * np.ptp(levels, axis=0).max()
    stage_rms = []
    for k in range(16):
        fit = fitting.fit_limiter(vb, dc[f"g{k}"], window=0.25)
        params["stage_gain"][k] = fit["gain"]
        params["stage_range"][k] = fit["range"]
        params["stage_knee"][k] = fit["knee"]
        params["stage_offset"][k] = fit["offset"] - params["tap_level"][k]
        stage_rms.append(fit["rms"])
    report["stage_rms_mv"] = 1e3 * max(stage_rms)

    # folders through the ring's loading, on the simulated stage outputs
    load_ratio = resistors["load_ohm"] / resistors["ring_ohm"]
    params["ring_load_ratio"] = float(load_ratio)
    stages = np.column_stack([dc[f"g{k}"] for k in range(16)])
    drivers = np.column_stack([dc[f"f{folder}"] for folder in FOLDERS])
    matrix = coupling(load_ratio)

    def folder_residual(p):
        gain, linear_range, knee, dummy = p[0:4], p[4:8], p[8:12], p[12:16]
        if np.any(linear_range <= 0) or np.any(knee <= 0.5):
            return np.full(drivers.size, 1e3)
        return (folder_outputs(stages, gain, linear_range, knee, dummy) @ matrix.T - drivers).ravel()

    start = [1.6] * 4 + [0.12] * 4 + [2.5] * 4 + [1.0] * 4
    fit, rms = fitting.least_squares(folder_residual, start, scale=[1.0] * 4 + [0.1] * 4 + [1.0] * 8)
    params["folder_gain"] = fit[0:4].tolist()
    params["folder_range"] = fit[4:8].tolist()
    params["folder_knee"] = fit[8:12].tolist()
    params["folder_dummy"] = fit[12:16].tolist()
    report["folder_rms_mv"] = 1e3 * rms

    # ring taps' static error, against the simulated driver nodes
    inputs = np.column_stack([dc[f"in{label}"] for label in FINE])
    error = inputs - interpolate(drivers)
    params["ring_error"] = error.mean(axis=0).tolist()
    report["ring_error_max_mv"] = 1e3 * np.abs(error.mean(axis=0)).max()

    # coarse quads, folds and window
    quads = [dc[name] for name in QUADS] + [dc["inlo"], dc["inhi"]]
    for q, values in enumerate(quads):
        fit = fitting.fit_limiter(vb, values, window=0.25)
        params["quad_threshold"][q] = fit["offset"]
        params["quad_gain"][q] = fit["gain"]
        params["quad_range"][q] = fit["range"]
        params["quad_knee"][q] = fit["knee"]
    for f, name in enumerate(["in24", "in40"]):
        fit = fitting.fit_limiter(quads[f], dc[name])
        params["fold_gain"][f] = fit["gain"]
        params["fold_range"][f] = fit["range"]
        params["fold_knee"][f] = fit["knee"]

    def window_residual(p):
        gain, linear_range, knee, dummy = p
        if linear_range <= 0 or knee <= 0.5:
            return np.full(vb.size, 1e3)
        return gain * linear_range * (fitting.saturate(quads[2] / linear_range, knee)
                                      - fitting.saturate(quads[3] / linear_range, knee) - dummy) - dc["inw"]

    fit, rms = fitting.least_squares(window_residual, [2.0, 0.1, 2.5, 1.0], scale=[1.0, 0.1, 1.0, 1.0])
    params["window_gain"], params["window_range"], params["window_knee"], params["window_dummy"] = map(float, fit)
    report["window_rms_mv"] = 1e3 * rms

    # comparators: the input at which each master balances
    for j, label in enumerate(COMPARATORS):
        params["comparator_offset"][j] = float(np.mean(fitting.balance_point(vd, dc[f"m{label}"], dc[f"in{label}"])))
    report["comparator_offset_max_mv"] = 1e3 * np.max(np.abs(params["comparator_offset"]))
    return params, report




def uniform(table, names, step=5e-12):
    """Resample transient columns on a uniform time grid."""
    time = table["time"]
    grid = np.arange(time[0], time[-1], step)
    return grid, {name: np.interp(grid, time, table[name]) for name in names}


def dynamic(params, dc, tran, frequency, amplitude, harmonics=20):
    """Poles, delays and the ladder's slope coefficients from the sine at frequency."""
    report = {}
    names = [name for name in tran if name != "time"]
    time, wave = uniform(tran, names)
    orders = np.arange(1, harmonics + 1)
    f = frequency * orders

    def amplitudes(values):
        return fitting.harmonics(time, values, frequency, harmonics)

    # input network: one pole against the source
    source = params["source_gain"] * amplitude * np.sin(2 * np.pi * frequency * time)
    pole, _, _ = fitting.fit_pole_delay(f[:1], amplitudes(wave["vb"])[:1], amplitudes(source)[:1], delay=False)
    params["source_pole_hz"] = pole
    params["source_delay_s"] = 0.0
    report["source_pole_ghz"] = pole / 1e9

    # ladder: each tap pair's move against the slope, near its stage's crossing
    dc_levels = tap_levels(dc).mean(axis=0)
    moved = tap_levels(wave) - dc_levels
    slope = np.gradient(wave["vb"], time)
    settled = time >= time[-1] - 1.0 / frequency
    errors = []
    for k in range(16):
        weight = settled * np.exp(-(((wave["vb"] - dc_levels[k]) / 0.05) ** 2))
        params["tap_slope_s"][k] = float(np.sum(weight * moved[:, k] * slope) / np.sum(weight * slope ** 2))
        errors.append(np.max(np.abs(moved[settled, k])))
    report["tap_pair_error_max_lsb"] = max(errors) / 0.0125
    report["tap_slope_ps"] = (min(params["tap_slope_s"]) * 1e12, max(params["tap_slope_s"]) * 1e12)

    # gain stages: the DC transfer at the moved taps, one pole for the 16 alike from the harmonics
    drives = [np.interp(wave["vb"] - moved[:, k], dc["vb"], dc[f"g{k}"]) for k in range(16)]
    pole, _, left = fitting.fit_pole_delay(
        f, [amplitudes(wave[f"g{k}"]) for k in range(16)], [amplitudes(drive) for drive in drives])
    params["stage_pole_hz"] = [pole] * 16
    report["stage_pole_ghz"] = pole / 1e9
    report["stage_fit_left_pct"] = 100 * left

    # gain stages: delays for rising and falling inputs from the crossings, less the pole's own
    # A stage crosses later on a rising input than on a falling one, or the other way, by an
    # amount that grows toward the ends of the range. The model takes the mean as the delay
    # and half the difference as a reference shift of that many seconds times |dvb/dt|.
    window = time >= time[-1] - 1.0 / frequency - 1e-9
    for k in range(16):
        delays = []
        for direction in ("rising", "falling"):
            own = fitting.crossing_lag(time[window], drives[k][window],
                                       fitting.lowpass(time, drives[k], pole)[window], direction)
            delays.append(fitting.crossing_lag(time[window], drives[k][window], wave[f"g{k}"][window], direction)
                          - own)
        params["stage_delay_s"][k] = float(np.mean(delays))
        params["stage_slope_offset_s"][k] = float((delays[0] - delays[1]) / 2)
    report["stage_delay_ps"] = (min(params["stage_delay_s"]) * 1e12, max(params["stage_delay_s"]) * 1e12)
    report["stage_rise_fall_ps"] = (min(params["stage_slope_offset_s"]) * 2e12,
                                    max(params["stage_slope_offset_s"]) * 2e12)

    # folders: the fitted pairs on the simulated stage outputs, loaded by the ring
    stages = np.column_stack([wave[f"g{k}"] for k in range(16)])
    open_circuit = folder_outputs(stages, np.array(params["folder_gain"]), np.array(params["folder_range"]),
                                  np.array(params["folder_knee"]), np.array(params["folder_dummy"]))
    loaded = open_circuit @ coupling(params["ring_load_ratio"]).T
    pole, _, left = fitting.fit_pole_delay(
        f, [amplitudes(wave[f"f{folder}"]) for folder in FOLDERS], [amplitudes(loaded[:, m]) for m in range(4)])
    params["folder_pole_hz"] = [pole] * 4
    for m, folder in enumerate(FOLDERS):
        own = fitting.crossing_lag(time[window], loaded[window, m], fitting.lowpass(time, loaded[:, m], pole)[window])
        params["folder_delay_s"][m] = fitting.crossing_lag(time[window], loaded[window, m],
                                                           wave[f"f{folder}"][window]) - own
    report["folder_pole_ghz"] = pole / 1e9
    report["folder_delay_ps"] = (min(params["folder_delay_s"]) * 1e12, max(params["folder_delay_s"]) * 1e12)
    report["folder_fit_left_pct"] = 100 * left

    # ring taps: a pure delay each, from the crossings of the simulated driver nodes' interpolation
    # A tap so slow that its crossings no longer pair within a nanosecond takes the delay that
    # fits its harmonics instead.
    drivers = np.column_stack([wave[f"f{folder}"] for folder in FOLDERS])
    taps = interpolate(drivers) + np.array(params["ring_error"])
    for j, label in enumerate(FINE):
        try:
            delay = fitting.crossing_lag(time[window], taps[window, j], wave[f"in{label}"][window])
        except ValueError:
            _, (delay,), _ = fitting.fit_pole_delay(f, amplitudes(wave[f"in{label}"]), amplitudes(taps[:, j]),
                                                    pole_hz=0, max_delay=5e-9)
            print(f"ring tap {j}: crossings do not pair, delay {delay * 1e12:.0f} ps from the harmonics")
        params["ring_delay_s"][j] = delay
    report["ring_delay_ps"] = (min(params["ring_delay_s"]) * 1e12, max(params["ring_delay_s"]) * 1e12)

    # coarse outputs: the DC transfer from the input bases, a pole from the harmonics and a
    # delay from the crossings; C24 and C40 are the same circuit and share their pole, as do CLO
    # and CHI, which the sine does not cross and which keep the harmonics' delay
    for group in [[0, 1], [2], [3, 4]]:
        drives = [np.interp(wave["vb"], dc["vb"], dc[f"in{COARSE[c]}"]) for c in group]
        pole, delays, _ = fitting.fit_pole_delay(
            f, [amplitudes(wave[f"in{COARSE[c]}"]) for c in group], [amplitudes(drive) for drive in drives])
        for c, drive, delay in zip(group, drives, delays):
            params["coarse_pole_hz"][c] = pole
            if c < 3:
                own = fitting.crossing_lag(time[window], drive[window], fitting.lowpass(time, drive, pole)[window])
                delay = fitting.crossing_lag(time[window], drive[window], wave[f"in{COARSE[c]}"][window]) - own
            params["coarse_delay_s"][c] = delay
    report["coarse_pole_ghz"] = tuple(np.array(params["coarse_pole_hz"]) / 1e9)
    report["coarse_delay_ps"] = tuple(np.array(params["coarse_delay_s"]) * 1e12)

    # masters: how far their crossings trail the input's crossing of the offset
    # The sine stays inside the overrange thresholds, so CLO and CHI take the mean of the
    # others, whose cells are the same.
    crossed = []
    for j, label in enumerate(COMPARATORS[:-2]):
        params["comparator_delay_s"][j] = fitting.crossing_lag(
            time[window], wave[f"in{label}"][window] - params["comparator_offset"][j], wave[f"m{label}"][window])
        crossed.append(params["comparator_delay_s"][j])
    params["comparator_delay_s"][-2:] = [float(np.mean(crossed))] * 2
    report["comparator_delay_ps"] = (min(params["comparator_delay_s"]) * 1e12,
                                     max(params["comparator_delay_s"]) * 1e12)
    return params, report


def clock(params, table, dvdd):
    """Clock buffer delay, comparator output delay and DCLK delay from the timing run."""
    time = table["time"]
    external = crossings(time, table["external"], "rising")
    internal = crossings(time, table["internal"], "rising")
    outputs = crossings(time, table["out"] - dvdd / 2)
    dclk = crossings(time, table["dclk"] - dvdd / 2, "rising")
    if external.size < 3 or internal.size < 3 or outputs.size < 3 or dclk.size < 3:
        raise ValueError("the timing run has too few clock edges or output changes")

    # pair each later edge with what follows it
    def following(edges, events):
        return np.array([events[events > edge][0] - edge for edge in edges if np.any(events > edge)])

    params["sample_delay_s"] = float(np.mean(following(external[1:], internal)))
    params["output_delay_s"] = float(np.mean(following(internal[1:], outputs)))
    params["dclk_delay_s"] = float(np.mean(following(external[1:], dclk)))
    return params, {
        "clock_buffer_delay_ps": params["sample_delay_s"] * 1e12,
        "comparator_output_delay_ps": params["output_delay_s"] * 1e12,
        "dclk_delay_ps": params["dclk_delay_s"] * 1e12,
    }
