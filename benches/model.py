"""The model bench: the loop's parameters measured on transistors at the corner, then the phase-domain model."""

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import loop, ngrun, vco  # noqa: E402
from model import design, measure  # noqa: E402

WORKERS = 2                     # ngspice runs at once
RATIOS = range(design.N_MIN, design.N_MAX + 1)
N_JITTER = design.N_MAX         # the jitter row is judged at 4.5 GHz
RING_NODES = vco.NODES
STAGE_DEVICES = ("nh", "npa", "npb", "nna", "nnb", "nt", "nca", "ncb", "nxa", "nxb")

# Impulse sensitivity
KICKS = 32                      # charge kicks in one transient, one into o0p each
KICK_SPACING = 4 + 1 / KICKS    # cycles from one kick to the next: the phase steps 1/KICKS of a cycle each time
KICK_CHARGE = 0.05e-15          # C: about 1 % of the node's charge swing, small enough to stay linear
KICK_WIDTH = 4e-12              # s: base of the triangular kick, under 2 % of the cycle
KICK_SETTLE = 2.5               # cycles after a kick before its phase shift is read
ISF_START = 2.5e-9              # s: the ring and its bias settle from the start-up kick within this
ISF_STEP = 0.25e-12             # s: largest step of the kick runs, the same in both
HARMONICS = 8                   # Fourier terms of the sensitivity fit
KICK_OPTIONS = ".options reltol=1e-5 vntol=1e-7 abstol=1e-14"

# Bias points and noise
INSTANTS = 16                   # bias points over one cycle
F_FLICKER, F_WHITE = 1e3, 1e9   # Hz: where the flicker and the white levels are read
INJECTION = 2e-6                # A: bench current into vbn or vbp, for the ring's gain from each
INJECT_START = 2.0e-9           # s: frequency read after this
INJECT_CYCLES = 16


def ring_lines(head, vdd, band, vctrl):
    """The V-to-I in BAND at VCTRL driving the ring and its D2S load, as the vco bench builds them."""
    return vco.bench_lines(head, vdd, band, vctrl)


def kick_times(period):
    first = ISF_START + 3 * period
    return first + np.arange(KICKS) * KICK_SPACING * period


def kick_source(period, charge):
    """Triangular kicks into o0p; a CHARGE of 0 keeps the same breakpoints, so both runs take the same steps."""
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for t in kick_times(period):
        points += [f"{t - KICK_WIDTH / 2:.6e} 0", f"{t:.6e} {peak:.6e}", f"{t + KICK_WIDTH / 2:.6e} 0"]
    return "Ikick 0 o0p PWL(" + " ".join(points) + ")"


def kick_stop(period):
    return kick_times(period)[-1] + (KICK_SPACING + 1) * period


