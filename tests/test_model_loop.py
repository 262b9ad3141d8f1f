import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.loop import Plant, Tables, TablesError, interpolate  # noqa: E402

LOCKED = dict(band=0, fine=128, dcdl_coarse=10, dcdl_fine=0, en_short=1, en_pd=0, repinj_stretch=1,
              bbpd_sel=1, div_n=1)


def run(plant, cycles, **changes):
    codes = {**LOCKED, **changes}
    return [plant.cycle(codes) for _ in range(cycles)]


def test_interpolate_holds_ends():
    assert interpolate(-5, [0, 10], [1, 3]) == 1
    assert interpolate(5, [0, 10], [1, 3]) == 2
    assert interpolate(50, [0, 10], [1, 3]) == 3


def test_steady_error_is_frequency_error_over_beta():
    # T_free = 998.004 ps at fine 132, so N (T_free - T_ref / N) = -19.96 ps a cycle
    tables = Tables.linear(beta=0.5)
    plant = Plant(tables, 10, noise_ps=0, start_error_ps=0)
    outcomes = run(plant, 40, fine=132)
    step = 10 * (1e12 / tables.f_dco(0, 132) - 1000.0)
    assert outcomes[-1].error_ps == pytest.approx(step / 0.5, abs=0.05)
    assert outcomes[-1].error_ps < 0


def test_steady_error_scales_with_beta():
    tables = Tables.linear(beta=0.25)
    outcomes = run(Plant(tables, 10, noise_ps=0, start_error_ps=0), 80, fine=124)
    step = 10 * (1e12 / tables.f_dco(0, 124) - 1000.0)
    assert step > 0
    assert outcomes[-1].error_ps == pytest.approx(step / 0.25, abs=0.05)


def test_first_step_follows_the_equation():
    tables = Tables.linear(beta=0.5)
    plant = Plant(tables, 10, noise_ps=0, start_error_ps=60.0)
    first, second = run(plant, 2)
    assert first.error_ps == pytest.approx(60.0)
    assert second.error_ps == pytest.approx(60.0 - 0.5 * 60.0, abs=1e-6)


def test_free_running_sawtooth():
    # no injection: the error grows by N (T_free - T_ref / N) each cycle and wraps at +-T_out / 2
    tables = Tables.linear(beta=0.5)
    plant = Plant(tables, 10, noise_ps=0, start_error_ps=0)
    errors = [o.error_ps for o in run(plant, 30, fine=132, en_short=0)]
    step = 10 * (1e12 / tables.f_dco(0, 132) - 1000.0)
    differences = [b - a for a, b in zip(errors, errors[1:])]
    period = 1e12 / tables.f_dco(0, 132)
    for difference in differences:
        assert difference == pytest.approx(step, abs=1e-6) or difference == pytest.approx(step + period, abs=1e-6)
    assert any(d > 0 for d in differences)


def test_skipped_cycle_leaves_out_injection():
    tables = Tables.linear(beta=0.5)
    plant = Plant(tables, 10, noise_ps=0, start_error_ps=40.0)
    run(plant, 1, en_short=0)
    (after,) = run(plant, 1)
    assert after.error_ps == pytest.approx(40.0)


def test_divider_count_shows_a_slip():
    tables = Tables.linear(beta=0.5)
    plant = Plant(tables, 10, noise_ps=0, start_error_ps=0)
    counts = [len(o.fb_edges_ps) for o in run(plant, 20, fine=160, en_short=0)][2:]
    assert 11 in counts and set(counts) <= {10, 11}


def test_ring_returns_to_the_rising_edge_lock_from_a_third_of_a_period():
    # one lock point restoring over 0.85 of the period, as measured: -0.3 T_out is inside its basin
    e = [-425.0, -300.0, -150.0, 0.0, 150.0, 300.0, 425.0]
    tables = Tables.linear(beta=0.5, w_table={"e_ps": e, "w_ps": [-0.5 * x for x in e]},
                           delta_table={"e_ps": e, "delta_ps": [0.0] * len(e)})
    plant = Plant(tables, 10, noise_ps=0, start_error_ps=-300.0)
    outcomes = run(plant, 20)
    assert not any(outcome.flipped for outcome in outcomes)
    assert outcomes[1].error_ps == pytest.approx(-150.0, abs=1e-6)
    assert outcomes[-1].error_ps == pytest.approx(0.0, abs=0.5)


def test_short_table_is_read_across_the_gap_to_its_other_end():
    # w = -beta e measured over +-T_out / 4 only: the gap is read as the line from w(250) to w(-250) a period
    # on, so -300 ps takes w = 100 and returns to the lock, though outside the measured basin
    plant = Plant(Tables.linear(beta=0.5), 10, noise_ps=0, start_error_ps=-300.0)
    outcomes = run(plant, 20)
    assert outcomes[0].flipped
    assert outcomes[1].error_ps == pytest.approx(-200.0, abs=1e-6)
    assert outcomes[-1].error_ps == pytest.approx(0.0, abs=0.5)


