"""The specification's bitstream mean: triangle-weighted over 256 clocks after 64 settling clocks,
with the bit read as -1 or +1, so that +-25 mV of input maps to a mean of +-1."""

import numpy as np

SETTLE, WINDOW = 64, 256


def as_plus_minus_one(bits):
    """The bits as -1/+1 floats (0/1 are mapped to -1/+1); anything else raises."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or not np.all(np.isin(bits, (-1.0, 0.0, 1.0))):
        raise ValueError("bits must be a list of 0/1 or -1/+1 values")
    if np.all(np.isin(bits, (0.0, 1.0))):
        return 2 * bits - 1
    if np.any(bits == 0):
        raise ValueError("bits mix 0 with -1")
    return bits


def triangle(n=WINDOW):
    """Symmetric triangle weights that sum to one."""
    k = np.arange(n)
    w = np.minimum(k + 1, n - k).astype(float)
    return w / w.sum()


def bitstream_mean(bits, settle=SETTLE, window=WINDOW):
    """Mean of +-1 bits (0/1 are mapped to -1/+1) over `window` clocks after `settle` clocks."""
    bits = as_plus_minus_one(bits)
    if len(bits) < settle + window:
        raise ValueError(f"{len(bits)} bits: the mean needs {settle + window}")
    return float(triangle(window) @ bits[settle:settle + window])


EARLY = 64


def early_mean(bits, settle=SETTLE, length=EARLY):
    """Flat mean of +-1 bits (0/1 mapped to -1/+1) over the `length` clocks right after `settle`
    clocks: the triangle-weighted mean gives these clocks little weight, so a loop that regulates
    late shows here first."""
    bits = as_plus_minus_one(bits)
    if len(bits) < settle + length:
        raise ValueError(f"{len(bits)} bits: the early mean needs {settle + length}")
    return float(bits[settle:settle + length].mean())


def sample_bits(time, volts, vdd, first_edge, period, count, phase=0.0):
    """The logic level of a waveform at time first_edge + (k + phase) * period for k < count,
    as 0/1 against vdd/2. A level more than 10 % of vdd away from both rails is no bit: it raises."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2 or np.any(np.diff(time) < 0):
        raise ValueError("the waveform needs matching, increasing time and voltage columns")
    at = first_edge + (np.arange(count) + phase) * period
    if at[-1] > time[-1] or at[0] < time[0]:
        raise ValueError(f"the waveform ends at {time[-1]:.4g} s, before the {count} bits it must hold")
    level = np.interp(at, time, volts)
    unsure = np.abs(level - vdd / 2) < 0.4 * vdd
    if np.any(unsure):
        raise ValueError(f"{int(unsure.sum())} bits sit between the logic levels (first at {at[unsure][0]:.4g} s)")
    return (level > vdd / 2).astype(int)
