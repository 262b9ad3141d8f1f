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


# view of the DCO

EXTRACTED = """* The cells of bench pulse
* dco, extracted by the project
* dco
.subckt dco vdd vss en vbp band0
X0 dac6 gate ring vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
.ends dco

* bias
.subckt bias vdd vss en vbp vbn
.ends bias
"""


def test_dco_view_extracted():
    assert crossings.dco_view(EXTRACTED) == "extracted DCO"
    assert crossings.dco_view(EXTRACTED.replace("by the project", "by Magic")) == "extracted DCO"


def test_dco_view_schematic():
    schematic = EXTRACTED.replace("* dco, extracted by the project\n", "")
    assert crossings.dco_view(schematic) == "schematic"
    # another cell's extraction does not make the DCO extracted
    assert crossings.dco_view(schematic.replace("* bias\n", "* bias, extracted by the project\n")) == "schematic"


def test_dco_view_without_dco():
    with pytest.raises(ValueError):
        crossings.dco_view("* bias\n.subckt bias vdd vss\n.ends bias\n")
    with pytest.raises(ValueError):
        crossings.dco_view("")


# band and fine code for N f_ref

SCAN = {0: 1.30e9, 3: 1.15e9, 6: 1.00e9, 9: 0.88e9, 12: 0.77e9, 15: 0.68e9}


def test_band_near_inside_the_scan():
    band, estimate = crossings.band_near(SCAN, 1.15e9)
    assert band == 3
    assert estimate == pytest.approx(1.15e9)
    band, _ = crossings.band_near(SCAN, 0.95e9)
    assert 6 <= band <= 9


def test_band_near_past_either_end():
    assert crossings.band_near(SCAN, 1.40e9) == (0, pytest.approx(1.30e9))
    assert crossings.band_near(SCAN, 0.60e9) == (15, pytest.approx(0.68e9))


def test_codes_near_fine_code():
    # 0.04 % a code: 1.2 GHz against 1.1825 GHz at band 0 is 1.48 % or 37 codes above mid
    scan = {0: 1.1825e9, 3: 1.0287e9, 6: 0.8929e9}
    assert crossings.codes_near(scan, 1.2e9, 4e-4) == {"band": 0, "fine": 165}
    assert crossings.codes_near(SCAN, 1.15e9 * (1 - 0.02), 4e-4) == {"band": 3, "fine": 78}


@pytest.mark.parametrize("table, target, gain", [
    ({0: 1.0e9, 3: 1.1e9, 6: 0.9e9}, 1.0e9, 4e-4),
    ({0: 1.2e9, 3: float("nan")}, 1.0e9, 4e-4),
    (SCAN, 1.15e9, 0.0),
    (SCAN, 1.15e9, -4e-4),
    (SCAN, 1.50e9, 4e-4),
])
def test_codes_near_bad_input(table, target, gain):
    with pytest.raises(ValueError):
        crossings.codes_near(table, target, gain)


# codes again from the settled ring

def test_rescaled_codes_slow_ring():
    # scan says 1.1825 GHz at band 0, fine 128; at fine 162 the estimate is 1.2 GHz but the ring settles 3.4 % slow
    scan = {0: 1.1825e9, 3: 1.0287e9, 6: 0.8929e9}
    gain = 4.32e-4
    codes = crossings.codes_near(scan, 1.2e9, gain)
    assert codes == {"band": 0, "fine": 162}
    again = crossings.rescaled_codes(scan, 1.2e9, gain, codes, 1.15959e9)
    assert again["band"] == 0
    assert again["fine"] == pytest.approx(244, abs=1)


def test_rescaled_codes_fast_ring_moves_down():
    codes = {"band": 3, "fine": 128}
    again = crossings.rescaled_codes(SCAN, 1.15e9, 4e-4, codes, 1.15e9 * 1.01)
    assert again == {"band": 3, "fine": 128 - 25}


