import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import dco  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
GATE = f"v(xdco.{dco.GATE})"
RING = f"v(xdco.{dco.RING})"


def timeline_for(frequencies):
    return dco.Timeline(tuple(dco.window_ns(f) for f in frequencies))


def write_bands(path, frequencies, chirp=None, step=10e-12, vbp=1.1, gate_offsets=None, ring=1.25, columns=None,
                timeline=None):
    """Ring waveform at a frequency for each band's hold, continuous in phase, with a linear frequency ramp
    in one band and the source gate held at an offset from vbp's start in each band."""
    timeline = timeline or timeline_for(frequencies)
    end = timeline.stop_ns * 1e-9
    t = np.arange(0.0, end + step / 2, step)
    f = np.empty_like(t)
    gate = np.full_like(t, vbp)
    # the later band first, so that each window's last point keeps its own band
    for position, value in reversed(list(enumerate(frequencies))):
        inside = (t >= timeline.band_start(position) * 1e-9) & (t <= timeline.window(position)[1] * 1e-9 + step / 2)
        f[inside] = value
        if gate_offsets is not None:
            gate[inside] = vbp + gate_offsets[position] * 1e-3
    if chirp is not None:
        position, per_ns = chirp
        start = timeline.band_start(position) * 1e-9
        inside = (t >= start) & (t <= timeline.window(position)[1] * 1e-9 + step / 2)
        f[inside] *= 1 + per_ns * (t[inside] - start) * 1e9
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))))
    v = 0.6 * np.sin(phase)
    # vbp itself wanders after its start, which the gate offset must not follow
    vbp_wave = vbp + 1.5e-3 * (t > 5e-9)
    values = {"v(out000)": 0.6 + v, "v(out180)": 0.6 - v, "v(vbp)": vbp_wave, GATE: gate, RING: np.full_like(t, ring)}
    names = columns or list(values)
    rows = [" ".join(["time", *names])]
    rows += [" ".join([f"{t[i]:.12e}", *(f"{values[name][i]:.9f}" for name in names)]) for i in range(t.size)]
    path.write_text("\n".join(rows) + "\n")
    return timeline


# timeline and time step

def test_timeline_known_answer():
    timeline = dco.Timeline((10.0, 12.0, 15.0))
    assert timeline.before_settle() == (dco.FIRST_LEAD_NS, dco.FIRST_LEAD_NS + 10.0)
    assert timeline.settle_low_ns == dco.FIRST_LEAD_NS + 10.0
    first = dco.FIRST_LEAD_NS + 10.0 + dco.SETTLE_LEAD_NS
    assert timeline.window(0) == (first, first + 10.0)
    assert timeline.band_start(1) == first + 10.0
    assert timeline.window(1) == (first + 10.0 + dco.LEAD_NS, first + 22.0 + dco.LEAD_NS)
    assert timeline.window(2) == (first + 22.0 + 2 * dco.LEAD_NS, first + 37.0 + 2 * dco.LEAD_NS)
    assert timeline.stop_ns == timeline.window(2)[1]
    assert timeline.band_start(0) == 0.0


def test_timeline_with_leads():
    timeline = dco.Timeline((10.0, 12.0, 15.0), (99.0, 7.0, 9.5))
    first = dco.FIRST_LEAD_NS + 10.0 + dco.SETTLE_LEAD_NS
    assert timeline.window(0) == (first, first + 10.0)
    assert timeline.window(1) == (first + 17.0, first + 29.0)
    assert timeline.band_start(2) == first + 29.0
    assert timeline.window(2) == (first + 38.5, first + 53.5)


@pytest.mark.parametrize("windows, leads", [((), None), ((10.0, 0.0), None), ((10.0, float("nan")), None),
                                            ((-1.0,), None), ((10.0, 10.0), (4.0,)), ((10.0, 10.0), (4.0, -4.0))])
def test_timeline_bad_windows(windows, leads):
    with pytest.raises(ValueError):
        dco.Timeline(windows, leads)


