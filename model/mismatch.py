"""Seeded mismatch draws and comparator noise for the model."""

from pathlib import Path

import numpy as np

from slif import crossings

from model import parameters

ROOT = Path(__file__).resolve().parent.parent
SIGMAS = ROOT / "model" / "parameters" / "mismatch.json"

# the 1 to 100 MHz band of frontend_noise within the model's 0 to 100 MHz of white sampled noise
NOISE_BAND = (100e6 - 1e6) / 100e6


def load_sigmas(path=SIGMAS):
    sigmas = parameters.read_json(path, "sigma")
    needed = ["stage_offset_v", "folder_offset_v", "comparator_offset_v", "ladder_segment_v", "input_noise_v"]
    missing = [name for name in needed if name not in sigmas]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return sigmas


def tap_pair_errors(segment_errors):
    """Error of each stage's reference t(15 - k) - t(k) from the ladder's segment errors.

    Tap j lies below REFT by the drop over segments 0 to j - 1, so a segment that drops more
    lowers every tap beneath it.
    """
    taps = -np.concatenate([[0.0], np.cumsum(segment_errors)[:15]])
    return np.array([taps[15 - k] - taps[k] for k in range(16)])


def comparator_gains(margins):
    """Each comparator's input slope against the converter's input at its crossings, from a
    ramp's margin table; the mean over a comparator's crossings."""
    margins = np.asarray(margins, dtype=float)
    order = np.argsort(margins[:, 0])
    x = margins[order, 0]
    gains = []
    for j in range(21):
        y = margins[order, 1 + j]
        slopes = []
        for level in crossings(x, y):
            near = np.abs(x - level) < 0.003
            if np.count_nonzero(near) >= 3:
                slopes.append(abs(np.polyfit(x[near], y[near], 1)[0]))
        if not slopes:
            raise ValueError(f"comparator {j} does not cross zero on the ramp")
        gains.append(float(np.mean(slopes)))
    return np.array(gains)


def draw(sigmas, seed, corner, gains):
    """One seeded draw: offsets added to the fitted parameters, and the comparator noise."""
    generator = np.random.default_rng(seed)
    stage = generator.normal(0.0, sigmas["stage_offset_v"], 16)
    folder = generator.normal(0.0, sigmas["folder_offset_v"], 16)
    comparator = generator.normal(0.0, sigmas["comparator_offset_v"], 21)
    segments = generator.normal(0.0, sigmas["ladder_segment_v"], 16)
    noise = sigmas["input_noise_v"][corner] / np.sqrt(NOISE_BAND) * np.asarray(gains)
    return {"stage": stage, "folder": folder, "comparator": comparator, "taps": tap_pair_errors(segments),
            "noise": noise, "seed": int(seed)}


def write_draw(values, path):
    """The draw file that slif_front.sv reads with +draw."""
    lines = []
    for name in ["stage", "folder", "comparator", "taps", "noise"]:
        lines.append(" ".join(f"{value:.9e}" for value in values[name]))
    lines.append(str(values["seed"]))
    Path(path).write_text("\n".join(lines) + "\n")
    return path
