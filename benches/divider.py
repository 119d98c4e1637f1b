"""The divider bench at one corner, as signoff's `divider` bench."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import vco, vtoi_start  # noqa: E402
from benches.ngrun import (SimulationFailed, corner, final_lines, final_state, header_lines, joined,  # noqa: E402
                           print_cost, restart_nodes, run, work_folder)
from model import design, measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TOP_MARGIN = 1.1      # the first cell toggles at the ring's clamped maximum plus 10 % (design review R6)
F_FLOOR = 9.5e9       # lowest top frequency, whatever the clamp at the corner
CLAMP_BAND = design.BANDS - 1
F_LOW = 1.5e9         # below the lowest band's bottom at ss on the assumed corner spread
F_POWER, N_POWER = 4.5e9, 18
HIGH_RATIOS = list(range(16, 32)) + list(range(8, 16))
# At F_LOW, 31 gives every cell its longest clock phases (the fourth cell's high phase is 7.5 input
# cycles, 5 ns); 15, 9 and 8 take the range extension with the fourth cell unheard. Every ratio at
# F_LOW (about 620 ns) runs with DIVIDER_LOW_RATIOS=all.
LOW_RATIOS = HIGH_RATIOS if os.environ.get("DIVIDER_LOW_RATIOS") == "all" else [17, 31, 15, 9, 8]
T_START = 0.3e-9      # supplies ramp in 0.1 ns; the first input edge comes at 0.2 ns
CLOCK_DELAY = 200e-12
EDGE = 18e-12         # input edge time
# Largest steps. At 2 ps against 1 ps the high sweep's counts were the same at tt, ss and ff and fb's
# high time moved by under 0.05 ps. At 3 ps against 2 ps the counts were the same and fb's edges
# moved by 0.2 ps (tt, 9.5 GHz) and 0.4 ps (ff, 11.6 GHz). At F_LOW, 10 ps against 2 ps kept the
# counts and moved fb's edges by 1.7 ps at most (tt), 0.25 % of the period, but stopped ngspice at
# ff (-40 C) on "timestep too small", as 4 ps once did; 3 ps ran there. The power run at 2 ps
# against 1 ps read 0.04 % less power.
HIGH_STEP = "3p"
LOW_STEP, LOW_STEP_COLD = "10p", "3p"
POWER_STEP = "2p"
P_EDGE = 30e-12       # ratio-bit edge time
PULSE_RATIOS = (8, 12)  # fb high time at the top frequency, for the fb counter's clock constraint


def low_step(temp):
    """The low sweep's largest step at TEMP (C)."""
    return LOW_STEP_COLD if temp <= 0 else LOW_STEP


def bits(ratio):
    if not 8 <= ratio <= 31:
        raise ValueError(f"ratio {ratio} is outside 8 to 31")
    return [(ratio >> i) & 1 for i in range(5)]


def cycle_model(state, ratio_at, cycles):
    """Vaucher chain, one step per input rising edge; returns the cycles at which fb (cell 2's modout) rises.

    STATE is a list of four [Q1, Q2, M] lists (changed in place); RATIO_AT(k) is the ratio at edge k.
    Cell i+1 clocks when cell i's Q1 rises; cell 3's modin is cell 4's M OR NOT p4; cell 4's is high.
    """
    fb, prev = [], state[1][2]
    for k in range(cycles):
        p = bits(ratio_at(k))
        i = 0
        while True:
            q1, q2, m = state[i]
            modin = 1 if i == 3 else (state[3][2] | (1 - p[4])) if i == 2 else state[i + 1][2]
            new_q1 = int(not (q1 or (q2 and modin and p[i])))
            state[i] = [new_q1, q1, modin & q2]
            if i < 3 and q1 == 0 and new_q1 == 1:
                i += 1
            else:
                break
        if state[1][2] and not prev:
            fb.append(k)
        prev = state[1][2]
    return fb


def orbit_state(ratio):
    """The model's state just after an fb edge in steady division by RATIO (p4 high: it is unique)."""
    state = [[0, 0, 0] for _ in range(4)]
    edges = cycle_model(state, lambda k: ratio, 40 * ratio)
    state = [[0, 0, 0] for _ in range(4)]
    cycle_model(state, lambda k: ratio, edges[-1] + 1)
    return state


