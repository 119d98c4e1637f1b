"""The lock detector and the fb counter's crossing in Icarus, each against a known edge stream."""

import shutil
import subprocess
from pathlib import Path

from model import design

ROOT = Path(__file__).resolve().parents[1]

LOCK_BENCH = """
module lock_stream;
  logic clk = 0, rst_n = 1, enable = 0;
  logic [5:0] edges;
  logic lock, lost;
  logic signed [11:0] difference;
  int cycle = 0, slip = 0;
  real offset;
  lock_detector #(.WINDOW_CYCLES(%(window)d), .WINDOWS(%(windows)d), .TOLERANCE(%(tolerance)d),
                  .LOSS_THRESHOLD(%(loss)d)) dut (.*);
  always #2 clk = ~clk;
  // fb edges of a loop OFFSET off frequency: one a cycle, and one more or one fewer at each slip
  always @(negedge clk) begin
    cycle <= cycle + 1;
    if ($floor((cycle + 1) * offset) != $floor(cycle * offset)) edges <= offset > 0 ? 6'd2 : 6'd0;
    else edges <= 6'd1;
    if (lock) $display("lock %%0d", cycle);
    if (lost) $display("lost %%0d", cycle);
  end
  initial begin
    if (!$value$plusargs("offset=%%f", offset)) offset = 0.0;
    edges = 1;
    #1 rst_n = 0;
    #9 rst_n = 1;
    @(negedge clk) enable = 1;
    cycle = 0;
    repeat (3000) @(posedge clk);
    $display("end %%0d", difference);
    $finish;
  end
endmodule
"""

CROSSING_BENCH = """
`timescale 1ns/1ps
module crossing_stream;
  logic ref_clk = 0, fb_clk = 0, rst_n = 1;
  logic [5:0] gray, edges;
  int pulses = 0, counted = 0;
  fb_edge_counter #(.WIDTH(6)) counter (.fb_clk(fb_clk), .rst_n(rst_n), .gray(gray));
  gray_sync #(.WIDTH(6)) crossing (.clk(ref_clk), .rst_n(rst_n), .gray_in(gray), .edges(edges));
  always #2 ref_clk = ~ref_clk;
  always @(posedge ref_clk) if (rst_n) counted <= counted + edges;
  // fb at %(fb_ghz)s GHz, high for %(high_ps)d ps, from a start that drifts against the reference
  // a falling rst_n resets both domains; an initial value alone would not
  initial begin
    #1 rst_n = 0;
    #2 rst_n = 1;
    #20.37;
    repeat (%(pulses)d) begin
      fb_clk = 1;
      #(%(high_ps)d * 1ps) fb_clk = 0;
      #(%(low_ps)d * 1ps);
      pulses++;
    end
    #40 $display("pulses %%0d counted %%0d", pulses, counted);
    $finish;
  end
endmodule
"""


def icarus(tmp_path, name, text, sources, *plusargs):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not installed"
    bench = tmp_path / f"{name}.sv"
    bench.write_text(text)
    image = tmp_path / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", name,
                    *[str(ROOT / "logic" / f"{s}.sv") for s in sources], str(bench)], check=True)
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], check=True, capture_output=True, text=True)
    return result.stdout.split("\n")


def lock_events(tmp_path, offset):
    text = LOCK_BENCH % {"window": design.LOCK_WINDOW_CYCLES, "windows": design.LOCK_WINDOWS,
                         "tolerance": design.LOCK_TOLERANCE, "loss": design.LOL_THRESHOLD}
    lines = icarus(tmp_path, "lock_stream", text, ["lock_detector"], f"+offset={offset}")
    locks = [int(line.split()[1]) for line in lines if line.startswith("lock")]
    lost = [int(line.split()[1]) for line in lines if line.startswith("lost")]
    end = [int(line.split()[1]) for line in lines if line.startswith("end")]
    assert end, "the lock bench did not finish"
    return locks, lost, end[0]


def test_exact_loop_locks_after_four_windows(tmp_path):
    locks, lost, difference = lock_events(tmp_path, 0.0)
    held = design.LOCK_WINDOWS * design.LOCK_WINDOW_CYCLES
    assert locks and held - 2 <= locks[0] <= held + 2
    assert not lost and difference == 0


def test_loop_one_percent_fast_or_slow_never_locks(tmp_path):
    for offset in (0.01, -0.01):
        locks, _, difference = lock_events(tmp_path, offset)
        assert not locks, f"locked {offset * 100:+.0f} % off frequency"
        # the running difference is never cleared: 3000 cycles at 1 % is 30 edges
        assert abs(difference - 3000 * offset) <= 2 and difference * offset > 0


