"""Signals and numbers: threshold crossings, charge, capacitance, delay, transition, convergence.

Pure functions on numpy arrays (the specification, sections 5.1, 5.3, 5.5 and 5.7).
"""
from __future__ import annotations

import numpy as np
from scipy import integrate

from .errors import KipinError


class MeasureError(KipinError):
    """A measurement that cannot be made from a waveform (a missing crossing, a flat signal)."""


class NotConverged(KipinError):
    """A figure that kept changing by more than the limit as the time step was halved."""


def full_ramp(slew: float, lower: float, upper: float, derate: float) -> float:
    """0-100 % time of a linear ramp whose Liberty transition value is slew.

    The header's slew_derate_from_library scales a Liberty transition to the time between the
    lower and upper slew thresholds: t(lower->upper) = slew * derate.
    """
    if not 0 <= lower < upper <= 1:
        raise KipinError(f"slew thresholds {lower}, {upper} are not fractions with lower < upper")
    if slew <= 0 or derate <= 0:
        raise KipinError(f"slew {slew} and derate {derate} must be positive")
    return slew * derate / (upper - lower)


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, after: float = -np.inf) -> float:
    """Time of the first crossing of level in the given direction at or after `after`, linearly interpolated."""
    s = (v - level) if rising else (level - v)
    idx = np.nonzero((s[1:] >= 0) & (s[:-1] < 0) & (t[1:] >= after))[0]
    if idx.size == 0:
        if s[0] >= 0 and t[0] >= after and s.size and np.all(s >= 0):
            raise MeasureError(f"signal starts past level {level:.4g}: no {'rising' if rising else 'falling'} crossing")
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}")
    k = idx[0]
    t0, t1, s0, s1 = t[k], t[k + 1], s[k], s[k + 1]
    return float(t0 + (t1 - t0) * (-s0) / (s1 - s0))


def window_charge(t: np.ndarray, i_into: np.ndarray, ta: float, tb: float) -> float:
    """Integral of the current into the pin from ta to tb (SciPy trapezoid), the ends interpolated."""
    if not tb > ta:
        raise MeasureError(f"empty integration window {ta:.4g}..{tb:.4g}")
    if ta < t[0] or tb > t[-1]:
        raise MeasureError(f"integration window {ta:.4g}..{tb:.4g} outside the run 0..{t[-1]:.4g}")
    inside = (t > ta) & (t < tb)
    ts = np.concatenate(([ta], t[inside], [tb]))
    js = np.concatenate(([np.interp(ta, t, i_into)], i_into[inside], [np.interp(tb, t, i_into)]))
    return float(integrate.trapezoid(js, ts))


def pin_capacitance(t: np.ndarray, v_pin: np.ndarray, i_source: np.ndarray, vdd: float,
                    lower: float, upper: float, rising: bool) -> float:
    """C = Q / dV between the times the pin crosses the lower and upper slew thresholds (section 5.1).

    i_source is ngspice's current through the driving source (positive into its + node), so the
    current into the pin is its negative.
    """
    first, second = (lower, upper) if rising else (upper, lower)
    return window_capacitance(t, v_pin, i_source, vdd, first, second, rising)


def window_capacitance(t: np.ndarray, v_pin: np.ndarray, i_source: np.ndarray, vdd: float,
                       start: float, stop: float, rising: bool) -> float:
    """Q / dV of the charge into the pin (-i_source) from its crossing of start*vdd to its next
    crossing of stop*vdd, in the edge's direction."""
    ta = crossing(t, v_pin, start * vdd, rising)
    tb = crossing(t, v_pin, stop * vdd, rising, after=ta)
    q = window_charge(t, -i_source, ta, tb)
    dv = float(np.interp(tb, t, v_pin) - np.interp(ta, t, v_pin))
    if dv == 0:
        raise MeasureError("no voltage change across the window")
    return q / dv


def delay_effective_capacitance(t: np.ndarray, v_pin: np.ndarray, i_source: np.ndarray, vdd: float,
                                first: float, delay_th: float, rising: bool) -> float:
    """Delay-effective capacitance (section 5.3): Q / dV from the time the pin crosses first*vdd to
    the time it then crosses delay_th*vdd.

    The specification names the start "the lower slew threshold"; Kipin takes it as the edge's
    first slew threshold (the lower one on a rising pin, the upper one on a falling pin), because a
    driver's delay sees the charge from the start of the edge. delay_th is the header's
    input_threshold_pct of the edge, as a fraction. i_source is ngspice's current through the
    driving source, as in pin_capacitance: the current into the pin is its negative.
    """
    if (delay_th <= first) if rising else (delay_th >= first):
        raise MeasureError(f"delay threshold {delay_th:.4g} does not come after the first threshold "
                           f"{first:.4g} on a {'rising' if rising else 'falling'} pin")
    return window_capacitance(t, v_pin, i_source, vdd, first, delay_th, rising)


def delay(t: np.ndarray, v_in: np.ndarray, v_out: np.ndarray, vdd: float, in_th: float, out_th: float,
          in_rising: bool, out_rising: bool) -> float:
    """From the input's crossing of in_th to the output's next crossing of out_th (fractions of vdd)."""
    ta = crossing(t, v_in, in_th * vdd, in_rising)
    # the output may cross before the input does (slow input, fast cell): search the whole run
    tb = crossing(t, v_out, out_th * vdd, out_rising)
    return tb - ta


def disable_delay(t: np.ndarray, v_in: np.ndarray, i_out: np.ndarray, vdd: float, in_th: float,
                  in_rising: bool, fraction: float) -> float:
    """Three-state disable delay: from the input's crossing of in_th (a fraction of vdd) to the time the
    current the output drives into a source holding it at the opposite rail falls to `fraction` of
    its value at the start of the run (the output driven, before the edge)."""
    i0 = float(i_out[0])
    if i0 == 0:
        raise MeasureError("the output drives no current before the edge")
    ta = crossing(t, v_in, in_th * vdd, in_rising)
    tb = crossing(t, np.asarray(i_out) / i0, fraction, rising=False)
    return tb - ta


def current_transition(t: np.ndarray, i_out: np.ndarray, lower: float, upper: float, derate: float) -> float:
    """Liberty transition of a falling drive current (a three-state disable): the time from its
    crossing of `upper` to its crossing of `lower` (fractions of its value at the start of the run),
    divided by slew_derate_from_library, as a voltage's transition between the slew thresholds."""
    i0 = float(i_out[0])
    if i0 == 0:
        raise MeasureError("the output drives no current before the edge")
    x = np.asarray(i_out) / i0
    ta = crossing(t, x, upper, rising=False)
    tb = crossing(t, x, lower, rising=False, after=ta)
    return (tb - ta) / derate


def transition(t: np.ndarray, v: np.ndarray, vdd: float, lower: float, upper: float, rising: bool,
               derate: float) -> float:
    """Liberty transition value: time between the slew thresholds divided by slew_derate_from_library."""
    first, second = (lower, upper) if rising else (upper, lower)
    ta = crossing(t, v, first * vdd, rising)
    tb = crossing(t, v, second * vdd, rising, after=ta)
    return (tb - ta) / derate


def converged(series: list[float], rel: float) -> tuple[float, int] | None:
    """(value, halvings) at the first halving that changed the figure by less than rel, else None."""
    for h in range(1, len(series)):
        a, b = series[h - 1], series[h]
        if abs(b - a) < rel * abs(a):
            return b, h
    return None
