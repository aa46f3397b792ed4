"""alder-drive's model: gain error, settling, offset, noise, SNR into the SAR and the
duty-cycled average current, from figures that ngspice measures at one corner.

Gain error from the loop gain, settling (the closed loop's poles, then slew), offset,
noise from .noise (an estimate), SNR into the SAR and the average current when the driver
is duty-cycled. numpy only. Units: SI inside (s, Hz, A, F, V, ohm) unless a name says
otherwise.
"""

import math
import re

import numpy as np

K_BOLTZMANN = 1.380649e-23      # J/K
TOL = 1e-3                      # 0.1% settling band, a fraction of the step


class ModelError(Exception):
    """An input the model can't use: missing, garbled, not finite or out of range."""


# ---------------------------------------------------------------- figures from a log

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_figures(text, names, source="log"):
    """The figures NAMES from `name = number` lines of TEXT (ngspice's echo).

    Fails (ModelError) when a name is missing, printed twice with different values, or
    its value is not a finite number (garbled, nan, inf). Other lines are ignored.
    """
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m or m.group(1) not in names:
            continue
        name, raw = m.groups()
        try:
            value = float(raw)
        except ValueError:
            raise ModelError(f"{source}: {name} is not a number: {raw!r}")
        if not math.isfinite(value):
            raise ModelError(f"{source}: {name} is not finite: {raw!r}")
        if name in found and found[name] != value:
            raise ModelError(f"{source}: {name} printed twice ({found[name]} and {value})")
        found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise ModelError(f"{source}: missing {', '.join(missing)}")
    return found


def _positive(**values):
    for name, v in values.items():
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise ModelError(f"{name} must be a positive finite number, not {v!r}")


# ---------------------------------------------------------------- gain

def closed_loop_gain(g0, t0):
    """G = G0 / (1 + 1/T): the ideal gain G0 = (Rf + Ron_r) / (Rs + Rin + Ron), the
    network's ratio with the switches' series resistance as the circuit has it, less the
    loop's error at its DC loop gain T (a magnitude, not dB)."""
    _positive(g0=g0, t0=t0)
    return g0 / (1.0 + 1.0 / t0)


# ---------------------------------------------------------------- the loop and its closed form

def amplifier_loop(fc, pm_deg, tau_f, tau_p):
    """The amplifier's two-pole loop a(s) beta0 = wt / (s (1 + s/p2)) behind the measured
    loop gain T(s) = a(s) beta0 (1 + s tau_f) / (1 + s tau_p), where the feedback network
    adds the doublet: its zero at Rf Cf = tau_f and its pole tau_p (see closed_loop).
    The loops bench measures T's crossover fc and phase margin PM; at wc = 2 pi fc:
        phase of the doublet   phi_d = atan(wc tau_f) - atan(wc tau_p)
        the amplifier's own    PM_a = PM - phi_d
        its second pole        p2 = wc / tan(90 deg - PM_a)        (PM_a = 90 - atan(wc/p2))
        its unity-gain rate    wt = wc sqrt(1 + (wc/p2)^2) / |doublet(wc)|   (|T(wc)| = 1)
    Returns (wt, p2) in rad/s."""
    _positive(fc=fc, pm_deg=pm_deg, tau_f=tau_f, tau_p=tau_p)
    wc = 2.0 * math.pi * fc
    phi_d = math.degrees(math.atan(wc * tau_f) - math.atan(wc * tau_p))
    pm_a = pm_deg - phi_d
    if not 0.0 < pm_a < 90.0:
        raise ModelError(f"the amplifier's own phase margin {pm_a:.1f} deg (PM {pm_deg:.1f} "
                         f"less the network's {phi_d:.1f}) is outside a two-pole loop's 0..90")
    p2 = wc / math.tan(math.radians(90.0 - pm_a))
    mag_d = math.hypot(1.0, wc * tau_f) / math.hypot(1.0, wc * tau_p)
    wt = wc * math.hypot(1.0, wc / p2) / mag_d
    return wt, p2


