"""Plot a loop run's lock transient (vctrl and the phase error at each reference edge) to a PNG.

Usage: python3 benches/plot_lock.py RUN_FOLDER OUT.png [TITLE]   (RUN_FOLDER holds loop.dat)
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.loop import T_RELEASE, figures  # noqa: E402
from model import measure  # noqa: E402


def main(folder, out, title="klockring lock transient"):
    data = measure.read_wrdata(Path(folder) / "loop.dat")
    vdd = float(data["v(xdut.refi)"].max())
    values, errors, ref = figures(data, vdd)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(data["time"] * 1e9, data["v(vctrl)"], lw=0.8)
    top.axvline(T_RELEASE * 1e9, color="grey", ls=":")
    top.set_ylabel("vctrl (V)")
    top.set_title(title)
    bottom.plot(ref * 1e9, errors * 1e12, ".-", ms=3, lw=0.8)
    bottom.set_ylabel("fb - ref at each reference edge (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.text(0.98, 0.9, f"hold {values['hold_ps']:.2f} ps, static error {values['spe_ps']:.1f} ps",
                transform=bottom.transAxes, ha="right")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=100)


if __name__ == "__main__":
    main(*sys.argv[1:])