def test_lead_holds_its_periods():
    assert dco.lead_ns(2.0e9) == dco.LEAD_NS
    # 6 periods at 0.75 GHz are 8 ns
    assert dco.lead_ns(0.75e9) == pytest.approx(8.0)
    for f in np.linspace(0.2e9, 2.5e9, 47):
        assert dco.lead_ns(f) * 1e-9 * f >= dco.LEAD_PERIODS


def test_window_holds_its_periods():
    assert dco.window_ns(2.0e9) == dco.USE_MIN_NS
    # 7 periods at 0.44 GHz are 15.9 ns
    assert dco.window_ns(0.44e9) == pytest.approx(16.0)
    for f in np.linspace(0.2e9, 2.5e9, 47):
        assert dco.window_ns(f) * 1e-9 * f >= dco.WINDOW_PERIODS
    for bad in (0.0, -1e9, float("nan")):
        with pytest.raises(ValueError):
            dco.window_ns(bad)


def test_expected_ladder_between_the_probes():
    ladder = dco.expected_ladder(tuple(range(16)), 1.6e9, 0.64e9)
    assert ladder[0] == pytest.approx(1.6e9)
    assert ladder[15] == pytest.approx(0.64e9)
    assert ladder[5] == pytest.approx(1.6e9 * 0.4 ** (5 / 15))
    assert dco.expected_ladder((15,), 0.7e9, 0.7e9) == [0.7e9]


def test_time_step_known_answer():
    # 1.3375 GHz: 747.7 ps a period, 51.5 steps a period at 14.5 ps
    assert dco.time_step_ps(1.3375e9) == pytest.approx(14.5)
    assert dco.time_step_ps(1.0e9, steps=50, margin=1.0) == pytest.approx(20.0)
    assert dco.time_step_ps(2.0e9, steps=50, margin=1.0) == pytest.approx(10.0)


def test_time_step_always_leaves_the_steps():
    for f in np.linspace(0.4e9, 2.5e9, 97):
        assert 1e12 / (f * dco.time_step_ps(f)) >= dco.STEPS_A_PERIOD * dco.STEP_MARGIN


@pytest.mark.parametrize("f", [0.0, -1e9, float("nan"), float("inf")])
def test_time_step_bad_frequency(f):
    with pytest.raises(ValueError):
        dco.time_step_ps(f)


# band lines and settle

def test_band_lines_step_at_each_band():
    timeline = dco.Timeline((10.0, 10.0, 10.0, 10.0))
    points = dco.band_points((0, 1, 2, 3), 0, 1.8, timeline)
    assert points[0] == (0.0, 0.0)
    # bit 0 rises at band 1, falls at band 2, rises at band 3
    levels = [level for _, level in points]
    assert levels == [0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8]
    assert points[1][0] == timeline.band_start(1)
    assert points[2][0] == pytest.approx(timeline.band_start(1) + dco.EDGE_NS)


def test_settle_falls_between_the_first_band_s_windows():
    timeline = dco.Timeline((12.0,))
    points = dco.settle_points(1.71, timeline)
    assert points[0] == (0.0, 1.71)
    assert points[-1][1] == 0.0
    assert timeline.before_settle()[1] <= points[-2][0] < points[-1][0] < timeline.window(0)[0]


def test_initial_state_floats_only_the_lines_left_off():
    state = dco.initial_state(12, 1.2)
    plates = [node for node in state if node.startswith("xdco.band")]
    assert sorted({node.split("_")[0] for node in plates}) == ["xdco.band13", "xdco.band14", "xdco.band15"]
    assert state[f"xdco.{dco.RING}"] == 1.2
    assert state["out000"] == 0.0 and state["out180"] == 1.2
    assert state["xdco.band13_180"] == pytest.approx(dco.PLATE_SHARE * 1.2)
    assert state["xdco.band13_000"] == 0.0
    assert not any(node.startswith("xdco.band") for node in dco.initial_state(15, 1.2))
    assert len([node for node in dco.initial_state(0, 1.2) if node.startswith("xdco.band")]) == 90


