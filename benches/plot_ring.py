"""Plot one stage of the ring with the two signals that drive it: the NMOS input from the stage before
and the skewed PMOS gate from two stages back, from a vco-bench tuning point.

Usage: python3 benches/plot_ring.py POINT_DAT OUT.png [TITLE]
(POINT_DAT is a tuning point's point.dat under the vco bench's run folder.)
Stage 2 takes inp = o1p (NMOS, pulls o2n down) and skp = o0p (PMOS load on o2n, from two stages back).
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import measure  # noqa: E402


def main(path, out, title="ring stage 2 and its drives"):
    data = measure.read_wrdata(path)
    t = data["time"]
    edges = measure.crossings(t, data["v(o2n)"] - data["v(o2p)"], 0.0, "rise")
    start, stop = edges[-3], edges[-1]
    keep = (t >= start) & (t <= stop)
    fig, axis = plt.subplots(figsize=(7, 3.6))
    for node, label in (("o0p", "o0p: skewed PMOS gate skp (two stages back)"),
                        ("o1p", "o1p: NMOS input inp (stage before)"),
                        ("o2n", "o2n: the output they drive")):
        axis.plot((t[keep] - start) * 1e12, data[f"v({node})"][keep], label=label)
    axis.set_xlabel("time (ps)")
    axis.set_ylabel("V")
    axis.set_title(title)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    fig.tight_layout()
    fig.savefig(out, dpi=100)


if __name__ == "__main__":
    main(*sys.argv[1:])
