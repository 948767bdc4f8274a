"""Loop solver for meret-shunt's continuous-time CIFB modulator.

1. Impulse invariance with the NRZ DAC pulse from ALPHA to BETA clocks ("Example of CT Delta-Sigma
   Modulator", section "Coefficient values"): the sampled pulse responses of the double, single and
   direct paths must equal the loop filter L(z) = 1/NTF(z) - 1 of NTF = ((z-1)/(z-1/3))^2.
2. Swing scaling by a fine-step simulation of the continuous-time loop.
3. Component values, and a refit of C1, R2, C2 and I3*R3 so that the loop built with one-pole op-amps
   (A0, GBW and summing-node capacitance from their loop benches) is the loop solved (design review F4).
   I2 is DAC2's differential step: each of DAC2's two devices carries I2/2 (design review F5).

Inside the loop code time is in clock periods. The circuit is described by its half circuit: a
differential voltage is twice a half-circuit voltage; the DAC currents are differential steps.
"""

import dataclasses
import math

import numpy as np
from scipy.linalg import expm
from scipy.optimize import least_squares

ALPHA, BETA = 0.5, 1.5          # the DAC pulse, in clocks after the comparator's decision
NTF_POLE = 1 / 3


def loop_filter_target(n, pole=NTF_POLE):
    """l[n] of L(z) = 1/NTF - 1 = a2_DT/(z-1) + a1_DT/(z-1)^2, for NTF = ((z-1)/(z-pole))^2."""
    a2_dt, a1_dt = 2 * (1 - pole), (1 - pole) ** 2
    n = np.asarray(n, dtype=float)
    return np.where(n >= 1, a2_dt + a1_dt * (n - 1), 0.0)


def pulse_responses(n, alpha=ALPHA, beta=BETA):
    """Samples at t = n of a unit DAC pulse [alpha, beta] through 1/s^2, 1/s and the direct path."""
    t = np.asarray(n, dtype=float)
    single = np.clip(t - alpha, 0.0, beta - alpha)
    double = np.where(t <= alpha, 0.0,
                      np.where(t <= beta, (t - alpha) ** 2 / 2, (beta - alpha) * (t - (alpha + beta) / 2)))
    direct = ((t > alpha) & (t < beta)).astype(float)
    return double, single, direct


def ct_coefficients(alpha=ALPHA, beta=BETA, pole=NTF_POLE):
    """(a1, a2, a3): a1 = b1 on the double path, a2 on the single path, a3 the direct path.
    n = 1 needs the direct path, since the pulse is still on at the first sample."""
    n = np.arange(1, 4)
    basis = np.column_stack(pulse_responses(n, alpha, beta))
    return tuple(float(c) for c in np.linalg.solve(basis, loop_filter_target(n, pole)))


# ---- Normalised loop (ideal integrators) for swing scaling ----

def _normalised_run(u, coeffs, alpha=ALPHA, steps=16):
    """Ideal CIFB loop, x1' = a1 (u - v), x2' = x1 - a2 v, y = x2 - a3 v at each clock; returns the
    bitstream and the peaks of |x1| and |x2| over the run (sampled `steps` times a clock)."""
    a1, a2, a3 = coeffs
    h = 1.0 / steps
    switch = int(round(alpha * steps))
    x1 = x2 = 0.0
    v_prev, bits, p1, p2 = 1.0, [], 0.0, 0.0
    for k, uk in enumerate(u):
        y = x2 - a3 * v_prev
        v = 1.0 if y > 0 else -1.0
        bits.append(v)
        for s in range(steps):
            d = v_prev if s < switch else v
            x2 += h * x1 + h * h * a1 * (uk - d) / 2 - h * a2 * d   # exact for piecewise-constant d
            x1 += h * a1 * (uk - d)
            if k > 64:
                p1, p2 = max(p1, abs(x1)), max(p2, abs(x2))
        v_prev = v
    return np.array(bits), p1, p2