# deck

def test_deck_holds_the_new_port_list(tmp_path):
    timeline = dco.Timeline((10.0,) * 16)
    text = dco.deck("header.spice", "cells.spice", "buffer.spice", dco.MODES["full"][1], 1.8, 12.3, 1.25, timeline)
    instance = next(line for line in text.splitlines() if line.startswith("Xdco "))
    assert instance.split()[1:-1] == dco.PORTS
    assert instance.split()[5] == "settle"
    assert f"tran 12.3p {timeline.stop_ns:g}n 0 12.3p" in text
    assert "Xbuffer_settle settle_source vss vss vdd vdd settle" in text
    # bias and DCO come before any other device, so every deck of a sample draws them alike
    devices = [line.split()[0] for line in text.splitlines() if line and line[0] in "XxMmCcRr"]
    assert devices[:2] == ["Xbias", "Xdco"]
    probe = dco.probe_deck("header.spice", "cells.spice", "buffer.spice", 15, 255, 1.8)
    assert [line.split()[0] for line in probe.splitlines() if line and line[0] in "XxMmCcRr"][:2] == ["Xbias", "Xdco"]


# measure_bands

def test_each_band_reads_its_own_frequency(tmp_path):
    path = tmp_path / "bands.txt"
    timeline = write_bands(path, [1.3e9, 1.25e9, 1.2e9], gate_offsets=[0.05, -0.1, 0.3])
    found = dco.measure_bands(path, (0, 1, 2), timeline)
    assert sorted(found) == [0, 1, 2]
    for band, expected in enumerate([1.3e9, 1.25e9, 1.2e9]):
        assert found[band][0] == pytest.approx(expected, rel=1e-4)
        assert found[band][1] == pytest.approx(0.0, abs=1e-3)
    # offsets against vbp's start, not its later 1.5 mV
    assert [found[band][2] for band in range(3)] == pytest.approx([0.05, -0.1, 0.3], abs=1e-6)


def test_bands_keyed_by_their_code(tmp_path):
    path = tmp_path / "bands.txt"
    timeline = write_bands(path, [0.75e9])
    found = dco.measure_bands(path, (15,), timeline)
    assert list(found) == [15]
    assert found[15][0] == pytest.approx(0.75e9, rel=1e-4)


def test_rising_frequency_gives_positive_drift(tmp_path):
    path = tmp_path / "bands.txt"
    timeline = write_bands(path, [1.3e9, 1.2e9], chirp=(1, 1e-4))
    whole, drift, _ = dco.measure_bands(path, (0, 1), timeline)[1]
    # halves half a window apart at 0.01 % a nanosecond
    assert drift == pytest.approx(0.01 * timeline.windows[1] / 2, rel=0.1)
    assert whole > 1.2e9


def test_falling_frequency_gives_negative_drift(tmp_path):
    path = tmp_path / "bands.txt"
    timeline = write_bands(path, [1.3e9, 1.2e9], chirp=(1, -1e-4))
    assert dco.measure_bands(path, (0, 1), timeline)[1][1] == pytest.approx(-0.01 * timeline.windows[1] / 2, rel=0.1)


def test_run_shorter_than_its_bands_fails(tmp_path):
    path = tmp_path / "bands.txt"
    timeline = write_bands(path, [1.3e9])
    with pytest.raises(ValueError):
        dco.measure_bands(path, (0, 1), dco.Timeline(timeline.windows * 2))


def test_run_without_the_gate_fails(tmp_path):
    path = tmp_path / "bands.txt"
    timeline = write_bands(path, [1.3e9], columns=["v(out000)", "v(out180)", "v(vbp)"])
    with pytest.raises(ValueError):
        dco.measure_bands(path, (0,), timeline)


