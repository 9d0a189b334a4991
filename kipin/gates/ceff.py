"""The delay-effective capacitance of the specification, section 7.3 (b) and (c): pure functions on
the driver's delay against a plain capacitor (a capacitor sweep of ngspice, kipin/gates/direct.py).

A sweep holds, for one library, driver input slew and input edge, the driver's ngspice delay with a
plain capacitor of each swept value on its output. Between swept values the delay is interpolated
by a monotone piecewise cubic (SciPy's PchipInterpolator) in log(capacitance); nothing is
extrapolated: a capacitance or delay outside the sweep is an error, never a clipped value.

The delay-effective capacitance of a 7.3 point (the driver loaded by N copies of a pin and a wire
capacitance w) is the plain capacitor C with the same ngspice driver delay; per copy, (C - w) / N.
The best single value of a class of points (one pin edge: its switching points over every state,
input slew and copy count) is the per-copy capacitance c whose worst error over the points,
|delay(N c + w) - delay of the point| over the point's bound max(delay_rel x delay, delay_abs),
is least: the format limit of the section 7 preamble is measured by that least worst error.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import cached_property

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq, minimize_scalar

from ..errors import KipinError


@dataclass(frozen=True)
class Sweep:
    """The driver's delay (ns) at each swept plain capacitor (pF), capacitors increasing."""
    caps_pF: tuple
    delays_ns: tuple
    label: str = ""

    def __post_init__(self):
        c, d = np.asarray(self.caps_pF, float), np.asarray(self.delays_ns, float)
        if c.ndim != 1 or c.size < 4 or c.size != d.size:
            raise KipinError(f"sweep {self.label}: {c.size} capacitors and {d.size} delays (at least 4 of each)")
        if not np.all(np.isfinite(c)) or not np.all(np.isfinite(d)) or np.any(c <= 0):
            raise KipinError(f"sweep {self.label}: a capacitor or delay is not a finite positive number")
        if np.any(np.diff(c) <= 0):
            raise KipinError(f"sweep {self.label}: capacitors are not strictly increasing")
        if np.any(np.diff(d) <= 0):
            i = int(np.nonzero(np.diff(d) <= 0)[0][0])
            raise KipinError(f"sweep {self.label}: the delay does not grow with the load between "
                             f"{c[i]:.6g} and {c[i + 1]:.6g} pF ({d[i]:.6g}, {d[i + 1]:.6g} ns)")

    @cached_property
    def _curve(self) -> PchipInterpolator:
        return PchipInterpolator(np.log(np.asarray(self.caps_pF, float)), np.asarray(self.delays_ns, float))

    def delay(self, cap_pF: float) -> float:
        """The driver's delay with a plain capacitor cap_pF, interpolated; outside the sweep an error."""
        lo, hi = self.caps_pF[0], self.caps_pF[-1]
        if not lo <= cap_pF <= hi:
            raise KipinError(f"sweep {self.label}: {cap_pF:.6g} pF lies outside the swept {lo:.6g}..{hi:.6g} pF")
        return float(self._curve(np.log(cap_pF)))

    def capacitance(self, delay_ns: float) -> float:
        """The plain capacitor (pF) whose interpolated delay is delay_ns; outside the sweep an error."""
        lo, hi = self.delays_ns[0], self.delays_ns[-1]
        if not lo <= delay_ns <= hi:
            raise KipinError(f"sweep {self.label}: delay {delay_ns * 1e3:.4g} ps lies outside the swept "
                             f"{lo * 1e3:.4g}..{hi * 1e3:.4g} ps (capacitors {self.caps_pF[0]:.6g}.."
                             f"{self.caps_pF[-1]:.6g} pF)")
        f = self._curve
        x = brentq(lambda u: float(f(u)) - delay_ns, np.log(self.caps_pF[0]), np.log(self.caps_pF[-1]),
                   xtol=1e-12, rtol=1e-12)
        return float(np.exp(x))


def per_copy(sweep: Sweep, delay_ns: float, copies: int, wire_pF: float = 0.0) -> float:
    """Delay-effective capacitance per copy of a point: (C - wire) / copies, C the plain capacitor of
    the same ngspice driver delay."""
    if copies < 1:
        raise KipinError(f"copies {copies} must be at least 1")
    c = sweep.capacitance(delay_ns)
    if c <= wire_pF:
        raise KipinError(f"sweep {sweep.label}: the plain capacitor {c:.6g} pF of delay {delay_ns * 1e3:.4g} ps "
                         f"is not above the wire {wire_pF:.6g} pF")
    return (c - wire_pF) / copies


