import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import presets  # noqa: E402

STEPS = {"d00_ps": 800.0, "coarse_step_ps": 100.0, "fine_step_ps": 2.5}


def test_estimate_of_a_target_between_taps():
    assert presets.dcdl_estimate(STEPS, 800.0 + 3 * 100.0 + 20 * 2.5) == (3, 20)


def test_estimate_holds_at_the_line_ends():
    assert presets.dcdl_estimate(STEPS, 500.0) == (0, 0)
    assert presets.dcdl_estimate(STEPS, 9000.0) == (31, 63)


def test_margins_below_and_above_a_target():
    # the line spans 3100 + 157.5 ps above code (0, 0)
    below, above = presets.dcdl_margins_ps(STEPS, 1200.0)
    assert below == 400.0
    assert above == 800.0 + 3257.5 - 1200.0


def test_margins_of_targets_outside_the_line_are_negative():
    assert presets.dcdl_margins_ps(STEPS, 700.0)[0] == -100.0
    assert presets.dcdl_margins_ps(STEPS, 4157.5)[1] == -100.0
