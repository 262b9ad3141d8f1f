import numpy as np
import pytest

from model import code_step

T_REF = 10e-9
N = 12
PERIOD = T_REF / N
SKIP = 4
LAG = 420e-12
UP, DOWN, CYCLES = 8, 16, 24
# the locked edge's skip pattern, its drift a cycle and the step's own share by slot (ps)
BASE = np.array([3.0, -1.0, -2.0, 5.0])
DRIFT = -0.6
STEADY = np.array([-7.0, -6.0, -5.5, -8.0])


def control(base=BASE):
    """Per-cycle edge offsets of the run that holds its code (ps): the locked pattern, drifting."""
    cycle = np.arange(CYCLES)
    return base[cycle % SKIP] + DRIFT * cycle


def share(steady=STEADY):
    """The step's own move at each cycle: the steady move while the code is up."""
    cycle = np.arange(CYCLES)
    return np.where((cycle >= UP) & (cycle < DOWN), steady[cycle % SKIP], 0.0)


def planted(transient=None, steady=STEADY):
    """The stepped run: the control, the step's own move, and a planted transient {cycle: ps} on top."""
    offsets = control() + share(steady)
    for index, value in (transient or {}).items():
        offsets[index] += value
    return offsets


def judge(offsets, steady=STEADY, held=None, **keywords):
    return code_step.code_step(offsets, control() if held is None else held, SKIP, UP, DOWN, share(steady),
                               **keywords)


def fb_edges(offsets_ps, anchors):
    """N fb rises a reference cycle, the injected one at anchor + LAG + offset, the others a ring period
    apart around it."""
    rises = [anchor + LAG + 1e-12 * offset + PERIOD * np.arange(-5, N - 5)
             for anchor, offset in zip(anchors, offsets_ps)]
    return np.concatenate(rises + [rises[-1][-1] + PERIOD * np.arange(1, 4)])


ANCHORS = 1e-9 + T_REF * np.arange(CYCLES)


# Known answers

def test_planted_transient_beyond_the_steady_move():
    result = judge(planted({9: 12.0, 18: -4.0}))
    assert result["up"] == {"ps": pytest.approx(12.0), "cycle": 9}
    assert result["down"] == {"ps": pytest.approx(-4.0), "cycle": 18}
    assert result["worst_ps"] == pytest.approx(12.0)


def test_steady_move_alone_reads_zero():
    result = judge(planted())
    assert result["worst_ps"] == pytest.approx(0.0, abs=1e-9)


def test_twice_the_transient_reads_twice():
    once = judge(planted({10: 6.0}))["worst_ps"]
    twice = judge(planted({10: 12.0}))["worst_ps"]
    assert once == pytest.approx(6.0)
    assert twice == pytest.approx(12.0)


def test_steady_move_of_the_wrong_sign_is_a_transient():
    # judged against a share of the opposite sign, the whole move reads as twice the share
    result = judge(planted(), -STEADY)
    assert result["up"]["ps"] == pytest.approx(-16.0)
    assert result["worst_ps"] == pytest.approx(16.0)


def test_sign_of_the_transient_is_kept():
    late = judge(planted({11: 9.0}))
    early = judge(planted({11: -9.0}))
    assert late["up"]["ps"] == pytest.approx(9.0)
    assert early["up"]["ps"] == pytest.approx(-9.0)


def test_worst_of_both_orders():
    up_worse = judge(planted({9: 10.0, 17: -3.0}))
    down_worse = judge(planted({9: 3.0, 17: -10.0}))
    assert up_worse["worst_ps"] == pytest.approx(10.0)
    assert down_worse["worst_ps"] == pytest.approx(10.0)
    assert code_step.worst_of({12: up_worse, 8: down_worse}) == (pytest.approx(10.0), 12, "up")
    assert code_step.worst_of({12: down_worse, 8: up_worse}) == (pytest.approx(10.0), 12, "down")
    # and across N, in both orders
    small = judge(planted({9: 2.0}))
    assert code_step.worst_of({12: small, 8: up_worse})[1:] == (8, "up")
    assert code_step.worst_of({12: up_worse, 8: small})[1:] == (12, "up")