@dataclass(frozen=True)
class Point:
    """One point of a class: its sweep (library, input slew, edge), copies, wire and ngspice delay."""
    sweep: Sweep
    copies: int
    wire_pF: float
    delay_ns: float


def bound_ns(delay_ns: float, rel: float, abs_ps: float) -> float:
    return max(rel * abs(delay_ns), abs_ps * 1e-3)


def worst_ratio(c_pF: float, points: list[Point], rel: float, abs_ps: float) -> float:
    """Worst |delay with N c + w as a plain capacitor - the point's delay| over the point's bound."""
    return max(abs(p.sweep.delay(p.copies * c_pF + p.wire_pF) - p.delay_ns) / bound_ns(p.delay_ns, rel, abs_ps)
               for p in points)


def best_single(points: list[Point], rel: float, abs_ps: float, grid: int = 401) -> tuple[float, float]:
    """(c, worst ratio at c): the per-copy capacitance whose worst ratio over the points is least.

    Each point's ratio falls to zero at its own delay-effective capacitance and grows on either
    side, so the least worst lies between the least and greatest of them: a grid of `grid` values
    there (a count), then SciPy's bounded search between the best grid value's neighbours."""
    if not points:
        raise KipinError("no point to find a best single value on")
    own = [per_copy(p.sweep, p.delay_ns, p.copies, p.wire_pF) for p in points]
    lo, hi = min(own), max(own)
    if hi - lo <= 1e-12 * hi:
        return lo, worst_ratio(lo, points, rel, abs_ps)
    xs = np.linspace(lo, hi, grid)
    ws = [worst_ratio(float(x), points, rel, abs_ps) for x in xs]
    i = int(np.argmin(ws))
    a, b = xs[max(i - 1, 0)], xs[min(i + 1, grid - 1)]
    res = minimize_scalar(lambda x: worst_ratio(float(x), points, rel, abs_ps), bounds=(a, b), method="bounded",
                          options={"xatol": 1e-9 * hi})
    if res.success and res.fun <= ws[i]:
        return float(res.x), float(res.fun)
    return float(xs[i]), float(ws[i])


def range_end(written: tuple[float, float], ceffs: list[float]) -> dict:
    """The two ends of a written range (min, max as written) against the least and greatest
    delay-effective capacitance per copy: {"min": (written, least, rel), "max": (written, greatest, rel)},
    rel = written / delay-effective - 1. The ends are taken as written: a range written max first
    is judged as such (its "min" is the larger value)."""
    if not ceffs:
        raise KipinError("no delay-effective capacitance to judge a range against")
    least, greatest = min(ceffs), max(ceffs)
    lo, hi = written
    return {"min": (lo, least, lo / least - 1.0), "max": (hi, greatest, hi / greatest - 1.0)}


def room(points: list[Point], rel: float, abs_ps: float) -> tuple[float, float]:
    """The room that 7.3 (b)'s first sentence leaves a pin edge's range, per copy (pF), in ngspice
    alone: (the greatest range min, the least range max) with which, at every point of the pin edge
    (every state, copy count, input edge and driver slew), a plain capacitor of N c + w gives a delay
    not later (min) and not earlier (max) than the point's ngspice delay by more than its bound,
    max(rel x delay, abs_ps). A greater range min puts min analysis later than some state by more
    than the bound, a smaller range max puts max analysis earlier: these are the values of the range
    ends that bound every state and lie nearest the switching states, the measure of the format
    limit of section 7.4 (kipin/gates/paths_gate.py).

    A point whose delay plus (minus) its bound lies past the end of its sweep sets no limit on that
    side inside the sweep; where no point sets one, that end is inf (min) or 0.0 (max): the room is
    then not limited by 7.3, which makes no class a format limit that a written value could meet."""
    if not points:
        raise KipinError("no point to measure a range's room on")
    greatest_min, least_max = float("inf"), 0.0
    for p in points:
        b = bound_ns(p.delay_ns, rel, abs_ps)
        lo_d, hi_d = p.sweep.delays_ns[0], p.sweep.delays_ns[-1]
        if p.delay_ns + b <= hi_d:
            greatest_min = min(greatest_min, (p.sweep.capacitance(max(p.delay_ns + b, lo_d)) - p.wire_pF) / p.copies)
        if p.delay_ns - b >= lo_d:
            least_max = max(least_max, (p.sweep.capacitance(min(p.delay_ns - b, hi_d)) - p.wire_pF) / p.copies)
    return greatest_min, least_max