def test_ring_flips_outside_the_measured_basin():
    # the old symmetric short, restoring at 0 and at -+T_out / 2 and pushing at -+T_out / 4: from -0.3 T_out
    # the ring leaves the rising edge's basin and settles on the falling edge
    e = [-500.0 + 50.0 * k for k in range(21)]
    w = [-(1000.0 / (4 * math.pi)) * math.sin(4 * math.pi * x / 1000.0) for x in e]
    tables = Tables.linear(w_table={"e_ps": e, "w_ps": w}, delta_table={"e_ps": e, "delta_ps": [0.0] * len(e)})
    plant = Plant(tables, 10, noise_ps=0, start_error_ps=-300.0)
    assert plant.basin_ps == pytest.approx((-250.0, 250.0), abs=1e-6)
    outcomes = run(plant, 30)
    assert outcomes[0].flipped
    assert abs(outcomes[-1].error_ps) == pytest.approx(500.0, abs=0.5)


def test_pull_downs_set_the_rising_edge():
    tables = Tables.linear(beta=0.5)
    plant = Plant(tables, 10, noise_ps=0, start_error_ps=-300.0)
    outcomes = run(plant, 3, en_short=0, en_pd=1)
    assert outcomes[-1].error_ps == pytest.approx(0.0, abs=1e-6)


def test_delta_moves_only_the_first_edge():
    tables = Tables.linear(beta=0.5, delta_ps=-30.0)
    plant = Plant(tables, 10, noise_ps=0, start_error_ps=0)
    outcome = run(plant, 3)[-1]
    spacing = [b - a for a, b in zip(outcome.fb_edges_ps, outcome.fb_edges_ps[1:])]
    assert min(spacing) == pytest.approx(970.0, abs=1e-6)
    assert max(spacing) == pytest.approx(1030.0, abs=1e-6)


def test_detector_sees_optimal_edge_early_or_late():
    # optimal edge at fb: refi + fb - T_out = 1600 ps; refd = 400 + 150 coarse + 5 fine
    tables = Tables.linear(beta=0.5)
    early = run(Plant(tables, 10, noise_ps=0, start_error_ps=0), 3, dcdl_coarse=8, dcdl_fine=0)[-1]
    late = run(Plant(tables, 10, noise_ps=0, start_error_ps=0), 3, dcdl_coarse=7, dcdl_fine=19)[-1]
    assert early.early and not late.early
    offset = Tables.linear(beta=0.5, bbpd_offset_ps=-10.0)
    assert not run(Plant(offset, 10, noise_ps=0, start_error_ps=0), 3, dcdl_coarse=8, dcdl_fine=0)[-1].early


def test_detector_on_replica_level():
    tables = Tables.linear(beta=0.5)
    # repinj rises at refi + fb = 2600 ps and holds for half a reference period
    assert run(Plant(tables, 10, noise_ps=0), 1, bbpd_sel=0, dcdl_coarse=15, dcdl_fine=0)[-1].early
    assert not run(Plant(tables, 10, noise_ps=0), 1, bbpd_sel=0, dcdl_coarse=13, dcdl_fine=0)[-1].early
    assert run(Plant(tables, 10, noise_ps=0), 1, bbpd_sel=0, dcdl_coarse=31, dcdl_fine=0)[-1].early


def test_stretched_replica_ends_half_a_reference_period_after_it_rises():
    # repinj from 200 to 5200 ps: code 31 (5050 ps) inside, code 31 with fine 63 (5365 ps) after it
    early = Tables.linear(beta=0.5, refi_ps=100.0)
    assert run(Plant(early, 10, noise_ps=0), 1, bbpd_sel=0, dcdl_coarse=31, dcdl_fine=0)[-1].early
    assert not run(Plant(early, 10, noise_ps=0), 1, bbpd_sel=0, dcdl_coarse=31, dcdl_fine=63)[-1].early
    # repinj rising at 5000 ps, past half the reference period, still holds
    late = Tables.linear(beta=0.5, refi_ps=4900.0)
    assert not run(Plant(late, 10, noise_ps=0), 1, bbpd_sel=0, dcdl_coarse=30, dcdl_fine=0)[-1].early
    assert run(Plant(late, 10, noise_ps=0), 1, bbpd_sel=0, dcdl_coarse=31, dcdl_fine=0)[-1].early