def test_loop_half_a_percent_off_locks_then_loses_lock(tmp_path):
    # 0.3 % slips one edge in 333 cycles: held over four windows, then lost as the slips add up
    locks, lost, _ = lock_events(tmp_path, 0.003)
    assert locks and lost and lost[0] > locks[0]
    assert lost[0] - locks[0] <= 3 / 0.003 + 2


def crossing(tmp_path, fb_ghz, pulses, high_ps):
    period_ps = round(1000 / fb_ghz)
    text = CROSSING_BENCH % {"fb_ghz": fb_ghz, "high_ps": high_ps, "low_ps": period_ps - high_ps,
                             "pulses": pulses}
    lines = icarus(tmp_path, "crossing_stream", text, ["reset_sync", "fb_edge_counter", "gray_sync"])
    found = [line.split() for line in lines if line.startswith("pulses")]
    assert found, "the crossing bench did not finish"
    return int(found[0][1]), int(found[0][3])


def test_crossing_counts_every_edge_at_the_fastest_fb(tmp_path):
    # band 7 at ff over N = 8: about 1.1 GHz, high for two ring cycles (about 220 ps)
    pulses, counted = crossing(tmp_path, 1.1, 3000, 220)
    assert pulses == 3000
    # the two fb edges that release the fb domain's reset are not counted
    assert pulses - 2 <= counted <= pulses


def test_crossing_counts_a_slow_fb(tmp_path):
    pulses, counted = crossing(tmp_path, 0.17, 500, 700)
    assert pulses == 500 and pulses - 2 <= counted <= pulses


WINDOW_BENCH = """
module window_stream;
  logic clk = 0, rst_n = 1, clear = 0, start = 0;
  logic [5:0] edges = %(edges)d;
  logic done;
  logic [11:0] count;
  edge_window #(.WINDOW_CYCLES(16), .SETTLE_CYCLES(4)) dut (.*);
  always #2 clk = ~clk;
  always @(posedge clk) if (done) $display("done %%0d", count);
  initial begin
    #1 rst_n = 0;
    #5 rst_n = 1;
    // a whole window
    @(negedge clk) start = 1;
    @(negedge clk) start = 0;
    repeat (30) @(posedge clk);
    $display("mark");
    // a window cleared %(left)d edges before its end
    @(negedge clk) start = 1;
    @(negedge clk) start = 0;
    repeat (20 - %(left)d - 1) @(posedge clk);
    @(negedge clk) clear = 1;
    @(negedge clk) clear = 0;
    repeat (30) @(posedge clk);
    $display("mark");
    // a start and a clear on one edge
    @(negedge clk) begin start = 1; clear = 1; end
    @(negedge clk) begin start = 0; clear = 0; end
    repeat (30) @(posedge clk);
    $display("end");
    $finish;
  end
endmodule
"""


def window_run(tmp_path, edges, left):
    lines = icarus(tmp_path, "window_stream", WINDOW_BENCH % {"edges": edges, "left": left}, ["edge_window"])
    assert "end" in lines, "the window bench did not finish"
    parts, part = [], []
    for line in lines:
        if line in ("mark", "end"):
            parts.append(part)
            part = []
        elif line.startswith("done"):
            part.append(int(line.split()[1]))
    return parts


def test_window_counts_its_cycles_after_the_settling_wait(tmp_path):
    whole, _, _ = window_run(tmp_path, 1, 2)
    assert whole == [16]
    whole, _, _ = window_run(tmp_path, 2, 2)
    assert whole == [32]


def test_cleared_window_ends_with_no_done(tmp_path):
    for left in (0, 1, 2, 3):
        _, cleared, both = window_run(tmp_path, 3, left)
        assert cleared == [], f"a window cleared {left} edges before its end still gave a count"
        assert both == [], "a start on the edge of a clear opened a window"


CENTRING_BENCH = """
module centring_stream;
  logic clk = 0, rst_n = 1, hold = 1, active = 0, hi = 0, lo = 0;
  logic [6:0] code;
  logic range_end, moved;
  int decisions = 0;
  centring #(.WIDTH(7), .PRESET(%(preset)d), .PERIOD_CYCLES(8)) dut (
      .clk(clk), .rst_n(rst_n), .hold(hold), .active(active), .hi_async(hi), .lo_async(lo),
      .code(code), .range_end(range_end), .moved(moved));
  always #2 clk = ~clk;
  always @(posedge clk) if (range_end) $display("end %%0d", code);
  task automatic windows(int count);
    repeat (8 * count) @(posedge clk);
    @(negedge clk) $display("code %%0d moved %%0d", code, moved);
  endtask
  initial begin
    #1 rst_n = 0;
    #5 rst_n = 1;
    // held: no step whatever the comparator says
    @(negedge clk) hi = 1;
    windows(3);
    // released but not locked: no step
    hold = 0;
    windows(3);
    // locked, vctrl high: %(up)d steps up
    active = 1;
    windows(%(up)d);
    // dead band: no step
    hi = 0;
    windows(3);
    // both outputs high: no step
    hi = 1; lo = 1;
    windows(3);
    // vctrl low: %(down)d steps down
    hi = 0;
    windows(%(down)d);
    // hold returns the preset
    hold = 1;
    windows(1);
    $display("done");
    $finish;
  end
endmodule
"""


