"""Tests of the real-number loop model (model/): its parameter file, the ideal loop's means, overload
detector and noise shaping, the step size, and the spectrum of its noise generator (the loop skipped)."""

import pathlib
import re
import subprocess

import numpy as np
import pytest
from scipy import signal

from meret import mean, sndr

ROOT = pathlib.Path(__file__).resolve().parents[1]
FCLK = 6.5e6
WORD_RATE = FCLK / 64
SINE = ("+vin_dc=0", "+vin_amp=0.01768", "+vin_f=1e3")      # -3 dBFS of 25 mV


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    out = tmp_path_factory.mktemp("model")
    build = subprocess.run([str(ROOT / "model" / "build.sh"), str(out)], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr[-3000:]
    return out / "loop_model"


def run(model, folder, *plusargs, check=True):
    """Runs the model in folder; returns (exit code, stdout + stderr, figures printed as name = value)."""
    result = subprocess.run([str(model), "+verilator+quiet", *plusargs], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    text = result.stdout + result.stderr
    if check:
        assert result.returncode == 0, text[-2000:]
    figures = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return result.returncode, text, figures


def bits(path):
    text = pathlib.Path(path).read_text().strip()
    assert set(text) <= {"0", "1"}
    return [int(b) for b in text]


def dc_mean(model, folder, vin, *plusargs):
    run(model, folder, f"+vin_dc={vin}", "+vin_amp=0", "+nclk=320", "+bits=dc.bits", *plusargs)
    return mean.bitstream_mean(bits(folder / "dc.bits"))


def ideal_params():
    """The ideal loop as a parameter file: the loop's values from spice/params.spice, so that a file and
    the model's own defaults (model/loop_params.sv) must agree with the solver's latest values."""
    text = (ROOT / "spice" / "params.spice").read_text()
    spice = {m[1]: float(m[2]) for m in re.finditer(r"\b(\w+)=([-+0-9.eE]+)(?=\s|$)", text)}
    i1, i2, i3 = spice["i1"], spice["i2"], spice["i3"]
    values = dict(
        fclk=spice["fclk"], nsteps=128, r1=spice["r1"], c1=spice["c1"], cx1=0, r2=spice["r2"],
        c2=spice["c2"], cx2=0, r3=spice["r3"], cy=10e-15,
        a0_1=1e5, fp2_1=10e9, xmin_1=-10, xmax_1=10, a0_2=1e5, fp2_2=10e9, xmin_2=-10, xmax_2=10,
        id1_1=-i1, id1_0=i1, id2_1=i2, id2_0=-i2, id3_1=-i3, id3_0=i3,
        ib1_1=-2 * i1, ib1_0=2 * i1, ib2_1=2 * i2, ib2_0=-2 * i2, ib3_1=-2 * i3, ib3_0=2 * i3,
        t_dac=1e-9, tr_dac=0.5e-9, vos_cmp=0, hys=0, vos_in=0, sw=0, kf=0, seed=1, n_detect=24, n_hold=40,
        x1_0=0, x2_0=0, q_0=0, vin_dc=10e-3, vin_amp=0, vin_f=1e3, nclk=320)
    lines = [f"{name} {value!r}" for name, value in values.items()]
    slope = 2 * np.pi * 1e9
    lines += [f"s{k} {vx} {vx * slope!r}" for k in (1, 2) for vx in (1.0, -1.0)]   # unsorted on purpose
    return "# ideal loop\n" + "\n".join(lines) + "\n"


# ---- parameters ----

def test_a_file_of_the_ideal_values_gives_the_defaults_bit_for_bit(model, tmp_path):
    (tmp_path / "ideal.params").write_text(ideal_params())
    run(model, tmp_path, "+params=ideal.params", "+bits=file.bits")
    run(model, tmp_path, "+bits=default.bits")
    assert (tmp_path / "file.bits").read_text() == (tmp_path / "default.bits").read_text()


@pytest.mark.parametrize("edit, message", [
    (lambda t: t + "r4 1000\n", "unknown parameter 'r4'"),
    (lambda t: re.sub(r"^cy .*\n", "", t, flags=re.M), "has no 'cy'"),
    (lambda t: re.sub(r"^r1 .*$", "r1 2.5k", t, flags=re.M), "'2.5k' is not a number"),
    (lambda t: re.sub(r"^s2 .*\n", "", t, flags=re.M), "s2 needs two points"),
    (lambda t: re.sub(r"^nsteps .*$", "nsteps 100.5", t, flags=re.M), "nsteps must be"),
    (lambda t: t + "c1 1e-12\n", "'c1' given twice"),
])
def test_a_garbled_file_stops_the_run(model, tmp_path, edit, message):
    (tmp_path / "bad.params").write_text(edit(ideal_params()))
    code, text, _ = run(model, tmp_path, "+params=bad.params", "+bits=b.bits", check=False)
    assert code != 0 and message in text


def test_a_missing_file_stops_the_run(model, tmp_path):
    code, text, _ = run(model, tmp_path, "+params=none.params", check=False)
    assert code != 0 and "cannot open" in text


# ---- the ideal loop ----

def test_ideal_means_follow_the_input(model, tmp_path):
    # +-25 mV is a mean of +-1
    assert dc_mean(model, tmp_path, 0.01) == pytest.approx(0.4, abs=0.005)
    assert dc_mean(model, tmp_path, -0.01) == pytest.approx(-0.4, abs=0.005)
    assert dc_mean(model, tmp_path, -0.02) == pytest.approx(-0.8, abs=0.01)
    assert dc_mean(model, tmp_path, 0.0) == pytest.approx(0.0, abs=0.01)


def test_offsets_move_the_mean_by_their_input_referred_size(model, tmp_path):
    # 1 mV at the input is 0.04 of the mean; the comparator's offset is shaped away
    assert dc_mean(model, tmp_path, 0.01, "+vos_in=1e-3") == pytest.approx(0.44, abs=0.005)
    assert dc_mean(model, tmp_path, 0.01, "+vos_cmp=5e-3", "+hys=2e-3") == pytest.approx(0.4, abs=0.01)


def test_step_size_does_not_move_the_mean(model, tmp_path):
    means = [dc_mean(model, tmp_path, 0.0137, f"+nsteps={n}") for n in (64, 128, 256)]
    assert max(means) - min(means) <= 0.002


def flag_at_rising_edges(trace_path, nsteps=128):
    """The overload flag at each CLK rising from the trace, k = 1, 2, ..."""
    trace = np.loadtxt(trace_path)
    step = np.rint(trace[:, 0] * FCLK * nsteps).astype(int)
    return trace[step % nsteps == 0, 9].astype(int)


def test_overload_detector_holds_the_flag_for_n_hold_clocks(model, tmp_path):
    # beyond full scale the bit sticks: the flag rises after 24 clocks with no change, holds n_hold
    _, _, fig = run(model, tmp_path, "+vin_dc=0.03", "+nclk=200", "+n_hold=10", "+bits=o.bits", "+trace=o.trace")
    b = bits(tmp_path / "o.bits")
    flag = np.concatenate(([0], flag_at_rising_edges(tmp_path / "o.trace")))[:200]
    rises = [k for k in range(1, 200) if flag[k] and not flag[k - 1]]
    assert len(rises) >= 2 and fig["ovl_clocks"] == flag.sum()
    for k in rises:
        # bit j is read at CLK rising j; the flag rose at the falling edge before rising k, the 24th
        # falling edge with no change of the bit
        last_change = max(j for j in range(1, k) if b[j] != b[j - 1])
        assert k - last_change == 24
        assert np.all(flag[k:k + 10] == 1) and (k + 10 >= 200 or flag[k + 10] == 0)
    _, _, fig = run(model, tmp_path, "+vin_dc=0.03", "+nclk=80")
    assert fig["ovl_clocks"] == 40
    _, _, fig = run(model, tmp_path, "+vin_dc=0.01", "+nclk=320")
    assert fig["ovl_clocks"] == 0


def words(path):
    return np.loadtxt(path)


def test_ideal_loop_shapes_its_quantization_noise(model, tmp_path):
    # 2^13 words after 8: quantization alone is far below the band's noise floor; white input noise
    # of (2 uV)^2 over the band's 9900 Hz then sets SNDR = 20 log10(12.5 mV / 2 uV) = 75.9 dB
    n = 64 * (8192 + 8)
    run(model, tmp_path, *SINE, f"+nclk={n}", "+nsteps=64", "+words=q.words")
    quiet = sndr.sndr_db(words(tmp_path / "q.words")[8:], WORD_RATE)
    assert quiet > 95
    run(model, tmp_path, *SINE, f"+nclk={n}", "+nsteps=64", "+words=n.words", f"+sw={(2e-6) ** 2 / 9900!r}")
    noisy = sndr.sndr_db(words(tmp_path / "n.words")[8:], WORD_RATE)
    assert noisy == pytest.approx(75.9, abs=1.5)


# ---- the noise generator, the loop skipped ----

AVERAGE = 16                  # the model writes the mean of n(t) over 16 clocks (flat within 0.01 dB to 10 kHz)
BANDS = ((100, 316), (316, 1000), (1000, 3162), (3162, 10000))


def noise_density(model, folder, *plusargs, clocks=2 ** 23):
    run(model, folder, "+noloop", f"+nclk={clocks}", "+noise=n.txt", f"+noise_avg={AVERAGE}", *plusargs)
    samples = np.loadtxt(folder / "n.txt")
    assert len(samples) == clocks // AVERAGE
    return signal.welch(samples, fs=FCLK / AVERAGE, nperseg=2 ** 15)


def band_errors_db(freqs, density, target):
    """Measured over target power in each half decade of the band, dB."""
    errors = []
    for lo, hi in BANDS:
        inside = (freqs >= lo) & (freqs < hi)
        errors.append(10 * np.log10(density[inside].sum() / target(freqs[inside]).sum()))
    return np.array(errors)


def test_white_noise_has_its_density_in_band(model, tmp_path):
    sw = 1e-16
    freqs, density = noise_density(model, tmp_path, f"+sw={sw}")
    errors = band_errors_db(freqs, density, lambda f: sw * np.ones_like(f))
    assert np.all(np.abs(errors) < 1.0), errors


def test_flicker_noise_falls_as_one_over_f_in_band(model, tmp_path):
    kf = 1e-12
    freqs, density = noise_density(model, tmp_path, f"+kf={kf}")
    errors = band_errors_db(freqs, density, lambda f: kf / f)
    assert np.all(np.abs(errors) < 1.0), errors
    # a white density would read 10 dB high in the top half decade against the bottom one
    assert abs(errors[-1] - errors[0]) < 1.0


def test_the_seed_sets_the_noise(model, tmp_path):
    def draw(seed):
        run(model, tmp_path, "+noloop", "+nclk=1000", "+noise=s.txt", "+sw=1e-16", "+kf=1e-12", f"+seed={seed}")
        return np.loadtxt(tmp_path / "s.txt")
    first, again, other = draw(7), draw(7), draw(8)
    assert np.array_equal(first, again) and not np.allclose(first, other)
    run(model, tmp_path, "+noloop", "+nclk=100", "+noise=z.txt")
    assert not np.any(np.loadtxt(tmp_path / "z.txt"))