def test_dcdl_lists_and_steps():
    tables = Tables.linear(dcdl_fine_ps=[5.0 * code for code in range(64)])
    assert tables.refd_ps(2, 10) == pytest.approx(400 + 300 + 50)
    with pytest.raises(TablesError):
        tables.refd_ps(32, 0)


def test_seeded_noise_repeats():
    tables = Tables.linear(beta=0.5)
    first = [o.early for o in run(Plant(tables, 10, seed=3, noise_ps=20), 50, dcdl_coarse=8)]
    second = [o.early for o in run(Plant(tables, 10, seed=3, noise_ps=20), 50, dcdl_coarse=8)]
    assert first == second and len(set(first)) == 2


def test_json_round_trip(tmp_path):
    tables = Tables.linear(beta=0.4)
    tables.to_json(tmp_path / "t.json")
    again = Tables.from_json(tmp_path / "t.json")
    assert again == tables


@pytest.mark.parametrize("change", [
    {"dco_hz": {"f0": [1e9] * 15, "slope": [1e6] * 16}},
    {"dco_hz": [[1e9] * 256] * 15},
    {"w_table": {"e_ps": [0, -1], "w_ps": [0, 1]}},
    {"w_table": {"e_ps": [0, 1], "w_ps": [0]}},
    {"refi_ps": "2500"},
    {"refi_ps": math.nan},
    {"dcdl_fine_ps": [1.0] * 64},
    {"dcdl_coarse_ps": -5.0},
])
def test_garbled_tables_fail(change):
    with pytest.raises(TablesError):
        Tables.linear(**change)


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text("{not json")
    with pytest.raises(TablesError):
        Tables.from_json(path)
    data = json.loads(json.dumps(Tables.linear().__dict__))
    data["surprise"] = 1
    path.write_text(json.dumps(data))
    with pytest.raises(TablesError):
        Tables.from_json(path)
    del data["surprise"], data["fb_ps"]
    path.write_text(json.dumps(data))
    with pytest.raises(TablesError):
        Tables.from_json(path)


def test_wrong_divider_code_fails():
    with pytest.raises(TablesError):
        run(Plant(Tables.linear(), 10), 1, div_n=2)
    with pytest.raises(TablesError):
        Plant(Tables.linear(), 9)


def test_pulse_start_splits_the_shifted_edges():
    # the pulse starts 200 ps before the injection instant: an edge 100 ps early is already shifted
    tables = Tables.linear(beta=0.5, pulse_ps=2300.0)
    plant = Plant(tables, 10, noise_ps=0, start_error_ps=-100.0)
    first, second = run(plant, 2)
    assert second.error_ps == pytest.approx(-50.0, abs=1e-6)
    late = Tables.linear(beta=0.5, pulse_ps=2300.0)
    early_edge = Plant(late, 10, noise_ps=0, start_error_ps=-300.0)
    outcome = run(early_edge, 1)[0]
    assert outcome.flipped


def test_pulse_far_from_the_injection_instant_fails():
    Tables.linear(pulse_ps=2600.0)
    with pytest.raises(TablesError):
        Tables.linear(pulse_ps=2500.0 + 1250.0)
    with pytest.raises(TablesError):
        Tables.linear(pulse_ps=2500.0 - 1250.0)


def test_plant_needs_a_restoring_injection():
    pushing = {"e_ps": [-250.0, 0.0, 250.0], "w_ps": [-100.0, 0.0, 100.0]}
    with pytest.raises(TablesError):
        Plant(Tables.linear(w_table=pushing), 10)


def test_pulse_after_the_injection_instant():
    # the lock point 100 ps before the pulse's start: the edge there is not moved by its own pulse, but
    # every later one is, so the error still follows e + w(e) from cycle to cycle
    tables = Tables.linear(beta=0.5, pulse_ps=2600.0)
    outcomes = run(Plant(tables, 10, noise_ps=0, start_error_ps=60.0), 3)
    assert [o.error_ps for o in outcomes] == pytest.approx([60.0, 30.0, 15.0], abs=1e-6)


def test_each_n_reads_its_own_injection_table():
    # N = 8 measured with twice the slope of the N = 12 table; N = 10 falls back to the N = 12 table
    e = [-400.0, 0.0, 400.0]
    steep = Tables.linear(beta=0.25, w_by_n={"8": {"e_ps": e, "w_ps": [200.0, 0.0, -200.0]}})
    eight = Plant(steep, 8, noise_ps=0, start_error_ps=40.0)
    first, second = run(eight, 2, div_n=0)
    assert second.error_ps == pytest.approx(20.0, abs=1e-6)
    ten = Plant(steep, 10, noise_ps=0, start_error_ps=40.0)
    first, second = run(ten, 2)
    assert second.error_ps == pytest.approx(30.0, abs=1e-6)