def kick_deck(head, vdd, band, vctrl, period, charge):
    title = f"{KICKS} kicks of {charge * 1e15:.3g} fC into o0p" if charge else "no kicks, the same breakpoints"
    lines = [f"* model: impulse sensitivity, band {band}, vctrl {vctrl:.4f} V, {title}", KICK_OPTIONS,
             *ring_lines(head, vdd, band, vctrl), kick_source(period, charge),
             f".ic v(vctrl)={vctrl:.4f} v(o0p)=0.30 v(o0n)=0.05",
             f".tran {ISF_STEP:.3g} {kick_stop(period):.6g} 0 {ISF_STEP:.3g} uic",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata ring.dat " + " ".join(f"v({n})" for n in RING_NODES) + " v(vbn) v(vbp)",
             "echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Gain and tuning

def tuning_deck(head, vdd, band, vctrl):
    lines = [f"* model: tuning of band {band} at vctrl {vctrl:.4f} V", *ring_lines(head, vdd, band, vctrl),
             f".ic v(vctrl)={vctrl:.4f} v(o0p)=0.30 v(o0n)=0.05",
             f".tran 1p {vco.tstop(band):.4g} 0 1p uic",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata point.dat " + " ".join(f"v({n})" for n in RING_NODES) + " i(vdd)",
             "echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


class Tuning:
    """Frequencies of the transistor oscillator at the ladder's taps, each band measured once, two at a time."""

    def __init__(self, head, vdd, folder, pool):
        self.head, self.vdd, self.folder, self.pool = head, vdd, folder, pool
        self.taps = design.presets(vdd)
        self.jobs = {}

    def start(self, band, tap):
        key = (band, tap)
        if key not in self.jobs:
            volts = self.taps[tap]
            sub = self.folder / f"tune_b{band}_t{tap}"
            self.jobs[key] = self.pool.submit(self._run, band, volts, sub)
        return self.jobs[key]

    def _run(self, band, volts, sub):
        ngrun.run(tuning_deck(self.head, self.vdd, band, volts), sub, "tune")
        return vco.point_figures(sub / "point.dat", vco.SETTLE)["f"]

    def freq(self, band, tap):
        return self.start(band, tap).result()

    def curve(self, band):
        return list(self.taps), [self.freq(band, tap) for tap in range(3)]


def band_search(tuning, target):
    """The band nearest TARGET at Vmid among those whose V1..V2 span holds it (None when none does)."""
    mids = {band: tuning.freq(band, 1) for band in range(design.BANDS)}
    order = sorted(mids, key=lambda b: abs(mids[b] - target))[:2]
    for band in order:
        tuning.start(band, 0), tuning.start(band, 2)
    for band in order:
        if tuning.freq(band, 0) <= target <= tuning.freq(band, 2):
            return band
    return None


def gain_calibration(tuning, band, ndiv):
    """The pump code from the V1 and V2 counts, as the logic sets it (without the count's quantisation)."""
    f1, f2 = tuning.freq(band, 0), tuning.freq(band, 2)
    dcount = design.CAL_M * (f2 - f1) / (ndiv * design.FREF_HZ)
    if not dcount > 0:
        raise measure.MeasurementError(f"band {band} does not tune upwards from V1 to V2")
    return min(max(round(design.CAL_K / dcount) - 8, 0), design.PUMP_CODES - 1)


def lock_point(volts, freqs, target):
    """Control voltage and local gain at TARGET on the parabola through three tuning points."""
    coeffs = np.polyfit(volts, freqs, 2)
    roots = [r.real for r in np.roots(coeffs - np.array([0, 0, target])) if abs(r.imag) < 1e-12]
    inside = [r for r in roots if volts[0] - 0.05 <= r <= volts[-1] + 0.05]
    if len(inside) != 1:
        raise measure.MeasurementError(f"the tuning parabola reaches {target / 1e9:.3f} GHz at {len(inside)} points near the window")
    v = inside[0]
    return float(v), float(np.polyval(np.polyder(coeffs), v))


# The ring's gain from each bias line

def inject_deck(head, vdd, band, vctrl, period, node):
    """The oscillator at the lock point with INJECTION amperes from the bench into NODE (vbn or vbp), or none."""
    source = f"Iinj 0 {node} {INJECTION:.4g}" if node else "* no injection"
    lines = [f"* model: ring frequency with {INJECTION * 1e6:.3g} uA into {node}" if node else "* model: ring frequency, no injection",
             *ring_lines(head, vdd, band, vctrl), source,
             f".ic v(vctrl)={vctrl:.4f} v(o0p)=0.30 v(o0n)=0.05",
             f".tran 1p {INJECT_START + INJECT_CYCLES * period:.6g} 0 1p uic",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata inject.dat v(o0p) v(o0n) v(vbn) v(vbp)", "echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def inject_figures(path):
    data = measure.read_wrdata(path)
    t = data["time"]
    diff = data["v(o0p)"] - data["v(o0n)"]
    edges = measure.crossings(t, diff, 0.0, "rise")
    edges = edges[edges >= INJECT_START]
    if len(edges) < 5:
        raise measure.MeasurementError(f"{path}: only {len(edges)} cycles after {INJECT_START:g} s")
    span = (t >= edges[0]) & (t <= edges[-1])
    mean = {name: float(np.trapezoid(data[f"v({name})"][span], t[span]) / (edges[-1] - edges[0])) for name in ("vbn", "vbp")}
    return (len(edges) - 1) / (edges[-1] - edges[0]), mean["vbn"], mean["vbp"]


# Bias points and device noise

def bias_points(path, kicks):
    """Node voltages at INSTANTS points of one cycle of the run without kicks, from a rising crossing of stage 0."""
    data = measure.read_wrdata(path)
    t = data["time"]
    rises = measure.crossings(t, data["v(o0p)"] - data["v(o0n)"], 0.0, "rise")
    rises = rises[(rises > ISF_START) & (rises < kicks[0])]
    if len(rises) < 2:
        raise measure.MeasurementError("the run without kicks shows no whole cycle before the first kick")
    start, period = rises[-2], rises[-1] - rises[-2]
    times = start + np.arange(INSTANTS) / INSTANTS * period
    names = [*RING_NODES, "vbn", "vbp"]
    return np.arange(INSTANTS) / INSTANTS, [{n: float(np.interp(x, t, data[f"v({n})"])) for n in names} for x in times]


def held_lines(vdd, points):
    """The ring with every node and both bias lines held at the first bias point; sensed at o0p and o0n."""
    first = points[0]
    return [f"Vdd vdd 0 {vdd:.4g}",
            *(f"Vh{n} {n} 0 dc {first[n]:.6f}" + (" ac 1" if n == "vbn" else "") for n in [*RING_NODES, "vbn", "vbp"]),
            "Xring vdd 0 vbn vbp " + " ".join(RING_NODES) + " ring",
            "Hsp sp 0 Vho0p 1", "Hsn sn 0 Vho0n 1"]


def ring_noise_deck(head, vdd, points):
    flicker = " ".join(f"onoise_n.xring.xs0.{d}_1overf" for d in STAGE_DEVICES)
    lines = ["* model: noise currents into o0p and o0n at the cycle's bias points, every ring node held",
             *head, f'.include "{vco.RING}"', *held_lines(vdd, points), ".control", "set wr_singlescale", "set wr_vecnames"]
    plot = 1
    for i, point in enumerate(points):
        lines += [f"alter vh{n} dc = {point[n]:.6f}" for n in [*RING_NODES, "vbn", "vbp"]]
        for tag, output in (("p", "v(sp)"), ("n", "v(sn)"), ("d", "v(sp,sn)")):
            lines += [f"noise {output} vhvbn dec 1 {F_FLICKER:g} {F_WHITE:g} 1", f"setplot noise{plot}",
                      f"wrdata noise_{i}_{tag}.dat onoise_spectrum {flicker}"]
            plot += 2
    lines += ["echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_noise(path, columns):
    data = measure.read_wrdata(path)
    missing = [c for c in columns if c not in data]
    if missing:
        raise measure.MeasurementError(f"{path} lacks {missing[0]}")
    return data["time"], [data[c] for c in columns]


def ring_noise(folder, phases, fit):
    """White and flicker phase-noise coefficients of the ring's devices: L(f) = white/f^2 + flicker/f^3.

    Each stage's nodes turn their noise currents into phase through their sensitivities, o0n's
    being o0p's half a cycle on; the four stages are alike and their noise independent.
    """
    gp, gn = measure.periodic_eval(fit, phases), measure.periodic_eval(fit, phases + 0.5)
    white, node_white, node_flicker = {}, [], []
    flick = {d: {} for d in STAGE_DEVICES}
    for tag in "pnd":
        levels, per_device = [], {d: [] for d in STAGE_DEVICES}
        for i in range(len(phases)):
            columns = ["onoise_spectrum", *(f"onoise_n.xring.xs0.{d}_1overf" for d in STAGE_DEVICES)]
            freqs, values = read_noise(folder / f"noise_{i}_{tag}.dat", columns)
            w, f = measure.white_flicker(freqs, values[0])
            levels.append((w, f))
            at = int(np.argmin(np.abs(freqs - F_FLICKER)))
            for d, v in zip(STAGE_DEVICES, values[1:]):
                per_device[d].append(float(v[at]))
        white[tag] = np.array([w for w, _ in levels])
        if tag == "p":
            node_white = white[tag]
            node_flicker = np.array([f for _, f in levels])
        for d in STAGE_DEVICES:
            flick[d][tag] = np.array(per_device[d])
    weighted_white = measure.cyclostationary_white(gp, gn, white["p"], white["n"], white["d"])
    weighted_flicker = sum(measure.cyclostationary_flicker(gp, gn, flick[d]["p"], flick[d]["n"], flick[d]["d"])
                           for d in STAGE_DEVICES) * F_FLICKER
    return {"weighted_white": 4 * weighted_white, "weighted_flicker": 4 * weighted_flicker,
            "node_white": float(np.mean(node_white)), "node_flicker": float(np.mean(node_flicker))}


def isf_figures(clean_path, kicked_path, kicks, charge):
    """Impulse sensitivity of o0p from the runs without and with kicks: its fit, samples, charge swing and capacitance."""
    clean, kicked = measure.read_wrdata(clean_path), measure.read_wrdata(kicked_path)
    diffs = [[run[f"v(o{k}p)"] - run[f"v(o{k}n)"] for k in range(4)] for run in (clean, kicked)]
    tc, tk = clean["time"], kicked["time"]
    steady = tc >= ISF_START
    amplitude = (clean["v(o0p)"][steady].max() - clean["v(o0p)"][steady].min()) / 2
    rises = measure.crossings(tk, diffs[1][0], 0.0, "rise")
    period = float(np.median(np.diff(rises[rises > ISF_START])))
    lags = measure.edge_shifts(tc, diffs[0][0], tk, diffs[1][0], [(k - 1.25 * period, k - period / 4) for k in kicks])
    capacitance = measure.kick_capacitance(tc, clean["v(o0p)"], tk, kicked["v(o0p)"], kicks, charge, KICK_WIDTH, lags)
    q_max = capacitance * amplitude
    phases, gammas = measure.impulse_sensitivity(tc, diffs[0], tk, diffs[1], kicks, charge, q_max, KICK_SETTLE)
    fit = measure.periodic_fit(phases, gammas, HARMONICS)
    return {"fit": fit, "phases": phases, "gammas": gammas, "q_max": q_max, "capacitance": capacitance,
            "amplitude": amplitude}