def test_drift_in_lock_drops_out():
    # judged against the locked pattern alone, the drift would read DRIFT * cycles
    assert judge(planted())["worst_ps"] == pytest.approx(0.0, abs=1e-9)


def test_cycles_after_the_window_are_not_judged():
    offsets, held = np.append(planted(), [50.0]), np.append(control(), [0.0])
    assert judge(offsets, held=held)["worst_ps"] == pytest.approx(0.0, abs=1e-9)


def test_step_before_its_window_counts_against_its_own_code():
    # a transient left over from the step up reads in the step down's window against the first code
    result = judge(planted({DOWN: 6.0}))
    assert result["down"] == {"ps": pytest.approx(6.0), "cycle": DOWN}


# Edges from times

def test_edge_offsets_and_counts_from_times():
    offsets_ps = planted({9: 12.0})
    offsets, counts = code_step.edge_offsets(fb_edges(offsets_ps, ANCHORS), ANCHORS, LAG, PERIOD)
    assert offsets == pytest.approx(LAG + 1e-12 * offsets_ps, abs=1e-15)
    assert np.all(counts == N)


def test_edge_offsets_take_the_nearest_edge_for_a_large_move():
    offsets_ps = planted({9: 300.0, 10: -300.0})
    offsets, _ = code_step.edge_offsets(fb_edges(offsets_ps, ANCHORS), ANCHORS, LAG, PERIOD)
    assert 1e12 * (offsets[9] - LAG) == pytest.approx(offsets_ps[9])
    assert 1e12 * (offsets[10] - LAG) == pytest.approx(offsets_ps[10])
    assert offsets_ps[9] > 280 and offsets_ps[10] < -300


def test_slipped_cycle_counts_one_edge_more():
    rises = fb_edges(planted(), ANCHORS)
    # from cycle 12 on the ring runs a whole period ahead, with one edge more in cycle 12
    slipped = np.sort(np.append(rises, ANCHORS[12] + LAG + 0.5 * PERIOD))
    _, counts = code_step.edge_offsets(slipped, ANCHORS, LAG, PERIOD)
    assert counts[12] == N + 1
    assert code_step.slip(counts, N, np.zeros(CYCLES), -0.4, 0.4).startswith("cycle 12 holds 13")


def test_injected_lag_from_inj_rises():
    rises = fb_edges(planted(), ANCHORS)
    inj = ANCHORS[:8] + 300e-12
    assert code_step.injected_lag(rises, ANCHORS, inj) == pytest.approx(LAG + 1e-12 * np.median(planted()[:8]))


def test_slip_outside_the_basin_either_side():
    counts = np.full(CYCLES - 1, N)
    assert code_step.slip(counts, N, np.full(CYCLES, 0.1), -0.4, 0.4) is None
    error = np.zeros(CYCLES)
    error[14] = 0.45
    assert "cycle 14" in code_step.slip(counts, N, error, -0.4, 0.4)
    error[14] = -0.45
    assert "cycle 14" in code_step.slip(counts, N, error, -0.4, 0.4)


# Steady state from the phase response

E_TABLE = np.array([-400.0, -200.0, -50.0, 0.0, 50.0, 200.0, 400.0])


def test_steady_edges_full_correction():
    # w(e) = e puts the ring on the lock point at every pulse, so the error before a slot is the step times
    # the cycles since the last pulse: one after an injected cycle, two after the skipped one
    steady = code_step.steady_edges(E_TABLE, E_TABLE, np.zeros(E_TABLE.size), 5.0, SKIP)
    assert steady["error_ps"] == pytest.approx([10.0, 5.0, 5.0, 5.0])
    assert steady["edge_ps"] == pytest.approx([-10.0, -5.0, -5.0, -5.0])
    slow = code_step.steady_edges(E_TABLE, E_TABLE, np.zeros(E_TABLE.size), -5.0, SKIP)
    assert slow["edge_ps"] == pytest.approx([10.0, 5.0, 5.0, 5.0])


