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


NAMES = ("I", "Q", "Ib", "Qb")


def drift_plot(runs, out):
    """Each slicer's sampling error against temperature: codes trained at one end of the range and
    held, taken as linear between the two characterisations, and the same lane after a re-centre."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = [np.load(Path(run) / "drift.npz") for run in runs]
    fig, axes = plt.subplots(1, len(data), figsize=(3.2 * len(data), 3.2), dpi=80, sharey=True, squeeze=False)
    for axis, item in zip(axes[0], data):
        temps = np.array(item["temps"], dtype=float)
        errors, left, right = (np.array(item[name]) * 1e12 for name in ("errors", "left", "right"))
        axis.fill_between(temps, left.max(axis=1), right.min(axis=1), color="tab:green", alpha=0.15,
                          label="opening at 1e-12")
        for slicer, name in enumerate(NAMES):
            axis.plot(temps, errors[:, slicer], lw=0.9, marker="o", ms=3, label="codes held, four slicers" if slicer == 0 else None,
                      color="tab:red", alpha=0.4 + 0.15 * slicer)
            axis.plot(temps[1], item["after_errors"][slicer] * 1e12, marker="s", ms=4, ls="none", color="tab:blue",
                      label="re-centred" if slicer == 0 else None)
        axis.axhline(0, color="k", lw=0.5)
        axis.set_title(f"{item['corner']}, trained at {temps[0]:g} C", fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("sample from eye centre (ps)")
    axes[0][0].legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="+", help="run folder of the lane bench, one a corner for --drift")
    parser.add_argument("out")
    parser.add_argument("--title", default="Receiver pad, tt, schematic")
    parser.add_argument("--drift", action="store_true", help="plot the sampling error against temperature")
    args = parser.parse_args(argv)
    wanted = "drift.npz" if args.drift else "lane_eye.npz"
    for run in args.run:
        if not (Path(run) / wanted).exists():
            print(f"plots: no {wanted} in {run}", file=sys.stderr)
            return 1
    if args.drift:
        drift_plot(args.run, args.out)
    elif len(args.run) != 1:
        print("plots: an eye plot takes one run folder", file=sys.stderr)
        return 1
    else:
        eye_plot(args.run[0], args.out, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
