"""Buffer bench: duty cycle of clk_out, the ring's clock through d2s and outbuf, at 4.5 GHz over a
fixed-seed mismatch run of 30 samples, and the power of d2s plus outbuf.

The chain is the IP's own: the V-to-I (vtoi) in one band drives the ring (analog/ring.spice, four
ring_stage cells); stage 3's outputs o3p/o3n drive d2s, as in the analog top; d2s drives outbuf and
the divider's first TSPC cell, stood in for by its clock gates (5 PMOS and 6 NMOS fins) on the
ring's supply. clk_out
carries 20 fF and 4 cwire; every net between blocks carries 4 cwire. vctrl comes from a bench source
through the loop filter's R (3.6 kohm) into its C2 (1.9 pF); the band bits and en from bench sources
through 1 kohm, like a driving gate. d2s and outbuf have a supply of their own, whose mean current
over whole output cycles gives power_mw; ring, V-to-I and the divider's stand-in have another.

Frequency: the nominal chain (no offsets) is tuned to 4.5 GHz within TUNE_TOL: it starts in START_BAND
at Vmid, steps vctrl by the plan's gain (Kvco = 1.1 f per volt) from the measured frequency, and
when vctrl would leave the control window, moves as many bands (1.14 in frequency each) as the error
asks and sets vctrl in the new band. Every sample starts at that band and vctrl; one whose offsets
(mostly the V-to-I's) move the ring more than SAMPLE_TOL from 4.5 GHz is tuned again the same way,
as the loop would, and its last run is the one measured. Where ngspice finds no DC point in a band
two or more away from the sample's start (seen at ff, where a V-to-I with offsets would not solve
in band 6), the sample runs one band nearer with vctrl at the window's end toward the target, and
op_fallbacks counts it. Each sample's first run is at the band and vctrl it starts from; its
settling part (its first T_PROBE) is read for the frequency, and where that lies within the
tolerance the run goes on to its measured part and is the one judged, so that most samples need one
run. Otherwise the sample is tuned from that frequency and the run ends there.

Each run starts from the ring's kick (o0p 0.30 V, o0n 0.10 V), with d2s's coupling caps charged to
the ring nodes' mean less the first inverters' self-bias as the previous run measured them (the first
run guesses 0.25 V and vdd/2), and is measured after T_SETTLE. It is two transients: the settling
part up to T_SETTLE, and the measured part, which starts from every node's voltage where the
settling part ended. The nominal figures come from a run after tuning, started from the means that
tuning measured.

Mismatch (architecture, "Mismatch"): every transistor of ring, V-to-I, d2s and outbuf gets a
threshold offset delvtrand drawn from a normal distribution with sigma 27 mV / sqrt(nfin * L / 20 nm),
by numpy's default_rng(seed), seeds 1 to 30, one draw per device line in the order of the sample's
netlist. The ring's four stages are four copies of ring_stage (ring_stage_0 to _3), so each stage
draws its own offsets. The nominal run has no offsets.

Figures: duty_pct (one per sample, each judged), samples, duty_nominal_pct, duty_worst_pct (the
sample farthest from 50 %), duty_sigma_pct, f_nominal_ghz, f_min_ghz and f_max_ghz (over the
samples), band, vctrl_v, power_mw (nominal, d2s and outbuf together).
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import vtoi_start  # noqa: E402
from benches.mismatch import SUBCKT, with_offsets  # noqa: E402
from benches.ngrun import SimulationFailed, corner, final_lines, final_state, joined, print_cost, restart_nodes, run, work_folder  # noqa: E402
from model import design, measure  # noqa: E402

RING = ROOT / "analog" / "ring.spice"
F_TARGET = 4.5e9
TUNE_TOL = 0.02               # nominal frequency within 2 % of 4.5 GHz
SAMPLE_TOL = 0.05             # a sample whose offsets move it further is tuned again, as the loop would
TUNE_STEPS = 6
START_BAND = 5
KVCO_PER_F = 1.1              # 1/V: the plan's Kvco over f, for the vctrl steps only
BAND_RATIO = 1.157            # the plan's frequency step from one band to the next
SEEDS = range(1, 31)
VDD = [None]                  # the corner's supply, for the window and presets
NODES = []                    # the nodes that a run's measured part starts from
VTOI_START = []               # the seeds' second first guess for the V-to-I's operating point
FALLBACKS = []                # runs whose DC point failed in a far band, and were run one band nearer
T_SETTLE, T_STOP = 2.0e-9, 4.0e-9
T_PROBE = 2.0e-9              # the first run's span read for a sample's frequency: one cycle or more
# Each run is two transients: up to T_SETTLE at SETTLE_STEP, then on from every node's voltage there
# at MEASURE_STEP, which sets the duty's edges. Duty against the 1 ps run (tt nominal and four seeds,
# ff nominal and two seeds): 2 ps within -0.017 %, 2.5 ps -0.042 %, 3 ps -0.064 %; a settling
# part at 4 ps before a 2 ps measured part -0.021 % (tt), and 2 ps then 2 ps read as one 2 ps run.
SETTLE_STEP = "4p"
MEASURE_STEP = "2p"
T_RING = 1.0e-9               # after the ring has mostly settled (1.0 to 1.2 ns from the kick)
RING_CM_GUESS = 0.25          # V: the ring nodes' mean before a run has measured it
STAGES = 4


def split_ring_stages(cells, ring):
    """The cells' text with ring_stage copied once for each stage, and the ring's text using the copies."""
    blocks = {m.group(1).lower(): m.group(0) for m in SUBCKT.finditer(cells)}
    if "ring_stage" not in blocks:
        raise SimulationFailed("the netlist holds no .subckt ring_stage")
    stage = blocks["ring_stage"]
    copies = "".join(re.sub(r"(?i)^(\.subckt\s+)ring_stage\b", rf"\g<1>ring_stage_{k}", stage, count=1, flags=re.M)
                     + "\n" for k in range(STAGES))
    cells = cells.replace(stage, copies)
    used = iter(range(STAGES))
    lines = []
    for line in ring.splitlines():
        if re.match(r"(?i)^X\S*\s.*\sring_stage\s*$", line):
            line = re.sub(r"(?i)ring_stage\s*$", f"ring_stage_{next(used)}", line)
        lines.append(line)
    if next(used, None) is not None:
        raise SimulationFailed(f"the ring does not instantiate ring_stage {STAGES} times")
    return cells, "\n".join(lines) + "\n"


def deck(header, cells, ring, vdd, band, vctrl, start, filter_ic, state=None, names=False):
    """The settling part from the ring's kick; with STATE (node voltages), the measured part from
    there; with NAMES, one step that lists the nodes."""
    bits = "\n".join(f"Vb{k} b{k}s 0 {vdd * ((band >> k) & 1):.4g}\nRb{k} b{k}s b{k} 1k\nCw_b{k} b{k} 0 {{4*cwire}}"
                     for k in range(3))
    trim = "\n".join([*vtoi_start.trim_sources(vdd), *(f"Cw_{net} {net} 0 {{4*cwire}}" for net in (*vtoi_start.TRIM_NETS, "vr"))])
    return f"""* buffer bench: ring in band {band} at vctrl {vctrl:.4f} V, d2s and outbuf, clk_out into 20 fF
