"""The model's parameter file, as the model bench writes it (JSON)."""

import json
import math
from dataclasses import asdict, dataclass

from .monocycle import ModelError, Monocycle

FIELDS = ("pp", "sigma_lead", "sigma_trail", "ring_amplitude", "ring_tau", "ring_freq", "ring_start")


@dataclass
class Parameters:
    corner: str
    rise: Monocycle
    fall: Monocycle
    jitter_rms: float     # s
    support: float = 3e-9  # s, span of one pulse after its edge

    def dump(self, path):
        record = {"corner": self.corner, "rise": asdict(self.rise), "fall": asdict(self.fall),
                  "jitter_rms": self.jitter_rms, "support": self.support}
        with open(path, "w") as handle:
            json.dump(record, handle, indent=1)
            handle.write("\n")


def _number(record, key, where):
    value = record.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}{key}: missing or not a finite number")
    return float(value)


def _monocycle(record, name):
    part = record.get(name)
    if not isinstance(part, dict):
        raise ModelError(f"{name}: missing")
    values = {key: _number(part, key, f"{name}.") for key in FIELDS}
    if min(values["sigma_lead"], values["sigma_trail"], values["ring_tau"], values["ring_freq"]) <= 0:
        raise ModelError(f"{name}: the sigmas, ring_tau and ring_freq must be positive")
    return Monocycle(**values)


def load(path):
    """Read a parameter file. A missing file, bad JSON or a missing or non-numeric field fails."""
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
    support = _number(record, "support", "")
    if jitter < 0 or support <= 0:
        raise ModelError("jitter_rms must be at least 0 and support positive")
    corner = record.get("corner")
    if not isinstance(corner, str) or not corner:
        raise ModelError("corner: missing")
    return Parameters(corner, _monocycle(record, "rise"), _monocycle(record, "fall"), jitter, support)
