"""The PFD, charge pump and loop filter bench at one corner, as signoff's `pump` bench."""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import loop, mismatch, ngrun, vco, vtoi_start  # noqa: E402
from model import design, measure  # noqa: E402

TREF = 1 / design.FREF_HZ
LOCK_CODE = 4                   # pump code of the lock deck (c2 high), and of the pump's bias point that starts it
CODES = range(design.PUMP_CODES)
CYCLES = 16                     # reference cycles of the lock run (the filter starts at the lock voltage)
LAST = 8                        # the last cycles, judged for ripple
PRESET_PHASE = 150e-9           # each preset step lasts this long
PRESET_STEPS = [(0, 1, "v1", "v1"), (1, 0, "v2", "v2"), (0, 0, "vmid", "vmid"), (1, 1, "vmid11", "vmid")]
PRESET_BAND = 4                 # band of the V-to-I that loads vctrl in the preset deck
SPUR_OFFSET = 45e-12            # fb lags ref by the static phase error budget in the lock deck
TARGET_HZ = 4.5e9               # the oscillator frequency whose gain and lock voltage set the spur
START_BAND = 5                  # band that held 4.5 GHz at Vmid at the typical corner: the search starts here
KVCO_STEP = 0.020               # the gain pair sits this far either side of the lock voltage
DUMMY_PULSE = 3.3e-9            # one-sided pulse of the dummy deck: the first pulse of a release far from lock
DUMMY_UP, DUMMY_DN = 2e-9, 30e-9
DUMMY_AFTER = 20e-9
SEEDS = range(1, 31)            # fixed seeds of the mismatch run: the pump's devices at drawn offsets
# Largest steps, each against the same deck at a finer one at tt. Lock deck against 1 ps: the reset
# pulse +0.19 ps and the spur -0.007 dB at 2 ps (+0.47 ps at 3 ps, +0.96 ps at 4 ps). Gain runs
# against 1 ps: the frequency +0.08 %, Kvco -0.11 %, the lock voltage -0.7 mV. Dummy deck against
# 2 ps: dummy_step_mv moved by under 0.002 mV at 10 ps.
LOCK_STEP = "2p"
GAIN_STEP = 2e-12
DUMMY_STEP = "10p"


def sources(vdd, **levels):
    """Static logic inputs: a bench source through 1 kohm for each, like a driving gate."""
    lines = []
    for name, level in levels.items():
        lines.append(f"V{name} {name}_s 0 {vdd * level:.4g}\nR{name} {name}_s {name} 1k")
    return lines


def wire(*nets):
    return [f"Cw_{net} {net} 0 {{4*cwire}}" for net in nets]


def sweep(vdd):
    """vctrl sweep, volts: the window at this supply and 20 mV more each side."""
    bottom, top = design.window(vdd)
    return round(bottom - 0.02, 3), round(top + 0.02, 3), 0.01


def hand_guesses(vdd):
    """First guesses at the sweep's first point: the reference loop (as in the leakage deck), the
    sources' drains, and dum, which the follower holds at vctrl. Without them two seeds met a singular
    matrix at ss, -40 C; with dum at 0.38 V every sweep at ss met one at Nsdd."""
    return ["* first guesses: the reference loop, the sources' drains, dum at the sweep's first point",
            ".nodeset v(xcp.x0)={vdd/2} v(xcp.half)={vdd/2} "
            f"v(xcp.dum)={sweep(vdd)[0]} v(xcp.pp)=0.45 v(xcp.nn)=0.3"]


DIRECTIONS = ("up", "dn")


def dc_lines(head, vdd, guesses):
    return ["* pump: up and down currents over the control window", *head,
            "Vdd vdd 0 {vdd}", "Vc vctrl 0 0.38",
            *sources(vdd, up=0, upb=1, dn=0, dnb=1, c0=0, c1=0, c2=0, en=1),
            "Xcp vdd 0 up upb dn dnb c0 c1 c2 en vctrl cp", *wire("up", "upb", "dn", "dnb", "vctrl"),
            *guesses, ".control", "set wr_singlescale", "set wr_vecnames"]


