"""The model's parameters from the block runs, and its intercepts.

Differential throughout: v is RFP - RFN, i_rf the p side's drain current less the n side's.

- transfer(v, i): a1, a2, a3, the first terms of a least-squares polynomial of degree 7
  through the DC sweep of the Gm pair; over +-0.15 V the higher terms take up the bend of
  the pair, so a1..a3 are its Taylor terms at zero (what the two-tone benches read).
- load(f_lo, y_lo, f_hi, y_hi): rl and c_if from the admittance that a floating current
  source sees between the quad's drains: y = 1 / (2 rl) + j w c_if / 2, so
  rl = 1 / (2 Re y) at the low frequency, c_if = 2 Im y / w at the high one.
- share(v_if, ...): k_sw from the IF voltage that a floating current i_inj at csp/csn gives
  at the quad's drains: i_if = v_if |1 / rl + j w c_if| against a hard switch's (2/pi) 2 i_inj.
- the commutation: the tanh of the LO trapezoid at the model's pins; k_sw(v_sw) is its
  fundamental over a hard switch's 4/pi, and v_sw_for(k_sw) inverts it.
- iip3_dbm(a1, a3) and b2(a1, k_sw, iip2_dbm): the model's set intercepts.
"""
import math

import numpy as np
from scipy.optimize import brentq

from meas.spectrum import MeasureError, read_table  # noqa: F401 (read_table: the fit's sweeps)

ORDER = 7  # polynomial degree of the transfer fit
R_REF = 100.0  # dBm are referred to 100 ohm differential


def transfer(v, i, order=ORDER):
    """a1 (S), a2 (A/V^2), a3 (A/V^3) of i = a1 v + a2 v^2 + a3 v^3 + ... fitted to a sweep."""
    v, i = np.asarray(v, float), np.asarray(i, float)
    if v.shape != i.shape or v.ndim != 1:
        raise MeasureError("the sweep's voltage and current are not two columns of one length")
    if len(v) < order + 10:
        raise MeasureError(f"the sweep has {len(v)} points, too few for a polynomial of degree {order}")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise MeasureError("the sweep holds a value that is not finite")
    if np.any(np.diff(v) <= 0) or v[0] >= 0 or v[-1] <= 0:
        raise MeasureError("the sweep does not rise through 0 V")
    if abs(v[0] + v[-1]) > 0.1 * (v[-1] - v[0]):
        raise MeasureError("the sweep is not centred on 0 V")
    coef = np.polynomial.polynomial.polyfit(v, i, order)
    rest = i - np.polynomial.polynomial.polyval(v, coef)
    span = np.ptp(i)
    if span <= 0 or np.max(np.abs(rest)) > 1e-3 * span:
        raise MeasureError("the sweep does not follow a polynomial (a step or a noisy record)")
    a0, a1, a2, a3 = coef[:4]
    if a1 <= 0:
        raise MeasureError(f"the pair's differential current falls as its input rises (a1 = {a1:.4g} S): wrong sense")
    return float(a1), float(a2), float(a3)


def load(f_lo, y_lo, f_hi, y_hi):
    """rl (ohm) and c_if (F) from the differential admittance at the quad's drains."""
    if not (0 < f_lo < f_hi):
        raise MeasureError("the load's two frequencies are not rising and positive")
    if y_lo.real <= 0 or y_hi.imag <= 0:
        raise MeasureError(f"the admittance at the quad's drains is not a resistor with a capacitor ({y_lo:.4g}, {y_hi:.4g} S)")
    return 1 / (2 * y_lo.real), 2 * y_hi.imag / (2 * math.pi * f_hi)


def share(v_if, rl, c_if, f_if, i_inj):
    """k_sw: the IF current at the quad's drains over a hard switch's, for a floating i_inj (peak)."""
    if v_if <= 0 or i_inj <= 0:
        raise MeasureError("no IF tone from the current at csp/csn")
    i_if = v_if * abs(1 / rl + 2j * math.pi * f_if * c_if)
    return i_if / ((2 / math.pi) * 2 * i_inj)


def trapezoid(t, amplitude, period, edge):
    """The differential LO of the benches: +-amplitude, 50% duty, linear edges of `edge` s, the
    rising edge starting at t = 0 from -amplitude (ngspice's PULSE)."""
    phase = np.mod(t, period)
    half = period / 2
    up = -amplitude + 2 * amplitude * phase / edge
    down = amplitude - 2 * amplitude * (phase - half) / edge
    return np.where(phase < edge, up, np.where(phase < half, amplitude, np.where(phase < half + edge, down, -amplitude)))


def k_sw(v_sw, amplitude, period, edge, points=4096):
    """The fundamental of tanh(v_lo / v_sw) over a hard switch's (4/pi), for the LO trapezoid."""
    t = period * np.arange(points) / points
    wave = np.tanh(trapezoid(t, amplitude, period, edge) / v_sw)
    c1 = abs(2 / points * np.sum(wave * np.exp(-2j * np.pi * t / period)))
    return c1 / (4 / math.pi)


def v_sw_for(share, amplitude, period, edge):
    """The v_sw whose tanh over the LO gives this share of a hard switch."""
    top = k_sw(1e-4 * amplitude, amplitude, period, edge)
    if not 0 < share < top:
        raise MeasureError(f"k_sw {share:.4g} is beyond what a tanh of this LO gives (0 to {top:.4g})")
    return brentq(lambda v_sw: k_sw(v_sw, amplitude, period, edge) - share, 1e-4 * amplitude, 100 * amplitude, xtol=1e-9)


def peak_of_dbm(dbm):
    """Peak differential voltage of a tone of this power in 100 ohm."""
    return math.sqrt(2 * R_REF * 1e-3 * 10 ** (dbm / 10))


def iip3_dbm(a1, a3):
    """Two tones of peak A: IM3 = (3/4) |a3| A^3 meets a1 A at A^2 = (4/3) |a1 / a3|."""
    if a1 <= 0 or a3 == 0:
        raise MeasureError("no IIP3 without a1 > 0 and a3 != 0")
    return 10 * math.log10((4 / 3) * abs(a1 / a3) / (2 * R_REF) / 1e-3)


def b2(a1, share, iip2):
    """Two tones of peak A: IM2 = b2 A^2 meets each IF tone a1 A (2/pi) k_sw at the IIP2's peak."""
    return a1 * (2 / math.pi) * share / peak_of_dbm(iip2)