def test_garbled_data_fails(tmp_path):
    path = tmp_path / "bands.txt"
    path.write_text(f"time v(out000) v(out180) v(vbp) {GATE}\n0 0.1 0.2 1.1 1.1\n1e-12 0.3 0.1 1.1\n")
    timeline = dco.Timeline((10.0,))
    with pytest.raises(ValueError):
        dco.measure_bands(path, (0,), timeline)
    for name in ("wrdata_empty.txt", "wrdata_text_in_number.txt", "wrdata_time_back.txt"):
        with pytest.raises(ValueError):
            dco.measure_bands(CASES / name, (0,), timeline)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        dco.measure_bands(tmp_path / "none.txt", (0,), dco.Timeline((10.0,)))


def test_stopped_ring_fails(tmp_path):
    path = tmp_path / "bands.txt"
    timeline = write_bands(path, [1.3e9])
    rows = path.read_text().splitlines()
    flat = [rows[0]] + [" ".join([row.split()[0], "0.6", "0.6", *row.split()[3:]]) for row in rows[1:]]
    path.write_text("\n".join(flat) + "\n")
    with pytest.raises(ValueError):
        dco.measure_bands(path, (0,), timeline)


# probe

def test_probe_point_known_answer(tmp_path):
    path = tmp_path / "probe.txt"
    t = np.arange(0.0, dco.PROBE_NS * 1e-9 + 5e-12, 8e-12)
    v = 0.6 * np.sin(2 * np.pi * 1.4e9 * t)
    rows = ["time v(out000) v(out180) v(vbp) " + RING]
    rows += [f"{a:.12e} {0.6 + b:.9f} {0.6 - b:.9f} 1.1 {1.2 + 0.01 * np.sin(9e9 * a):.9f}" for a, b in zip(t, v)]
    path.write_text("\n".join(rows) + "\n")
    f, ring, vbp = dco.probe_point(path)
    assert f == pytest.approx(1.4e9, rel=1e-3)
    assert ring == pytest.approx(1.2, abs=1e-3)
    assert vbp == 1.1


def test_probe_without_the_ring_supply_fails(tmp_path):
    path = tmp_path / "probe.txt"
    path.write_text("time v(out000) v(out180) v(vbp)\n0 0 1 1.1\n1e-9 1 0 1.1\n")
    with pytest.raises(ValueError):
        dco.probe_point(path)


# steps a period

def test_steps_count_at_the_fastest_band_of_each_run():
    table = {(0, 255): (1.4e9, 0.0, 0.0), (1, 255): (0.7e9, 0.0, 0.0), (0, 0): (0.5e9, 0.0, 0.0),
             (1, 0): (1.0e9, 0.0, 0.0)}
    steps = dco.steps_a_period(table, {0: 15.0, 255: 10.0})
    assert steps[255] == pytest.approx(1e12 / (1.4e9 * 10.0))
    assert steps[0] == pytest.approx(1e12 / (1.0e9 * 15.0))


def test_steps_of_a_fine_code_without_a_step_fail():
    with pytest.raises(KeyError):
        dco.steps_a_period({(0, 128): (1.2e9, 0.0, 0.0)}, {0: 15.0, 255: 10.0})


# figures

def ladder(low=1.0e9, ratio=1.06, span=1.12, bands=16):
    """Band b at fine 0 and 255: each band ratio below the last, fine 255 span above fine 0."""
    table = {}
    for band in range(bands):
        base = low * ratio ** (bands - 1 - band)
        table[band, 0] = (base, 0.0, 0.0)
        table[band, 255] = (base * span, 0.0, 0.0)
    return table


def test_range_figures_known_answer():
    figures = dco.range_figures(ladder())
    assert figures["f_low"] == pytest.approx(1.0e9)
    assert figures["f_high"] == pytest.approx(1.0e9 * 1.06 ** 15 * 1.12)
    # each band's top against the next band's bottom: 1.12 / 1.06 - 1
    assert figures["overlap_pct"] == pytest.approx(100 * (1.12 / 1.06 - 1))