def closed_loop(fc, pm_deg, tau_f, tau_in, g0):
    """Closed-loop transfer of the driver, normalised to 1 at DC, as (num, den) polynomials
    in s (highest power first), and the poles.

    The summing node (Rin' = Rs + Rin + Ron to the input, Rf' = Rf + Ron_r with Cf to the
    output, C_sum to ground) gives, with tau_in = Rin' C_sum and tau_f = Rf' Cf,
        beta(s) = beta0 (1 + s tau_f) / (1 + s tau_p),  beta0 = 1 / (1 + G0),
        tau_p = (Rin' tau_f + Rf' tau_in) / (Rf' + Rin') = (tau_f + G0 tau_in) / (1 + G0),
    and the closed loop
        Vo/Vi = -G0 T / (1 + T) / (1 + s tau_f)                        (exact),
              = -G0 a beta0 / ((1 + s tau_p) + a beta0 (1 + s tau_f)).
    With tau_in = tau_f the network's doublet cancels (tau_p = tau_f): the two-pole loop's
    closed loop times Rf Cf as a real pole outside the loop; else
    tau_in moves the loop's poles, which is where it applies. With a beta0 = wt/(s(1+s/p2)):
        den = s (1 + s/p2) (1 + s tau_p) + wt (1 + s tau_f),   num = wt.
    """
    _positive(tau_in=tau_in, g0=g0)
    tau_p = (tau_f + g0 * tau_in) / (1.0 + g0)
    wt, p2 = amplifier_loop(fc, pm_deg, tau_f, tau_p)
    den = np.polyadd(np.polymul(np.polymul([1.0, 0.0], [1.0 / p2, 1.0]), [tau_p, 1.0]),
                     wt * np.array([tau_f, 1.0]))
    num = np.array([wt])
    return num, den, np.roots(den)


def two_pole_loop(fc, pm_deg):
    """The two-pole loop alone, T = wt / (s (1 + s/p2)) with crossover fc and margin PM:
    closed loop wn^2 / (s^2 + 2 zeta wn s + wn^2), wn^2 = wt p2, 2 zeta wn = p2.
    Returns (num, den, zeta, wn)."""
    _positive(fc=fc, pm_deg=pm_deg)
    if not pm_deg < 90.0:
        raise ModelError(f"phase margin {pm_deg} deg: a two-pole loop has less than 90")
    wc = 2.0 * math.pi * fc
    p2 = wc / math.tan(math.radians(90.0 - pm_deg))
    wt = wc * math.hypot(1.0, wc / p2)
    wn = math.sqrt(wt * p2)
    zeta = p2 / (2.0 * wn)
    return np.array([wn * wn]), np.array([1.0, 2.0 * zeta * wn, wn * wn]), zeta, wn


def slowest_tau(den):
    """1 / (slowest real part of the poles): the loop's time constant."""
    return 1.0 / float(np.min(-np.roots(den).real))


def with_pole(num, den, tau):
    """The transfer (num, den) times a real pole 1 / (1 + s tau)."""
    _positive(tau=tau)
    return np.asarray(num, float), np.polymul(den, [tau, 1.0])


# ---------------------------------------------------------------- step response and settling

