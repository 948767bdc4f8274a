"""Tests of the bitstream mean and of the post script that reads a bench's waveform."""

import numpy as np
import pytest

from meret import mean, post_mean


def test_triangle_weights_sum_to_one_and_peak_in_the_middle():
    w = mean.triangle()
    assert w.sum() == pytest.approx(1.0)
    assert np.argmax(w) in (127, 128) and w[0] == w[-1] and w[0] < w[128] / 100


def test_known_patterns():
    settle = [1] * 64                       # the settling bits must not count
    assert mean.bitstream_mean(settle + [1, 0] * 128) == pytest.approx(0.0, abs=1e-12)
    assert mean.bitstream_mean(settle + [1, 1, 1, 1, 0] * 52) == pytest.approx(0.6, abs=0.01)
    assert mean.bitstream_mean([0] * 64 + [1] * 256) == pytest.approx(1.0)
    # -1/+1 bits give the same as 0/1; a swapped sign gives the opposite
    pattern = np.array([1, 1, 0, 1, 1] * 64)
    assert mean.bitstream_mean(pattern) == pytest.approx(0.6, abs=0.01)
    assert mean.bitstream_mean(2 * pattern - 1) == pytest.approx(mean.bitstream_mean(pattern))
    assert mean.bitstream_mean(1 - pattern) == pytest.approx(-0.6, abs=0.01)


def test_weighting_is_a_triangle_not_a_box():
    # ones only in the last quarter: a box would give -0.5, the triangle far less
    bits = [0] * 64 + [0] * 192 + [1] * 64
    value = mean.bitstream_mean(bits)
    w = mean.triangle()
    assert value == pytest.approx(2 * w[192:].sum() - 1)
    assert value == pytest.approx(-0.748, abs=0.002)      # a box would give -0.5


def test_early_mean_is_flat_over_the_64_clocks_after_settling():
    settle = [0] * 64
    assert mean.early_mean(settle + [1] * 64 + [0] * 192) == pytest.approx(1.0)
    assert mean.early_mean(settle + [1, 1, 1, 1, 0] * 52) == pytest.approx((52 - 12) / 64)
    # a loop that regulates 32 clocks late: stuck at 1 for 32 bits, then 0.8; the triangle mean
    # barely moves, the early mean does
    late = [1] * (64 + 32) + ([1] * 9 + [0]) * 23
    assert mean.bitstream_mean(late) - 0.8 < 0.02
    assert mean.early_mean(late) > 0.88
    assert mean.early_mean(-1 * (2 * np.array(late) - 1)) == pytest.approx(-mean.early_mean(late))
    with pytest.raises(ValueError):
        mean.early_mean([1] * 100)
    with pytest.raises(ValueError):
        mean.early_mean([1, 0, 2] * 60)


def test_bad_input_fails():
    with pytest.raises(ValueError):
        mean.bitstream_mean([1, 0] * 100)          # too short
    with pytest.raises(ValueError):
        mean.bitstream_mean([2] * 320)
    with pytest.raises(ValueError):
        mean.bitstream_mean([0, -1, 1] * 120)


def test_sample_bits_reads_each_clock_and_rejects_a_middle_level():
    period, vdd = 100e-9, 1.8
    t = np.linspace(0, 40 * period, 4001)
    pattern = np.array([1, 0, 0, 1] * 10)
    volts = vdd * pattern[np.minimum((t / period + 0.5).astype(int), 39)]
    bits = mean.sample_bits(t, volts, vdd, 0.0, period, 39)
    assert list(bits) == list(pattern[:39])
    with pytest.raises(ValueError):
        mean.sample_bits(t, np.full_like(t, vdd / 2), vdd, 0.0, period, 10)
    with pytest.raises(ValueError):
        mean.sample_bits(t, volts, vdd, 0.0, period, 80)     # the waveform is too short


def _write_run(folder, bits, period=153.8e-9, vdd=1.8, t_first=2e-6, log_extra=""):
    t = np.arange(0, t_first + (len(bits) + 1) * period, period / 20)
    index = np.clip(np.floor((t - t_first) / period + 0.5).astype(int), 0, len(bits) - 1)
    volts = vdd * np.array(bits)[index]
    (folder / "bs.txt").write_text("".join(f" {a:.9e}  {b:.6e}\n" for a, b in zip(t, volts)))
    (folder / "run.log").write_text(f"t_first = {t_first:e}\ntclk_s = {period:e}\nvdd_v = {vdd}\n{log_extra}")


def test_post_script_prints_the_mean(tmp_path, capsys):
    _write_run(tmp_path, [1] * 64 + [1, 1, 1, 0, 1] * 52)
    post_mean.main([str(tmp_path)])
    out = capsys.readouterr().out
    lines = out.splitlines()
    assert lines[0].startswith("mean = ") and lines[1].startswith("early = ")
    assert float(lines[0].split("=")[1]) == pytest.approx(0.6, abs=0.01)
    assert float(lines[1].split("=")[1]) == pytest.approx(0.6, abs=0.04)


def test_post_script_reads_a_second_window(tmp_path, capsys):
    period, first = 153.8e-9, 2e-6
    bits = [1] * 64 + [1, 1, 1, 0, 1] * 52 + [1] + [0] * 64 + [0, 0, 0, 0, 1] * 52
    second = first + 321 * period
    _write_run(tmp_path, bits, period=period, t_first=first, log_extra=f"t_second = {second:e}\n")
    post_mean.main([str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    values = dict(line.split(" = ") for line in lines)
    assert float(values["mean"]) == pytest.approx(0.6, abs=0.01)
    assert float(values["mean2"]) == pytest.approx(-0.6, abs=0.01)
    # no second window where t_second is 0
    _write_run(tmp_path, bits, period=period, t_first=first, log_extra="t_second = 0\n")
    post_mean.main([str(tmp_path)])
    assert "mean2" not in capsys.readouterr().out


def test_post_script_fails_on_missing_or_garbled_input(tmp_path):
    with pytest.raises(OSError):
        post_mean.main([str(tmp_path)])
    _write_run(tmp_path, [1, 0] * 160)
    (tmp_path / "bs.txt").write_text("0.0 1.8\nnan? 0\n")
    with pytest.raises(ValueError):
        post_mean.main([str(tmp_path)])
    _write_run(tmp_path, [1, 0] * 160)
    (tmp_path / "run.log").write_text("tclk_s = 1e-7\nvdd_v = 1.8\n")
    with pytest.raises(ValueError):
        post_mean.main([str(tmp_path)])
