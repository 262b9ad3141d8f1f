import sys
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import spicerun  # noqa: E402


def test_slot_without_setting_is_free(monkeypatch):
    monkeypatch.delenv("AGORIA_SPICE_SLOTS", raising=False)
    with spicerun.machine_slot(), spicerun.machine_slot():
        pass


def test_one_slot_holds_the_second_run_back(tmp_path, monkeypatch):
    monkeypatch.setenv("AGORIA_SPICE_SLOTS", f"{tmp_path / 'slots'}:1")
    order = []
    first_in = threading.Event()

    def first():
        with spicerun.machine_slot():
            order.append("first in")
            first_in.set()
            time.sleep(0.6)
            order.append("first out")

    def second():
        first_in.wait()
        with spicerun.machine_slot():
            order.append("second in")

    threads = [threading.Thread(target=first), threading.Thread(target=second)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(10)
    assert order == ["first in", "first out", "second in"]


def test_two_slots_let_two_runs_overlap(tmp_path, monkeypatch):
    monkeypatch.setenv("AGORIA_SPICE_SLOTS", f"{tmp_path / 'slots'}:2")
    inside = threading.Barrier(2, timeout=5)

    def both():
        with spicerun.machine_slot():
            inside.wait()

    threads = [threading.Thread(target=both) for _ in range(2)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(10)
    assert not inside.broken


def test_queue_starts_runs_in_their_order():
    queue = spicerun.Queue()
    order = []

    def run(index):
        queue.wait(index)
        order.append(index)
        queue.passed(index)

    # started last first, so that only the queue can put them in order
    threads = [threading.Thread(target=run, args=(index,)) for index in (2, 1, 0)]
    for thread in threads:
        thread.start()
        time.sleep(0.05)
    for thread in threads:
        thread.join(10)
    assert order == [0, 1, 2]


def test_queue_goes_on_past_a_run_that_ended_early():
    queue = spicerun.Queue()
    queue.passed(0)
    done = threading.Event()
    thread = threading.Thread(target=lambda: (queue.wait(1), done.set()))
    thread.start()
    assert done.wait(5)


def test_budget_line_over_and_within():
    assert "12.5 CPU minutes against 12" in spicerun.budget_line("supply", 750) and "over" in spicerun.budget_line(
        "supply", 750)
    assert "within" in spicerun.budget_line("supply", 700)


def test_budget_of_an_unknown_bench_fails():
    import pytest
    with pytest.raises(KeyError):
        spicerun.budget_line("nokit", 1.0)
