import shutil
import subprocess
from pathlib import Path

import pytest

RING = Path(__file__).resolve().parent.parent / "bench/behavioural/ring.sv"

FIT = """localparam int FIT_POINTS = 3;
real e_table [0:2];
real w_table [0:2];
initial begin
  e_table[0] = -250.0; w_table[0] = 125.0;
  e_table[1] = 0.0; w_table[1] = 0.0;
  e_table[2] = 250.0; w_table[2] = -125.0;
end
"""

BENCH = """`timescale 1ps / 1fs
module bench;
  logic inj = 0;
  logic [7:0] fine = 8'd100;
  logic [5:0] nodes;
  behavioural_ring #(.F_HZ(0.99987e9), .SLOPE_HZ(4.0e5), .FINE_REF(100), .THETA0(@THETA@)) ring (
    .inj(inj), .fine(fine), .nodes(nodes));
  always @(nodes[0]) $display("%0.4f %b", $realtime, nodes[0]);
  initial begin
    #@INJECT@ inj = 1;
    #200 inj = 0;
  end
  initial #20000 $finish;
endmodule
"""


def toggles(tmp_path, theta, inject_ps):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    (tmp_path / "ring_fit.svh").write_text(FIT)
    (tmp_path / "bench.sv").write_text(BENCH.replace("@THETA@", str(theta)).replace("@INJECT@", str(inject_ps)))
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "ring.vvp"), "-I", str(tmp_path),
                    str(tmp_path / "bench.sv"), str(RING)], check=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "ring.vvp")], check=True, capture_output=True, text=True)
    return [(float(line.split()[0]), line.split()[1]) for line in out.stdout.splitlines() if line[:1].isdigit()]


@pytest.mark.parametrize("theta", [0.3, 0.77])
def test_out000_toggles_every_half_period_without_a_pulse(tmp_path, theta):
    # the pulse comes after the bench ends
    edges = toggles(tmp_path, theta, 30000)
    half = 0.5e12 / 0.99987e9
    gaps = [later - earlier for (earlier, _), (later, _) in zip(edges[1:], edges[2:])]
    assert len(gaps) > 30
    assert max(abs(gap - half) for gap in gaps) < 0.01
    assert [level for _, level in edges[1:]] == ["0", "1"] * (len(edges[1:]) // 2) + ["0"] * (len(edges[1:]) % 2) \
        or [level for _, level in edges[1:]] == ["1", "0"] * (len(edges[1:]) // 2) + ["1"] * (len(edges[1:]) % 2)


def test_a_pulse_moves_the_edges_by_w(tmp_path):
    # At 5100 ps the ring is 0.399 of a period past its edge, so e = 359 ps - EDGE_PS (40 ps) lies
    # beyond the table, where w = -125 ps: every edge after the window comes 125 ps sooner.
    free = toggles(tmp_path, 0.3, 30000)
    pulsed = toggles(tmp_path, 0.3, 5100)
    after = [time for time, _ in pulsed if time > 5400]
    before = [time for time, _ in free if time > 5400]
    assert after[0] == pytest.approx(before[0] - 125.0, abs=0.01)
    assert after[5] == pytest.approx(before[5] - 125.0, abs=0.01)
