"""Converter figures from code records."""

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import constants as k

SINE_MINIMUM_SAMPLES = 64


class RecordError(ValueError):
    pass


class SineFigures(NamedTuple):
    sndr_db: float
    sfdr_db: float
    enob: float
    spur_bin: int


class Linearity(NamedTuple):
    codes: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray


def _problem(value, levels):
    if not math.isfinite(value):
        return f"{value} is not finite"
    if value != math.floor(value):
        return f"{value} is not an integer"
    if not 0 <= value < levels:
        return f"code {value:.0f} is outside 0..{levels - 1}"
    return None


def _validated(values, places, length, record, levels=k.CODES):
    for value, place in zip(values, places):
        problem = _problem(value, levels)
        if problem:
            raise RecordError(f"{place}: {problem}")
    if len(values) < length:
        raise RecordError(f"{record} is short: {len(values)} codes, expected {length}")
    return np.array(values[:length], dtype=int)


def read_codes(path, length):
    """The first length codes of a record of one code a line.

    A blank line fails like any other unreadable line, because a lost sample
    would shift every later one and break the coherent spectrum.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: the record is missing")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            values.append(float(line))
        except ValueError:
            raise RecordError(f"{path}:{number}: can't read {line!r}") from None
    places = (f"{path}:{number}" for number in range(1, len(values) + 1))
    return _validated(values, places, length, path)


def check_codes(codes, length, levels=k.CODES):
    """The first length codes of an in-memory record of levels codes, checked as read_codes does."""
    try:
        values = [float(code) for code in codes]
    except (TypeError, ValueError) as error:
        raise RecordError(f"codes are not numbers: {error}") from None
    places = (f"sample {index}" for index in range(len(values)))
    return _validated(values, places, length, "the code record", levels)


def coherent_bin(length, fraction):
    """Odd bin coprime with length nearest fraction * length, the lower one on a tie."""
    if not 0 < fraction < 0.5:
        raise ValueError(f"fraction {fraction} of the record length is not between DC and Nyquist")
    bins = [b for b in range(1, (length + 1) // 2) if b % 2 and math.gcd(b, length) == 1]
    if not bins:
        raise ValueError(f"no odd bin below Nyquist is coprime with {length}")
    return min(bins, key=lambda b: abs(b - fraction * length))


def sine_figures(samples, signal_bin):
    """SNDR, SFDR and ENOB of a coherent sine in signal_bin, without a window."""
    samples = np.asarray(samples, dtype=float)
    length = len(samples)
    if length < SINE_MINIMUM_SAMPLES:
        raise RecordError(f"{length} samples, a spectrum needs at least {SINE_MINIMUM_SAMPLES}")
    if not 0 < signal_bin < length / 2:
        raise ValueError(f"signal bin {signal_bin} is not between DC and Nyquist (bin {length / 2:g})")

    # fold the spectrum to one side, where DC and Nyquist have no image
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:(length + 1) // 2] *= 2

    # compare the signal with every other bin except DC
    signal = power[signal_bin]
    rest = power.copy()
    rest[[0, signal_bin]] = 0
    spur_bin = int(np.argmax(rest))
    with np.errstate(divide="ignore", invalid="ignore"):
        sndr = 10 * np.log10(signal / rest.sum())
        sfdr = 10 * np.log10(signal / rest[spur_bin])
    if not (np.isfinite(sndr) and np.isfinite(sfdr)):
        raise RecordError(f"SNDR {sndr} dB and SFDR {sfdr} dB: the record holds no signal or no noise")
    return SineFigures(float(sndr), float(sfdr), float((sndr - 1.76) / 6.02), spur_bin)


def ramp_linearity(codes, levels=k.CODES):
    """DNL and INL (endpoint) of codes 1..levels-2 from the histogram of an overranging ramp, in codes."""
    counts = np.bincount(check_codes(codes, len(codes), levels), minlength=levels)
    for end in (0, levels - 1):
        if counts[end] == 0:
            raise RecordError(f"code {end} never appears, so the ramp does not cover the full range")
    inner = counts[1:-1]
    if inner.sum() == 0:
        raise RecordError("the ramp holds only the end codes")

    dnl = inner / inner.mean() - 1
    return Linearity(np.arange(1, levels - 1), dnl, np.cumsum(dnl))


def worst(values, higher_is_better):
    """The worst value and its index, the first one on a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.isnan(values).any():
        raise ValueError(f"can't pick the worst of {values.tolist()}")
    index = int(np.argmin(values) if higher_is_better else np.argmax(values))
    return float(values[index]), index