def test_steady_edges_half_correction_and_delta():
    # w = e / 2: e0 = 2 s + e3 with e3 = e2 / 2 + s = e1 / 2 + s ... solved by iteration
    s = 4.0
    steady = code_step.steady_edges(E_TABLE, 0.5 * E_TABLE, 0.25 * E_TABLE, s, SKIP)
    e = steady["error_ps"]
    assert e[1] == pytest.approx(e[0] / 2 + s)
    assert e[2] == pytest.approx(e[1] / 2 + s)
    assert e[3] == pytest.approx(e[2] / 2 + s)
    assert e[0] == pytest.approx(e[3] + s)
    # the skipped slot's edge has no delta
    assert steady["edge_ps"] == pytest.approx([-0.75 * e[0], -0.75 * e[1], -0.75 * e[2], -e[3]])


def test_steady_edges_lost_fails():
    with pytest.raises(ValueError, match="basin"):
        code_step.steady_edges(E_TABLE, 0.05 * E_TABLE, np.zeros(E_TABLE.size), 80.0, SKIP)


def test_rates_of_the_intervals_around_the_steps():
    pulses = 1e-9 * np.array([0.0, 10.0, 20.0, 30.0, 40.0, 50.0])
    assert code_step.rates(pulses, 15e-9, 37.5e-9) == pytest.approx([0.0, 0.5, 1.0, 0.75, 0.0])
    assert code_step.rates(pulses, 10e-9, 20e-9) == pytest.approx([0.0, 1.0, 0.0, 0.0, 0.0])


def test_rates_garbled_fails():
    with pytest.raises(ValueError):
        code_step.rates([0.0, 10e-9, 5e-9], 1e-9, 2e-9)
    with pytest.raises(ValueError):
        code_step.rates([0.0, 10e-9, 20e-9], 15e-9, 12e-9)
    with pytest.raises(ValueError):
        code_step.rates([0.0], 1e-9, 2e-9)


def test_step_share_full_correction():
    # w(e) = e: each injected pulse clears the error, so the error before a pulse is the step of the
    # cycle before it, two steps after the skipped slot
    rate = np.array([0, 0, 0, 0, 1, 1, 1, 1, 1, 0, 0, 0.0])
    moves = code_step.step_share(E_TABLE, E_TABLE, np.zeros(E_TABLE.size), 5.0, 9.0, SKIP, rate)
    assert moves["edge_ps"] == pytest.approx([0, 0, 0, 0, 0, -4, -4, -4, -8, -4, 0, 0, 0])
    assert moves["before_ps"] == pytest.approx(moves["edge_ps"])


def test_step_share_part_of_a_cycle_twice_and_reversed():
    rate = np.array([0, 0, 0, 0.5, 1, 1, 0.25, 0, 0, 0, 0.0])
    once = code_step.step_share(E_TABLE, E_TABLE, np.zeros(E_TABLE.size), 5.0, 9.0, SKIP, rate)["edge_ps"]
    # the half cycle before slot 0 adds to the skipped slot's own
    assert once[:8] == pytest.approx([0, 0, 0, 0, -2, -4, -4, -1])
    twice = code_step.step_share(E_TABLE, E_TABLE, np.zeros(E_TABLE.size), 5.0, 13.0, SKIP, rate)["edge_ps"]
    reversed_ = code_step.step_share(E_TABLE, E_TABLE, np.zeros(E_TABLE.size), 5.0, 1.0, SKIP, rate)["edge_ps"]
    assert twice == pytest.approx(2 * once)
    assert reversed_ == pytest.approx(-once)