.include "{header}"
.include "{cells}"
.include "{ring}"
* ring, V-to-I and the divider's stand-in on one supply; d2s and outbuf on their own
Vdr vdr 0 {vdd}
Vdd vdd 0 {vdd}
Vvc vcs 0 {vctrl:.4f}
Rvc vcs vctrl {{3.6k*rscale}}
Cvc vctrl 0 {{1.9p*cscale}}
{bits}
{trim}
Ven ens 0 {vdd}
Ren ens en 1k
{vtoi_start.trim_instance(supply="vdr")}
Xvtoi vdr 0 vctrl b0 b1 b2 en vr vbn vbp vtoi
Xring vdr 0 vbn vbp o0p o0n o1p o1n o2p o2n o3p o3n ring
Xd2s vdd 0 o3p o3n ck d2s
Xout vdd 0 ck clk_out outbuf
* the divider's first TSPC cell: its clock gates, 5 PMOS and 6 NMOS fins
Nlp vdr ck vdr vdr pmos_lvt l=20n nfin=5 asej={{ 5 *2.38e-16}} adej={{ 5 *2.38e-16}} psej={{ 5 *8.2e-8}} pdej={{ 5 *8.2e-8}}
Nln 0 ck 0 0 nmos_lvt l=20n nfin=6 asej={{ 6 *2.38e-16}} adej={{ 6 *2.38e-16}} psej={{ 6 *8.2e-8}} pdej={{ 6 *8.2e-8}}
* the IP's output load and the wire of the nets between blocks
Cload clk_out 0 {{20f*cscale}}
Cw_out clk_out 0 {{4*cwire}}
Cw_ck ck 0 {{4*cwire}}
Cw_en en 0 {{4*cwire}}
Cw_vctrl vctrl 0 {{4*cwire}}
Cw_vbn vbn 0 {{4*cwire}}
Cw_vbp vbp 0 {{4*cwire}}
{settled(state) if state else kicked(vctrl, start, filter_ic)}
.control
set wr_singlescale
set wr_vecnames
{control(state, names)}
echo RUN_COMPLETE
.endc
.end
"""


def kicked(vctrl, start, filter_ic):
    return f"""* The ring's kick on o0; the coupling caps charged to the ring nodes' mean in oscillation less the
