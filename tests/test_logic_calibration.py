"""The RTL gain calibration in Icarus against its arithmetic, code = round(CAL_K / dcount) - 8."""

import math
import shutil
import subprocess
from pathlib import Path

from model import design

ROOT = Path(__file__).resolve().parents[1]

BENCH = """
module calibration_sweep;
  logic [11:0] count_v1, count_v2, dcount;
  logic [2:0] code;
  logic clamped;
  logic [1:0] tap;
  gain_calibration #(.CAL_K(%(cal_k)d), .TARGET_COUNT(%(target)d)) dut (.*);
  initial begin
    for (int d = 0; d <= 300; d++) begin
      count_v1 = 12'(%(target)d - d / 2);
      count_v2 = 12'(%(target)d - d / 2 + d);
      #1 $display("%%0d %%0d %%0d", d, code, clamped);
    end
    for (int below = 0; below <= 40; below++) begin
      count_v1 = 12'(%(target)d - below);
      count_v2 = 12'(%(target)d - below + 40);
      #1 $display("tap %%0d %%0d", below, tap);
    end
    count_v1 = 12'd300;
    count_v2 = 12'd260;
    #1 $display("falling %%0d %%0d", code, clamped);
    $finish;
  end
endmodule
"""


def run_sweep(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not installed"
    bench = tmp_path / "calibration_sweep.sv"
    bench.write_text(BENCH % {"cal_k": design.CAL_K, "target": design.CAL_M})
    image = tmp_path / "sweep.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "calibration_sweep",
                    str(ROOT / "logic" / "gain_calibration.sv"), str(bench)], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    return result.stdout.split("\n")


def test_rtl_code_is_the_rounded_quotient_less_eight(tmp_path):
    lines = run_sweep(tmp_path)
    codes = {int(d): (int(c), int(k)) for d, c, k in (line.split() for line in lines if line[:1].isdigit())}
    assert len(codes) == 301
    for d in range(1, 301):
        raw = math.floor(design.CAL_K / d + 0.5) - 8
        assert codes[d] == (min(max(raw, 0), 7), int(not 0 <= raw <= 7)), f"dcount {d}"
    # a flat or falling count can't be calibrated: clamped at the top code
    assert codes[0] == (7, 1)
    falling = [line for line in lines if line.startswith("falling")]
    assert falling == ["falling 7 1"]


def test_rtl_tap_is_nearest_the_interpolated_lock_voltage(tmp_path):
    taps = {int(b): int(t) for _, b, t in (line.split() for line in run_sweep(tmp_path) if line.startswith("tap"))}
    # V1 and V2 counts 40 apart: the target 0 to 9 above V1 is nearest V1, 31 to 40 nearest V2
    for below in range(0, 41):
        expected = 1 if below < 10 else 2 if below > 30 else 0
        assert taps[below] == expected, f"target {below} above the V1 count"
