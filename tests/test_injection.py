import math

import numpy as np
import pytest

from model import injection

PERIOD = 1e-9


def ring(count=40, period=PERIOD, start=0.1e-9, shift_after=None, shift=0.0):
    rises = start + period * np.arange(count)
    if shift_after is not None:
        rises = rises + np.where(rises > shift_after, shift, 0.0)
    return rises


# Phase response of one pulse

def test_timing_error_sign_and_nearest_edge():
    rises = ring()
    assert injection.timing_error(rises, 5.1e-9 + 30e-12) == pytest.approx(30e-12)
    assert injection.timing_error(rises, 5.1e-9 - 40e-12) == pytest.approx(-40e-12)


def test_timing_error_outside_edges_fails():
    with pytest.raises(ValueError):
        injection.timing_error(ring(), 80e-9)


def test_pulse_shift_delay_and_advance():
    base = ring()
    assert injection.pulse_shift(base, ring(shift_after=5.2e-9, shift=60e-12), 5.15e-9, 2e-9) \
        == pytest.approx(60e-12)
    assert injection.pulse_shift(base, ring(shift_after=5.2e-9, shift=-45e-12), 5.15e-9, 2e-9) \
        == pytest.approx(-45e-12)


def test_pulse_shift_uses_late_edges_only():
    base = ring()
    pulsed = ring(shift_after=5.2e-9, shift=50e-12)
    # the first edge after the pulse moved more, the late ones by the phase shift
    pulsed[6] += 30e-12
    assert injection.pulse_shift(base, pulsed, 5.15e-9, 2e-9) == pytest.approx(50e-12)
    assert injection.first_edge_shift(base, pulsed, 5.15e-9) == pytest.approx(80e-12)


def test_pulse_shift_different_start_fails():
    base = ring()
    with pytest.raises(ValueError, match="before the pulse"):
        injection.pulse_shift(base, ring(start=0.11e-9), 5.15e-9, 2e-9)


def test_pulse_shift_unsettled_fails():
    base = ring()
    pulsed = base + np.linspace(0, 400e-12, base.size) * (base > 5.2e-9)
    with pytest.raises(ValueError, match="settled"):
        injection.pulse_shift(base, pulsed, 5.15e-9, 2e-9)


def test_pulse_shift_too_short_fails():
    with pytest.raises(ValueError):
        injection.pulse_shift(ring(count=8), ring(count=8), 5.15e-9, 2e-9)


def test_garbled_times_fail():
    with pytest.raises(ValueError):
        injection.pulse_shift([1e-9, float("nan"), 3e-9], ring(), 2e-9, 1e-9)
    with pytest.raises(ValueError):
        injection.timing_error([3e-9, 2e-9, 1e-9], 2e-9)


def test_zero_crossing_interpolates_restoring_crossing():
    e = [-300, -200, -100, 0, 100, 200]
    w = [40, -60, -20, 20, 60, -10]
    # the falling crossings (near -250 and 190) do not restore
    assert injection.zero_crossing(e, w) == pytest.approx(-50)
    # order of the points does not matter
    assert injection.zero_crossing(e[::-1], w[::-1]) == pytest.approx(-50)


def test_zero_crossing_none_fails():
    with pytest.raises(ValueError):
        injection.zero_crossing([0, 1, 2], [1, 2, 3])
    with pytest.raises(ValueError):
        injection.zero_crossing([0, 1], [1])


# Held runs

def held_ring(n, cycles, drift_periods_per_cycle=0.0, jump_at=None, jump=0.0, period=PERIOD):
    """Rising edges of a ring locked to n periods a reference cycle, optionally drifting or jumping."""
    t_ref = n * period
    rises, time = [], 0.05e-9
    for k in range(cycles + 1):
        extra = drift_periods_per_cycle + (jump if k == jump_at else 0.0)
        length = t_ref + extra * period
        for i in range(n):
            rises.append(time + i * length / n)
        time += length
    return np.array(rises), t_ref


@pytest.mark.parametrize("jump, outcome", [(0.0, "held"), (1.0, "slip"), (-1.0, "slip"), (0.5, "flip"),
                                           (-0.5, "flip")])
def test_judge_outcomes(jump, outcome):
    rises, t_ref = held_ring(12, 16, jump_at=6 if jump else None, jump=jump)
    offsets = injection.phase_offsets(rises, 0.3e-9, t_ref, 12, 16)
    assert injection.judge(offsets, 4) == outcome