def test_rescaled_codes_between_scanned_bands():
    # band 1 lies a third of the way from band 0 to band 3 in log frequency
    codes = crossings.codes_near(SCAN, 1.25e9, 4e-4)
    assert codes["band"] == 1
    scanned = 1.30e9 * (1.15 / 1.30) ** (1 / 3)
    estimate = scanned * (1 + 4e-4 * (codes["fine"] - 128))
    assert crossings.rescaled_codes(SCAN, 1.25e9, 4e-4, codes, estimate) == codes
    # 2 % slow: band 0 scaled to 1.274 GHz is now the nearest, 1.9 % above 1.25 GHz
    again = crossings.rescaled_codes(SCAN, 1.25e9, 4e-4, codes, estimate * 0.98)
    assert again["band"] == 0
    assert again["fine"] == pytest.approx(81, abs=1)


@pytest.mark.parametrize("codes, settled", [({"band": 16, "fine": 128}, 1.2e9), ({"band": 3, "fine": 128}, float("nan")),
                                            ({"band": 3, "fine": 128}, 0.0), ({"band": 0, "fine": 250}, 1.0e9)])
def test_rescaled_codes_bad_input(codes, settled):
    with pytest.raises(ValueError):
        crossings.rescaled_codes(SCAN, 1.2e9, 4e-4, codes, settled)


# DCO ladder for the cold start

CASES = Path(__file__).resolve().parent / "cases"


def test_ladder_fit_known_line():
    fit = crossings.ladder_fit(crossings.read_ladder(CASES / "ladder_good.csv"))
    # band 4: 1.3 GHz at fine 0 and 1.43 GHz at fine 255
    assert fit["f0"][4] == pytest.approx(1.3e9, rel=1e-6)
    assert fit["slope"][4] == pytest.approx(0.13e9 / 255, rel=1e-4)
    assert fit["f0"][4] + 255 * fit["slope"][4] == pytest.approx(1.43e9, rel=1e-6)
    assert len(fit["f0"]) == len(fit["slope"]) == 16


def test_ladder_fit_rows_in_either_order():
    rows = crossings.read_ladder(CASES / "ladder_good.csv")
    assert crossings.ladder_fit(rows) == crossings.ladder_fit(list(reversed(rows)))


def test_ladder_fit_swapped_ends_fail():
    rows = [(band, 255 - int(fine), f) for band, fine, f in crossings.read_ladder(CASES / "ladder_good.csv")]
    with pytest.raises(ValueError):
        crossings.ladder_fit(rows)


@pytest.mark.parametrize("name", ["ladder_missing_band.csv", "ladder_garbled.csv", "ladder_wrong_header.csv"])
def test_ladder_bad_files_fail(name):
    with pytest.raises(ValueError):
        crossings.ladder_fit(crossings.read_ladder(CASES / name))


@pytest.mark.parametrize("value", ["0", "-1.2", "nan"])
def test_ladder_fit_bad_frequency(value):
    rows = [(band, fine, value if (band, fine) == ("3", "0") else f)
            for band, fine, f in crossings.read_ladder(CASES / "ladder_good.csv")]
    with pytest.raises(ValueError):
        crossings.ladder_fit(rows)


# cold start outcome

def test_cold_start_locked():
    lines = ["# cycles: 3724", "# lock_time_us: 34.24", "lock_time_us = 34.24"]
    assert crossings.cold_start_outcome(lines, 0) == (True, pytest.approx(34.24), "locked")


def test_cold_start_range_fail():
    lines = ["# stopped: range_fail", "# FAIL: lock declared", "# FAIL: no calibration or range failure"]
    locked, time, reason = crossings.cold_start_outcome(lines, 1)
    assert not locked and time is None
    assert reason == "lock declared, no calibration or range failure"


@pytest.mark.parametrize("lines, code", [([], 0), (["lock_time_us = 30.0"], 1),
                                         (["lock_time_us = 30.0", "lock_time_us = 31.0"], 0),
                                         (["# FAIL: lock declared", "lock_time_us = 30.0"], 0)])
def test_cold_start_without_a_clean_lock(lines, code):
    assert crossings.cold_start_outcome(lines, code)[0] is False
