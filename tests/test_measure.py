"""Signal functions on waveforms with known answers."""
import numpy as np
import pytest

from kipin import measure
from kipin.measure import MeasureError


def ramp(t0, tr, v0, v1, n=2001, t_end=None):
    t = np.linspace(0, t_end or (t0 + tr) * 1.2, n)
    v = np.interp(t, [0, t0, t0 + tr, t[-1]], [v0, v0, v1, v1])
    return t, v


def test_full_ramp_uses_thresholds_and_derate():
    assert measure.full_ramp(1.0, 0.2, 0.8, 0.75) == pytest.approx(1.25)
    assert measure.full_ramp(1.0, 0.2, 0.8, 1.0) == pytest.approx(1 / 0.6)
    with pytest.raises(Exception):
        measure.full_ramp(1.0, 0.8, 0.2, 0.75)


def test_crossing_off_the_grid_and_in_the_last_interval():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 3.0, 7.0])
    assert measure.crossing(t, v, 2.0, True) == pytest.approx(1.5)      # off the grid
    assert measure.crossing(t, v, 6.0, True) == pytest.approx(2.75)     # last interval
    assert measure.crossing(t, v[::-1], 6.0, False) == pytest.approx(0.25)
    with pytest.raises(MeasureError):
        measure.crossing(t, v, 8.0, True)
    with pytest.raises(MeasureError):
        measure.crossing(t, v, 2.0, False)


def test_linear_capacitor_reads_its_value_on_both_edges():
    c = 3e-15
    for v0, v1, rising in ((0.0, 1.8, True), (1.8, 0.0, False)):
        t, v = ramp(1e-10, 5e-10, v0, v1)
        i_source = -c * np.gradient(v, t)        # ngspice's source current is minus the current into the pin
        got = measure.pin_capacitance(t, v, i_source, 1.8, 0.2, 0.8, rising)
        assert got == pytest.approx(c, rel=1e-3)


def test_charge_window_is_only_between_the_thresholds():
    t, v = ramp(1e-10, 5e-10, 0.0, 1.8)
    i_source = -2e-15 * np.gradient(v, t)
    # a spike outside the window must not count
    i_source[t < 0.5e-10] += 1e-3
    assert measure.pin_capacitance(t, v, i_source, 1.8, 0.2, 0.8, True) == pytest.approx(2e-15, rel=1e-3)


def test_delay_and_transition():
    t, vin = ramp(1e-10, 1e-10, 0.0, 1.8, t_end=1e-9)
    _, vout = ramp(2e-10, 4e-10, 1.8, 0.0, t_end=1e-9)
    assert measure.delay(t, vin, vout, 1.8, 0.5, 0.5, True, False) == pytest.approx(4e-10 - 1.5e-10, rel=1e-3)
    assert measure.transition(t, vout, 1.8, 0.2, 0.8, False, 0.75) == pytest.approx(0.6 * 4e-10 / 0.75, rel=1e-3)
    assert measure.transition(t, vout, 1.8, 0.2, 0.8, False, 1.0) == pytest.approx(0.6 * 4e-10, rel=1e-3)


def test_convergence_rule():
    assert measure.converged([1.0, 1.004], 0.005) == (1.004, 1)
    assert measure.converged([1.0, 1.006, 1.0065], 0.005) == (1.0065, 2)
    assert measure.converged([1.0, 1.006], 0.005) is None       # just past the limit
    assert measure.converged([1.0, 0.994], 0.005) is None       # just past, other side
    assert measure.converged([1.0], 0.005) is None


# ---------------------------------------------------------------- delay-effective capacitance (5.3)
def test_delay_effective_of_a_linear_capacitor_is_its_value_on_both_edges():
    c = 3e-15
    for v0, v1, rising, first in ((0.0, 1.8, True, 0.2), (1.8, 0.0, False, 0.8)):
        t, v = ramp(1e-10, 5e-10, v0, v1)
        i_source = -c * np.gradient(v, t)
        got = measure.delay_effective_capacitance(t, v, i_source, 1.8, first, 0.5, rising)
        assert got == pytest.approx(c, rel=1e-3)


@pytest.mark.parametrize("rising", [True, False])
def test_charge_after_the_delay_threshold_does_not_count(rising):
    """No current before the pin reaches the delay threshold, a large one after: the delay-effective
    figure is near zero while the 5.1 figure (20-80 %) takes the late charge in."""
    t, v = ramp(1e-10, 5e-10, 0.0, 1.8) if rising else ramp(1e-10, 5e-10, 1.8, 0.0)
    past = (v > 0.5 * 1.8) if rising else (v < 0.5 * 1.8)
    i_source = np.where(past, -1e-4 if rising else 1e-4, 0.0)
    first = 0.2 if rising else 0.8
    de = measure.delay_effective_capacitance(t, v, i_source, 1.8, first, 0.5, rising)
    total = measure.pin_capacitance(t, v, i_source, 1.8, 0.2, 0.8, rising)
    assert total > 0
    assert abs(de) < 0.01 * total


def test_delay_effective_counts_only_from_the_first_threshold():
    """A spike before the first slew threshold does not count."""
    t, v = ramp(1e-10, 5e-10, 0.0, 1.8)
    i_source = -2e-15 * np.gradient(v, t)
    i_source[t < 0.5e-10] += 1e-3
    assert measure.delay_effective_capacitance(t, v, i_source, 1.8, 0.2, 0.5, True) == pytest.approx(2e-15, rel=1e-3)


def test_delay_effective_without_a_crossing_raises():
    t = np.linspace(0, 1e-9, 101)
    v = np.full_like(t, 0.3)       # never reaches the delay threshold
    with pytest.raises(MeasureError):
        measure.delay_effective_capacitance(t, v, np.zeros_like(t), 1.8, 0.2, 0.5, True)
    t, v = ramp(1e-10, 5e-10, 0.0, 1.8)
    v = np.minimum(v, 0.45 * 1.8)                  # crosses 20 %, never 50 %
    with pytest.raises(MeasureError):
        measure.delay_effective_capacitance(t, v, np.zeros_like(t), 1.8, 0.2, 0.5, True)


def test_delay_effective_on_a_swapped_edge_raises():
    t, v = ramp(1e-10, 5e-10, 0.0, 1.8)
    i_source = -3e-15 * np.gradient(v, t)
    with pytest.raises(MeasureError):                 # a falling edge's thresholds on a rising wave
        measure.delay_effective_capacitance(t, v, i_source, 1.8, 0.8, 0.5, False)
    with pytest.raises(MeasureError):                 # a rising edge's first threshold, told falling
        measure.delay_effective_capacitance(t, v, i_source, 1.8, 0.2, 0.5, False)
