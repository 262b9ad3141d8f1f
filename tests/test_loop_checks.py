import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import loop  # noqa: E402
from spicerun import SimulationError  # noqa: E402

LEVEL = 0.9


def decisions(differences_ps, right=True):
    """Reference, refd and fb edges with refd - fb as given in each 10 ns cycle, and an early line
    that is high in a cycle whose refd is after fb (or the other way round when not right)."""
    ref = np.arange(len(differences_ps) + 1) * 10e-9
    fb = ref[:-1] + 3e-9
    refd = fb + np.array(differences_ps) * 1e-12
    t = np.linspace(0, ref[-1], 20001)
    early = np.zeros_like(t)
    for index, difference in enumerate(differences_ps):
        high = (difference > 0) == right
        early[(t >= ref[index] + 5e-9) & (t < ref[index + 1])] = 1.8 if high else 0.0
    return t, early, ref, refd, fb


def test_checks_keep_only_decisions_beyond_the_margin():
    t, early, ref, refd, fb = decisions([40.0, -45.0, 10.0, -20.0])
    checks = loop.detector_checks(t, early, ref, refd, fb, LEVEL)
    assert [round(difference) for difference, _ in checks] == [40, -45]
    assert [decision for _, decision in checks] == [True, False]


def test_checks_start_at_the_given_cycle():
    t, early, ref, refd, fb = decisions([40.0, -45.0, 50.0])
    checks = loop.detector_checks(t, early, ref, refd, fb, LEVEL, first=1)
    assert [round(difference) for difference, _ in checks] == [-45, 50]


def test_both_signs_pass_in_either_order():
    for order in ([40.0, -45.0], [-45.0, 40.0]):
        t, early, ref, refd, fb = decisions(order)
        loop.judge_signs([("run", loop.detector_checks(t, early, ref, refd, fb, LEVEL))])


def test_signs_from_two_runs_count_together():
    loop.judge_signs([("held run", [(35.0, True)]), ("step run", [(-50.0, False)])])


def test_swapped_decision_fails():
    t, early, ref, refd, fb = decisions([40.0, -45.0], right=False)
    with pytest.raises(SimulationError, match="wrong sign"):
        loop.judge_signs([("run", loop.detector_checks(t, early, ref, refd, fb, LEVEL))])


@pytest.mark.parametrize("checks", [[], [(40.0, True), (60.0, True)], [(-40.0, False)]])
def test_one_sign_or_none_fails(checks):
    with pytest.raises(SimulationError, match="one of each"):
        loop.judge_signs([("run", checks)])


def code(coarse, fine, fraction, early):
    return {"coarse": coarse, "dfine": fine, "dfraction": fraction, "early": early}


def test_moves_follow_the_decision():
    codes = [code(5, 10, 0, 1), code(5, 9, 8, 0), code(5, 10, 0, 0), code(6, 0, 0, 1), code(5, 47, 15, 1)]
    assert loop.dll_moves(codes) == (0, 0, 2, 2)
    loop.judge_moves([loop.dll_moves(codes)])


def test_move_up_after_early_fails():
    codes = [code(5, 10, 0, 1), code(5, 10, 1, 0), code(5, 9, 0, 0)]
    assert loop.dll_moves(codes)[0] == 1
    with pytest.raises(SimulationError, match="against the decision"):
        loop.judge_moves([loop.dll_moves(codes)])


def test_move_down_after_late_fails():
    codes = [code(5, 10, 0, 0), code(4, 40, 0, 1), code(4, 41, 0, 1)]
    assert loop.dll_moves(codes)[1] == 1
    with pytest.raises(SimulationError, match="against the decision"):
        loop.judge_moves([loop.dll_moves(codes)])


def test_moves_one_way_only_fail():
    codes = [code(5, 10, 0, 1), code(5, 9, 0, 1), code(5, 8, 0, 1)]
    with pytest.raises(SimulationError, match="one of each"):
        loop.judge_moves([loop.dll_moves(codes)])
    loop.judge_moves([loop.dll_moves(codes), loop.dll_moves([code(5, 8, 0, 0), code(5, 9, 0, 0)])])


def test_response_size_from_the_mean_before_the_step():
    trace = {0: 10.0, 1: 14.0, 2: 40.0, 3: -20.0, 4: 20.0}
    assert loop.response_size(trace, [0, 1], [2, 3, 4]) == pytest.approx(32.0)
    assert loop.response_size(trace, [0, 1], [4, 3, 2]) == pytest.approx(32.0)


def test_response_size_needs_every_cycle():
    with pytest.raises(ValueError):
        loop.response_size({0: 1.0, 2: 3.0}, [0, 1], [2])
    with pytest.raises(ValueError):
        loop.response_size({0: 1.0}, [], [0])


def test_garbled_edges_or_samples_fail():
    t, early, ref, refd, fb = decisions([40.0, -45.0])
    with pytest.raises(ValueError, match="fb is not increasing"):
        loop.detector_checks(t, early, ref, refd, fb[::-1], LEVEL)
    with pytest.raises(ValueError, match="early samples"):
        loop.detector_checks(t, early[:-5], ref, refd, fb, LEVEL)