def test_range_figures_gap_is_negative():
    assert dco.range_figures(ladder(ratio=1.15, span=1.1))["overlap_pct"] < 0


@pytest.mark.parametrize("lowest", [3, 14, 15])
def test_range_low_is_the_least_wherever_it_sits(lowest):
    table = ladder()
    table[lowest, 0] = (0.79e9, 0.0, 0.0)
    table[lowest, 255] = (0.90e9, 0.0, 0.0)
    assert dco.range_figures(table)["f_low"] == pytest.approx(0.79e9)


@pytest.mark.parametrize("highest", [0, 1, 12])
def test_range_high_is_the_greatest_wherever_it_sits(highest):
    table = ladder()
    table[highest, 255] = (3.0e9, 0.0, 0.0)
    assert dco.range_figures(table)["f_high"] == pytest.approx(3.0e9)


def test_range_figures_either_fine_order():
    # a fine code that slows the ring: the ends come from the other fine code
    table = {point: (values[0] if point[1] == 0 else values[0] / 1.12 ** 2, 0.0, 0.0)
             for point, values in ladder().items()}
    figures = dco.range_figures(table)
    assert figures["f_high"] == pytest.approx(1.0e9 * 1.06 ** 15)
    assert figures["f_low"] == pytest.approx(1.0e9 / 1.12)


def test_range_figures_worst_overlap_in_either_order():
    table = ladder()
    table[7, 0] = (table[7, 0][0] * 1.04, 0.0, 0.0)
    forward = dco.range_figures(table)["overlap_pct"]
    table = ladder()
    table[8, 255] = (table[8, 255][0] / 1.04, 0.0, 0.0)
    backward = dco.range_figures(table)["overlap_pct"]
    assert forward == pytest.approx(100 * (1.12 / (1.06 * 1.04) - 1))
    assert backward == pytest.approx(100 * (1.12 / 1.04 / 1.06 - 1))


def test_range_figures_missing_point_fails():
    table = ladder()
    del table[9, 255]
    with pytest.raises(ValueError):
        dco.range_figures(table)


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -1e9, float("inf")])
def test_range_figures_bad_frequency_fails(bad):
    table = ladder()
    table[4, 0] = (bad, 0.0, 0.0)
    with pytest.raises(ValueError):
        dco.range_figures(table)


def test_range_figures_empty_fails():
    with pytest.raises(ValueError):
        dco.range_figures({})


def test_extreme_figures_known_answer():
    table = {(15, 0): (0.7512e9, 0.0, 0.0), (0, 255): (1.3051e9, 0.0, 0.0)}
    assert dco.extreme_figures(table) == {"f_low": 0.7512e9, "f_high": 1.3051e9}


def test_extreme_figures_swapped_points_fail():
    table = {(15, 0): (1.3051e9, 0.0, 0.0), (0, 255): (0.7512e9, 0.0, 0.0)}
    with pytest.raises(ValueError):
        dco.extreme_figures(table)


@pytest.mark.parametrize("table", [{(15, 0): (0.75e9, 0.0, 0.0)}, {(0, 255): (1.3e9, 0.0, 0.0)},
                                   {(15, 255): (0.8e9, 0.0, 0.0), (0, 0): (1.2e9, 0.0, 0.0)},
                                   {(15, 0): (float("nan"), 0.0, 0.0), (0, 255): (1.3e9, 0.0, 0.0)}])
def test_extreme_figures_missing_or_bad_point_fails(table):
    with pytest.raises(ValueError):
        dco.extreme_figures(table)


def test_extremes_mode_measures_the_range_ends():
    runs = dco.MODES["extremes"]
    assert {(run.bands[0], run.fine) for run in runs} == {(15, 0), (0, 255)}
    assert all(len(run.bands) == 1 for run in runs)


# settling

