"""Waveform files written by the benches."""

import numpy as np


class WaveError(ValueError):
    """A waveform file that is missing, garbled or short of a signal."""


def read_waves(path, required=()):
    """Read an ngspice wrdata file (single scale, vector names) into a dict."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = handle.read()
    except OSError as error:
        raise WaveError(f"cannot read waveform file {path}: {error.strerror}") from error
    if not header:
        raise WaveError(f"waveform file {path} is empty")
    try:
        data = np.loadtxt(rows.splitlines(), ndmin=2)
    except ValueError as error:
        raise WaveError(f"waveform file {path} has a line that is not numbers: {error}") from error
    if data.shape[0] < 2:
        raise WaveError(f"waveform file {path} has fewer than two time points")
    if data.shape[1] != len(header):
        raise WaveError(f"waveform file {path} has {data.shape[1]} columns for {len(header)} names")
    waves = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in required if name not in waves]
    if missing:
        raise WaveError(f"waveform file {path} lacks {', '.join(missing)}")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"waveform file {path} holds a value that is not finite")
    if np.any(np.diff(waves[header[0]]) <= 0):
        raise WaveError(f"waveform file {path} has a time axis that does not rise")
    return waves
