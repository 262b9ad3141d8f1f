import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import crossings  # noqa: E402


# largest fine step

def test_largest_step_known_table():
    assert crossings.largest_step([0.0, 4.0, 8.0, 20.0, 24.0]) == pytest.approx(12.0)


@pytest.mark.parametrize("table", [[0.0, 9.0, 3.0, 6.0], [6.0, 3.0, 9.0, 0.0]])
def test_largest_step_either_order_and_sign(table):
    assert crossings.largest_step(table) == pytest.approx(9.0)


@pytest.mark.parametrize("table", [[], [5.0], [0.0, float("nan"), 2.0], [[0.0, 1.0], [2.0, 3.0]]])
def test_largest_step_bad_input(table):
    with pytest.raises(ValueError):
        crossings.largest_step(table)


# fine range in coarse steps

def test_range_in_steps():
    assert crossings.range_in_steps(300.0, 120.0) == pytest.approx(2.5)
    assert crossings.range_in_steps(120.0, 300.0) == pytest.approx(0.4)


@pytest.mark.parametrize("full, step", [(300.0, 0.0), (300.0, -120.0), (float("nan"), 120.0)])
def test_range_in_steps_bad_input(full, step):
    with pytest.raises(ValueError):
        crossings.range_in_steps(full, step)


# divider counts

def divider_edges(n, periods, period=1.0, wrong=None):
    """Clock rises every period and a div rise every n of them, with one period of `wrong` clocks."""
    clock = np.arange(0.0, (periods + 2) * n + 20, period) + 0.5
    div, t = [], 0.2
    for index in range(periods):
        div.append(t)
        t += (wrong if index == 3 and wrong else n) * period
    div.append(t)
    return clock, np.array(div)


def test_divider_counts_right():
    clock, div = divider_edges(12, 8)
    assert crossings.divider_miscounts(clock, div, 12) == 0


def test_divider_counts_wrong_period():
    clock, div = divider_edges(12, 8, wrong=11)
    assert crossings.divider_miscounts(clock, div, 12) == 1
    assert crossings.divider_miscounts(clock, div, 6) == 4


def test_divider_start_left_out():
    clock, div = divider_edges(10, 8)
    div = np.concatenate(([div[0] - 3.0], div[1:]))
    assert crossings.divider_miscounts(clock, div, 10) == 0


def test_divider_missing_periods_count():
    clock, div = divider_edges(8, 8)
    assert crossings.divider_miscounts(clock, div[:5], 8) == 2
    assert crossings.divider_miscounts(clock, [], 8) == crossings.DIVIDER_PERIODS


def test_divider_garbled_edges():
    clock, div = divider_edges(8, 8)
    with pytest.raises(ValueError):
        crossings.divider_miscounts(clock[::-1], div, 8)


# replica against the injected edge

def test_replica_offset_sign():
    paths = {"inj_ps": 900.0, "repinj_ps": 1100.0}
    # ring edge at lock 30 ps after inj's rise, fb 120 ps after the ring: injected fb edge at 1050 ps
    assert crossings.replica_offset_ps(paths, -30.0, 120.0) == pytest.approx(50.0)
    assert crossings.replica_offset_ps({"inj_ps": 900.0, "repinj_ps": 1000.0}, -30.0, 120.0) == pytest.approx(-50.0)


def test_replica_offset_bad_input():
    with pytest.raises(ValueError):
        crossings.replica_offset_ps({"inj_ps": float("nan"), "repinj_ps": 1000.0}, 0.0, 100.0)
    with pytest.raises(KeyError):
        crossings.replica_offset_ps({"inj_ps": 900.0}, 0.0, 100.0)