class Step:
    """Step response y(t) of num/den, normalised to its final value, by residues:
        e(t) = 1 - y(t) = -sum_k r_k exp(p_k t),   r_k = num(p_k) / (den'(p_k) p_k H(0))
    (poles simple and in the left half plane), and its slope y'(t) = sum r_k p_k exp(p_k t).
    Proper transfers only (deg num < deg den), so y(0) = 0."""

    def __init__(self, num, den):
        num, den = np.atleast_1d(np.asarray(num, float)), np.atleast_1d(np.asarray(den, float))
        if not (np.all(np.isfinite(num)) and np.all(np.isfinite(den))):
            raise ModelError("transfer with a coefficient that is not finite")
        if len(np.trim_zeros(num, "f")) >= len(np.trim_zeros(den, "f")):
            raise ModelError("transfer is not strictly proper")
        poles = np.roots(den)
        if np.any(poles.real >= 0):
            raise ModelError(f"unstable or marginal pole: {poles}")
        n = len(poles)
        d = np.abs(poles[:, None] - poles[None, :])
        gap = np.min(d[~np.eye(n, dtype=bool)]) if n > 1 else np.inf
        if gap < 1e-6 * np.max(np.abs(poles)):
            # a repeated pole (two equal time constants): split by parts in 1e5 of it,
            # which moves no printed figure
            poles = poles * (1.0 + 1e-5 * np.arange(n))
            den = den[0] * np.poly(poles)
        dc = np.polyval(num, 0.0) / np.polyval(den, 0.0)
        dden = np.polyder(den)
        self.poles = poles
        self.res = np.array([np.polyval(num, p) / (np.polyval(dden, p) * p * dc) for p in poles])

    def error(self, t):
        """e(t) = 1 - y(t)/y(inf)."""
        t = np.asarray(t, float)
        return -np.real(np.exp(np.outer(t, self.poles)) @ self.res)

    def slope(self, t):
        """y'(t) for a unit step, 1/s."""
        t = np.asarray(t, float)
        return np.real(np.exp(np.outer(t, self.poles)) @ (self.res * self.poles))

    def horizon(self, tol):
        """A time after which |e| < tol surely (sum |r_k| exp(-sigma_min t) = tol), with
        half again for the grid to end below the level."""
        sigma = float(np.min(-self.poles.real))
        return 1.5 * max(math.log(max(np.sum(np.abs(self.res)), 1.0) / tol), 1.0) / sigma

    def last_above(self, f, level, t_end, points=40001):
        """Last time in [0, t_end] with f(t) >= level, refined by bisection (None if none)."""
        t = np.linspace(0.0, t_end, points)
        above = np.nonzero(f(t) >= level)[0]
        if above.size == 0:
            return None
        i = above[-1]
        if i == points - 1:
            raise ModelError("still above the level at the horizon")
        a, b = t[i], t[i + 1]
        for _ in range(60):
            m = 0.5 * (a + b)
            if f(np.array([m]))[0] >= level:
                a = m
            else:
                b = m
        return 0.5 * (a + b)


def settle_linear(num, den, tol=TOL):
    """0.1% settling of the linear step response: the last time |e(t)| >= tol."""
    s = Step(num, den)
    t = s.last_above(lambda x: np.abs(s.error(x)), tol, s.horizon(tol))
    return 0.0 if t is None else t


def settle_slew(num, den, step, slew, tol=TOL):
    """Slew, then the linear tail:
    the output ramps at the slew rate SR until its error falls to where the linear response's
    slope equals SR, then follows the linear response from there.
        t*      the last time with step |y'(t*)| >= SR (no slewing when there is none)
        t_slew  = step (1 - e(t*)) / SR      (the ramp covers what the linear part had covered)
        t       = t_slew + (t_lin - t*),      t_lin the linear 0.1% settling
    and never less than t_lin: a loop of more than one pole starts with zero slope, so a ramp
    at SR from t = 0 would run ahead of the linear response it limits; slewing only delays.
    For a single pole tau: e(t*) = SR tau / step, t = (step - SR tau)/SR + tau ln(SR tau/(tol step)).
    Returns (t_settle, t_slew)."""
    _positive(step=step, slew=slew)
    s = Step(num, den)
    t_lin = settle_linear(num, den, tol)
    t_star = s.last_above(lambda x: step * np.abs(s.slope(x)), slew, s.horizon(tol))
    if t_star is None or t_star >= t_lin:
        return t_lin, 0.0
    t_slew = step * (1.0 - float(s.error(np.array([t_star]))[0])) / slew
    return max(t_lin, t_slew + (t_lin - t_star)), t_slew


def slew_rate(i_pair, cc, i_sink, c_load):
    """Differential slew rate of the output, V/s. Each side's first stage can move its drain
    current by the pair's quiescent current I_pair (one device off, the other carrying both),
    all of it into CC: I_pair/CC on each output. The falling output is also limited by its
    sink current over its load, I_sink/C_L (the output PMOS off); the rising one by the first
    stage alone (the PMOS has more). vd = OUTP - OUTN moves at the sum:
        SR_d = I_pair/CC + min(I_pair/CC, I_sink/C_L)."""
    _positive(i_pair=i_pair, cc=cc, i_sink=i_sink, c_load=c_load)
    first = i_pair / cc
    return first + min(first, i_sink / c_load)


