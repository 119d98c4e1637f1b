"""The V-to-I's noise at one ring stage's head, referred to vctrl.

The V-to-I in BAND drives four ring_stage cells held in one static state (their gates are the
four stages' bias load); stage 0 has a supply of its own, whose current is its head's. `.noise`
refers the head current's noise to vctrl. A second run biases the same stages from noiseless
sources at the first run's vbp and vbn, which leaves the stage's own noise; the V-to-I's share is
the difference in power. Figures are the worst over V1, Vmid and V2.
"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import ngrun, vtoi_start  # noqa: E402
from model import design, measure  # noqa: E402

BAND = 6
WHITE_HZ = 10e6                 # the white level is read here: above the loop's band, below the head's pole
SPOT_HZ = (100e3, 1e6)
STAGE_INPUTS = {"inp": 0.50, "inn": 0.05, "skp": 0.50, "skn": 0.05}   # V: one half-cycle's levels
_OP = re.compile(r"(?im)^(v\(vbp\)|v\(vbn\)|i\(vhead\))\s*=\s*(\S+)")


def deck(head, vdd, vctrl, bias=None):
    """The noise deck; BIAS (vbp, vbn) replaces the V-to-I by noiseless sources."""
    bits = {f"b{k}": vdd * ((BAND >> k) & 1) for k in range(3)}
    lines = [f"* V-to-I noise at one head: band {BAND}, vctrl {vctrl:.4f} V", *head,
             "Vdd vdd 0 {vdd}", "Vhead vdd0 vdd 0", f"Vvc vctrl 0 dc {vctrl:.4f} ac 1",
             *(f"V{name} {name} 0 {level:.4f}" for name, level in bits.items()), "Ven en 0 {vdd}"]
    if bias is None:
        lines += [*vtoi_start.trim_sources(vdd), vtoi_start.trim_instance(), "Xvtoi vdd 0 vctrl b0 b1 b2 en vr vbn vbp vtoi"]
    else:
        lines += [f"Vbp vbp 0 dc {bias[0]:.6f} ac 1", f"Vbn vbn 0 dc {bias[1]:.6f}"]
    lines += [f"V{name} {name} 0 {level:.4f}" for name, level in STAGE_INPUTS.items()]
    lines += ["Xs0 vdd0 0 vbn vbp inp inn skp skn o0p o0n ring_stage"]
    lines += [f"Xs{k} vdd 0 vbn vbp inp inn skp skn o{k}p o{k}n ring_stage" for k in range(1, 4)]
    lines += ["Hsense isense 0 Vhead 1", ".options itl1=500 itl6=500", ".control", "op",
              "print v(vbp) v(vbn) i(vhead)",
              "noise v(isense) Vvc dec 20 1k 1g" if bias is None else "noise v(isense) Vbp dec 20 1k 1g",
              "setplot noise1", "set wr_singlescale", "set wr_vecnames",
              "wrdata noise.dat onoise_spectrum inoise_spectrum", "echo RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point(log_text):
    values = {name.lower(): float(value) for name, value in _OP.findall(log_text)}
    for name in ("v(vbp)", "v(vbn)", "i(vhead)"):
        if name not in values:
            raise ngrun.SimulationFailed(f"the noise run printed no {name}")
    return values


def spectra(path):
    """Frequency, output noise (A/rtHz through the 1-ohm sense) and input-referred noise from a noise run."""
    data = measure.read_wrdata(path)
    return data["time"], data["onoise_spectrum"], data["inoise_spectrum"]


def share(total, own):
    """The part of TOTAL (noise density) that OWN does not explain, in power."""
    total, own = np.asarray(total, dtype=float), np.asarray(own, dtype=float)
    if total.shape != own.shape or total.size == 0 or not (np.all(np.isfinite(total)) and np.all(np.isfinite(own))):
        raise measure.MeasurementError("the two noise spectra must be finite and of one length")
    if np.any(own > total * (1 + 1e-6)):
        raise measure.MeasurementError("the stage's own noise exceeds the total: the runs do not match")
    return np.sqrt(np.maximum(total ** 2 - own ** 2, 0.0))


def spot(f, s, hz):
    """Density S at HZ, interpolated in log-log."""
    f, s = np.asarray(f, dtype=float), np.asarray(s, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or len(f) < 2 or np.any(np.diff(f) <= 0) or np.any(s <= 0):
        raise measure.MeasurementError("a spectrum needs rising frequencies and positive densities")
    if not f[0] <= hz <= f[-1]:
        raise measure.MeasurementError(f"{hz:g} Hz lies outside the spectrum ({f[0]:g} to {f[-1]:g} Hz)")
    return float(np.exp(np.interp(np.log(hz), np.log(f), np.log(s))))


def corner_hz(f, s, white_hz=WHITE_HZ):
    """The highest frequency below WHITE_HZ where S is sqrt(2) times its value at WHITE_HZ."""
    white = spot(f, s, white_hz)
    f, s = np.asarray(f, dtype=float), np.asarray(s, dtype=float)
    below = f < white_hz
    over = np.nonzero(below & (s >= np.sqrt(2) * white))[0]
    if len(over) == 0:
        raise measure.MeasurementError(f"the spectrum never rises to sqrt(2) of its {white_hz:g} Hz value")
    i = over[-1]
    if i + 1 >= len(f):
        raise measure.MeasurementError("the corner lies at the spectrum's end")
    x = np.interp(np.log(np.sqrt(2) * white), np.log([s[i + 1], s[i]]), np.log([f[i + 1], f[i]]))
    return float(np.exp(x))


def worst(results, key):
    """The entry of RESULTS (a dict of dicts) whose KEY is largest."""
    if not results:
        raise measure.MeasurementError("no results to pick the worst from")
    return max(results.items(), key=lambda item: item[1][key])


def main():
    corner = ngrun.corner()
    vdd, folder = corner["vdd"], ngrun.work_folder()
    head = ngrun.header_lines()
    results = {}
    for tap, vctrl in zip(("v1", "vmid", "v2"), design.presets(vdd)):
        log = ngrun.run(deck(head, vdd, vctrl), folder / tap, f"vtoi_noise_{tap}")
        op = operating_point(log)
        f, total_out, total_in = spectra(folder / tap / "noise.dat")
        ngrun.run(deck(head, vdd, vctrl, (op["v(vbp)"], op["v(vbn)"])), folder / f"{tap}_own", f"vtoi_noise_{tap}_own")
        f_own, own_out, _ = spectra(folder / f"{tap}_own" / "noise.dat")
        if len(f_own) != len(f) or np.any(np.abs(f_own / f - 1) > 1e-9):
            raise measure.MeasurementError("the two noise runs have different frequencies")
        gain = total_out / total_in                       # A/V from vctrl to the head current
        vtoi = share(total_out, own_out) / gain
        results[tap] = {"white": spot(f, vtoi, WHITE_HZ), "corner": corner_hz(f, vtoi),
                        "spots": [spot(f, vtoi, hz) for hz in SPOT_HZ], "total": spot(f, total_in, WHITE_HZ),
                        "head": abs(op["i(vhead)"]), "gain": spot(f, gain, WHITE_HZ)}
    tap, w = worst(results, "white")
    print(f"vtoi_noise_band = {BAND}")
    print(f"vtoi_noise_worst_tap = {('v1', 'vmid', 'v2').index(tap)}")
    print(f"vtoi_noise_white_nv = {w['white'] * 1e9:.4g}")
    print(f"vtoi_noise_100khz_nv = {w['spots'][0] * 1e9:.4g}")
    print(f"vtoi_noise_1mhz_nv = {w['spots'][1] * 1e9:.4g}")
    print(f"vtoi_noise_with_head_nv = {w['total'] * 1e9:.4g}")
    print(f"vtoi_flicker_corner_khz = {worst(results, 'corner')[1]['corner'] / 1e3:.4g}")
    print(f"vtoi_noise_head_ua = {w['head'] * 1e6:.4g}")
    print(f"vtoi_noise_gain_ua_per_v = {w['gain'] * 1e6:.4g}")
    for name, r in results.items():
        print(f"vtoi_noise_{name}_white_nv = {r['white'] * 1e9:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ngrun.SimulationFailed, measure.MeasurementError) as error:
        print(f"vtoi_noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