def test_worst_settling_in_either_order():
    table = {(0, 0): (1e9, 0.02, -0.05), (1, 0): (1e9, -0.09, 0.01), (0, 255): (1e9, 0.01, 0.12)}
    drift, gate = dco.worst_settling(table)
    assert drift == (pytest.approx(0.09), 1, 0)
    assert gate == (pytest.approx(0.12), 0, 255)
    table = {(0, 0): (1e9, -0.02, 0.15), (1, 0): (1e9, 0.09, 0.01), (0, 255): (1e9, 0.01, -0.12)}
    drift, gate = dco.worst_settling(table)
    assert drift == (pytest.approx(0.09), 1, 0)
    assert gate == (pytest.approx(0.15), 0, 0)


# netlist

NETLIST = """* The cells of bench dco
* dco, extracted by the project
.subckt dco vdd vss en vbp settle band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ inj inj_pd inj_rep out000 out060 out120 out180 out240 out300
X0 ring gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 m=5000
{plates}
.ends dco
.subckt bias vdd vss en vbp vbn
XR1 gate_b vbp vss sky130_fd_pr__res_xhigh_po_0p35 l=13
.ends bias
"""
PLATES = "\n".join(f"XC{line}_{phase} out{phase} band{line}_{phase} sky130_fd_pr__cap_mim_m3_1 w=2 l=2"
                   for line in dco.LINES for phase in dco.PHASES)


def test_dco_ports_with_continuation():
    ports, named = dco.dco_ports(NETLIST.format(plates=PLATES))
    assert [port.lower() for port in ports] == dco.PORTS
    assert set(dco.required_nets()) <= named


def test_dco_ports_nets_of_another_cell_do_not_count():
    _, named = dco.dco_ports(NETLIST.format(plates=PLATES).replace("X0 ring gate", "X0 ring gate_a"))
    assert "gate" not in named


def test_dco_ports_without_dco_fails():
    with pytest.raises(dco.SimulationError):
        dco.dco_ports(".subckt bias vdd vss en vbp vbn\n.ends bias\n")


def test_supply_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 125\n.param vdd=1.71\n")
    assert dco.supply_of(header) == 1.71
    header.write_text("* ss\n.temp 125\n")
    with pytest.raises(dco.SimulationError):
        dco.supply_of(header)
    header.write_text(".param vdd = 1.89\n")
    assert dco.supply_of(header) == 1.89


# settle's fall

def write_shift(path, timeline, before_hz, after_hz):
    end = timeline.stop_ns * 1e-9
    t = np.arange(0.0, end + 5e-12, 10e-12)
    f = np.where(t < (timeline.settle_low_ns + 1) * 1e-9, before_hz, after_hz)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))))
    v = 0.6 * np.sin(phase)
    rows = ["time v(out000) v(out180)"] + [f"{a:.12e} {0.6 + b:.9f} {0.6 - b:.9f}" for a, b in zip(t, v)]
    path.write_text("\n".join(rows) + "\n")


def test_settle_shift_known_answer(tmp_path):
    path = tmp_path / "bands.txt"
    timeline = dco.Timeline((12.0,))
    # 0.1 % slower from settle's fall on, and then the other way
    write_shift(path, timeline, 1.3e9, 1.3e9 * 0.999)
    assert dco.settle_shift_pct(path, timeline) == pytest.approx(-0.1, abs=0.005)
    write_shift(path, timeline, 1.3e9 * 0.999, 1.3e9)
    assert dco.settle_shift_pct(path, timeline) == pytest.approx(0.1, abs=0.005)


def test_settle_shift_of_a_short_run_fails(tmp_path):
    path = tmp_path / "bands.txt"
    path.write_text("time v(out000) v(out180)\n0 0 1\n1e-9 1 0\n2e-9 0 1\n")
    with pytest.raises(ValueError):
        dco.settle_shift_pct(path, dco.Timeline((10.0,)))


# a vanishing time step

