"""The delay-effective capacitance of the specification, section 7.3 (b) and (c) (kipin/gates/ceff.py):
pure functions on synthetic sweeps, no simulator. Each planted case sits just past its limit and
just inside it, on each side; each least, greatest or worst is checked on unequal inputs given in
both orders."""
from __future__ import annotations

import math

import numpy as np
import pytest

from kipin.errors import KipinError
from kipin.gates import ceff

REL, ABS_PS = 0.05, 2.0          # the bound of 7.3: 5 % or 2 ps, whichever is larger
ORDERS = pytest.mark.parametrize("order", [1, -1])


def geometric(lo: float, hi: float, ratio: float) -> tuple:
    n = int(np.ceil(np.log(hi / lo) / np.log(ratio)))
    return tuple(lo * ratio ** i for i in range(n + 1))


# the swept capacitors of config/kipin.toml [direct] (0.0008 .. 0.3 pF, ratio 1.08): 79 values
CAPS = geometric(0.0008, 0.3, 1.08)
# a delay whose values all differ between swept capacitors and is not linear in C or log C
QA, QB, QC = 0.012, 2.5, 3.0     # ns, ns/pF, ns/pF^2


def quad(c: float) -> float:
    return QA + QB * c + QC * c * c


def quad_sweep() -> ceff.Sweep:
    return ceff.Sweep(CAPS, tuple(quad(c) for c in CAPS), "quadratic")


# a delay linear in log C: PCHIP in log C reproduces it exactly, so expectations are closed forms
LA, LB = 0.2, 0.05               # ns, ns per unit of ln(C / 1 pF)


def log_sweep() -> ceff.Sweep:
    return ceff.Sweep(CAPS, tuple(LA + LB * math.log(c) for c in CAPS), "log-linear")


# ---------------------------------------------------------------- Sweep.delay and its inverse
@pytest.mark.parametrize("i,t", [(3, 0.5), (20, 0.37), (41, 0.81), (60, 0.13)])
def test_delay_off_the_grid(i, t):
    """Geometric points between swept values: the interpolated delay is within 1e-4 of the formula."""
    c = CAPS[i] * (CAPS[i + 1] / CAPS[i]) ** t
    assert c not in CAPS
    assert quad_sweep().delay(c) == pytest.approx(quad(c), rel=1e-4)


@pytest.mark.parametrize("t", [0.1, 0.5, 0.9])
def test_delay_in_the_last_interval(t):
    c = CAPS[-2] * (CAPS[-1] / CAPS[-2]) ** t
    assert quad_sweep().delay(c) == pytest.approx(quad(c), rel=1e-4)


def test_delay_at_the_swept_values_is_the_swept_delay():
    s = quad_sweep()
    for c in (CAPS[0], CAPS[17], CAPS[-1]):
        assert s.delay(c) == pytest.approx(quad(c), rel=1e-12)


@pytest.mark.parametrize("c", [CAPS[0] * 1.03, 0.0123, 0.0777, CAPS[-2] * 1.05, CAPS[-1]])
def test_capacitance_round_trips(c):
    s = quad_sweep()
    assert s.capacitance(s.delay(c)) == pytest.approx(c, rel=1e-9)
    d = quad(c)
    assert s.delay(s.capacitance(d)) == pytest.approx(d, rel=1e-9)


def test_capacitance_of_a_delay_off_the_grid():
    """On the log-linear sweep the inverse is exp((d - a) / b)."""
    d = LA + LB * math.log(0.0123)
    assert log_sweep().capacitance(d) == pytest.approx(0.0123, rel=1e-9)


@pytest.mark.parametrize("c", [CAPS[0] * (1 - 1e-6), CAPS[-1] * (1 + 1e-6)])
def test_capacitance_just_outside_the_sweep_raises(c):
    with pytest.raises(KipinError, match="outside the swept"):
        quad_sweep().delay(c)


@pytest.mark.parametrize("c", [CAPS[0] * (1 + 1e-6), CAPS[-1] * (1 - 1e-6)])
def test_capacitance_just_inside_the_sweep_is_read(c):
    assert quad_sweep().delay(c) == pytest.approx(quad(c), rel=1e-4)


@pytest.mark.parametrize("d", [quad(CAPS[0]) * (1 - 1e-6), quad(CAPS[-1]) * (1 + 1e-6)])
def test_delay_just_outside_the_sweep_raises(d):
    with pytest.raises(KipinError, match="outside the swept"):
        quad_sweep().capacitance(d)


@pytest.mark.parametrize("d", [quad(CAPS[0]) * (1 + 1e-6), quad(CAPS[-1]) * (1 - 1e-6)])
def test_delay_just_inside_the_sweep_is_read(d):
    s = quad_sweep()
    assert s.delay(s.capacitance(d)) == pytest.approx(d, rel=1e-9)