* first inverters' self-bias, as the last run measured them (so the self-bias starts where it ends),
* and d2s's two paths at opposite rails (no DC point at the inverters' trip points, where Newton
* needs gmin stepping).
* No operating point is computed (uic): with offsets drawn, the ring and V-to-I of some samples have
* none that ngspice finds at ff; the supplies are up at t = 0 and vctrl starts at its level.
.ic v(vctrl)={vctrl:.4f} v(o0p)=0.30 v(o0n)=0.10 v(o3p)={start["o3p"]:.4f} v(o3n)={start["o3n"]:.4f}
.ic v(xd2s.a1)={start["a1"]:.4f} v(xd2s.b1)={start["b1"]:.4f} v(xd2s.a2)=0 v(xd2s.b2)={{vdd}}
* the V-to-I's filtered bias at its operating point (its filter settles in about 20 us)
{filter_ic}"""


def settled(state):
    return "\n".join(["* every node where the settling part ended, held for the operating point",
                      *(f".ic v({node})={volts:.10g}" for node, volts in sorted(state.items()))])


def control(state, names):
    probes = "v(clk_out) v(o3p) v(o3n) v(xd2s.a1) v(xd2s.b1) i(Vdd)"
    if names:
        return "tran 0.5p 1p 0 1p uic\nwrdata nodes.txt all"
    if state:
        return f"tran 0.5p {T_STOP - T_SETTLE:g} 0 {MEASURE_STEP}\nwrdata wave.txt {probes}"
    return "\n".join([f"tran 0.5p {T_SETTLE:g} 0 {SETTLE_STEP} uic", f"wrdata settle.txt {probes}", *final_lines(NODES)])


def simulate(folder, name, header, cells_text, ring_text, vdd, band, vctrl, start, go_on=None):
    """One run; returns its waveforms and the nodes' means over its last 0.8 ns (the next start).
    Where GO_ON, given the settling part's waveforms, says no, that part alone and no means."""
    run_folder = folder / name
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "cells.spice").write_text(cells_text)
    (run_folder / "ring.spice").write_text(ring_text)
    filter_ic = vtoi_start.filter_ic([f'.include "{header}"', f'.include "{run_folder / "cells.spice"}"'],
                                     run_folder / "filter_op", start=VTOI_START)
    args = (header, run_folder / "cells.spice", run_folder / "ring.spice", vdd, band, vctrl, start, filter_ic)
    log = run(deck(*args), run_folder, "buffer_settle")
    settling = measure.read_wrdata(run_folder / "settle.txt")
    if go_on is not None and not go_on(settling):
        return settling, None
    run(deck(*args, state=final_state(log, NODES)), run_folder, "buffer")
    data = joined(settling, measure.read_wrdata(run_folder / "wave.txt"), T_SETTLE)
    last = data["time"] >= T_STOP - 0.8e-9
    means = {node: float(np.mean(data[f"v({probe})"][last]))
             for node, probe in (("o3p", "o3p"), ("o3n", "o3n"), ("a1", "xd2s.a1"), ("b1", "xd2s.b1"))}
    return data, means