def fake_runs(monkeypatch, outcomes):
    """spicerun.run replaced by a list of outcomes: seconds, or an error to raise."""
    calls = []

    def run(text, folder, name):
        calls.append(text)
        outcome = outcomes[len(calls) - 1]
        dco.spicerun.RUNS.append((f"{folder.name}/{name}", 2.0, None))
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(dco.spicerun, "run", run)
    monkeypatch.setattr(dco.spicerun, "RUNS", [])
    return calls


def test_vanished_step_runs_again_shorter(tmp_path, monkeypatch, capsys):
    calls = fake_runs(monkeypatch, [dco.SimulationError("ngspice failed: Timestep too small; time = 2.015e-07"), 3.0])
    (tmp_path / "dco_f255_b00.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
    step, seconds = dco.run_retried(lambda step: f"tran {step:g}p", 13.6, tmp_path, "dco_f255_b00")
    assert step == pytest.approx(13.5)
    assert calls == ["tran 13.6p", "tran 13.5p"]
    assert seconds == pytest.approx(2.0 + 3.0)
    assert "Timestep too small" in (tmp_path / "dco_f255_b00.stopped.log").read_text()
    # the bench's own output carries no line that would void the second run
    printed = capsys.readouterr().out
    assert "13.5 ps" in printed and "timestep too small" not in printed.lower() and "error" not in printed.lower()


def test_other_failures_are_not_run_again(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, [dco.SimulationError("ngspice failed: unknown subckt"), 3.0])
    with pytest.raises(dco.SimulationError):
        dco.run_retried(lambda step: f"tran {step:g}p", 13.6, tmp_path, "dco_f255_b00")
    assert len(calls) == 1


def test_a_second_vanished_step_fails(tmp_path, monkeypatch):
    error = dco.SimulationError("ngspice failed: Timestep too small")
    fake_runs(monkeypatch, [error, dco.SimulationError("ngspice failed: Timestep too small")])
    with pytest.raises(dco.SimulationError):
        dco.run_retried(lambda step: f"tran {step:g}p", 13.6, tmp_path, "dco_f255_b00")


def test_a_clean_run_keeps_its_step(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, [4.0])
    assert dco.run_retried(lambda step: f"tran {step:g}p", 13.6, tmp_path, "dco_f000_b00") == (13.6, 4.0)
    assert len(calls) == 1


# mult for mismatch

KIT = {"sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__cap_mim_m3_1"}


def test_mult_follows_m_on_kit_devices():
    text = ("* cells\n.subckt dco vdd gate ring\n"
            "X0 ring gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 m=5400\n"
            "X1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=2\n"
            "X2 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=32 mult=32\n"
            "XC1 out000 band1_000 sky130_fd_pr__cap_mim_m3_1 w=2.21 l=2.21 m=2\n"
            "Xinv a b vdd vss inverter m=4\n"
            "XMdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4\n+ ad=0.4872 m=288\n"
            ".ends dco\n")
    result, changed = dco.with_mult(text, KIT)
    lines = result.splitlines()
    assert changed == 3
    assert lines[2].endswith("m=5400 mult=5400")
    assert lines[3].endswith("l=2")
    assert lines[4].endswith("m=32 mult=32")
    assert lines[5].endswith("m=2 mult=2")
    # not a kit device
    assert lines[6].endswith("inverter m=4")
    # continued instance line
    assert lines[8] == "+ ad=0.4872 m=288 mult=288"
    assert dco.with_mult(result, KIT) == (result, 0)


def test_kit_multiplied_reads_included_files(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    (models / "fet.spice").write_text(".subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1\n.ends\n"
                                      ".subckt other a b\n.ends\n")
    (models / "top.spice").write_text(".include fet.spice\n")
    (tmp_path / "header.spice").write_text(f"* tt\n.include {models / 'top.spice'}\n.param vdd=1.8\n")
    assert dco.kit_multiplied(tmp_path / "header.spice") == {"sky130_fd_pr__nfet_01v8"}