def swing_peaks(coeffs, amplitude=0.8, clocks=6000, fs=6.5e6, tone_hz=2e3):
    """Peaks of the normalised states over DC inputs at +-amplitude and a tone of that amplitude."""
    k = np.arange(clocks)
    runs = [np.full(clocks // 3, amplitude), np.full(clocks // 3, -amplitude),
            amplitude * np.sin(2 * np.pi * tone_hz / fs * k)]
    peaks = [_normalised_run(u, coeffs)[1:] for u in runs]
    return max(p[0] for p in peaks), max(p[1] for p in peaks)


# ---- The loop as built: two active-RC integrators with one-pole op-amps ----

@dataclasses.dataclass(frozen=True)
class OpAmp:
    """A one-pole op-amp as its loop bench gives it."""

    a0_db: float
    gbw_hz: float
    c_sum: float                # the summing node's own capacitance, a side

    @property
    def a0(self):
        return 10 ** (self.a0_db / 20)

    @property
    def tau(self):
        """Pole time constant in seconds: A0 / (2 pi GBW)."""
        return self.a0 / (2 * math.pi * self.gbw_hz)


IDEAL = OpAmp(200.0, 1e12, 1e-18)


@dataclasses.dataclass
class Loop:
    fs: float
    r1: float
    i1: float                   # DAC1's differential step; full scale = i1 * r1
    c1: float
    r2: float
    c2: float
    i2: float                   # DAC2's differential step
    i3r3: float                 # DAC3's differential step across R3
    ota1: OpAmp = IDEAL
    ota2: OpAmp = IDEAL

    def matrices(self):
        """x' = A x + Bu vin_half + Bv v (per clock); y = C x + D v. States vx1, vo1, vx2, vo2 (half
        circuit). Summing node: (C + Cs) vx' = (vin - vx)/R -+ idac/2 + C vo'; op-amp: tau vo' = -A0 vx - vo."""
        a, bu, bv = np.zeros((4, 4)), np.zeros(4), np.zeros(4)
        for stage, (r, c, amp, dac) in enumerate(((self.r1, self.c1, self.ota1, -self.i1 / 2),
                                                  (self.r2, self.c2, self.ota2, +self.i2 / 2))):
            ix, io = 2 * stage, 2 * stage + 1
            a[io, ix], a[io, io] = -amp.a0 / amp.tau, -1 / amp.tau
            ctot = c + amp.c_sum
            a[ix, ix] = (-1 / r + c * a[io, ix]) / ctot
            a[ix, io] = c * a[io, io] / ctot
            bv[ix] = dac / ctot
            if stage == 0:
                bu[ix] = 1 / (r * ctot)
            else:
                a[ix, 1] += 1 / (r * ctot)
        t = 1 / self.fs
        return a * t, bu * t, bv * t, np.array([0.0, 0.0, 0.0, 2.0]), -self.i3r3


def _held(a, b, duration):
    """(e^{A d}, integral_0^d e^{A s} ds b): exact for an input held over `duration` clocks."""
    m = np.zeros((5, 5))
    m[:4, :4], m[:4, 4] = a, b
    e = expm(m * duration)
    return e[:4, :4], e[:4, 4]


def sampled(loop, alpha=ALPHA, beta=BETA):
    """x(k+1) = Phi x(k) + Gp v[k-1] + Gn v[k] + Gu vin; y(k) = C x(k) + D v[k-1]. v[k], decided at k,
    stands from k + alpha to k + beta (alpha < 1 < beta, beta - alpha = 1)."""
    a, bu, bv, c, d = loop.matrices()
    phi, gu = _held(a, bu, 1.0)
    _, gn = _held(a, bv, 1 - alpha)
    phi_rest, _ = _held(a, bv, 1 - (beta - 1))
    _, gp0 = _held(a, bv, beta - 1)
    return phi, phi_rest @ gp0, gn, gu, c, d


def loop_impulse(loop, n_max=16, alpha=ALPHA, beta=BETA):
    """-y[n], n = 1..n_max, for one DAC decision v[0] = 1: the built loop filter, in volts."""
    phi, gp, gn, _, c, d = sampled(loop, alpha, beta)
    x, out = np.zeros(4), []
    for k in range(n_max + 1):
        v_now, v_prev = float(k == 0), float(k == 1)
        if k:
            out.append(-(c @ x + d * v_prev))
        x = phi @ x + gn * v_now + gp * v_prev
    return np.array(out)


def ntf_poles(loop, quantizer_gain, alpha=ALPHA, beta=BETA):
    """Poles of the linearised NTF: v[k] = quantizer_gain * y[k] + e[k]."""
    phi, gp, gn, _, c, d = sampled(loop, alpha, beta)
    aug = np.zeros((5, 5))
    aug[:4, :4], aug[:4, 4] = phi, gp
    closed = aug + quantizer_gain * np.outer(np.append(gn, 1.0), np.append(c, d))
    return np.linalg.eigvals(closed)


def ntf_response(loop, quantizer_gain, omega, alpha=ALPHA, beta=BETA):
    """|NTF(e^jw)| of the linearised loop (from the quantizer's error e to v)."""
    phi, gp, gn, _, c, d = sampled(loop, alpha, beta)
    aug = np.zeros((5, 5))
    aug[:4, :4], aug[:4, 4] = phi, gp
    b, cq = np.append(gn, 1.0), quantizer_gain * np.append(c, d)
    closed = aug + np.outer(b, cq)
    # v = cq X + e, X(k+1) = closed X + b e  ->  NTF(z) = 1 + cq (zI - closed)^-1 b
    return np.array([abs(1 + cq @ np.linalg.solve(np.exp(1j * w) * np.eye(5) - closed, b)) for w in np.atleast_1d(omega)])


def ntf_target(omega, pole=NTF_POLE):
    z = np.exp(1j * np.atleast_1d(omega))
    return np.abs(((z - 1) / (z - pole)) ** 2)


def simulate(loop, vin, alpha=ALPHA, steps=16):
    """Fine-step run of the built loop with a single-bit quantizer; vin is the differential input
    for each clock. Returns (bits, peak |vo1_diff|, peak |vo2_diff|, peak |vx1_diff|)."""
    a, bu, bv, c, d = loop.matrices()
    h = 1.0 / steps
    phi, gu = _held(a, bu, h)
    _, gv = _held(a, bv, h)
    switch = int(round(alpha * steps))
    x, v_prev, bits = np.zeros(4), 1.0, []
    peaks = np.zeros(4)
    for k, u in enumerate(vin):
        v = 1.0 if c @ x + d * v_prev > 0 else -1.0
        bits.append(v)
        for s in range(steps):
            x = phi @ x + gu * (u / 2) + gv * (v_prev if s < switch else v)
            if k > 64:
                peaks = np.maximum(peaks, np.abs(x))
        v_prev = v
    return np.array(bits), 2 * peaks[1], 2 * peaks[3], 2 * peaks[0]


# ---- Design ----

@dataclasses.dataclass
class Design:
    fs: float = 6.5e6
    full_scale: float = 25e-3
    r1: float = 2.5e3           # one res_high_po unit (plus the normal-mode switch: see bias)
    i2: float = 1e-6            # DAC2's differential step, a ratio of the bias current
    i3: float = 0.25e-6         # DAC3's current
    swing1: float = 0.125       # peak differential at OTA1's output: scaled below 0.5 V so that OTA1's
                                # loop crosses at 3 f_int or more (review F4, second review case 1)
    swing2: float = 0.5
    k_ref: float = 0.5          # the bias forces k * VREF
    vref: float = 1.2
    n_bias: int = 48            # Rbias = N units of R1
    ota1: OpAmp = dataclasses.field(default_factory=lambda: OpAmp(80.0, 8.3e6, 14.6e-12))
    ota2: OpAmp = dataclasses.field(default_factory=lambda: OpAmp(67.0, 6.2e6, 0.05e-12))


@dataclasses.dataclass
class Result:
    coeffs: tuple
    ideal: Loop
    built: Loop
    k1: float
    k2: float
    quantizer_gain: float       # 1/k2 of the refitted loop
    fit_error: float            # largest |l_built/k - l_target| / l_target over n = 1..16
    values: dict


def design(spec=None):
    spec = spec or Design()
    coeffs = a1, a2, a3 = ct_coefficients()
    t = 1 / spec.fs
    x1p, x2p = swing_peaks(coeffs, fs=spec.fs)
    k1, k2 = spec.swing1 / x1p, spec.swing2 / x2p
    i1 = spec.full_scale / spec.r1
    c1 = spec.full_scale * t / (spec.r1 * k1 * a1)
    c2 = spec.i2 * t / (k2 * a2)
    r2 = t * k1 / (k2 * c2)
    ideal = Loop(spec.fs, spec.r1, i1, c1, r2, c2, spec.i2, a3 * k2)
    n = np.arange(1, 17)
    target = loop_filter_target(n)

    def built(p):
        # C1 takes up OTA1's finite gain and bandwidth (review F4), I3*R3 the direct path's share of
        # the extra delay; R2, C2 and I2 stay as designed, and the quantizer's gain (1/k2) follows.
        return dataclasses.replace(ideal, c1=c1 * p[0], i3r3=a3 * k2 * p[1], ota1=spec.ota1, ota2=spec.ota2)

    def residual(p):
        return (loop_impulse(built(p)) / (k2 * p[2]) - target) / target

    fit = least_squares(residual, np.ones(3), bounds=(0.2, 5.0))
    loop = built(fit.x)
    k2_built = k2 * fit.x[2]
    values = {
        "r1": spec.r1, "c1": loop.c1, "r2": loop.r2, "c2": loop.c2, "r3": loop.i3r3 / spec.i3,
        "i1": i1, "i2": spec.i2, "i3": spec.i3,
        "rbias": spec.n_bias * spec.r1, "iref": spec.k_ref * spec.vref / (spec.n_bias * spec.r1),
        "f_int1": 1 / (2 * math.pi * spec.r1 * loop.c1),
    }
    return Result(coeffs, ideal, loop, k1, k2_built, 1 / k2_built, float(np.max(np.abs(fit.fun))), values)


# Layout of the passives at the typical corner (measured in ngspice on the kit's models, tt, 27 C):
# res_high_po of w 0.35 um is 994.94 ohm/um of length plus 963 ohm of heads; MIM is 2 fF/um2 on
# (w + 0.15 um)(l + 0.15 um).
NARROW_OHM_PER_UM, NARROW_HEAD = 994.94, 963.0
MIM_DENSITY, MIM_EDGE = 2e-15, 0.15
C1_UNITS = 4


def narrow_length(ohms):
    return (ohms - NARROW_HEAD) / NARROW_OHM_PER_UM


def mim_side(farads):
    return math.sqrt(farads / MIM_DENSITY) - MIM_EDGE


def main(argv=None):
    import argparse
    import pathlib

    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", type=pathlib.Path, help="write the .param file here")
    parser.add_argument("--ota1", nargs=3, type=float, metavar=("A0_DB", "GBW_HZ", "CSUM_F"), default=(80.0, 8.3e6, 14.6e-12))
    parser.add_argument("--ota2", nargs=3, type=float, metavar=("A0_DB", "GBW_HZ", "CSUM_F"), default=(67.0, 6.2e6, 0.05e-12))
    args = parser.parse_args(argv)
    result = design(Design(ota1=OpAmp(*args.ota1), ota2=OpAmp(*args.ota2)))
    v = result.values
    poles = ntf_poles(result.built, result.quantizer_gain)
    dominant = [p for p in sorted(poles, key=abs, reverse=True) if abs(p) > 0.05]
    lines = [
        "* meret-shunt loop component values. GENERATED by python/meret/solver.py (make params); do not edit.",
        f"* a1 = b1 = {result.coeffs[0]:.6f}, a2 = {result.coeffs[1]:.6f}, a3 = {result.coeffs[2]:.6f}; "
        f"DAC pulse [{ALPHA}, {BETA}] T; NTF ((z-1)/(z-1/3))^2",
        f"* swing-scaled: k1 = {result.k1:.4f} V, k2 = {result.k2:.4f} V a unit state; refit for one-pole op-amps",
        f"* OTA1 A0 {args.ota1[0]:g} dB, GBW {args.ota1[1]:.3g} Hz, Csum {args.ota1[2]:.3g} F; "
        f"OTA2 A0 {args.ota2[0]:g} dB, GBW {args.ota2[1]:.3g} Hz, Csum {args.ota2[2]:.3g} F",
        f"* fit error {result.fit_error:.2e}; NTF poles over 0.05 (the target has a double pole at 1/3): "
        f"{', '.join(f'{p.real:.4f}{p.imag:+.4f}j' for p in dominant)}",
        f"* f_int1 = 1/(2 pi R1 C1) = {v['f_int1'] / 1e6:.3f} MHz; Iref = {v['iref'] * 1e6:.3f} uA, Rbias = {v['rbias'] / 1e3:g} kohm",
        ".param fclk=6.5e6 tclk={1/fclk}",
        "* R1 is one res_high_po unit (w 1.41 um, l 9.64 um: 2.50 kohm at tt, 27 C); R2 and R3 are w 0.35 um"
        f" strips of l = (R - {NARROW_HEAD:g} ohm) / {NARROW_OHM_PER_UM:g} ohm/um; C1 is {C1_UNITS} square MIM units a side,"
        " C2 one, each of side sqrt(C / 2 fF/um2) - 0.15 um (the kit's nominal density and edge)",
        ".param runit_w=1.41 runit_l=9.64",
        f".param r1={v['r1']:.6g} c1={v['c1']:.6g} r2={v['r2']:.6g} c2={v['c2']:.6g} r3={v['r3']:.6g}",
        f".param i1={v['i1']:.6g} i2={v['i2']:.6g} i3={v['i3']:.6g}",
        f".param r2_l={narrow_length(v['r2']):.4g} r3_l={narrow_length(v['r3']):.4g}"
        f" c1_w={mim_side(v['c1'] / C1_UNITS):.4g} c2_w={mim_side(v['c2']):.4g}",
    ]
    text = "\n".join(lines) + "\n"
    if args.out:
        args.out.write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