def test_judge_drifting_ring_is_not_held():
    rises, t_ref = held_ring(12, 16, drift_periods_per_cycle=0.012)
    offsets = injection.phase_offsets(rises, 0.3e-9, t_ref, 12, 16)
    assert np.max(np.abs(offsets)) < injection.LOST_CYCLES
    assert injection.judge(offsets, 4) == "drifting"


def test_phase_offsets_count_whole_periods():
    rises, t_ref = held_ring(10, 8)
    offsets = injection.phase_offsets(rises, 0.3e-9, t_ref, 10, 8)
    assert np.allclose(offsets, 0.0, atol=1e-9)
    # a wrong N shows up as a whole period a cycle
    assert injection.phase_offsets(rises, 0.3e-9, t_ref, 8, 8)[1] == pytest.approx(2.0)


def test_judge_short_or_garbled_fails():
    with pytest.raises(ValueError):
        injection.judge([0.0] * 7, 4)
    with pytest.raises(ValueError):
        injection.judge([0.0] * 7 + [float("nan")], 4)


def test_ring_phase_outside_edges_fails():
    with pytest.raises(ValueError):
        injection.ring_phase(ring(count=5), [10e-9])


# Lock range from the phase response

def linear_w(gain, span=400.0):
    e = np.linspace(-span, span, 41)
    return e, gain * e


def test_error_step_sign_and_size():
    assert injection.error_step_ps(0.5, 10e-9) == pytest.approx(10000 * 0.005 / 1.005)
    assert injection.error_step_ps(-0.5, 10e-9) == pytest.approx(-10000 * 0.005 / 0.995)


def test_iterate_full_correction_holds_at_known_error():
    e, w = linear_w(1.0)
    # a full correction leaves N dT after each pulse and 2 N dT after the skipped one
    trace = injection.iterate(e, w, 50.0, 4, cycles=12)
    assert trace[:5] == pytest.approx([0, 50, 50, 50, 100])


def test_predicted_limit_known_answer():
    # full correction: the error peaks at 2 N dT after the skip, so the table edge at 400 ps bounds N dT
    # to 200 ps, 2 % of a 10 ns reference cycle (N dT = 10 ns x r / (1 + r))
    e, w = linear_w(1.0)
    limit = 100 * 200 / (10000 - 200)
    assert injection.predicted_limit(e, w, 10e-9, +1) == pytest.approx(limit, abs=0.006)
    limit = 100 * 200 / (10000 + 200)
    assert injection.predicted_limit(e, w, 10e-9, -1) == pytest.approx(limit, abs=0.006)


def test_predicted_limit_weak_side_sets_the_range():
    # advance capped at 30 ps a pulse: three pulses make up four cycles' drift only while 4 N dT <= 90 ps
    e = np.linspace(-400, 400, 81)
    w = np.clip(e, -30, 200)
    slow = injection.predicted_limit(e, w, 10e-9, -1)
    fast = injection.predicted_limit(e, w, 10e-9, +1)
    assert slow == pytest.approx(100 * 22.5 / (10000 + 22.5), abs=0.006)
    assert fast > 4 * slow
    assert injection.lock_range({1: fast, -1: slow}) == pytest.approx(slow)
    assert injection.lock_range({-1: slow, 1: fast}) == pytest.approx(slow)


def test_lock_range_needs_both_signs():
    with pytest.raises(ValueError):
        injection.lock_range({1: 0.6})
    with pytest.raises(ValueError):
        injection.lock_range({1: 0.6, -1: float("nan")})
    with pytest.raises(ValueError):
        injection.predicted_limit([0, 1, 2], [0, 1, 2], 10e-9, 0)


def test_iterate_garbled_table_fails():
    with pytest.raises(ValueError):
        injection.iterate([0, 0, 1], [0, 1, 2], 10.0, 4)
    assert math.isfinite(injection.error_step_ps(0.1, 10e-9))


def test_basin_stops_at_the_other_edge():
    # a short locks on both edges: w has period T/2, restoring at 0 and non-restoring at +-T/4
    e = np.linspace(-500, 500, 101)
    w = 100 * np.sin(2 * np.pi * e / 500)
    _, _, low, high = injection.basin(e, w)
    assert low == pytest.approx(-250, abs=1)
    assert high == pytest.approx(250, abs=1)
    # a drift that carries the error past T/4 between pulses is a flip, caught as lost
    assert injection.iterate(e, w, 130.0, 4) is None
    assert injection.iterate(e, w, 20.0, 4) is not None