def figures(data, vdd):
    """Duty (%) of clk_out and the d2s-plus-outbuf power (W), over whole output cycles after T_SETTLE."""
    t, out = data["time"], data["v(clk_out)"]
    duty = measure.duty_cycle_pct(t, out, vdd / 2, t_from=T_SETTLE, min_cycles=6)
    rises = measure.crossings(t, out, vdd / 2, "rise")
    rises = rises[rises >= T_SETTLE]
    span = (t >= rises[0]) & (t <= rises[-1])
    current = -np.trapezoid(data["i(Vdd)"][span], t[span]) / (rises[-1] - rises[0])
    return duty, current * vdd


def retune(freq, band, vctrl):
    """The next band and vctrl from a run at BAND and VCTRL that gave FREQ, by the plan's gains."""
    bottom, top = design.window(VDD[0])
    vmid = design.presets(VDD[0])[1]
    wanted = vctrl + (F_TARGET - freq) / (KVCO_PER_F * freq)
    if not bottom <= wanted <= top:
        # bands step by BAND_RATIO in frequency: move by as many as the error asks, then set vctrl
        at_vmid = freq * (1 + KVCO_PER_F * (vmid - vctrl))
        shift = int(round(np.log(F_TARGET / at_vmid) / np.log(BAND_RATIO))) or int(np.sign(wanted - vctrl))
        new_band = int(np.clip(band + shift, 0, design.BANDS - 1))
        at_vmid *= BAND_RATIO ** (new_band - band)
        band, wanted = new_band, vmid + (F_TARGET - at_vmid) / (KVCO_PER_F * at_vmid)
    return band, float(np.clip(wanted, bottom, top))


def ring_frequency(data, t_from, cycles):
    return measure.frequency(data["time"], data["v(o3p)"] - data["v(o3n)"], 0.0, t_from=t_from, min_cycles=cycles)


def tune(folder, name, header, cells_text, ring_text, vdd, band, vctrl, start, tolerance):
    """Band and vctrl that put the chain within TOLERANCE of 4.5 GHz, starting from BAND and VCTRL;
    returns them with the last run's waveforms, frequency and node means. The first run's frequency over
    its first T_PROBE, its settling part, decides whether its measured part is run and judged or the chain
    is tuned from it; each run after it is judged again."""
    def probe(data):
        return ring_frequency(head_of(data, T_PROBE), T_RING, 1)

    first = simulate(folder, f"{name}_0", header, cells_text, ring_text, vdd, band, vctrl, start,
                     go_on=lambda settling: abs(probe(settling) / F_TARGET - 1) <= tolerance)
    freq = probe(first[0])
    for step in range(TUNE_STEPS):
        if abs(freq / F_TARGET - 1) > tolerance:
            came_from = band
            run_name = f"{name}_{step}" if step else f"{name}_0t"
            band, vctrl = retune(freq, band, vctrl)
            try:
                data, start = simulate(folder, run_name, header, cells_text, ring_text, vdd, band, vctrl, start)
            except SimulationFailed as error:
                if abs(band - came_from) < 2:
                    raise
                # a band two or more away whose DC point ngspice cannot find: one band nearer, vctrl at
                # the window's end toward the target (recorded in op_fallbacks)
                FALLBACKS.append(f"{name}: {error}")
                toward = int(np.sign(band - came_from))
                band, vctrl = band - toward, design.window(vdd)[1 if toward > 0 else 0]
                data, start = simulate(folder, f"{run_name}b", header, cells_text, ring_text, vdd, band, vctrl,
                                       start)
        elif step == 0:
            data, start = first
        else:
            data, start = simulate(folder, f"{name}_{step}", header, cells_text, ring_text, vdd, band, vctrl, start)
        freq = ring_frequency(data, T_SETTLE, 6)
        if abs(freq / F_TARGET - 1) <= tolerance:
            return band, vctrl, data, freq, start
    raise SimulationFailed(f"{name}: no band and vctrl within {TUNE_STEPS} runs put the ring within "
                           f"{tolerance:.0%} of 4.5 GHz (last: band {band}, {freq / 1e9:.3f} GHz)")


