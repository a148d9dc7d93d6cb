"""Plots for the datasheet from the lane's own runs."""

import argparse
import sys
from pathlib import Path

import numpy as np

from .lane import SETTLE, UI


def eye_plot(run, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = np.load(Path(run) / "lane_eye.npz")
    t, pad, centre = data["t"], data["pad"], float(data["centre"])
    keep = t >= SETTLE
    t, pad = t[keep], pad[keep]

    # two UI around each bit centre
    phase = (t - centre + UI) % (2 * UI) - UI
    order = np.argsort(t)
    fig, axis = plt.subplots(figsize=(6, 3.6), dpi=80)
    breaks = np.nonzero(np.diff(phase[order]) < 0)[0] + 1
    for segment in np.split(order, breaks):
        axis.plot(phase[segment] * 1e12, pad[segment] * 1e3, color="tab:blue", lw=0.6, alpha=0.5)
    axis.set_xlabel("time from bit centre (ps)")
    axis.set_ylabel("receiver pad (mV)")
    axis.set_xlim(-UI * 1e12, UI * 1e12)
    axis.set_title(title, fontsize=10)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the lane bench")
    parser.add_argument("out")
    parser.add_argument("--title", default="Receiver pad, tt, schematic")
    args = parser.parse_args(argv)
    if not (Path(args.run) / "lane_eye.npz").exists():
        print(f"plots: no lane_eye.npz in {args.run}", file=sys.stderr)
        return 1
    eye_plot(args.run, args.out, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
