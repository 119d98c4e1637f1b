"""Plot a loop run's lock transient (vctrl and the phase error at each reference edge) to a PNG.

Usage: python3 benches/plot_lock.py RUN_FOLDER OUT.png [TITLE]   (RUN_FOLDER holds loop.dat and loop.json)
"""

import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.loop import figures  # noqa: E402
from model import measure  # noqa: E402


def main(folder, out, title="klockring lock transient"):
    data = measure.read_wrdata(Path(folder) / "loop.dat")
    run = json.loads((Path(folder) / "loop.json").read_text())
    if "v(xdut.refi)" not in data:                  # the settling run saves the top's refi pin
        data["v(xdut.refi)"] = data["v(refi)"]
    vdd = float(data["v(xdut.refi)"].max())
    values, errors, times = figures(data, vdd, run["release_s"], run["tau_s"], fit_until=run.get("fit_until_s"))
    values = run.get("figures", values)             # the bench's own figures, at its supply
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot((data["time"] - run["release_s"]) * 1e9, data["v(vctrl)"], lw=0.8)
    top.axvline(0, color="grey", ls=":")
    if "v(lock)" in data:
        rises = measure.crossings(data["time"], data["v(lock)"], vdd / 2, "rise")
        if rises.size:
            top.axvline((rises[-1] - run["release_s"]) * 1e9, color="green", ls="--", lw=0.8, label="lock flag")
            top.legend(fontsize=8, loc="lower right")
    top.set_ylabel("vctrl (V)")
    top.set_title(title)
    bottom.plot(times * 1e9, errors * 1e12, ".-", ms=3, lw=0.8)
    bottom.set_ylabel("fb - ref at each reference edge (ps)")
    bottom.set_xlabel("time after the release (ns)")
    text = f"tail {values['tail_ps']:.2f} ps"
    if "hold_ps" in values:
        text += f", hold {values['hold_ps']:.2f} ps, static error {values['spe_ps']:.1f} ps"
    bottom.set_title(text, fontsize=9)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=100)


if __name__ == "__main__":
    main(*sys.argv[1:])