def test_basin_needs_the_lock_point():
    with pytest.raises(ValueError):
        injection.basin([10, 20, 30], [1, 2, 3])


def test_judge_uses_the_measured_basin():
    # a steady state 0.3 periods from the start is held in a basin of +-0.5 periods, lost in +-0.25
    rises, t_ref = held_ring(12, 16, jump_at=3, jump=0.3)
    offsets = injection.phase_offsets(rises, 0.3e-9, t_ref, 12, 16)
    assert injection.judge(offsets, 4, low=-0.5, high=0.5) == "held"
    assert injection.judge(offsets, 4) == "flip"
    rises, t_ref = held_ring(12, 16, jump_at=3, jump=-0.3)
    offsets = injection.phase_offsets(rises, 0.3e-9, t_ref, 12, 16)
    assert injection.judge(offsets, 4, low=-0.5, high=0.5) == "held"
    with pytest.raises(ValueError):
        injection.judge(offsets, 4, low=0.1, high=0.5)


def test_edge_just_before_the_pulse_counts_as_after():
    base = ring()
    pulsed = ring(shift_after=5.05e-9, shift=40e-12)
    # the edge at 5.10 ns, 20 ps before inj's mid-rise, already moved with the pulse
    assert injection.first_edge_shift(base, pulsed, 5.12e-9) == pytest.approx(40e-12)
    assert injection.pulse_shift(base, pulsed, 5.12e-9, 2e-9) == pytest.approx(40e-12)


def test_judge_counts_from_the_first_pulse_error():
    # a cycle 0.3 periods long leaves the ring 0.3 periods late (offset -0.3)
    rises, t_ref = held_ring(12, 16, jump_at=3, jump=0.3)
    offsets = injection.phase_offsets(rises, 0.3e-9, t_ref, 12, 16)
    assert offsets[-1] == pytest.approx(-0.3)
    # the same run held if it started 0.2 periods early, lost if it started 0.25 periods late
    assert injection.judge(offsets, 4, low=-0.49, high=0.45, start=0.2) == "held"
    assert injection.judge(offsets, 4, low=-0.49, high=0.45, start=-0.25) != "held"


def settling_offsets(final, ratio, patterns=3):
    """Offsets from the lock point (0 at the first reference edge) that approach a steady pattern of four
    geometrically, ratio a pattern."""
    shape = np.array([1.0, 0.8, 0.7, 0.75])
    values = np.concatenate([final * shape * (1 - ratio ** (k + 1)) for k in range(patterns)])
    values[0] = 0.0
    return values


def test_judge_settling_ring_is_held_when_contracting():
    offsets = settling_offsets(-0.3, 0.1)
    assert injection.judge(offsets, 4, low=-0.49, high=0.45) == "held"
    # the same approach towards a pattern outside the basin is not held
    assert injection.judge(settling_offsets(-0.3, 0.1), 4, low=-0.25, high=0.45) != "held"
    # a slow approach (ratio 0.8) is not taken as held
    assert injection.judge(settling_offsets(-0.3, 0.8), 4, low=-0.49, high=0.45) == "drifting"


def test_edge_moved_after_the_reference_edge_counts_as_after():
    base = ring()
    pulsed = base.copy()
    # an edge 130 ps before the pulse, moved by the reference edge 15 ps before it
    pulsed[5] += 3e-12
    with pytest.raises(ValueError, match="before the pulse"):
        injection.first_edge_shift(base, pulsed, 5.23e-9)
    assert injection.first_edge_shift(base, pulsed, 5.23e-9, since=5.085e-9) == pytest.approx(0.0)
    assert injection.pulse_shift(base, pulsed, 5.23e-9, 2e-9, since=5.085e-9) == pytest.approx(0.0)


def test_edge_moved_before_the_reference_edge_fails():
    base = ring()
    pulsed = base.copy()
    pulsed[4] += 3e-12
    with pytest.raises(ValueError, match="before the pulse"):
        injection.first_edge_shift(base, pulsed, 5.23e-9, since=5.085e-9)
