"""Tests of the model (model/alder_model.py) on cases with known answers, and of its
reading of bench logs (a missing figure, a garbled number, a nan must fail)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import alder_model as m  # noqa: E402

LN1000 = math.log(1000.0)


def brute_settle(t, y, tol=1e-3):
    """Last time on a dense grid with |y - 1| > tol (y normalised to 1)."""
    return t[np.nonzero(np.abs(y - 1.0) > tol)[0][-1]]


def second_order_step(t, zeta, wn):
    """Closed form of the step response of wn^2 / (s^2 + 2 zeta wn s + wn^2)."""
    if zeta < 1:
        wd = wn * math.sqrt(1 - zeta * zeta)
        return 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t)
                                             + zeta / math.sqrt(1 - zeta * zeta) * np.sin(wd * t))
    r = math.sqrt(zeta * zeta - 1)
    s1, s2 = -wn * (zeta - r), -wn * (zeta + r)
    return 1 + (s2 * np.exp(s1 * t) - s1 * np.exp(s2 * t)) / (s1 - s2)


# ---------------------------------------------------------------- settling

def test_single_pole():
    tau = 10e-9
    assert m.settle_linear([1.0], [tau, 1.0]) == pytest.approx(tau * LN1000, rel=1e-4)


def test_single_pole_scales_with_tau():
    # a factor of 2 in tau is a factor of 2 in the time
    a = m.settle_linear([1.0], [5e-9, 1.0])
    b = m.settle_linear([1.0], [10e-9, 1.0])
    assert b / a == pytest.approx(2.0, rel=1e-4)


def test_slew_then_exponential():
    # 25 V/us into a 10 ns pole, 1 V step: ramp to 0.25 V of error, then the tail
    tau, sr, step = 10e-9, 25e6, 1.0
    expected = (step - sr * tau) / sr + tau * math.log(sr * tau / (1e-3 * step))   # 85.21 ns
    t, t_slew = m.settle_slew([1.0], [tau, 1.0], step, sr)
    assert t == pytest.approx(expected, rel=1e-4)
    assert t_slew == pytest.approx((step - sr * tau) / sr, rel=1e-4)


def test_no_slew_when_fast_enough():
    tau = 10e-9                      # the linear slope peaks at 1 V / 10 ns = 100 V/us
    t, t_slew = m.settle_slew([1.0], [tau, 1.0], 1.0, 150e6)
    assert t_slew == 0.0 and t == pytest.approx(tau * LN1000, rel=1e-4)


def test_slewing_never_speeds_a_two_pole_loop():
    num, den, _, _ = m.two_pole_loop(20e6, 65.0)
    t_lin = m.settle_linear(num, den)
    for sr in (30e6, 60e6, 120e6, 1e9):
        t, _ = m.settle_slew(num, den, 1.0, sr)
        assert t >= t_lin * (1 - 1e-9)


@pytest.mark.parametrize("pm", [60.0, 75.0])
def test_two_pole_loop_against_closed_form(pm):
    fc = 20e6
    num, den, zeta, wn = m.two_pole_loop(fc, pm)
    # the loop's own algebra: |T(wc)| = 1 and PM at wc
    wc = 2 * math.pi * fc
    p2 = den[1]                       # 2 zeta wn = p2
    wt = wn * wn / p2
    tjw = wt / (1j * wc * (1 + 1j * wc / p2))
    assert abs(tjw) == pytest.approx(1.0, rel=1e-9)
    assert 180 + math.degrees(np.angle(tjw)) == pytest.approx(pm, abs=1e-6)
    t = np.linspace(0, 40 / wc, 400001)
    expected = brute_settle(t, second_order_step(t, zeta, wn))
    assert m.settle_linear(num, den) == pytest.approx(expected, rel=2e-4)


def test_two_pole_loop_figures_of_r8():
    # the design review, R8: 0.1% settling over wc of 9.6 / 6.7 / 4.95 / 3.9 at PM 55..75
    wc = 1.0
    for pm, over_wc in ((55, 9.6), (65, 6.7), (70, 4.95), (75, 3.9)):
        num, den, _, _ = m.two_pole_loop(wc / (2 * math.pi), pm)
        assert m.settle_linear(num, den) * wc == pytest.approx(over_wc, rel=0.02)


def test_second_real_pole():
    t1, t2 = 10e-9, 4e-9
    num, den = m.with_pole([1.0], [t1, 1.0], t2)
    t = np.linspace(0, 200e-9, 400001)
    y = 1 - (t1 * np.exp(-t / t1) - t2 * np.exp(-t / t2)) / (t1 - t2)
    expected = brute_settle(t, y)
    assert m.settle_linear(num, den) == pytest.approx(expected, rel=1e-4)
    # equal time constants: (1 + t/tau) exp(-t/tau) = 1e-3 at t = 9.2334 tau
    num, den = m.with_pole([1.0], [t1, 1.0], t1)
    assert m.settle_linear(num, den) == pytest.approx(9.2334 * t1, rel=1e-3)


def test_closed_loop_with_balanced_network_is_loop_times_rf_cf():
    # tau_in = tau_f: the network's doublet cancels; the closed loop is the two-pole loop's
    # times 1 / (1 + s Rf Cf) (the design review, R18)
    fc, pm, tau = 25e6, 70.0, 6e-9
    num, den, _ = m.closed_loop(fc, pm, tau, tau, 2.0)
    n2, d2, _, _ = m.two_pole_loop(fc, pm)
    n3, d3 = m.with_pole(n2, d2, tau)
    assert m.settle_linear(num, den) == pytest.approx(m.settle_linear(n3, d3), rel=1e-6)


def test_closed_loop_in_gain_1():
    # the gain-1 range (G0 = 1, beta0 = 1/2): a balanced network (Rf (Cf + Cf1) = tau_in)
    # is again the two-pole loop times 1 / (1 + s Rf Cf); a network short of balance
    # (tau_f < tau_in, Cf1 smaller than C_sum - Cf) puts its pole tau_p = (tau_f + tau_in)/2
    # between the two and the network's doublet lags
    fc, pm, tau = 30e6, 62.0, 10e-9
    num, den, _ = m.closed_loop(fc, pm, tau, tau, 1.0)
    n2, d2, _, _ = m.two_pole_loop(fc, pm)
    n3, d3 = m.with_pole(n2, d2, tau)
    assert m.settle_linear(num, den) == pytest.approx(m.settle_linear(n3, d3), rel=1e-6)
    tau_f, tau_in = 10e-9, 16e-9
    tau_p = (tau_f + 1.0 * tau_in) / 2.0
    assert tau_f < tau_p < tau_in
    wt, p2 = m.amplifier_loop(fc, pm, tau_f, tau_p)
    wc = 2 * math.pi * fc
    t_amp = wt / (1j * wc * (1 + 1j * wc / p2))
    assert 180 + math.degrees(np.angle(t_amp)) > pm


def test_closed_loop_doublet_moves_the_amplifier_margin():
    # tau_in above tau_f: the network's pole is slower than its zero, a lag at crossover, so
    # the amplifier's own loop has more margin than the PM measured; its sign matters
    wc = 2 * math.pi * 30e6
    tau_f, tau_in, g0 = 4e-9, 6e-9, 2.0
    tau_p = (tau_f + g0 * tau_in) / (1 + g0)
    wt, p2 = m.amplifier_loop(30e6, 67.0, tau_f, tau_p)
    t_amp = wt / (1j * wc * (1 + 1j * wc / p2))
    t_all = t_amp * (1 + 1j * wc * tau_f) / (1 + 1j * wc * tau_p)
    assert abs(t_all) == pytest.approx(1.0, rel=1e-9)
    assert 180 + math.degrees(np.angle(t_all)) == pytest.approx(67.0, abs=1e-6)
    assert 180 + math.degrees(np.angle(t_amp)) > 67.0


def test_slew_rate_formula():
    # first stage 40 uA / 1 pF = 40 V/us a side; sink 100 uA / 2 pF = 50 V/us
    assert m.slew_rate(40e-6, 1e-12, 100e-6, 2e-12) == pytest.approx(80e6)
    # a sink-limited falling side: 40 uA / 2 pF = 20 V/us
    assert m.slew_rate(40e-6, 1e-12, 40e-6, 2e-12) == pytest.approx(60e6)


# ---------------------------------------------------------------- gain, noise, SNR, current

def test_closed_loop_gain():
    assert m.closed_loop_gain(2.0, 99.0) == pytest.approx(1.98)
    assert m.closed_loop_gain(2.0, 1e12) == pytest.approx(2.0)


def test_snr_of_known_budget():
    # 1.2 Vpp sine: 0.18 V^2. 10 bits over 1.2 V: LSB 1.171875 mV, LSB^2/12 = 1.1444e-7 V^2.
    q = m.quantisation(1.2, 10)
    assert q == pytest.approx((1.2 / 1024) ** 2 / 12, rel=1e-12)
    assert m.snr_db(1.2, q) == pytest.approx(6.02 * 10 + 1.76, abs=0.01)
    # kT/C of 2 pF a side at 27 C, differential: 2 k T / C = 4.1446e-9 V^2 (64.4 uV)
    ktc = m.ktc_diff(27.0, 2e-12)
    assert ktc == pytest.approx(2 * 1.380649e-23 * 300.15 / 2e-12, rel=1e-12)
    # with 300 uV rms of driver noise: 0.18 / (1.1444e-7 + 4.1446e-9 + 9e-8) = 59.36 dB
    assert m.snr_db(1.2, q + ktc + 9e-8) == pytest.approx(59.36, abs=0.01)


def test_hd3_scales_as_a_cubic_term():
    assert m.hd3_at(-80.0, 1.2, 0.6) == pytest.approx(-80.0 - 12.041, abs=1e-3)
    # noise-free SNDR is the HD3 alone
    assert m.sndr_db(1.2, 1e-30, -70.0) == pytest.approx(70.0, abs=1e-6)


def test_average_current_at_known_duty():
    # on 1.15 us a conversion at 100 kS/s: duty 11.5%
    i = m.average_current(100e3, 1.15e-6, 700e-6, 1e-6)
    assert i == pytest.approx(0.115 * 700e-6 + 0.885 * 1e-6, rel=1e-12)
    # at 1 MS/s the period is shorter than the on time: always on
    assert m.average_current(1e6, 1.15e-6, 700e-6, 1e-6) == pytest.approx(700e-6)
    with pytest.raises(m.ModelError):
        m.average_current(1e3, 1.15e-6, float("nan"), 1e-6)


# ---------------------------------------------------------------- bench logs

LOG = """Circuit: alder-drive loops
fc_dm_hz = 2.4874e+07
pm_dm_deg = 72.4495
Note: Simulation executed from .control section
"""


def test_parse_figures():
    f = m.parse_figures(LOG, ["fc_dm_hz", "pm_dm_deg"])
    assert f == {"fc_dm_hz": 2.4874e7, "pm_dm_deg": 72.4495}


def test_missing_figure_fails():
    with pytest.raises(m.ModelError, match="missing t_dm_10k_db"):
        m.parse_figures(LOG, ["fc_dm_hz", "t_dm_10k_db"])


def test_garbled_figure_fails():
    with pytest.raises(m.ModelError, match="not a number"):
        m.parse_figures(LOG.replace("72.4495", "72.4x95"), ["pm_dm_deg"])
    with pytest.raises(m.ModelError, match="missing"):   # an empty echo (failed meas)
        m.parse_figures(LOG.replace("pm_dm_deg = 72.4495", "pm_dm_deg = "), ["pm_dm_deg"])


@pytest.mark.parametrize("bad", ["nan", "NaN", "inf", "-inf"])
def test_nonfinite_figure_fails(bad):
    with pytest.raises(m.ModelError, match="not finite"):
        m.parse_figures(LOG.replace("72.4495", bad), ["pm_dm_deg"])


def test_bad_model_inputs_fail():
    with pytest.raises(m.ModelError):
        m.closed_loop(float("nan"), 70.0, 5e-9, 5e-9, 2.0)
    with pytest.raises(m.ModelError):
        m.closed_loop(25e6, 70.0, -5e-9, 5e-9, 2.0)
    with pytest.raises(m.ModelError):
        m.two_pole_loop(25e6, 95.0)
    with pytest.raises(m.ModelError):
        m.settle_linear([1.0], [-1e-8, 1.0])           # unstable