def plan(ratios):
    """Change cycles and counted windows for RATIOS in turn, starting at an fb edge (cycle 0) of ratios[0].

    The model starts just after that edge, which it counts as cycle -1: the next fb edges fall at
    cycles N - 1, 2 N - 1 and so on. Returns (changes, windows, end): changes is a list of
    (cycle, ratio); windows a list of (ratio, change_cycle, skip) where skip counts the output cycles
    between the first fb edge at or after change_cycle - 1 and the two counted ones; end is the cycle
    of the last counted edge.
    """
    start = orbit_state(ratios[0])
    changes, windows = [(0, ratios[0])], [(ratios[0], 0, 0)]
    end = 2 * ratios[0] - 1
    for old, new in zip(ratios, ratios[1:]):
        chosen = None
        for skip in range(3):
            good = []
            for d in range(3, old - 2):
                ok = True
                for jitter in range(-2, 3):
                    c = end - d + jitter
                    edges = cycle_model([row[:] for row in start], lambda k: _ratio_at(changes, k, c, new),
                                        end + (skip + 3) * new + 4)
                    after = [e for e in edges if e >= end]
                    before = [e for e in edges if e <= end]
                    counted = after[skip:skip + 3]
                    if (len(counted) < 3 or np.diff(counted).tolist() != [new, new] or before[-1] != end
                            or (len(before) > 1 and before[-1] - before[-2] != old)):
                        ok = False
                        break
                if ok:
                    good.append(d)
            if good:
                chosen = (skip, good[len(good) // 2])
                break
        if chosen is None:
            raise SimulationFailed(f"no change time for {old} to {new} keeps the counted cycles clean")
        skip, d = chosen
        c = end - d
        edges = cycle_model([row[:] for row in start], lambda k: _ratio_at(changes, k, c, new), end + (skip + 3) * new + 4)
        counted_start = [e for e in edges if e >= end][skip]
        skip_meas = [e for e in edges if e >= c - 1].index(counted_start)
        changes.append((c, new))
        windows.append((new, c, skip_meas))
        end = counted_start + 2 * new
    return changes, windows, end


def _ratio_at(changes, k, c_new, new):
    if k >= c_new:
        return new
    ratio = changes[0][1]
    for cycle, r in changes:
        if k >= cycle:
            ratio = r
    return ratio


def deck(name, freq, schedule, t_stop, probes, max_step="1p", start=None, final=(), analysis=None):
    """An ngspice deck: SCHEDULE is a list of (time, ratio), the first at time 0.

    The clock comes from a pulse source through 200 ohm into copies of the D2S's last two stages
    (8 fins each, on the bench's own supply), and it loads them as in the analog top: the divider and
    the output buffer, which drives 20 fF. The ratio bits come through 1 kohm, fb drives a PFD-like
    input; every route carries 4 cwire. The divider's own supply feeds nothing else.

    From power-up, or with START, a dict of node voltages, from that state with the supplies up and
    the clock about to rise. FINAL: nodes whose last values the log prints. ANALYSIS replaces the
    transient and the data file.
    """
    period = 1 / freq
    if start is None:
        supplies = [".param vdd_ramp=100p", "Vdd vdd 0 pwl(0 0 {vdd_ramp} {vdd})", "Vbench vddb 0 pwl(0 0 {vdd_ramp} {vdd})"]
        delay = f"{CLOCK_DELAY:.6g}"
    else:
        supplies = ["Vdd vdd 0 {vdd}", "Vbench vddb 0 {vdd}"]
        delay = "0"
    lines = [f"* divider bench: {name}", *header_lines(),
             f'.include "{ROOT / "analog/divider.spice"}"',
             *supplies,
             f"Vin src 0 pulse(0 {{vdd}} {delay} {EDGE:.4g} {EDGE:.4g} {period / 2 - EDGE:.6g} {period:.6g})",
             "Rs src s1 {200*rscale}",
             "Cs s1 0 {4*cwire}",
             "Nbp1 b1 s1 vddb vddb pmos_lvt l=20n nfin=8 asej={ 8 *2.38e-16} adej={ 8 *2.38e-16} psej={ 8 *8.2e-8} pdej={ 8 *8.2e-8}",
             "Nbn1 b1 s1 0 0 nmos_lvt l=20n nfin=8 asej={ 8 *2.38e-16} adej={ 8 *2.38e-16} psej={ 8 *8.2e-8} pdej={ 8 *8.2e-8}",
             "Cb1 b1 0 {cwire}",
             "Nbp2 clk b1 vddb vddb pmos_lvt l=20n nfin=8 asej={ 8 *2.38e-16} adej={ 8 *2.38e-16} psej={ 8 *8.2e-8} pdej={ 8 *8.2e-8}",
             "Nbn2 clk b1 0 0 nmos_lvt l=20n nfin=8 asej={ 8 *2.38e-16} adej={ 8 *2.38e-16} psej={ 8 *8.2e-8} pdej={ 8 *8.2e-8}",
             "Cclk clk 0 {4*cwire}",
             "* the output buffer on the same clock net",
             "Nop1 om clk vddb vddb pmos_lvt l=20n nfin=8 asej={ 8 *2.38e-16} adej={ 8 *2.38e-16} psej={ 8 *8.2e-8} pdej={ 8 *8.2e-8}",
             "Non1 om clk 0 0 nmos_lvt l=20n nfin=8 asej={ 8 *2.38e-16} adej={ 8 *2.38e-16} psej={ 8 *8.2e-8} pdej={ 8 *8.2e-8}",
             "Nop2 oo om vddb vddb pmos_lvt l=20n nfin=32 asej={ 32 *2.38e-16} adej={ 32 *2.38e-16} psej={ 32 *8.2e-8} pdej={ 32 *8.2e-8}",
             "Non2 oo om 0 0 nmos_lvt l=20n nfin=32 asej={ 32 *2.38e-16} adej={ 32 *2.38e-16} psej={ 32 *8.2e-8} pdej={ 32 *8.2e-8}",
             "Com om 0 {cwire}",
             "Coo oo 0 20f"]
    for i in range(5):
        points = []
        level = None
        for t, ratio in schedule:
            bit = bits(ratio)[i]
            if level is None:
                points.append(f"0 {{{bit}*vdd}}")
            elif bit != level:
                points.append(f"{t:.6g} {{{level}*vdd}} {t + P_EDGE:.6g} {{{bit}*vdd}}")
            level = bit
        points.append(f"1 {{{level}*vdd}}")
        lines += [f"Vp{i} pd{i} 0 pwl({' '.join(points)})", f"Rp{i} pd{i} p{i} {{1k*rscale}}", f"Cp{i} p{i} 0 {{4*cwire}}"]
    lines += ["Xdiv vdd 0 clk p0 p1 p2 p3 p4 fb divider",
              "Cfb fb 0 {4*cwire}",
              "Nlp pfd fb vddb vddb pmos_lvt l=20n nfin=2 asej={ 2 *2.38e-16} adej={ 2 *2.38e-16} psej={ 2 *8.2e-8} pdej={ 2 *8.2e-8}",
              "Nln pfd fb 0 0 nmos_lvt l=20n nfin=2 asej={ 2 *2.38e-16} adej={ 2 *2.38e-16} psej={ 2 *8.2e-8} pdej={ 2 *8.2e-8}",
              "Cpfd pfd 0 {cwire}"]
    if start is not None:
        lines += ["* the state at the end of the run before, held for the operating point",
                  *(f".ic v({node})={volts:.10g}" for node, volts in sorted(start.items()))]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    if analysis:
        lines += analysis
    else:
        lines += [f"tran 0.5p {t_stop:.6g} 0 {max_step}", f"wrdata {name}.dat {' '.join(probes)}"]
    lines += [*final_lines(final), "echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def node_names(folder, freq):
    """The divider deck's nodes that the next run can start from, as ngspice names them."""
    text = deck("div_nodes", freq, [(0.0, 8)], 0, [], analysis=["op", "wrdata div_nodes.dat all"])
    run(text, folder, "div_nodes")
    nodes = restart_nodes((Path(folder) / "div_nodes.dat").read_text().split("\n", 1)[0].split(), text)
    if "fb" not in nodes or not any(name.startswith("xdiv.") for name in nodes):
        raise SimulationFailed(f"the node list of the divider deck lacks fb or the divider's nodes: {nodes[:8]}")
    return nodes


def cut_time(freq, cycles):
    """The first start of a rising input edge at least CYCLES input cycles after T_START."""
    period = 1 / freq
    k = math.ceil((T_START + cycles * period - CLOCK_DELAY) / period - 1e-9)
    return CLOCK_DELAY + k * period


def clamp_frequency(folder, vdd):
    """The ring's clamped maximum at the corner: band 7 with vctrl at the supply, so the tuning leg sits
    at its clamp, with the V-to-I, ring and D2S loads of the vco bench."""
    head = header_lines()
    ic = vtoi_start.filter_ic(head, folder / "clamp_op")
    guess = vco.PLAN_F0 * vco.PLAN_RATIO ** CLAMP_BAND
    path = vco.run_point(head, ic, vdd, CLAMP_BAND, vdd, folder / "clamp", "div_clamp", guess)
    return vco.point_figures(path, vco.SETTLE)["f"]


def top_frequency(clamp_hz):
    """The high sweep's input frequency: TOP_MARGIN over the clamped maximum, never under F_FLOOR."""
    try:
        clamp = float(clamp_hz)
    except (TypeError, ValueError):
        raise measure.MeasurementError(f"no clamped maximum to set the top frequency from: {clamp_hz!r}") from None
    if not (np.isfinite(clamp) and clamp > 0):
        raise measure.MeasurementError(f"the clamped maximum must be a positive frequency, not {clamp_hz!r}")
    return max(TOP_MARGIN * clamp, F_FLOOR)


def top_sweep(folder, vdd, nodes):
    """Clamped maximum, top frequency and the high sweep's results at it."""
    clamp = clamp_frequency(folder, vdd)
    top = top_frequency(clamp)
    return clamp, top, sweep(folder, vdd, top, HIGH_RATIOS, "high", HIGH_STEP, nodes)


def edges(data, vdd):
    t = data["time"]
    return measure.crossings(t, data["v(clk)"], vdd / 2, "rise"), measure.crossings(t, data["v(fb)"], vdd / 2, "rise")


def edges_of(folder, name, vdd):
    data = measure.read_wrdata(Path(folder) / f"{name}.dat")
    return (data, *edges(data, vdd))


def sweep(folder, vdd, freq, ratios, tag, max_step, nodes):
    """Every ratio in RATIOS at FREQ, the first from power-up, then the rest from the state where
    that run ended; returns {ratio: (counts, fb high times)}."""
    period = 1 / freq
    first = ratios[0]
    # The first ratio from power-up: its last fb edge anchors the plan, and the run goes on from its
    # end, where the input is about to rise, with every node (NODES) at its last voltage.
    t_cut = cut_time(freq, 5 * first + 2)
    log = run(deck(f"div_pre_{tag}", freq, [(0.0, first)], t_cut, ["v(clk)", "v(fb)"], max_step, final=nodes),
              folder, f"div_pre_{tag}")
    before, clk_edges, fb_edges = edges_of(folder, f"div_pre_{tag}", vdd)
    counts = np.diff(fb_edges[-3:]) / period if len(fb_edges) >= 3 else []
    if len(fb_edges) < 3 or not np.allclose(counts, first, atol=0.3):
        print(f"# {tag}: no steady division by {first} to plan from (fb edges {len(fb_edges)})")
        return {ratio: (None, None) for ratio in ratios}
    t_ref = fb_edges[-1]
    changes, windows, end = plan(ratios)
    # Model cycle -1 set the fb edge at t_ref, so cycle k's fb edge would fall at t_ref + (k + 1) T;
    # a change planned at cycle c comes one period before that.
    schedule = [(0.0, first)] + [(t_ref + c * period, ratio) for c, ratio in changes[1:]]
    if len(schedule) > 1 and schedule[1][0] <= t_cut + P_EDGE:
        raise measure.MeasurementError(f"{tag}: the first change ({schedule[1][0]:.4g} s) comes before the first "
                                       f"run's end ({t_cut:.4g} s)")
    t_stop = t_ref + (end + 2.5) * period
    later = [(0.0, first)] + [(t - t_cut, ratio) for t, ratio in schedule[1:]]
    run(deck(f"div_{tag}", freq, later, t_stop - t_cut, ["v(clk)", "v(fb)"], max_step,
             start=final_state(log, nodes)), folder, f"div_{tag}")
    data = joined(before, measure.read_wrdata(Path(folder) / f"div_{tag}.dat"), t_cut)
    clk_edges, fb_edges = edges(data, vdd)
    result = {}
    for (ratio, c, skip), (t_change, _) in zip(windows, [(t_ref - 0.5 * period, first)] + schedule[1:]):
        try:
            result[ratio] = (measure.counts_after(clk_edges, fb_edges, t_change, skip, 2),
                             measure.high_times_after(data["time"], data["v(fb)"], vdd / 2, t_change, skip, 2))
        except measure.MeasurementError as error:
            print(f"# {tag}: ratio {ratio}: {error}")
            result[ratio] = (None, None)
    return result


def power(folder, vdd):
    """Mean divider supply power over the last two of four or more output cycles at F_POWER, N_POWER."""
    period = 1 / F_POWER
    t_stop = T_START + (5 * N_POWER + 2) * period
    run(deck("div_power", F_POWER, [(0.0, N_POWER)], t_stop, ["v(clk)", "v(fb)", "i(Vdd)"], POWER_STEP), folder,
        "div_power")
    data, clk_edges, fb_edges = edges_of(folder, "div_power", vdd)
    fb_edges = fb_edges[fb_edges >= T_START]
    if len(fb_edges) < 4:
        raise SimulationFailed(f"the power run gave {len(fb_edges)} fb edges; 4 needed")
    a, b = fb_edges[-3], fb_edges[-1]
    counts = measure.counts_after(clk_edges, fb_edges, a, 0, 2)
    t, i = data["time"], data["i(Vdd)"]
    sel = (t >= a) & (t <= b)
    charge = np.trapezoid(i[sel], t[sel])
    return -charge * vdd / (b - a) * 1e3, counts


def main():
    c = corner()
    folder = work_folder()
    vdd = c["vdd"]
    wrong = []
    nodes = node_names(folder, F_LOW)
    clamp, top, high = top_sweep(folder, vdd, nodes)
    low = sweep(folder, vdd, F_LOW, LOW_RATIOS, "low", low_step(c["temp"]), nodes)
    power_mw, counts = power(folder, vdd)
    print(f"# clamped maximum (band {CLAMP_BAND}, vctrl at {vdd:.3f} V) {clamp / 1e9:.3f} GHz, top {top / 1e9:.3f} GHz")
    for tag, freq, results in (("high", top, high), ("low", F_LOW, low)):
        for ratio, (ratio_counts, _) in results.items():
            ok = ratio_counts is not None and all(n == ratio for n in ratio_counts)
            print(f"# {tag} {freq / 1e9:.2f} GHz ratio {ratio}: counts {ratio_counts}{'' if ok else '  WRONG'}")
            if not ok:
                wrong.append((tag, ratio))
    print(f"# power run at {F_POWER / 1e9:.1f} GHz: counts {counts}")
    if any(n != N_POWER for n in counts):
        wrong.append(("power", N_POWER))
    print(f"wrong_ratios = {len({ratio for _, ratio in wrong})}")
    print(f"clamp_ghz = {clamp / 1e9:.3f}")
    print(f"top_ghz = {top / 1e9:.3f}")
    print(f"f_low_ghz = {F_LOW / 1e9:.3f}")
    print(f"ratios_high = {len(HIGH_RATIOS)}")
    print(f"ratios_low = {len(LOW_RATIOS)}")
    print(f"power_mw = {power_mw:.4f}")
    for ratio in PULSE_RATIOS:
        highs = high[ratio][1]
        if highs is None:
            print(f"# fb high time at ratio {ratio}: not measured, the ratio's counted cycles are missing")
            continue
        print(f"fb_high_n{ratio}_ps = {min(highs) * 1e12:.2f}")
    print_cost()


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, measure.MeasurementError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
