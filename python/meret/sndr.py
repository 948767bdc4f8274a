"""In-band SNDR of the decimated words from one windowed FFT: the tone is the largest in-band bin with
its window's main lobe; every other bin from the band's lower to its upper edge is noise and distortion.

    python -m meret.sndr WORDS --fs 101562.5 [--band 100 10e3] [--skip N] [-v]

reads one number a line (blank lines skipped) and prints `sndr_db = X`; -v adds tone_hz, signal_db and
noise_db. A missing, empty or garbled file, or a record that can't give the figure, exits 1.
"""

import argparse
import dataclasses
import pathlib
import sys

import numpy as np

BAND = (100.0, 10e3)

# 7-term Blackman-Harris (H.-H. Albrecht, "A family of cosine-sum windows for high-resolution
# measurements", ICASSP 2001): sidelobes at -180 dB, so a tone that is not on a bin leaks nothing that
# counts; a noiseless 1 kHz tone reads 162 dB or more (2^14 words at 101.5625 kHz). The 4-term window's
# -92 dB sidelobes, summed over the band's 1600 bins, cap the same tone at 87 to 93 dB: too low for 110.
BH7 = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
       0.01081174209837, 0.00077658482522, 0.00001388721735)
LOBE = len(BH7)            # the main lobe's first zeros sit 7 bins either side of the tone
MIN_SAMPLES = 256
MIN_NOISE_BINS = 32        # in-band bins outside the tone's lobe that the noise is read from
TONE_ABOVE_MEDIAN = 100.0  # the tone's highest bin over the median in-band bin (20 dB): else no tone


def window(n):
    """The periodic 7-term Blackman-Harris window of n points: a DC offset then reaches bins 0 to 6 only."""
    k = np.arange(n)
    return sum((-1) ** i * a * np.cos(2 * np.pi * i * k / n) for i, a in enumerate(BH7))


@dataclasses.dataclass(frozen=True)
class Report:
    sndr_db: float
    signal: float      # the tone's power, in the words' units squared (a sine of amplitude A gives A^2/2)
    noise: float       # noise and distortion from the band's lower to its upper edge, same units
    tone_hz: float     # the power-weighted centre of the tone's lobe


def _checked(samples, fs, band):
    try:
        x = np.asarray(samples, dtype=float)
        fs = float(fs)
        lo, hi = (float(edge) for edge in band)
    except (TypeError, ValueError):
        raise ValueError("samples, fs and band must be numbers") from None
    if x.ndim != 1:
        raise ValueError("samples must be a list of numbers")
    if len(x) < MIN_SAMPLES:
        raise ValueError(f"{len(x)} samples: the SNDR needs at least {MIN_SAMPLES}")
    if not np.all(np.isfinite(x)):
        raise ValueError(f"{int(np.sum(~np.isfinite(x)))} samples are NaN or infinite")
    if not (np.isfinite(fs) and fs > 0):
        raise ValueError(f"fs = {fs}: not a sample rate")
    if not 0 < lo < hi < fs / 2:
        raise ValueError(f"band {lo:g} to {hi:g} Hz is not inside (0, fs/2 = {fs / 2:g} Hz)")
    # DC's main lobe (bins 0 to 6) must end a bin below the band's lower edge: N >= 8 fs / lo
    if lo < (LOBE + 1) * fs / len(x):
        raise ValueError(f"{len(x)} samples: bins of {fs / len(x):.4g} Hz put the lower edge {lo:g} Hz "
                         f"within {LOBE + 1} bins of DC; it needs {int(np.ceil((LOBE + 1) * fs / lo))} samples")
    return x, fs, lo, hi


def _power(x):
    """One-sided power per bin of the windowed record, the mean removed, scaled by the window's power
    (sum of w^2) so that bins add up to power: white noise of variance s^2 gives 2 s^2/N a bin, a sine
    of amplitude A gives A^2/2 summed over its lobe."""
    w = window(len(x))
    spectrum = np.fft.rfft(w * (x - x.mean()))
    power = 2 * np.abs(spectrum) ** 2 / (len(x) * np.sum(w ** 2))
    power[0] /= 2
    if len(x) % 2 == 0:
        power[-1] /= 2
    return power