def settle(fc, pm_deg, tau_f, tau_in, g0, step, slew, tol=TOL):
    """The model's 0.1% settling of a differential output step: the exact step response of
    the closed loop above (its three poles by residues), then slew. Every pole enters with
    its own weight: Rf Cf weighs little where it is under a fifth of the loop's time constant
    (1/(slowest real part), tau_slow) and much where it is not, so no threshold is applied.
    A single pole at the slowest real part (with Rf Cf cascaded) does not serve where tau_in
    and tau_f differ: the network's doublet then sits at the crossover and moves the loop's
    poles. Returns a dict of the figures."""
    num, den, poles = closed_loop(fc, pm_deg, tau_f, tau_in, g0)
    t, t_slew = settle_slew(num, den, step, slew, tol)
    return {"t_settle": t, "t_slew": t_slew, "t_linear": settle_linear(num, den, tol),
            "tau_slow": slowest_tau(den), "poles": poles}


# ---------------------------------------------------------------- offset

def offset_pair_sigma(a_vt, wl_side, noise_over_signal):
    """Input-referred offset sigma from the pair alone (Pelgrom): the pair's difference
    sqrt(2) A_vt / sqrt(W L) at VGP/VGN, times the noise gain over the signal gain
    (3/2 with beta = 1/3). a_vt in V.um, wl in um2."""
    _positive(a_vt=a_vt, wl_side=wl_side, noise_over_signal=noise_over_signal)
    return noise_over_signal * math.sqrt(2.0) * a_vt / math.sqrt(wl_side)


# ---------------------------------------------------------------- noise and SNR

def ktc_diff(temp_c, c_side):
    """Sampled kT/C noise of a differential sample, V^2: kT/C on each side's cap, uncorrelated:
    2 k T / C."""
    _positive(c_side=c_side)
    return 2.0 * K_BOLTZMANN * (temp_c + 273.15) / c_side


def quantisation(full_scale_pp, bits):
    """Quantisation noise of an ideal converter, V^2: LSB^2/12, LSB = full scale / 2^bits."""
    _positive(full_scale_pp=full_scale_pp, bits=bits)
    lsb = full_scale_pp / 2 ** bits
    return lsb * lsb / 12.0


def snr_db(amp_pp, noise_v2):
    """SNR of a sine of amp_pp peak to peak against noise_v2 (V^2): 10 log10((A/2)^2/2 / N)."""
    _positive(amp_pp=amp_pp, noise_v2=noise_v2)
    return 10.0 * math.log10((amp_pp / 2.0) ** 2 / 2.0 / noise_v2)


def hd3_at(hd3_dbc_ref, amp_ref_pp, amp_pp):
    """HD3 of a cubic term at another amplitude: its harmonic grows as A^3 against A, so
    HD3(A) = HD3(A_ref) + 40 log10(A / A_ref) dBc."""
    _positive(amp_ref_pp=amp_ref_pp, amp_pp=amp_pp)
    return hd3_dbc_ref + 40.0 * math.log10(amp_pp / amp_ref_pp)


def sndr_db(amp_pp, noise_v2, hd3_dbc):
    """SNDR: the noise plus the third harmonic's power (hd3 dBc below the signal)."""
    ps = (amp_pp / 2.0) ** 2 / 2.0
    return 10.0 * math.log10(ps / (noise_v2 + ps * 10.0 ** (hd3_dbc / 10.0)))


# ---------------------------------------------------------------- average current

def average_current(rate, t_on, i_on, i_off):
    """Mean supply current duty-cycled at a conversion rate: on for t_on each conversion
    (EN to the end of the track), off for the rest of the period 1/rate;
        duty = min(1, rate t_on),   I = duty I_on + (1 - duty) I_off.
    Where t_on reaches the period, the driver stays on (duty 1)."""
    _positive(rate=rate, t_on=t_on)
    for name, v in (("i_on", i_on), ("i_off", i_off)):
        if not (math.isfinite(v) and v >= 0):
            raise ModelError(f"{name} must be a finite current >= 0, not {v!r}")
    duty = min(1.0, rate * t_on)
    return duty * i_on + (1.0 - duty) * i_off
