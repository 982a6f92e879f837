"""Fitted channels of one model run, written beside its figures for plots and sweeps."""

import dataclasses
import json
import math
from pathlib import Path

from .channel import PARAMETERS, Channel

NAME = "channels.json"


class SavedError(ValueError):
    """A parameters file that is missing, garbled or incomplete."""


def write(folder, channels, sigma, seed):
    data = {
        "channels": [dataclasses.asdict(channel) for channel in channels],
        "noise_sigma": sigma,
        "seed": seed,
    }
    path = Path(folder) / NAME
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def read(folder):
    """Channels A and B, the noise sigma (V rms) and the noise seed of one run."""
    path = Path(folder) / NAME
    try:
        data = json.loads(path.read_text())
        entries = data["channels"]
        sigma = float(data["noise_sigma"])
        seed = int(data["seed"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SavedError(f"{path}: {error}") from error
    if len(entries) != 2:
        raise SavedError(f"{path}: {len(entries)} channels, not 2")
    channels = []
    for entry in entries:
        if not isinstance(entry, dict) or set(entry) != set(PARAMETERS):
            raise SavedError(f"{path}: a channel without exactly the parameters {', '.join(PARAMETERS)}")
        values = {name: float(entry[name]) for name in PARAMETERS}
        if not all(math.isfinite(value) for value in values.values()):
            raise SavedError(f"{path}: a parameter is not finite")
        channels.append(Channel(**values))
    if not (math.isfinite(sigma) and sigma >= 0):
        raise SavedError(f"{path}: noise sigma {sigma}")
    return channels, sigma, seed