def centring_run(tmp_path, preset, up, down):
    text = CENTRING_BENCH % {"preset": preset, "up": up, "down": down}
    lines = icarus(tmp_path, "centring_stream", text, ["centring"])
    assert "done" in lines, "the centring bench did not finish"
    codes = [int(line.split()[1]) for line in lines if line.startswith("code")]
    ends = [int(line.split()[1]) for line in lines if line.startswith("end")]
    return codes, ends


def test_centring_steps_up_on_hi_and_down_on_lo_and_holds_otherwise(tmp_path):
    codes, ends = centring_run(tmp_path, 64, 5, 9)
    held, unlocked, up, dead, both, down, preset = codes
    assert held == unlocked == 64
    assert up == 69, "a high vctrl must raise the code, one step a window"
    assert dead == both == 69
    assert down == 60
    assert preset == 64 and not ends


def test_centring_range_end_at_the_top_and_at_the_bottom(tmp_path):
    # from 124, eight windows up: three steps to 127, then a range end at each window that asks past it
    codes, ends = centring_run(tmp_path, 124, 8, 1)
    assert codes[2] == 127 and len(ends) == 5 and set(ends) == {127}
    codes, ends = centring_run(tmp_path, 2, 1, 9)
    assert codes[5] == 0 and len(ends) == 6 and set(ends) == {0}


def test_centring_bench_refuses_a_missing_module(tmp_path):
    import pytest
    with pytest.raises(subprocess.CalledProcessError):
        icarus(tmp_path, "centring_stream", CENTRING_BENCH % {"preset": 64, "up": 1, "down": 1}, ["lock_detector"])


PRESET_BENCH = """
module preset_stream;
  logic clk = 0, rst_n = 1, restart = 0, lock = 0, lock_lost = 0, trim_end = 0, trim_moved = 0;
  logic [5:0] edges = 6'd%(edges)d;
  logic no_lock, cp_en, pre_en, band_fail, cal_fail, running;
  logic [2:0] band, icp;
  logic [1:0] pre_sel;
  logic [3:0] state;
  logic [11:0] dcount;
  int cycle = 0;
  ctrl_sequencer #(.SEARCH_CYCLES(16), .CAL_CYCLES(16), .SETTLE_CYCLES(%(settle)d), .TRIM_SETTLE_CYCLES(4)) dut (.*);
  always #2 clk = ~clk;
  always @(negedge clk) begin
    cycle <= cycle + 1;
    $display("%%0d %%0d %%0d %%0d", cycle, state, cp_en, pre_en);
  end
  initial begin
    #1 rst_n = 0;
    #5 rst_n = 1;
    repeat (1200) @(posedge clk);
    $display("done");
    $finish;
  end
endmodule
"""
PRESET_STATE = 7


def preset_wait(tmp_path, edges=1, settle=design.PRESET_SETTLE_CYCLES):
    """Reference cycles from the sequencer's entry into PRESET (calibration's end) to the release,
    and whether the pump and the preset switched on the same edge; None where it never released."""
    lines = icarus(tmp_path, "preset_stream", PRESET_BENCH % {"edges": edges, "settle": settle},
                   ["edge_window", "gain_calibration", "ctrl_sequencer"])
    assert "done" in lines, "the preset bench did not finish"
    rows = [tuple(int(x) for x in line.split()) for line in lines if line[:1].isdigit()]
    entered = next((c for c, state, _, _ in rows if state == PRESET_STATE), None)
    released = next((c for c, _, cp_en, _ in rows if cp_en == 1), None)
    if entered is None or released is None:
        return None
    together = all(cp_en != pre_en for _, _, cp_en, pre_en in rows if cp_en or not pre_en)
    return released - entered, together


def test_the_model_s_preset_wait_is_the_sequencer_s(tmp_path):
    # one fb edge a cycle: every count is the target, so band search and calibration pass at once
    wait, together = preset_wait(tmp_path)
    assert wait == design.PRESET_WAIT_CYCLES == 33 and together
    # a shorter load moves the release by as much
    assert preset_wait(tmp_path, settle=8) == (9, True)


def test_the_preset_bench_finds_no_release_without_calibration(tmp_path):
    # no fb edges: no band holds the target, so the sequencer never reaches PRESET
    assert preset_wait(tmp_path, edges=0) is None
