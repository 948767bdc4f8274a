"""Tests of the in-band SNDR on synthetic tones with known answers, and of its command line."""

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from meret import sndr

FS = 101562.5                  # 6.5 MHz / 64
N = 1 << 14
BIN = FS / N


def tone(freq, amp=1.0, n=N, phase=0.3):
    return amp * np.sin(2 * np.pi * freq * np.arange(n) / FS + phase)


def test_tone_in_white_noise_gives_the_analytic_snr():
    # 2^16 words: the estimate's spread is 0.11 dB (40 seeds), 0.21 dB at 2^14
    n, amp, sigma = 1 << 16, 0.5, 1e-4
    noise = np.random.default_rng(7).standard_normal(n)
    expected = 10 * np.log10((amp ** 2 / 2) / (sigma ** 2 * (10e3 - 100) / (FS / 2)))
    x = tone(1000.0, amp, n)                             # 1 kHz is 161.3 bins: off-bin
    assert sndr.sndr_db(x + sigma * noise, FS) == pytest.approx(expected, abs=0.3)
    # twice the noise power reads 3 dB less; an upper edge at 1 kHz reads 10 dB more
    assert sndr.sndr_db(x + np.sqrt(2) * sigma * noise, FS) == pytest.approx(expected - 3.01, abs=0.3)
    narrow = sndr.sndr_db(tone(500.0, amp, n) + sigma * noise, FS, band=(100, 1e3))
    assert narrow - expected == pytest.approx(10 * np.log10(9900 / 900), abs=1.0)


@pytest.mark.parametrize("offset", [0.0, 0.25, 0.5])
def test_the_lobe_holds_the_whole_tone_on_a_bin_or_between_bins(offset):
    freq = (161 + offset) * BIN
    report = sndr.sndr_report(tone(freq, 0.2), FS)
    assert report.signal == pytest.approx(0.2 ** 2 / 2, rel=1e-6)
    assert report.tone_hz == pytest.approx(freq, abs=0.01 * BIN)


def test_noiseless_tone_is_limited_by_the_window_alone():
    assert sndr.sndr_db(tone(1000.0), FS) > 150
    assert sndr.sndr_db(tone(1000.0, n=1 << 13), FS) > 110       # the shortest record for 100 Hz


def test_harmonic_in_band_counts_and_above_the_band_does_not():
    third = tone(3000.0, 1e-3, phase=1.1)                        # -60 dBc
    assert sndr.sndr_db(tone(1000.0) + third, FS) == pytest.approx(60.0, abs=0.01)
    assert sndr.sndr_db(tone(4000.0) + tone(12000.0, 1e-3), FS) > 110
    # two tones in both orders: the larger is the signal, the smaller is distortion
    a = sndr.sndr_report(tone(1000.0) + tone(3000.0, 0.01), FS)
    b = sndr.sndr_report(tone(1000.0, 0.01) + tone(3000.0), FS)
    assert a.sndr_db == pytest.approx(40.0, abs=0.01) and b.sndr_db == pytest.approx(40.0, abs=0.01)
    assert a.tone_hz == pytest.approx(1000.0, abs=1) and b.tone_hz == pytest.approx(3000.0, abs=1)
    # a tone below the lower edge is left out, as is DC
    assert sndr.sndr_db(tone(1000.0) + tone(40.0, 0.1) + 3.0, FS) > 110


def test_scale_and_offset_do_not_change_the_answer():
    x = tone(1000.0, 0.7) + 1e-4 * np.random.default_rng(3).standard_normal(N)
    reference = sndr.sndr_db(x, FS)
    assert reference == pytest.approx(81.0, abs=0.3)
    for y in (1000 * x, -x, x + 5.0, 2 ** 17 * x - 123456.0):
        assert sndr.sndr_db(y, FS) == pytest.approx(reference, abs=1e-6)


def test_spectrum_reads_the_tone_in_dbfs_and_dbc():
    x = tone(161 * BIN, 10 ** (-3 / 20))                           # -3 dBFS on a bin
    freqs, dbfs = sndr.spectrum(x, FS, full_scale=1.0)
    assert len(freqs) == N // 2 + 1 and freqs[-1] == pytest.approx(FS / 2)
    assert freqs[np.argmax(dbfs)] == pytest.approx(161 * BIN)
    assert dbfs.max() == pytest.approx(-3.0, abs=0.01)
    assert sndr.spectrum(x, FS)[1].max() == pytest.approx(0.0, abs=0.01)


def test_bad_records_raise():
    good = tone(1000.0) + 1e-4 * np.random.default_rng(5).standard_normal(N)
    bad = [
        ([], FS, sndr.BAND),                                     # empty
        (good[:255], FS, sndr.BAND),                             # under 256
        (good[:8000], FS, sndr.BAND),                            # 100 Hz within 8 bins of DC
        (np.where(np.arange(N) == 9, np.nan, good), FS, sndr.BAND),
        (np.where(np.arange(N) == 9, np.inf, good), FS, sndr.BAND),
        (good, FS, (0.0, 10e3)),                                 # band outside (0, fs/2)
        (good, FS, (100.0, 60e3)),
        (good, FS, (10e3, 100.0)),
        (good, -FS, sndr.BAND),
        (good.reshape(2, -1), FS, sndr.BAND),
        (["1.0", "x"] * 200, FS, sndr.BAND),
        (np.random.default_rng(5).standard_normal(N), FS, sndr.BAND),   # noise, no tone
        (np.full(N, 3.0), FS, sndr.BAND),                                # nothing at all
    ]
    for samples, fs, band in bad:
        with pytest.raises(ValueError):
            sndr.sndr_db(samples, fs, band)
    assert sndr.sndr_db(good[:8192], FS) > 70                    # 8192 resolves 100 Hz


def _write(path, values):
    path.write_text("".join(f"{v:.0f}\n" for v in values))
    return path


def test_command_line_prints_the_sndr(tmp_path, capsys):
    # words as a decimator gives them: integers, with settling words first
    words = np.round(2 ** 17 * tone(1000.0) + 4 * np.random.default_rng(9).standard_normal(N))
    path = _write(tmp_path / "words.txt", np.concatenate([[262143, -262144, 5], words]))
    sndr.main([str(path), "--fs", str(FS), "--skip", "3", "-v", "--full-scale", str(2 ** 18)])
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(values["sndr_db"]) == pytest.approx(sndr.sndr_db(words, FS), abs=1e-3)
    assert float(values["tone_hz"]) == pytest.approx(1000.0, abs=1)
    assert float(values["signal_db"]) == pytest.approx(-6.02, abs=0.01)
    with pytest.raises(ValueError):
        sndr.main([str(path), "--fs", str(FS), "--skip", str(N + 3)])


def test_command_line_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(ValueError):
        sndr.main([str(tmp_path / "none.txt"), "--fs", str(FS)])
    with pytest.raises(ValueError):
        sndr.main([str(_write(tmp_path / "empty.txt", [])), "--fs", str(FS)])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("12\n-3\n0x1f\n" + "7\n" * N)
    with pytest.raises(ValueError, match=":3:"):
        sndr.main([str(garbled), "--fs", str(FS)])
    env = dict(os.environ, PYTHONPATH=str(pathlib.Path(__file__).parents[1] / "python"))
    run = subprocess.run([sys.executable, "-m", "meret.sndr", str(garbled), "--fs", str(FS)],
                         capture_output=True, text=True, env=env)
    assert run.returncode == 1 and "not a number" in run.stderr and not run.stdout