def sndr_report(samples, fs, band=BAND):
    """The SNDR from `band[0]` to `band[1]` Hz of samples taken at fs, with the tone's and the noise's power."""
    x, fs, lo, hi = _checked(samples, fs, band)
    power = _power(x)
    freqs = np.arange(len(power)) * fs / len(x)
    in_band = (freqs >= lo) & (freqs <= hi)
    peak = int(np.argmax(np.where(in_band, power, -1.0)))
    if not power[peak] > TONE_ABOVE_MEDIAN * np.median(power[in_band]):
        raise ValueError(f"no tone: the largest in-band bin ({freqs[peak]:.6g} Hz) is less than "
                         f"{10 * np.log10(TONE_ABOVE_MEDIAN):.0f} dB above the median in-band bin")
    lobe = np.zeros(len(power), dtype=bool)
    lobe[max(peak - LOBE, 1):peak + LOBE + 1] = True
    noise_bins = in_band & ~lobe
    if noise_bins.sum() < MIN_NOISE_BINS:
        raise ValueError(f"{int(noise_bins.sum())} in-band bins outside the tone: the noise needs {MIN_NOISE_BINS}")
    signal = float(power[lobe].sum())
    # the in-band bins under the tone's lobe hold the mean noise of the 2 x 14 bins beside it (a white
    # noise then reads its whole in-band power; a harmonic further off is not spread over them)
    beside = noise_bins & (np.abs(np.arange(len(power)) - peak) <= 3 * LOBE)
    hidden = (in_band & lobe).sum() * (power[beside].mean() if beside.any() else 0.0)
    noise = float(power[noise_bins].sum() + hidden)
    tone_hz = float(np.sum(freqs[lobe] * power[lobe]) / signal)
    if noise == 0:
        return Report(float("inf"), signal, noise, tone_hz)
    return Report(float(10 * np.log10(signal / noise)), signal, noise, tone_hz)


def sndr_db(samples, fs, band=BAND):
    """The in-band SNDR in dB of the decimated words `samples` (any offset or scale) taken at fs."""
    return sndr_report(samples, fs, band).sndr_db


def spectrum(samples, fs, full_scale=None, band=BAND):
    """(freqs, dB) for plots: each bin scaled so that a tone's peak bin reads its power (less up to 0.5 dB
    when it falls between bins); a bin of white noise reads 2.63 bins' worth, the window's noise
    bandwidth. dB is relative to a full-scale sine (full_scale^2/2, dBFS) or, without full_scale,
    to the in-band tone's power (dBc)."""
    x, fs, _, _ = _checked(samples, fs, band)
    w = window(len(x))
    power = _power(x) * np.sum(w ** 2) * len(x) / np.sum(w) ** 2
    ref = full_scale ** 2 / 2 if full_scale is not None else sndr_report(x, fs, band).signal
    freqs = np.arange(len(power)) * fs / len(x)
    return freqs, 10 * np.log10(np.maximum(power / ref, 1e-30))


def read_words(path):
    """The numbers of a file, one a line; blank lines are skipped, anything else raises."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror or error}") from None
    words = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            words.append(float(line))
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {line[:60]!r}") from None
    if not words:
        raise ValueError(f"{path} holds no words")
    return np.array(words)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meret.sndr", description=__doc__.splitlines()[0])
    parser.add_argument("file", help="decimated words, one a line")
    parser.add_argument("--fs", type=float, required=True, help="word rate, Hz")
    parser.add_argument("--band", type=float, nargs=2, default=BAND, metavar=("LO", "HI"), help="Hz")
    parser.add_argument("--skip", type=int, default=0, help="words dropped at the start (settling)")
    parser.add_argument("--full-scale", type=float, help="a full-scale sine's amplitude, for signal_db in dBFS")
    parser.add_argument("-v", action="store_true", help="also print tone_hz, signal_db and noise_db")
    args = parser.parse_args(argv)
    if args.skip < 0:
        raise ValueError(f"--skip {args.skip}: not a count")
    words = read_words(args.file)
    if args.skip >= len(words):
        raise ValueError(f"{args.file}: {len(words)} words, all skipped")
    report = sndr_report(words[args.skip:], args.fs, args.band)
    print(f"sndr_db = {report.sndr_db:.3f}")
    if args.v:
        ref = args.full_scale ** 2 / 2 if args.full_scale else 1.0
        print(f"tone_hz = {report.tone_hz:.3f}")
        print(f"signal_db = {10 * np.log10(report.signal / ref):.3f}")
        print(f"noise_db = {10 * np.log10(max(report.noise, 1e-300) / ref):.3f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"Error: {error}")