def direction_lines(vdd, code, direction, on):
    """The alters that set CODE's bits and turn DIRECTION's switch on (ON true) or back off."""
    pair = {"up": ("vup", "vupb"), "dn": ("vdn", "vdnb")}[direction]
    lines = [f"alter vc{k} dc = {vdd * ((code >> k) & 1):.4g}" for k in range(3)] if on else []
    return lines + [f"alter {pair[0]} dc = {vdd * on:.4g}", f"alter {pair[1]} dc = {vdd * (not on):.4g}"]


def dc_deck(head, vdd, codes=CODES, directions=DIRECTIONS, guesses=None):
    """Up then down current into a held vctrl over the window, at each of CODES."""
    lines = dc_lines(head, vdd, hand_guesses(vdd) if guesses is None else guesses)
    start, stop, step = sweep(vdd)
    for code in codes:
        lines += [f"alter vc{k} dc = {vdd * ((code >> k) & 1):.4g}" for k in range(3)]
        for direction in directions:
            lines += direction_lines(vdd, code, direction, True)[3:]
            lines += [f"dc vc {start} {stop} {step}", f"wrdata {direction}{code}.dat i(vc)"]
            lines += direction_lines(vdd, code, direction, False)
    lines += ["echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start_deck(head, vdd, code, direction):
    """The operating point at the first point of DIRECTION's sweep at CODE; writes every node to start.txt."""
    lines = dc_lines(head, vdd, hand_guesses(vdd)) + direction_lines(vdd, code, direction, True)
    lines += [f"alter vc dc = {sweep(vdd)[0]}", "op", "wrdata start.txt all", "echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_starts(head, vdd, folder, code=LOCK_CODE):
    """For each direction, a .nodeset line at the pump's own operating point (no offsets) where its sweep
    starts: the first guess of every seed's sweep. From the hand guesses alone, Newton needed gmin
    stepping at every seed at ss, -40 C, and met a singular matrix at some; from this guess alone one seed
    of 30 still met one at tt, and none with gmin stepping started from it (noopiter)."""
    starts = {}
    for direction in DIRECTIONS:
        sub = Path(folder) / f"start_{direction}"
        ngrun.run(start_deck(head, vdd, code, direction), sub, "pump_start")
        volts = mismatch.last_voltages((sub / "start.txt").read_text(), "xcp")
        starts[direction] = ["* first guess: the pump without offsets at this sweep's start; gmin stepping from it",
                             mismatch.nodeset_line(volts), ".option noopiter"]
    return starts


def leak_deck(head, vdd):
    """Leakage into a held vctrl: pump enabled and idle, then disabled; the filter's preset off."""
    lines = ["* pump: leakage into vctrl, pump idle and off, preset off", *head,
             "Vdd vdd 0 {vdd}", "Vc vctrl 0 0.38",
             *sources(vdd, up=0, upb=1, dn=0, dnb=1, c0=0, c1=0, c2=0, en=1, pre_en=0, s0=0, s1=0),
             "Xcp vdd 0 up upb dn dnb c0 c1 c2 en vctrl cp",
             "Xlpf vdd 0 vctrl pre_en s0 s1 lpf", *wire("up", "upb", "dn", "dnb", "vctrl"),
             "* a first guess for the reference loop: at ff, 125 C the first Newton step met a singular matrix at x0",
             ".nodeset v(xcp.x0)={vdd/2} v(xcp.half)={vdd/2}",
             ".control", "set wr_singlescale", "set wr_vecnames",
             "dc vc {:.4g} {:.4g} 0.02".format(*design.window(vdd)), "wrdata leak_idle.dat i(vc)",
             "alter ven dc = 0",
             "dc vc {:.4g} {:.4g} 0.02".format(*design.window(vdd)), "wrdata leak_off.dat i(vc)",
             "echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dummy_deck(head, vdd):
    """The pump at its largest code, vctrl held at Vmid: one long up pulse, then one long down pulse."""
    width, edge = DUMMY_PULSE, 20e-12
    vmid = design.presets(vdd)[1]

    def pulse(start, high):
        low, top = (0, vdd) if high else (vdd, 0)
        return (f"PWL(0 {low} {start:.6g} {low} {start + edge:.6g} {top} {start + width:.6g} {top} "
                f"{start + width + edge:.6g} {low})")
    lines = ["* pump: the dummy node through a long one-sided pulse, code 7", *head,
             "Vdd vdd 0 {vdd}", f"Vc vctrl 0 {vmid:.4g}",
             *sources(vdd, c0=1, c1=1, c2=1, en=1),
             f"Vup up_s 0 {pulse(DUMMY_UP, True)}\nRup up_s up 1k", f"Vupb upb_s 0 {pulse(DUMMY_UP, False)}\nRupb upb_s upb 1k",
             f"Vdn dn_s 0 {pulse(DUMMY_DN, True)}\nRdn dn_s dn 1k", f"Vdnb dnb_s 0 {pulse(DUMMY_DN, False)}\nRdnb dnb_s dnb 1k",
             "Xcp vdd 0 up upb dn dnb c0 c1 c2 en vctrl cp", *wire("up", "upb", "dn", "dnb", "vctrl"),
             f".tran 2p {DUMMY_DN + width + DUMMY_AFTER:.6g} 0 {DUMMY_STEP}",
             ".control", "run", "set wr_singlescale", "set wr_vecnames", "wrdata dummy.dat v(xcp.dum) v(vctrl)",
             "echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dummy_figures(folder):
    """Largest movement of the dummy node from its idle level, from each pulse's start to DUMMY_AFTER past its end."""
    data = measure.read_wrdata(folder / "dummy.dat")
    t, dum, vctrl = data["time"], data["v(xcp.dum)"], data["v(vctrl)"]
    idle = t < DUMMY_UP
    if idle.sum() < 10:
        raise measure.MeasurementError("no idle samples before the first pulse")
    rest = float(measure.np.mean(dum[idle]))
    steps = []
    for start in (DUMMY_UP, DUMMY_DN):
        span = (t >= start) & (t <= start + DUMMY_PULSE + DUMMY_AFTER)
        if span.sum() < 10:
            raise measure.MeasurementError(f"no samples after the pulse at {start:g} s")
        steps.append(float(measure.np.max(measure.np.abs(dum[span] - rest))))
    return {"dummy_offset_mv": abs(rest - float(measure.np.mean(vctrl[idle]))) * 1e3,
            "dummy_step_mv": max(steps) * 1e3}


def load_lines(vdd):
    """vctrl's next stage: the V-to-I itself, enabled in PRESET_BAND (its outputs unloaded)."""
    band = {f"b{k}": (PRESET_BAND >> k) & 1 for k in range(3)}
    return [*sources(vdd, **band, ven=1), *sources(vdd, **vtoi_start.trim_levels()), vtoi_start.trim_instance(en="ven"),
            "Xvtoi vdd 0 vctrl b0 b1 b2 ven vr vbn vbp vtoi", *wire("b0", "b1", "b2", "ven", "vbn", "vbp", "vr", *vtoi_start.TRIM_NETS)]


def preset_deck(head, vdd):
    """The filter's preset stepped through V1, V2, Vmid (s1 falling) and Vmid (11), pump off."""
    p, e = PRESET_PHASE, 20e-12

    def pwl(bit):
        points, level = [], None
        for k, step in enumerate(PRESET_STEPS):
            new = vdd * step[bit]
            if level is not None and new != level:
                points += [f"{k * p:.6g} {level:.4g}", f"{k * p + e:.6g} {new:.4g}"]
            elif level is None:
                points.append(f"0 {new:.4g}")
            level = new
        points.append(f"{len(PRESET_STEPS) * p:.6g} {level:.4g}")
        return "PWL(" + " ".join(points) + ")"
    lines = ["* pump: the filter's preset to V1, V2, Vmid (s1 falling) and Vmid (11), pump off", *head,
             "Vdd vdd 0 {vdd}",
             *sources(vdd, up=0, upb=1, dn=0, dnb=1, c0=0, c1=0, c2=1, en=0, pre_en=1),
             f"Vs1 s1_s 0 {pwl(0)}\nRs1 s1_s s1 1k", f"Vs0 s0_s 0 {pwl(1)}\nRs0 s0_s s0 1k",
             "Xcp vdd 0 up upb dn dnb c0 c1 c2 en vctrl cp", "Xlpf vdd 0 vctrl pre_en s0 s1 lpf",
             *load_lines(vdd), *wire("up", "upb", "dn", "dnb", "vctrl", "s0", "s1", "pre_en", "c0", "c1", "c2", "en"),
             f".ic v(vctrl)={design.presets(vdd)[1]:.4g} v(xlpf.z)={design.presets(vdd)[1]:.4g}",
             "* At ss, -40 C Newton, gmin and source stepping all failed under the default DC iteration limit of 100",
             "* (every node NaN), though not at -39.5 C; with 500 the point is found there and at eight points around it",
             ".option itl1=500",
             f".tran 0.1n {len(PRESET_STEPS) * p:.4g} 0 0.1n",
             ".control", "run", "set wr_singlescale", "set wr_vecnames", "wrdata preset.dat v(vctrl)",
             "echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def oscillator_gain(head, vdd, folder):
    """Band nearest TARGET_HZ at Vmid (searched from START_BAND), then Kvco and the lock voltage there."""
    seen = {}
    v1, vmid, v2 = design.presets(vdd)
    ic = loop.filter_start(head, folder, ("xvtoi",))

    def frequency(band, volts, name, guess=None):
        guess = guess or vco.PLAN_F0 * vco.PLAN_RATIO ** band
        path = vco.run_until(lambda t_stop: vco.tuning_deck(head, ic, vdd, band, volts, t_stop, GAIN_STEP),
                              folder / name, name, guess)
        return vco.point_figures(path, vco.SETTLE)["f"]

    def at_mid(band):
        if band not in seen:
            seen[band] = frequency(band, vmid, f"vco_b{band}_vmid")
        return seen[band]
    band = START_BAND
    step = 1 if at_mid(band) < TARGET_HZ else -1
    while 0 <= band + step < design.BANDS and (at_mid(band) - TARGET_HZ) * step < 0:
        band += step
        if (at_mid(band) - TARGET_HZ) * step >= 0:
            break
    band = min(seen, key=lambda b: abs(seen[b] - TARGET_HZ))
    guess = vmid + (TARGET_HZ - seen[band]) / (1.1 * TARGET_HZ)   # architecture: Kvco = 1.1 f per volt
    for attempt in range(2):
        volts = [guess - KVCO_STEP, guess + KVCO_STEP]
        freqs = [frequency(band, v, f"vco_{side}{attempt}", seen[band]) for v, side in zip(volts, ("lo", "hi"))]
        gain, lock = measure.secant_lock(volts, freqs, TARGET_HZ)
        if abs(lock - guess) <= 0.010:
            break
        guess = lock
    else:
        raise measure.MeasurementError(f"the lock voltage did not settle: {guess:.4f} V then {lock:.4f} V")
    if not v1 <= lock <= v2:
        raise measure.MeasurementError(f"band {band} holds {TARGET_HZ / 1e9:g} GHz at {lock:.3f} V, outside V1..V2")
    for b, f in sorted(seen.items()):
        print(f"f_b{b}_vmid_ghz = {f / 1e9:.6g}")
    return {"band_lock": band, "vctrl_lock_v": lock, "kvco_ghz_per_v": gain / 1e9, "kvco_hz_per_v": gain, "vtoi_ic": ic}


def held_ring():
    """The ring's subcircuit (ring_held) with its loop closed without the inversion: stage 0 takes o3
    and o2 straight, stage 1 takes o3 straight, so the four stages settle as a latch."""
    text = vco.RING.read_text()
    swaps = [("Xs0    vdd vss vbn vbp o3n o3p o2n o2p", "Xs0    vdd vss vbn vbp o3p o3n o2p o2n"),
             ("Xs1    vdd vss vbn vbp o0p o0n o3n o3p", "Xs1    vdd vss vbn vbp o0p o0n o3p o3n"),
             (".subckt ring ", ".subckt ring_held "), (".ends ring", ".ends ring_held")]
    for old, new in swaps:
        if text.count(old) != 1:
            raise ngrun.SimulationFailed(f"{vco.RING} no longer holds '{old}' once; the held ring cannot be made from it")
        text = text.replace(old, new)
    return text


def lock_deck(head, vdd, band, vlock, bias, vtoi_ic):
    """PFD, pump and filter into the V-to-I and the held ring from real edges, fb SPUR_OFFSET late: the spur."""
    edge, start = 20e-12, 1e-9
    clock = "PULSE(0 {} {{:.6g}} {} {} {:.6g} {:.6g})".format(vdd, edge, edge, TREF / 2 - edge, TREF)
    bits = {f"b{k}": (band >> k) & 1 for k in range(3)}
    lines = ["* pump: PFD, pump and filter with reference and feedback in phase at 250 MHz, into the V-to-I and held ring", *head,
             held_ring(), "Vdd vdd 0 {vdd}",
             f"Vref ref_s 0 {clock.format(start)}\nRref ref_s ref 100",
             f"Vfb fb_s 0 {clock.format(start + SPUR_OFFSET)}\nRfb fb_s fbd 100",
             *sources(vdd, **{f"c{k}": (LOCK_CODE >> k) & 1 for k in range(3)}, en=1, pre_en=0, s0=0, s1=0, **bits),
             *sources(vdd, **vtoi_start.trim_levels()),
             "* No operating point (uic), as in the loop bench: the supply, the filter at the lock voltage, the",
             "* held ring's outputs and the pump's bias nodes (from the pump's own operating point) start by .ic;",
             "* the V-to-I's enable rises at 0.1 ns",
             f"Vven ven_s 0 PWL(0 0 0.1n 0 0.12n {vdd:.4g})\nRven ven_s ven 1k",
             "Xrefbuf vdd 0 ref refi refbuf", "Xfbdrv vdd 0 fbd fb refbuf",
             "Xpfd vdd 0 refi fb up upb dn dnb en pfd",
             "Xcp vdd 0 up upb dn dnb c0 c1 c2 en vctrl cp", "Xlpf vdd 0 vctrl pre_en s0 s1 lpf",
             vtoi_start.trim_instance(en="ven"),
             "Xvtoi vdd 0 vctrl b0 b1 b2 ven vr vbn vbp vtoi",
             "* The ring is here as the V-to-I's load, every stage's head and tail gates on vbp and vbn. Held as",
             "* a latch it loads them with the same devices and sets no 4.5 GHz edge for the step; the gain comes",
             "* from the oscillating ring's own runs. At tt with the ring oscillating (vbp 0.16 mV and vbn 1.4 mV",
             "* of ripple) the spur and the reset pulse read the same to five digits.",
             "Xring vdd 0 vbn vbp " + " ".join(vco.NODES) + " ring_held", *vco.load_lines(),
             *wire("ref", "fbd", "refi", "fb", "up", "upb", "dn", "dnb", "vctrl", "c0", "c1", "c2", "en", "pre_en", "s0", "s1",
                   "b0", "b1", "b2", "ven", "vbn", "vbp", "vr", *vtoi_start.TRIM_NETS),
             f".ic v(vdd)={vdd} v(vctrl)={vlock:.4f} v(xlpf.z)={vlock:.4f} "
             + " ".join(f"v(o{k}p)=0.45 v(o{k}n)=0.05" for k in range(4)),
             *(f".ic v(xcp.{node})={value:.5g}" for node, value in bias.items()), vtoi_ic,
             f".tran 1p {start + CYCLES * TREF:.6g} 0 {LOCK_STEP} uic",
             ".control", "run", "set wr_singlescale", "set wr_vecnames",
             "wrdata lock.dat v(ref) v(refi) v(fb) v(up) v(upb) v(dn) v(dnb) v(vctrl)",
             "echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def currents(folder, name):
    data = measure.read_wrdata(folder / name)
    scale = [key for key in data if key != "time"]
    # wrdata of a dc sweep names its scale column after the swept source's vector; read it as volts
    return data["time"], data[scale[-1]]


def up_down(folder, code):
    """vctrl, and the up and down currents' magnitudes there, from the sweeps at CODE."""
    v, i_up = currents(folder, f"up{code}.dat")
    v2, i_dn = currents(folder, f"dn{code}.dat")
    if len(v) != len(v2):
        raise measure.MeasurementError("the up and down sweeps differ in length")
    # current that the pump pushes into vctrl flows into the bench source's + terminal
    return v, i_up, -i_dn


def dc_figures(folder, vdd):
    worst, figures = 0.0, {}
    for code in CODES:
        v, up, dn = up_down(folder, code)
        worst = max(worst, measure.window_mismatch_pct(v, up, dn, *design.window(vdd)))
        vmid = design.presets(vdd)[1]
        mid = (float(measure.np.interp(vmid, v, up)) + float(measure.np.interp(vmid, v, dn))) / 2
        figures[f"icp_code{code}_ua"] = mid * 1e6
    figures["window_mismatch_pct"] = worst
    return figures


def mismatch_figures(head, vdd, folder):
    """Up/down mismatch over the window at LOCK_CODE, the pump's devices at each seed's offsets."""
    samples = []
    starts = sweep_starts(head, vdd, folder)
    for seed in SEEDS:
        run_folder = folder / f"seed{seed:02d}"
        run_folder.mkdir(parents=True, exist_ok=True)
        seeded = mismatch.includes_with_offsets(head, "cp", seed, run_folder)
        for direction in DIRECTIONS:
            ngrun.run(dc_deck(seeded, vdd, [LOCK_CODE], (direction,), starts[direction]), run_folder,
                      f"pump_dc_{direction}")
        samples.append(measure.window_mismatch_pct(*up_down(run_folder, LOCK_CODE), *design.window(vdd)))
    (folder / "mismatch.json").write_text(json.dumps(dict(zip(SEEDS, samples))))
    index, worst = measure.worst_sample(samples)
    return {"mismatch_samples": len(samples), "mismatch_worst_pct": worst, "mismatch_worst_seed": SEEDS[index],
            "mismatch_rms_pct": float(measure.np.sqrt(measure.np.mean(measure.np.square(samples))))}


def leak_figures(folder, icp0_ua):
    v, idle = currents(folder, "leak_idle.dat")
    _, off = currents(folder, "leak_off.dat")
    if icp0_ua <= 0:
        raise measure.MeasurementError("the pump's code-0 current is not positive")
    leak = float(measure.np.max(measure.np.abs(idle)))
    return {"leak_na": leak * 1e9, "leak_spe_ps": leak / (icp0_ua * 1e-6) * TREF * 1e12,
            "leak_en_off_na": float(measure.np.max(measure.np.abs(off))) * 1e9}


def preset_figures(folder, vdd):
    data = measure.read_wrdata(folder / "preset.dat")
    t, v = data["time"], data["v(vctrl)"]
    p = PRESET_PHASE
    figures, levels, taps, settles = {}, [], [], []
    for k, (_, _, name, target) in enumerate(PRESET_STEPS):
        end = (k + 1) * p
        level = float(measure.np.interp(end - 1e-9, t, v))
        figures[f"preset_{name}"] = level
        levels.append(level)
        taps.append(design.LADDER_FRACTIONS[target] * vdd)
        if k < 3:                                      # the steps from Vmid (the start), V1 and V2
            keep = t <= end
            settles.append(measure.settle_time(t[keep], v[keep], k * p, 1e-3))
    figures["preset_err_mv"] = measure.worst_offset(levels, taps) * 1e3
    figures["preset_settle_ns"] = max(settles) * 1e9
    return figures


def lock_figures(folder, vdd, kvco_hz_per_v):
    data = measure.read_wrdata(folder / "lock.dat")
    t = data["time"]
    half = vdd / 2
    t_last = t[-1] - LAST * TREF
    sel = t >= t_last - 0.5 * TREF
    ts = t[sel]
    widths = [measure.pulse_widths(ts, data[f"v({name})"][sel], half) for name in ("up", "dn")]
    skew = 0.0
    for a, b in (("up", "upb"), ("dn", "dnb")):
        rise_a = measure.crossings(ts, data[f"v({a})"][sel], half, "rise")
        fall_b = measure.crossings(ts, data[f"v({b})"][sel], half, "fall")
        fall_a = measure.crossings(ts, data[f"v({a})"][sel], half, "fall")
        rise_b = measure.crossings(ts, data[f"v({b})"][sel], half, "rise")
        n = min(len(rise_a), len(fall_b), len(fall_a), len(rise_b))
        if n < 2:
            raise measure.MeasurementError(f"{a} and {b} switch fewer than twice in the last cycles")
        skew = max(skew, float(measure.np.max(measure.np.abs(fall_b[:n] - rise_a[:n]))),
                   float(measure.np.max(measure.np.abs(rise_b[:n] - fall_a[:n]))))
    ref_in = measure.crossings(t, data["v(ref)"], half, "rise")
    ref_out = measure.crossings(t, data["v(refi)"], half, "rise")
    delay = float(measure.np.median([ref_out[ref_out > e][0] - e for e in ref_in[1:-1]]))
    tone = measure.tone_amplitude(t, data["v(vctrl)"], design.FREF_HZ, t_last, LAST)
    # fb comes SPUR_OFFSET late, so the dn pulse is the reset pulse and up is that much wider
    figures = {"reset_ps": min(float(measure.np.max(w)) for w in widths) * 1e12,
               "up_pulse_ps": float(measure.np.max(widths[0])) * 1e12,
               "pair_skew_ps": skew * 1e12, "refbuf_delay_ps": delay * 1e12,
               "ripple_mv": measure.peak_to_peak(t, data["v(vctrl)"], t_last) * 1e3,
               "ripple_fund_uv": tone * 1e6}
    figures["spur_dbc"] = measure.fm_spur_dbc(kvco_hz_per_v, tone, design.FREF_HZ)
    return figures


def main():
    head = ngrun.header_lines()
    folder, vdd = ngrun.work_folder(), ngrun.corner()["vdd"]
    figures = {}
    try:
        ngrun.run(dc_deck(head, vdd), folder, "pump_dc")
        figures.update(dc_figures(folder, vdd))
        figures.update(mismatch_figures(head, vdd, folder))
        ngrun.run(leak_deck(head, vdd), folder, "pump_leak")
        figures.update(leak_figures(folder, figures["icp_code0_ua"]))
        ngrun.run(preset_deck(head, vdd), folder, "pump_preset")
        figures.update(preset_figures(folder, vdd))
        ngrun.run(dummy_deck(head, vdd), folder, "pump_dummy")
        figures.update(dummy_figures(folder))
        gain = oscillator_gain(head, vdd, folder)
        vtoi_ic = gain.pop("vtoi_ic")
        figures.update(gain)
        bias = loop.pump_bias(head, vdd, LOCK_CODE, gain["vctrl_lock_v"], folder)
        ngrun.run(lock_deck(head, vdd, gain["band_lock"], gain["vctrl_lock_v"], bias, vtoi_ic), folder, "pump_lock")
        figures.update(lock_figures(folder, vdd, gain["kvco_hz_per_v"]))
        # the worst seed's offset in lock: the reset pulse is the PFD's shortest on-time
        figures["mismatch_spe_ps"] = 1e12 * measure.mismatch_phase_error(
            figures["reset_ps"] * 1e-12, figures["mismatch_worst_pct"], figures["leak_spe_ps"] * 1e-12)
    except (ngrun.SimulationFailed, measure.MeasurementError) as error:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        print(f"pump bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    ngrun.print_cost()
    return 0


if __name__ == "__main__":
    sys.exit(main())
