"""The model's parameter file, as the model bench writes it (JSON)."""

import json
import math
from dataclasses import asdict, dataclass

import numpy as np

from .monocycle import ModelError, Monocycle, Residue

FIELDS = ("pp", "sigma_lead", "sigma_trail", "ring_amplitude", "ring_tau", "ring_freq", "ring_start")

# RANGES
# A value outside these is a unit slip or a dead fit, never a monocycle of this macro.
SIGMA_RANGE = (5e-12, 200e-12)
PP_RANGE = (1e-3, 5.0)
JITTER_MAX = 10e-12
RESIDUE_MAX = 0.5


@dataclass
class Parameters:
    corner: str
    rise: Monocycle
    fall: Residue
    jitter_rms: float     # s

    def dump(self, path):
        record = {"corner": self.corner, "rise": asdict(self.rise),
                  "fall": {"start": self.fall.start, "step": self.fall.step, "samples": self.fall.samples.tolist()},
                  "jitter_rms": self.jitter_rms}
        with open(path, "w") as handle:
            json.dump(record, handle, indent=1)
            handle.write("\n")


def _number(record, key, where):
    value = record.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}{key}: missing or not a finite number")
    return float(value)


def _monocycle(record):
    part = record.get("rise")
    if not isinstance(part, dict):
        raise ModelError("rise: missing")
    values = {key: _number(part, key, "rise.") for key in FIELDS}
    for key in ("sigma_lead", "sigma_trail"):
        if not SIGMA_RANGE[0] <= values[key] <= SIGMA_RANGE[1]:
            raise ModelError(f"rise.{key}: {values[key]:g} s lies outside 5 to 200 ps")
    if not PP_RANGE[0] <= abs(values["pp"]) <= PP_RANGE[1]:
        raise ModelError(f"rise.pp: {values['pp']:g} V lies outside 1 mV to 5 V")
    if values["ring_tau"] <= 0 or values["ring_freq"] <= 0:
        raise ModelError("rise: ring_tau and ring_freq must be positive")
    return Monocycle(**values)


def _residue(record):
    part = record.get("fall")
    if not isinstance(part, dict):
        raise ModelError("fall: missing")
    start, step = _number(part, "start", "fall."), _number(part, "step", "fall.")
    samples = part.get("samples")
    if not isinstance(samples, list) or len(samples) < 10 or step <= 0:
        raise ModelError("fall: needs a positive step and at least 10 samples")
    try:
        values = np.array(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"fall.samples: {error}") from error
    if not np.all(np.isfinite(values)) or np.max(np.abs(values)) > RESIDUE_MAX:
        raise ModelError("fall.samples: not finite or over 0.5 V")
    return Residue(start, step, values)


def load(path):
    """Read a parameter file. A missing file, bad JSON, or a missing, non-numeric or out-of-range field fails."""
    try:
        with open(path) as handle:
            record = json.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON: {error}") from error
    if not isinstance(record, dict):
        raise ModelError(f"{path}: not a parameter record")
    jitter = _number(record, "jitter_rms", "")
    if not 0 <= jitter <= JITTER_MAX:
        raise ModelError(f"jitter_rms: {jitter:g} s lies outside 0 to 10 ps")
    corner = record.get("corner")
    if not isinstance(corner, str) or not corner:
        raise ModelError("corner: missing")
    return Parameters(corner, _monocycle(record), _residue(record), jitter)
