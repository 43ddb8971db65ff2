"""Model parameter sets: their layout, a nominal set, and the generated include file."""

import json
import math
from pathlib import Path

# name: element count, 1 for a scalar
LAYOUT = {
    "source_gain": 1,
    "source_pole_hz": 1,
    "source_delay_s": 1,
    "tap_level": 16,
    "tap_slope_s": 16,
    "stage_gain": 16,
    "stage_range": 16,
    "stage_knee": 16,
    "stage_offset": 16,
    "stage_slope_offset_s": 16,
    "stage_pole_hz": 16,
    "stage_delay_s": 16,
    "folder_gain": 4,
    "folder_range": 4,
    "folder_knee": 4,
    "folder_dummy": 4,
    "folder_pole_hz": 4,
    "folder_delay_s": 4,
    "ring_load_ratio": 1,
    "ring_error": 16,
    "ring_delay_s": 16,
    "quad_threshold": 6,
    "quad_gain": 6,
    "quad_range": 6,
    "quad_knee": 6,
    "fold_gain": 2,
    "fold_range": 2,
    "fold_knee": 2,
    "window_gain": 1,
    "window_range": 1,
    "window_knee": 1,
    "window_dummy": 1,
    "coarse_pole_hz": 5,
    "coarse_delay_s": 5,
    "comparator_offset": 21,
    "comparator_delay_s": 21,
    "sample_delay_s": 1,
    "output_delay_s": 1,
    "dclk_delay_s": 1,
}


def nominal():
    """An ideal converter: exact taps, equal stages and folders, no poles and no delays in the path."""
    params = {name: [0.0] * count if count > 1 else 0.0 for name, count in LAYOUT.items()}
    params["source_gain"] = 1.0
    params["tap_level"] = [(k - 7.5) * 0.05 for k in range(16)]
    params["stage_gain"] = [3.0] * 16
    params["stage_range"] = [0.13] * 16
    params["stage_knee"] = [2.5] * 16
    params["folder_gain"] = [1.6] * 4
    params["folder_range"] = [0.125] * 4
    params["folder_knee"] = [2.5] * 4
    params["folder_dummy"] = [1.0] * 4
    params["ring_load_ratio"] = 0.5
    params["quad_threshold"] = [-0.1, 0.1, -0.3, 0.3, -0.4, 0.4]
    params["quad_gain"] = [3.0] * 6
    params["quad_range"] = [0.13] * 6
    params["quad_knee"] = [2.5] * 6
    params["fold_gain"] = [3.0] * 2
    params["fold_range"] = [0.1] * 2
    params["fold_knee"] = [2.5] * 2
    params["window_gain"] = 3.0
    params["window_range"] = 0.1
    params["window_knee"] = 2.5
    params["window_dummy"] = 1.0
    params["sample_delay_s"] = 36e-12
    params["output_delay_s"] = 600e-12
    params["dclk_delay_s"] = 600e-12
    return params


def check(params):
    """Raise ValueError unless every parameter is present, of the right length and finite."""
    missing = [name for name in LAYOUT if name not in params]
    if missing:
        raise ValueError(f"missing model parameters: {', '.join(missing)}")
    unknown = [name for name in params if name not in LAYOUT]
    if unknown:
        raise ValueError(f"unknown model parameters: {', '.join(unknown)}")
    for name, count in LAYOUT.items():
        values = params[name] if count > 1 else [params[name]]
        if count > 1 and (not isinstance(params[name], (list, tuple)) or len(values) != count):
            raise ValueError(f"{name} needs {count} values")
        for value in values:
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{name} holds {value!r}, not a finite number")


def write_include(params, path):
    """Write the assignments that slif_front.sv includes."""
    check(params)
    lines = []
    for name, count in LAYOUT.items():
        if count == 1:
            lines.append(f"    {name} = {float(params[name]):.9e};")
        else:
            lines.extend(f"    {name}[{i}] = {float(value):.9e};" for i, value in enumerate(params[name]))
    Path(path).write_text("\n".join(lines) + "\n")


def save(params, path):
    check(params)
    Path(path).write_text(json.dumps(params, indent=1) + "\n")


def read_json(path, kind):
    """The object that a JSON file of the named kind holds, or ValueError."""
    try:
        content = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ValueError(f"{path}: no such {kind} file") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not a {kind} file ({error})") from None
    if not isinstance(content, dict):
        raise ValueError(f"{path}: not a {kind} file")
    return content


def load(path):
    params = read_json(path, "parameter")
    check(params)
    return params