def node_names(folder, header, cells_text, ring_text, vdd, start):
    """The nodes of the bench's circuit that a measured part starts from, as ngspice names them."""
    run_folder = folder / "nodes"
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "cells.spice").write_text(cells_text)
    (run_folder / "ring.spice").write_text(ring_text)
    text = deck(header, run_folder / "cells.spice", run_folder / "ring.spice", vdd, START_BAND, design.presets(vdd)[1],
                start, "* one step to list the nodes", names=True)
    run(text, run_folder, "buffer_nodes")
    nodes = restart_nodes((run_folder / "nodes.txt").read_text().split("\n", 1)[0].split(), text)
    missing = {"clk_out", "o3p", "xd2s.a1", "xvtoi.vbf"} - set(nodes)
    if missing:
        raise SimulationFailed(f"the buffer deck's node list lacks {sorted(missing)}")
    return nodes


def head_of(data, t_end):
    """The waveforms of DATA up to T_END: a run read as if it had stopped there."""
    keep = data["time"] <= t_end
    if not keep.any():
        raise measure.MeasurementError(f"the run has no point before {t_end:g} s")
    return {key: values[keep] for key, values in data.items()}


def main():
    c = corner()
    folder = work_folder()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    for key, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path or not Path(path).is_file():
            raise SimulationFailed(f"{key} names no file; run the bench through signoff")
    text = Path(netlist).read_text()
    for cell in ("ring_stage", "vtoi", "d2s", "outbuf"):
        if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text):
            raise SimulationFailed(f"the netlist holds no .subckt {cell}")
    cells_text, ring_text = split_ring_stages(text, RING.read_text())

    vdd = c["vdd"]
    VDD[0] = vdd
    guess = {"o3p": RING_CM_GUESS, "o3n": RING_CM_GUESS, "a1": vdd / 2, "b1": vdd / 2}
    NODES[:] = node_names(folder, header, cells_text, ring_text, vdd, guess)
    band, vctrl, _, _, start = tune(folder, "tune", header, cells_text, ring_text, vdd,
                                    START_BAND, design.presets(vdd)[1], guess, TUNE_TOL)
    # the nominal figures come from a run that starts from the means that tuning measured
    data, start = simulate(folder, "nominal", header, cells_text, ring_text, vdd, band, vctrl, start)
    freq = ring_frequency(data, T_SETTLE, 6)
    duty, power = figures(data, vdd)
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"f_nominal_ghz = {freq / 1e9:.4f}")
    print(f"duty_nominal_pct = {duty:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    VTOI_START[:] = vtoi_start.start_lines([f'.include "{header}"', f'.include "{folder / "nominal" / "cells.spice"}"'],
                                           folder / "vtoi_start")
    duties, freqs = [], []
    for seed in SEEDS:
        _, _, data, freq, _ = tune(folder, f"seed{seed:02d}", header, with_offsets(cells_text, seed), ring_text,
                                   vdd, band, vctrl, start, SAMPLE_TOL)
        duty, _ = figures(data, vdd)
        print(f"duty_pct = {duty:.3f}", flush=True)
        duties.append(duty)
        freqs.append(freq)
    duties = np.array(duties)
    print(f"samples = {len(duties)}")
    print(f"duty_worst_pct = {duties[np.argmax(np.abs(duties - 50))]:.3f}")
    print(f"duty_sigma_pct = {duties.std(ddof=1):.3f}")
    print(f"f_min_ghz = {min(freqs) / 1e9:.4f}")
    print(f"f_max_ghz = {max(freqs) / 1e9:.4f}")
    print(f"op_fallbacks = {len(FALLBACKS)}")
    for note in FALLBACKS:
        print(f"note: {note}", file=sys.stderr)
    print_cost()


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, measure.MeasurementError) as error:
        print(f"buffer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
