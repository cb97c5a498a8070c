# ----------------------------------------------------------------------------
# jitter.py    static phase-noise summation of edge jitter
# ----------------------------------------------------------------------------
import re
import warnings
from pathlib import Path

import numpy as np

from measure.edges import MeasurementError

# Generator names that carry flicker noise in the kit's device models
FLICKER = re.compile(r"_(flicker|1overf)$", re.IGNORECASE)
TOTAL_LINE = re.compile(r"^onoise_total(?:_(\S+))?\s*=\s*(\S+)\s*$", re.MULTILINE | re.IGNORECASE)


# ---------------------------------------------------------- integration ----

def band_integral(freq, density, low, high):
    """Integral of a one-sided power density over low to high.

    Each interval between grid points is taken as a power law through its
    two ends, which is exact for a flat and for a 1/f density, and the band
    edges are placed on that law.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise MeasurementError("frequency and density must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise MeasurementError("density holds a value that is not finite")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasurementError("frequency must be positive and increasing")
    if np.any(density <= 0):
        raise MeasurementError("density must be positive")
    if not freq[0] <= low < high <= freq[-1] * (1 + 1e-9):
        raise MeasurementError(f"band {low:g} to {high:g} Hz is not inside {freq[0]:g} to {freq[-1]:g} Hz")

    total = 0.0
    for f0, f1, s0, s1 in zip(freq[:-1], freq[1:], density[:-1], density[1:]):
        a, b = max(f0, low), min(f1, high)
        if b <= a:
            continue
        slope = np.log(s1 / s0) / np.log(f1 / f0)
        start = s0 * (a / f0) ** slope
        if abs(slope + 1) < 1e-9:
            total += start * a * np.log(b / a)
        else:
            total += start * a / (slope + 1) * ((b / a) ** (slope + 1) - 1)
    return float(total)


def timing_variance(freq, voltage_density, slew, low, high):
    """Edge time variance (s^2) of a node from its noise voltage density (V/rtHz) and slew (V/s)."""
    if not np.isfinite(slew) or slew == 0:
        raise MeasurementError("slew must be finite and not zero")
    voltage_density = np.asarray(voltage_density, dtype=float)
    return band_integral(freq, voltage_density ** 2, low, high) / slew ** 2


def edge_rms(variances):
    """rms jitter of an edge from the variances of uncorrelated cells."""
    values = np.asarray(list(variances), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasurementError("cell variances must be one or more finite values of zero or more")
    return float(np.sqrt(values.sum()))


def worst_edge(figures):
    """The edge with the larger rms jitter, and that figure."""
    if set(figures) != {"rise", "fall"}:
        raise MeasurementError("figures for exactly the rising and falling edge are needed")
    values = {edge: float(value) for edge, value in figures.items()}
    if not all(np.isfinite(value) and value >= 0 for value in values.values()):
        raise MeasurementError("edge figures must be finite and not negative")
    edge = "rise" if values["rise"] >= values["fall"] else "fall"
    return edge, values[edge]


# ------------------------------------------------------------- ngspice ----

def read_noise_spectrum(path, low, high):
    """Frequency and output noise density of one .noise run from its wrdata table."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} was not written")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise MeasurementError(f"{path}: expected two columns of two or more rows, found {data.shape}")
    freq, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(density > 0)):
        raise MeasurementError(f"{path}: density is not finite and positive at every point")
    if np.any(np.diff(freq) <= 0) or freq[0] > low * (1 + 1e-6) or freq[-1] < high * (1 - 1e-6):
        raise MeasurementError(f"{path}: frequencies {freq[0]:g} to {freq[-1]:g} Hz do not cover "
                               f"{low:g} to {high:g} Hz in order")
    return freq, density


def generator_totals(log_text):
    """Output noise (V rms) of every generator from a .noise run's printed noise2 plot.

    A device prints its own total beside each of its generators, and those
    totals are left out so that nothing counts twice. The sum of squares must
    come within 2 % of the printed total.
    """
    values = {}
    total = None
    for name, value in TOTAL_LINE.findall(log_text):
        try:
            number = float(value)
        except ValueError as error:
            raise MeasurementError(f"unreadable noise total {name or 'onoise_total'} = {value}") from error
        if not np.isfinite(number) or number < 0:
            raise MeasurementError(f"noise total {name or 'onoise_total'} is {value}")
        if name:
            values[name.lower()] = values.get(name.lower(), 0.0) + number ** 2
        else:
            total = number
    if total is None or not values:
        raise MeasurementError("the log holds no output noise totals")
    if total <= 0:
        raise MeasurementError("the output noise total is zero")

    prefixes = set()
    for name in values:
        for match in re.finditer("_", name):
            prefixes.add(name[:match.start()])
    generators = {name: float(np.sqrt(power)) for name, power in values.items() if name not in prefixes}
    summed = np.sqrt(sum(value ** 2 for value in generators.values()))
    if abs(summed / total - 1) > 0.02:
        raise MeasurementError(f"generators sum to {summed:.4g} V against the total {total:.4g} V")
    return total, generators


def split_generator(name):
    """Top-level instance and noise kind of a generator name such as n.xfine.x12.nsg13_lv_nmos_flicker."""
    parts = name.lower().split(".")
    instance = parts[1] if parts[0] in ("n", "m", "r", "c") and len(parts) > 2 else parts[0]
    kind = "flicker" if FLICKER.search(name) else "thermal and shot"
    return instance, kind
