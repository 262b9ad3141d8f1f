"""Power of every analog block at 1.2 GHz, injection-locked with codes held."""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import presets  # noqa: E402
import spicerun  # noqa: E402
from spicerun import Corner, SimulationError  # noqa: E402

N = 12


def main():
    corner = Corner.from_environment()
    folder = corner.folder
    dco = presets.dco_code(corner, folder / "dco", N * presets.F_REF)
    codes = {"band": dco["band"], "fine": dco["fine"], "coarse": 16, "dfine": 32}
    run = presets.place_edges(corner, folder / "injection", codes, N)
    power_mw = 1e3 * corner.vdd * run["current_a"]
    (folder / "power.json").write_text(json.dumps({**codes, **run, "analog_mw": power_mw}, indent=1) + "\n")
    print(f"# band {codes['band']} fine {codes['fine']}, output period {run['period_ps']:.1f} ps")
    print(spicerun.budget_line("power", spicerun.CPU["seconds"]))
    print(f"analog_mw = {power_mw:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError) as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        sys.exit(1)
