import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import startup  # noqa: E402
from spicerun import SimulationError  # noqa: E402

HEADER = "cycle state phase enable settle band fine window_end window_count"


def trace_rows(fall=198, acquire=206, counts=((8, 70), (12, 61), (10, 66), (11, 63)), final=(11, 128)):
    """A cold start: enabled at cycle 6, four band counts 72 cycles apart, the band loaded after them."""
    rows = []
    ends = {acquire + 72 * (index + 1): count for index, count in enumerate(counts)}
    last = max(ends) + 8
    for cycle in range(last):
        enable = int(cycle >= 6)
        state = 0 if cycle < 6 else (1 if cycle < acquire else 2)
        settle = int(6 <= cycle < fall)
        band, fine, end, value, phase = 8, 100, 0, 0, 0
        for at, (trial, count) in sorted(ends.items()):
            if cycle >= at - 72 + 2 and cycle > acquire:
                band = trial
            if cycle == at:
                end, value = 1, count
        if cycle > max(ends) + 1:
            phase, (band, fine) = 1, final
        rows.append({"cycle": cycle, "state": state, "phase": phase, "enable": enable, "settle": settle,
                     "band": band, "fine": fine, "window_end": end, "window_count": value})
    return rows


def write_trace(path, rows):
    lines = [HEADER] + [" ".join(str(row[name]) for name in startup.TRACE_COLUMNS) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_trace_reads_back(tmp_path):
    rows = trace_rows()
    write_trace(tmp_path / "trace.txt", rows)
    assert startup.read_logic_trace(tmp_path / "trace.txt") == rows


@pytest.mark.parametrize("text", ["", "cycle state\n0 0\n", HEADER + "\n", HEADER + "\n0 0 0 1 1 8 x 0 0\n",
                                  HEADER + "\n0 0 0 1 1 8 100 0\n"])
def test_garbled_or_empty_trace_fails(tmp_path, text):
    (tmp_path / "trace.txt").write_text(text)
    with pytest.raises(SimulationError):
        startup.read_logic_trace(tmp_path / "trace.txt")


def test_missing_trace_fails(tmp_path):
    with pytest.raises(OSError):
        startup.read_logic_trace(tmp_path / "none.txt")


def test_search_summary_of_a_cold_start():
    summary = startup.search_summary(trace_rows())
    assert summary["enable_cycle"] == 6
    assert summary["fall_cycle"] == 198
    assert summary["acquire_cycle"] == 206
    assert [band for band, _ in summary["counts"]] == [8, 12, 10, 11]
    assert [count for _, count in summary["counts"]] == [70, 61, 66, 63]
    assert (summary["band"], summary["fine"]) == (11, 128)


def test_search_that_stopped_or_never_ended_fails():
    stopped = trace_rows()
    stopped[-1]["state"] = startup.STATE_STOPPED
    with pytest.raises(SimulationError, match="range failure"):
        startup.search_summary(stopped)
    with pytest.raises(SimulationError, match="counts"):
        startup.search_summary(trace_rows()[:-20])


def test_settle_low_during_start_up_fails():
    rows = trace_rows()
    rows[100]["settle"] = 0
    rows[101]["settle"] = 1
    with pytest.raises(SimulationError, match="settle"):
        startup.search_summary(rows)


def test_no_enable_fails():
    rows = trace_rows()
    for row in rows:
        row["enable"] = 0
    with pytest.raises(SimulationError, match="enable"):
        startup.search_summary(rows)


def band_table_text(low=1.6, ratio=0.95, span=1.12):
    """Bands fall in frequency by the ratio; fine 255 runs span times faster than fine 0."""
    lines = ["band,fine,frequency_ghz"]
    for band in range(16):
        f0 = low * ratio ** band
        lines += [f"{band},0,{f0:.5f}", f"{band},255,{f0 * span:.5f}"]
    return "\n".join(lines) + "\n"


def test_band_table_and_the_bands_that_hold_a_target(tmp_path):
    (tmp_path / "table.csv").write_text(band_table_text())
    table = startup.read_band_table(tmp_path / "table.csv")
    assert table[0] == pytest.approx((1.6e9, 1.792e9))
    # band 6 runs 1.176 to 1.317 GHz, band 7 1.117 to 1.251 GHz, band 8 1.062 to 1.189 GHz
    assert startup.holding_bands(table, 1.2e9) == [6, 7]
    assert startup.fine_for(table, 7, 1.2e9) == pytest.approx(255 * (1.2 - 1.6 * 0.95 ** 7) / (0.12 * 1.6 * 0.95 ** 7),
                                                             rel=1e-3)
    assert startup.fine_for(table, 6, 1.2e9) < startup.fine_for(table, 7, 1.2e9)


def test_band_range_given_high_before_low_holds_the_target_too():
    table = {band: (2.0e9, 1.0e9) if band == 3 else (3.0e9, 3.1e9) for band in range(16)}
    assert startup.holding_bands(table, 1.5e9) == [3]
    table[3] = (1.0e9, 2.0e9)
    assert startup.holding_bands(table, 1.5e9) == [3]


@pytest.mark.parametrize("drop", ["band", "fine", "value"])
def test_incomplete_or_garbled_band_table_fails(tmp_path, drop):
    lines = band_table_text().splitlines()
    if drop == "band":
        lines = [line for line in lines if not line.startswith("15,")]
    elif drop == "fine":
        lines = [line for line in lines if not line.startswith("4,255")]
    else:
        lines[5] = "2,0,fast"
    (tmp_path / "table.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError):
        startup.read_band_table(tmp_path / "table.csv")


def edge_train(segments):
    """Rising edges of a clock whose frequency changes at given times: [(start, f), ...], to the last start."""
    edges, t = [], segments[0][0]
    for (start, f), (stop, _) in zip(segments[:-1], segments[1:]):
        while t < stop:
            edges.append(t)
            t += 1 / f
    return np.array(edges)


def test_window_frequencies_of_a_known_clock():
    rises = edge_train([(0.0, 1.2e9), (400e-9, 0.0)])
    windows = startup.window_frequencies(rises, 0.0, 300e-9, 100e-9)
    assert len(windows) == 3
    assert all(f == pytest.approx(1.2e9, rel=1e-9) for _, f in windows)
    assert [mid for mid, _ in windows] == pytest.approx([50e-9, 150e-9, 250e-9])


def test_window_without_edges_fails():
    rises = edge_train([(0.0, 1.2e9), (100e-9, 0.0)])
    with pytest.raises(SimulationError):
        startup.window_frequencies(rises, 0.0, 300e-9, 100e-9)


def settle_case(before_hz, after_hz, ramp=0.0, change=2e-6):
    """Ring at before_hz (rising by ramp over the last 200 ns) until settle falls at 1 us, then after_hz."""
    fall = 1e-6
    segments = [(0.0, before_hz), (fall - 200e-9, before_hz), (fall - 100e-9, before_hz * (1 + ramp)),
                (fall, after_hz), (2.5e-6, 0.0)]
    rises = edge_train(segments)
    t = np.linspace(0.0, 2.5e-6, 2501)
    vbp = np.full_like(t, 1.0)
    gate = vbp + 2e-3 * np.minimum(t / fall, 1.0)
    return startup.settle_figures(t, gate, vbp, rises, fall, change)


def test_step_across_the_fall_has_its_size_and_sign():
    up = settle_case(1.2e9, 1.2e9 * 1.002)
    down = settle_case(1.2e9 * 1.002, 1.2e9)
    assert up["step_pct"] == pytest.approx(0.2, abs=0.005)
    assert down["step_pct"] == pytest.approx(-100 * (1 - 1 / 1.002), abs=0.005)
    assert up["drift_pct"] == pytest.approx(0.0, abs=1e-6)


def test_drift_before_the_fall_has_its_size_and_sign():
    rising = settle_case(1.2e9, 1.2e9, ramp=0.0006)
    falling = settle_case(1.2e9, 1.2e9, ramp=-0.0006)
    assert rising["drift_pct"] == pytest.approx(0.06, abs=0.002)
    assert falling["drift_pct"] == pytest.approx(-0.06, abs=0.002)


def test_gate_against_vbp_at_the_fall():
    figures = settle_case(1.2e9, 1.2e9)
    assert figures["gate_minus_vbp_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["gate_move_mv"] == pytest.approx(0.4, abs=0.01)
    assert figures["vbp_move_mv"] == pytest.approx(0.0, abs=1e-9)


def test_code_change_before_the_first_count_window_fails():
    with pytest.raises(SimulationError):
        settle_case(1.2e9, 1.2e9, change=1.1e-6)


def test_first_code_change_after_a_cycle():
    rows = trace_rows()
    assert startup.code_change_cycle(rows, 198) == 206 + 72 + 2
    assert startup.code_change_cycle(rows[:250], 198) is None