@pytest.mark.parametrize("where", [1, 40, len(CAPS) - 1])
@pytest.mark.parametrize("how", ["equal", "falls"])
def test_a_delay_that_does_not_grow_raises(where, how):
    d = [quad(c) for c in CAPS]
    d[where] = d[where - 1] if how == "equal" else d[where - 1] * 0.999
    with pytest.raises(KipinError, match="does not grow"):
        ceff.Sweep(CAPS, tuple(d))


def test_fewer_than_four_points_raise_four_are_read():
    c4 = (0.001, 0.002, 0.004, 0.008)
    s = ceff.Sweep(c4, tuple(quad(c) for c in c4))
    assert s.delay(0.003) > quad(0.002)
    with pytest.raises(KipinError, match="at least 4"):
        ceff.Sweep(c4[:3], tuple(quad(c) for c in c4[:3]))


@pytest.mark.parametrize("caps,delays", [
    ((0.001, 0.002, 0.004, 0.008), (0.01, 0.02, 0.03)),                  # lengths differ
    ((0.001, 0.004, 0.002, 0.008), (0.01, 0.02, 0.03, 0.04)),            # capacitors not increasing
    ((0.001, 0.002, 0.002, 0.008), (0.01, 0.02, 0.03, 0.04)),            # a capacitor twice
    ((0.0, 0.002, 0.004, 0.008), (0.01, 0.02, 0.03, 0.04)),              # a capacitor not positive
    ((0.001, 0.002, 0.004, 0.008), (0.01, float("nan"), 0.03, 0.04)),    # a delay not a number
])
def test_garbled_sweeps_raise(caps, delays):
    with pytest.raises(KipinError):
        ceff.Sweep(caps, delays)


# ---------------------------------------------------------------- per_copy
def test_per_copy_with_a_wire():
    """C = exp((d - a) / b) on the log-linear sweep; per copy (C - wire) / copies."""
    s = log_sweep()
    c_plain = 0.0321
    d = LA + LB * math.log(c_plain)
    assert ceff.per_copy(s, d, 5, 0.0021) == pytest.approx((c_plain - 0.0021) / 5, rel=1e-9)
    assert ceff.per_copy(s, d, 5) == pytest.approx(c_plain / 5, rel=1e-9)


def test_per_copy_wire_at_or_above_the_plain_capacitor_raises():
    s = log_sweep()
    c_plain = 0.0321
    d = LA + LB * math.log(c_plain)
    assert ceff.per_copy(s, d, 1, c_plain * (1 - 1e-6)) > 0
    with pytest.raises(KipinError, match="not above the wire"):
        ceff.per_copy(s, d, 1, c_plain * (1 + 1e-6))


def test_per_copy_needs_a_copy_and_a_delay_in_the_sweep():
    s = log_sweep()
    with pytest.raises(KipinError, match="at least 1"):
        ceff.per_copy(s, LA + LB * math.log(0.01), 0)
    with pytest.raises(KipinError, match="outside the swept"):
        ceff.per_copy(s, LA + LB * math.log(CAPS[-1] * 1.01), 1)


# ---------------------------------------------------------------- bound, worst ratio, best single value
def test_bound_takes_the_larger_term():
    assert ceff.bound_ns(0.100, REL, ABS_PS) == pytest.approx(0.005)      # 5 % of 100 ps
    assert ceff.bound_ns(0.020, REL, ABS_PS) == pytest.approx(0.002)      # 2 ps
    assert ceff.bound_ns(-0.100, REL, ABS_PS) == pytest.approx(0.005)


# a sweep linear in C: delay = D0 + K * C, swept densely (ratio 1.04) so that PCHIP in log C
# follows the line within about 1e-6 between the swept values
D0, K = 0.02, 10.0               # ns, ns/pF
LIN_CAPS = geometric(0.001, 0.1, 1.04)


def lin_sweep() -> ceff.Sweep:
    return ceff.Sweep(LIN_CAPS, tuple(D0 + K * c for c in LIN_CAPS), "linear")


def lin_point(per_copy_pF: float, copies: int = 4, wire_pF: float = 0.0) -> ceff.Point:
    return ceff.Point(lin_sweep(), copies, wire_pF, D0 + K * (copies * per_copy_pF + wire_pF))