def test_step_share_with_delta_and_partial_correction():
    rate = np.array([0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1.0])
    moves = code_step.step_share(E_TABLE, 0.5 * E_TABLE, 0.25 * E_TABLE, 4.0, 6.0, SKIP, rate)
    steady = [code_step.steady_edges(E_TABLE, 0.5 * E_TABLE, 0.25 * E_TABLE, value, SKIP) for value in (4.0, 6.0)]
    # the move settles to the steady move between both codes, slot by slot
    # cycles 16 to 19 are slots 0 to 3
    assert moves["edge_ps"][16:20] == pytest.approx(steady[1]["edge_ps"] - steady[0]["edge_ps"], abs=0.02)
    assert moves["before_ps"][16:20] == pytest.approx(steady[0]["error_ps"] - steady[1]["error_ps"], abs=0.02)


def test_step_share_garbled_rate_fails():
    with pytest.raises(ValueError):
        code_step.step_share(E_TABLE, E_TABLE, np.zeros(E_TABLE.size), 5.0, 9.0, SKIP, [0, 1.5, 0])
    with pytest.raises(ValueError):
        code_step.step_share(E_TABLE, E_TABLE, np.zeros(E_TABLE.size), 5.0, 9.0, SKIP, [0, np.nan, 0])
    with pytest.raises(ValueError, match="basin"):
        code_step.step_share(E_TABLE, 0.05 * E_TABLE, np.zeros(E_TABLE.size), 5.0, 90.0, SKIP, np.ones(30))


# Missing or garbled input

@pytest.mark.parametrize("offsets", [planted()[:DOWN + 3], [], np.append(planted()[:-1], np.nan),
                                     ["a"] * CYCLES, planted().reshape(6, 4)])
def test_short_or_garbled_offsets_fail(offsets):
    with pytest.raises(ValueError):
        judge(offsets)
    with pytest.raises(ValueError):
        judge(planted(), held=offsets)


def test_runs_apart_before_the_step_fail():
    with pytest.raises(ValueError, match="not the same start"):
        judge(planted({5: 2.0}))
    with pytest.raises(ValueError, match="not the same start"):
        judge(planted(), held=control() + 1.0)


@pytest.mark.parametrize("up, down", [(SKIP - 1, DOWN), (UP, UP + 3), (UP, CYCLES - 3)])
def test_windows_that_do_not_fit_fail(up, down):
    with pytest.raises(ValueError):
        code_step.code_step(planted(), control(), SKIP, up, down, share())


def test_share_of_the_wrong_length_or_garbled_fails():
    with pytest.raises(ValueError):
        code_step.code_step(planted(), control(), SKIP, UP, DOWN, share()[:DOWN + 2])
    with pytest.raises(ValueError):
        code_step.code_step(planted(), control(), SKIP, UP, DOWN, np.append(share()[:-1], np.nan))


def test_no_results_fail():
    with pytest.raises(ValueError):
        code_step.worst_of({})


def test_edge_times_garbled_or_short_fail():
    rises = fb_edges(planted(), ANCHORS)
    with pytest.raises(ValueError):
        code_step.edge_offsets(rises[::-1], ANCHORS, LAG, PERIOD)
    with pytest.raises(ValueError):
        code_step.edge_offsets(np.append(rises[:-1], np.nan), ANCHORS, LAG, PERIOD)
    with pytest.raises(ValueError, match="cycle 20"):
        code_step.edge_offsets(rises[rises < ANCHORS[20]], ANCHORS, LAG, PERIOD)
    with pytest.raises(ValueError):
        code_step.injected_lag(rises, ANCHORS, [])


def test_edge_lost_from_its_place_fails():
    rises = fb_edges(planted(), ANCHORS)
    # cycle 9 without its injected edge or its neighbours
    gap = (rises > ANCHORS[9] + LAG - 0.9 * PERIOD) & (rises < ANCHORS[9] + LAG + 0.9 * PERIOD)
    with pytest.raises(ValueError, match="cycle 9"):
        code_step.edge_offsets(rises[~gap], ANCHORS, LAG, PERIOD)


def test_slip_with_a_basin_off_the_lock_point_fails():
    with pytest.raises(ValueError):
        code_step.slip(np.full(3, N), N, np.zeros(4), 0.1, 0.4)