@ORDERS
def test_worst_ratio_is_the_worst_point(order):
    """At c = 1.1 fF, 4 copies: points whose own values are 1.0, 1.3 and 1.15 fF are off by
    K*4*(c - own) = -4, +8 and +2 ps over bounds 5 % of 60, 72 and 66 ps (3.0, 3.6, 3.3 ps): ratios
    1.333, 2.222 and 0.606. The worst is 2.222; the least would be 0.606."""
    pts = [lin_point(1.0e-3), lin_point(1.3e-3), lin_point(1.15e-3)][::order]
    got = ceff.worst_ratio(1.1e-3, pts, REL, ABS_PS)
    assert got == pytest.approx(0.008 / (0.05 * 0.072), rel=1e-4)
    assert got > ceff.worst_ratio(1.1e-3, [lin_point(1.15e-3)], REL, ABS_PS) * 3


def expected_best(c1: float, c2: float, copies: int = 4) -> tuple[float, float]:
    """Two points on the linear sweep, own per-copy values c1 < c2, both in the 5 % regime:
    bound b_i = 0.05 * (D0 + K*N*c_i); the worst ratio max(K*N*(c - c1)/b1, K*N*(c2 - c)/b2) is least
    where the two are equal, c* = (c1*b2 + c2*b1) / (b1 + b2), and there it is K*N*(c2 - c1)/(b1 + b2)."""
    b1, b2 = (REL * (D0 + K * copies * c) for c in (c1, c2))
    assert min(b1, b2) > ABS_PS * 1e-3
    return (c1 * b2 + c2 * b1) / (b1 + b2), K * copies * (c2 - c1) / (b1 + b2)


@ORDERS
def test_best_single_between_two_points(order):
    """Own values 1.0 and 1.2 fF at 4 copies: delays 60 and 68 ps, bounds 3.0 and 3.4 ps;
    c* = (1.0*3.4 + 1.2*3.0) / 6.4 = 1.09375 fF, worst ratio 10*4*0.0002 ns / 6.4 ps = 1.25."""
    c_star, ratio = expected_best(1.0e-3, 1.2e-3)
    assert c_star == pytest.approx(1.09375e-3) and ratio == pytest.approx(1.25)
    best, worst = ceff.best_single([lin_point(1.0e-3), lin_point(1.2e-3)][::order], REL, ABS_PS)
    assert best == pytest.approx(c_star, rel=1e-4)
    assert worst == pytest.approx(ratio, rel=1e-4)


def test_best_single_is_the_same_in_both_orders():
    pts = [lin_point(1.0e-3), lin_point(1.2e-3), lin_point(1.07e-3, copies=2), lin_point(1.15e-3, wire_pF=0.0006)]
    a = ceff.best_single(pts, REL, ABS_PS)
    b = ceff.best_single(pts[::-1], REL, ABS_PS)
    assert a == pytest.approx(b, rel=1e-12)


def test_best_single_of_points_that_agree_meets_the_bound():
    """Own values 1.0 and 1.02 fF: ratio 10*4*0.00002 / (3.0 + 3.04) ps = 0.132."""
    c_star, ratio = expected_best(1.0e-3, 1.02e-3)
    best, worst = ceff.best_single([lin_point(1.02e-3), lin_point(1.0e-3)], REL, ABS_PS)
    assert (best, worst) == (pytest.approx(c_star, rel=1e-4), pytest.approx(ratio, rel=1e-4))
    assert worst < 1


def test_best_single_of_one_value():
    best, worst = ceff.best_single([lin_point(1.1e-3), lin_point(1.1e-3, copies=2)], REL, ABS_PS)
    assert best == pytest.approx(1.1e-3, rel=1e-6) and worst == pytest.approx(0.0, abs=1e-4)


def test_best_single_of_nothing_or_outside_the_sweep_raises():
    with pytest.raises(KipinError, match="no point"):
        ceff.best_single([], REL, ABS_PS)
    outside = ceff.Point(lin_sweep(), 1, 0.0, D0 + K * LIN_CAPS[-1] * 1.01)
    with pytest.raises(KipinError, match="outside the swept"):
        ceff.best_single([lin_point(1.0e-3), outside], REL, ABS_PS)


# ---------------------------------------------------------------- range_end
@ORDERS
def test_range_end_takes_the_least_and_greatest(order):
    ceffs = [0.0031, 0.0027, 0.0035, 0.0029][::order]
    got = ceff.range_end((0.0026, 0.0036), ceffs)
    assert got["min"] == (0.0026, 0.0027, pytest.approx(0.0026 / 0.0027 - 1))
    assert got["max"] == (0.0036, 0.0035, pytest.approx(0.0036 / 0.0035 - 1))


def test_range_end_as_written_max_first():
    got = ceff.range_end((0.0035, 0.0027), [0.0027, 0.0035])
    assert got["min"][2] == pytest.approx(0.0035 / 0.0027 - 1) and got["max"][2] == pytest.approx(0.0027 / 0.0035 - 1)


def test_range_end_of_nothing_raises():
    with pytest.raises(KipinError):
        ceff.range_end((0.001, 0.002), [])
