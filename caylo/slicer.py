import argparse
import sys
import tomllib
import zipfile
from pathlib import Path

import numpy as np

from . import lane, raw, spice
from .bench import command_setting, cpu_seconds, figure, note
from .characterise import (SEARCH_RATIO, SEARCH_START, CharacteriseError, Characterisation, Waves, code_levels,
                           mismatch_sigma, seed_cell)
from .figures import CODES, UI
from .trim import BalancedEye, TrimError, train


SEEDS = tuple(range(1, 21))
MID_CODE = 28
HEIGHT = 60e-3               # least eye height of the specification
NEIGHBOURS = 3               # the lane's other slicers
PERIOD = 4 * UI
STEP = "2p"                  # a longer step stalls the start from rest
DAC_GROUP = 16
RAW_FIRST = 20e-3            # first step of a search, which reaches 2.5 times as far
RAW_STEPS = 11
RESIDUAL_FIRST = 6e-3
RESIDUAL_STEPS = 8
RESULTS = "slicer_offsets.npz"


class SlicerError(Exception):
    pass


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise SlicerError("the worst of no values, or of values that are not finite")
    return float(values[np.argmax(np.abs(values))])


def seeded_cells(cells, seeds=SEEDS):
    """The nominal slicer and DAC, and a copy of each for every seed.

    One generator a seed draws the slicer first and its DAC after it, so the slicer
    of seed n is the one that the characterisation draws for seed n.
    """
    for cell in ("rx_slicer", "rx_dac"):
        if cell not in cells:
            raise SlicerError(f"no netlist of {cell}")
    lines = cells["rx_slicer"] + cells["rx_dac"]
    for seed in seeds:
        generator = np.random.default_rng(seed)
        lines += seed_cell(cells["rx_slicer"], seed, generator)
        lines += seed_cell(cells["rx_dac"], seed, generator)
    return lines


def trim_seed(eye, table, offset, nominal):
    """The logic's trim of one slicer whose threshold at code c is table[c] + offset.

    A slicer on this bench has no lane neighbours, so the opening that the lane's other
    slicers see is taken from three slicers without offset on the nominal DAC, in an eye
    of the least height.
    """
    thresholds = np.vstack([np.asarray(table) + offset] + [np.asarray(nominal)] * NEIGHBOURS)
    return train(eye.ones(thresholds), eye.passes(thresholds))


# DECKS
class Decks:
    def __init__(self, setting):
        self.setting = setting
        self.folder = Path(setting.folder)
        self.cpu = {}
        netlist = Path(setting.netlist)
        if not netlist.is_file():
            raise SlicerError(f"{netlist}: missing")
        cells = lane.subcircuits(netlist.read_text())
        self.library = self.folder / "slicer_cells.spice"
        self.library.write_text("\n".join(seeded_cells(cells)) + "\n")

    # the characterisation's runner, on this bench's own library and folder
    run = Characterisation.run

    def dac_outputs(self, cell, codes, guesses=None):
        """Operating point of one copy of a DAC at each code: {code: (output, node voltages)}."""
        body = ["vdd vdd 0 {vdd}"]
        body += [f"x{code} {' '.join(code_levels(code, 'vdd'))} out{code} vdd 0 {cell}" for code in codes]
        if guesses is not None:
            settings = [f"v(x{code}.{node})={value:.6g}" for code in codes
                        for node, value in guesses[code][1].items()]
            settings += [f"v(out{code})={guesses[code][0]:.6g}" for code in codes]
            body += [".nodeset " + " ".join(settings[k:k + 40]) for k in range(0, len(settings), 40)]
        body += [".control", "set filetype=binary", "op", "write dac.raw all", ".endc"]
        self.run("dac", "reference DAC at several codes", body)
        waves = Waves("dac", raw.read(self.folder / "dac.raw"))

        found = {}
        for code in codes:
            prefix = f"v(x{code}."
            nodes = {name[len(prefix):-1]: float(value[0]) for name, value in waves.vectors.items()
                     if name.startswith(prefix) and "#" not in name}
            if "node0" not in nodes:
                raise SlicerError(f"{cell}: the DAC deck gave no internal node voltages")
            found[code] = (float(waves[f"v(out{code})"][0]), nodes)
        return found

    def dac_tables(self):
        """Outputs of the nominal DAC and of every seed's DAC at all 64 codes.

        Returns the nominal table, one table a seed, and each seeded copy's node
        voltages by (seed index, code), which start the search decks settled.
        """
        # An operating point on these models falls back to gmin stepping from a cold
        # start, and ngspice's cost grows faster than the deck: one deck of 64 seeded
        # copies takes three times as long as four decks of 16. Each seeded deck starts
        # from the nominal DAC's node voltages at the same codes, and converges in a few
        # iterations.
        nominal = {}
        for first in range(0, CODES, 2 * DAC_GROUP):
            nominal.update(self.dac_outputs("rx_dac", range(first, first + 2 * DAC_GROUP)))
        seeded = {}
        for k, seed in enumerate(SEEDS):
            for first in range(0, CODES, DAC_GROUP):
                for code, found in self.dac_outputs(f"rx_dac_seed{seed}", range(first, first + DAC_GROUP),
                                                    nominal).items():
                    seeded[(k, code)] = found

        table = np.array([nominal[code][0] for code in range(CODES)])
        tables = np.array([[seeded[(k, code)][0] for code in range(CODES)] for k in range(len(SEEDS))])
        if not (np.all(np.isfinite(table)) and np.all(np.isfinite(tables))):
            raise SlicerError("a DAC output is not finite")
        if not np.all(np.diff(table) > 0):
            raise SlicerError("the nominal DAC table is not monotonic")
        if np.any(tables < -1e-3) or np.any(tables > self.setting.vdd):
            raise SlicerError("a seeded DAC output lies outside the supply")
        return table, tables, {key: found[1] for key, found in seeded.items()}

    def thresholds(self, name, codes, starts, tables, nodes, first_step, steps):
        """Input threshold of each seed's slicer on its own DAC at the given code.

        Every copy runs in one transient. Its input is held through each decision and
        moved while the clock is low, by a shrinking step against the decision.
        """
        first = PERIOD / 2
        start = first + SEARCH_START * PERIOD
        stop = float(f"{start + steps * PERIOD + 0.8 * PERIOD:.6e}")
        rate = first_step / 50e-12
        body = ["vdd vdd 0 {vdd}",
                f"vclk clks 0 pulse(0 {{vdd}} {first - lane.EDGE / 2:.4e} {lane.EDGE:.1e} {lane.EDGE:.1e} "
                f"{PERIOD / 2 - lane.EDGE:.4e} {PERIOD:.4e})",
                f"vwin win 0 pulse(0 1 {start + 0.52 * PERIOD:.4e} 5p 5p 45p {PERIOD:.4e})"]
        initial = []
        for k, seed in enumerate(SEEDS):
            bits = " ".join(code_levels(int(codes[k]), "vdd"))
            body += [f"xdac{k} {bits} ref{k} vdd 0 rx_dac_seed{seed}",
                     f"rclk{k} clks clk{k} {lane.SOURCE_OHMS}",
                     f"xslc{k} in{k} ref{k} clk{k} q{k} qb{k} vdd 0 rx_slicer_seed{seed}",
                     # q drives a capture input of the deserializer, qb only its wire
                     f"Nloadp{k} load{k} q{k} vdd vdd pmos_rvt nfin=2 l=20n",
                     f"Nloadn{k} load{k} q{k} 0 0 nmos_rvt nfin=2 l=20n"]
            body += [f"cw{net}{k} {net}{k} 0 {{cwire}}" for net in ("ref", "clk", "q", "qb", "load")]
            body += [f"cacc{k} acc{k} 0 1", f"racc{k} acc{k} 0 1e15",
                     f"bacc{k} 0 acc{k} i = v(win) * {rate:.6e} * "
                     f"pow({SEARCH_RATIO}, floor((time - {start:.6e}) / {PERIOD:.6e})) * "
                     f"tanh(({self.setting.vdd / 2:.4f} - v(q{k})) * 50)",
                     f"bin{k} ins{k} 0 v = {starts[k]:.6f} + v(acc{k})",
                     f"rin{k} ins{k} in{k} {lane.SOURCE_OHMS / 2:g}"]
            initial += [f".ic v(xdac{k}.{node})={value:.6g}" for node, value in nodes[(k, int(codes[k]))].items()]
            initial.append(f".ic v(ref{k})={tables[k][int(codes[k])]:.6g}")
        saved = [f"v(in{k})" for k in range(len(SEEDS))]
        control = [f".tran 1p {stop:.6e} 0 {STEP} uic", ".control", "set filetype=binary", "run",
                   f"write {name}.raw " + " ".join(saved), ".endc"]
        self.run(name, "slicer thresholds by successive approximation", body + initial + control)

        waves = Waves(name, raw.read(self.folder / f"{name}.raw"))
        if waves["time"][-1] < stop * (1 - 1e-9):
            raise SlicerError(f"{name}: the transient stopped at {waves['time'][-1]:.4e} s")
        reach = first_step / (1 - SEARCH_RATIO)
        levels = np.array([float(waves[f"v(in{k})"][-1]) for k in range(len(SEEDS))])
        for k, seed in enumerate(SEEDS):
            if not abs(levels[k] - starts[k]) < 0.95 * reach:
                raise SlicerError(f"seed {seed}: threshold beyond the {reach * 1e3:.0f} mV search")
        return levels


# BENCH
def edges(centres, slicer=0):
    low = f"code {centres.low[slicer]}" if centres.visible_low[slicer] else "hidden"
    high = f"code {centres.high[slicer]}" if centres.visible_high[slicer] else "hidden"
    return f"lower edge {low}, upper edge {high}"


def slicer_bench(setting):
    """Every seed's offset on its own DAC before and after the logic's trim.

    Prints and returns the figures, and returns the failures beside them.
    """
    decks = Decks(setting)
    nominal, tables, nodes = decks.dac_tables()
    eye = BalancedEye(lane.VOH_SHARE * setting.vdd, HEIGHT)
    lsb = (nominal[-1] - nominal[0]) / (CODES - 1)
    note(f"nominal DAC {nominal[0] * 1e3:.1f} to {nominal[-1] * 1e3:.1f} mV, code {MID_CODE} at "
         f"{nominal[MID_CODE] * 1e3:.2f} mV, {lsb * 1e3:.2f} mV a code")
    note(f"eye seen by training: VOH {eye.voh * 1e3:.1f} mV, middle {eye.middle * 1e3:.2f} mV, "
         f"open from {eye.bottom * 1e3:.2f} to {eye.top * 1e3:.2f} mV")

    mid = [MID_CODE] * len(SEEDS)
    levels = decks.thresholds("raw", mid, tables[:, MID_CODE], tables, nodes, RAW_FIRST, RAW_STEPS)
    offsets = levels - tables[:, MID_CODE]

    trims = [trim_seed(eye, tables[k], offsets[k], nominal) for k in range(len(SEEDS))]
    flagged = [k for k, trim in enumerate(trims) if trim.flagged[0]]
    trimmed = [k for k in range(len(SEEDS)) if k not in flagged]
    codes = np.array([trims[k].codes[0] if k in trimmed else -1 for k in range(len(SEEDS))])

    residuals = np.full(len(SEEDS), np.nan)
    if trimmed:
        at = [int(codes[k]) if k in trimmed else MID_CODE for k in range(len(SEEDS))]
        again = decks.thresholds("trimmed", at, [eye.middle] * len(SEEDS), tables, nodes, RESIDUAL_FIRST,
                                 RESIDUAL_STEPS)
        residuals[trimmed] = again[trimmed] - eye.middle

    failures = []
    for k, seed in enumerate(SEEDS):
        if k in trimmed:
            note(f"seed {seed}: raw {offsets[k] * 1e3:+.1f} mV, code {codes[k]}, "
                 f"residual {residuals[k] * 1e3:+.1f} mV")
        else:
            step = "threshold" if trims[k].eye is None else "eye-centre"
            note(f"seed {seed}: raw {offsets[k] * 1e3:+.1f} mV, flagged by the {step} trim "
                 f"({edges(trims[k].eye or trims[k].threshold)})")
            failures.append(f"seed {seed} is untrimmable")

    figures = {"raw_offset_mv": abs(worst(offsets)) * 1e3}
    if not flagged:
        figures["residual_offset_mv"] = abs(worst(residuals)) * 1e3
    figures.update({"seeds": len(SEEDS), "sigma_mv": mismatch_sigma(offsets) * 1e3, "untrimmable": len(flagged)})
    figures.update({f"{name}_cpu_s": value for name, value in decks.cpu.items()})
    for name, value in figures.items():
        figure(name, value)

    np.savez_compressed(Path(setting.folder) / RESULTS, corner=setting.corner, seeds=np.array(SEEDS),
                        raw=offsets, residual=residuals, code=codes,
                        threshold_code=np.array([trim.threshold.codes[0] for trim in trims]),
                        middle=eye.middle, nominal=nominal, tables=tables)
    return figures, failures


# PLOT
def residual_limit():
    limits = tomllib.loads(spice.LIMITS.read_text())
    for row in limits.get("spec", []):
        if row.get("name") == "slicer_residual_offset" and "max" in row:
            return float(row["max"])
    raise SlicerError(f"{spice.LIMITS.name} has no limit for the residual offset")


def plot(runs, out):
    """Each seed's offset before and after trim, one colour a corner, from the bench's saved results."""
    if not runs:
        raise SlicerError("no slicer run to plot")
    results = []
    for run in runs:
        path = Path(run)
        path = path / RESULTS if path.is_dir() else path
        if not path.is_file():
            raise SlicerError(f"{path}: no slicer results")
        try:
            with np.load(path) as data:
                results.append((str(data["corner"]) or path.parent.name, data["seeds"], data["raw"] * 1e3,
                                data["residual"] * 1e3))
        except (KeyError, ValueError, OSError, zipfile.BadZipFile) as error:
            raise SlicerError(f"{path}: {error}") from error
    limit = residual_limit()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (before, after) = plt.subplots(1, 2, figsize=(7, 2.8), dpi=80, sharex=True)
    largest = limit
    for corner, seeds, offsets, residuals in results:
        before.plot(seeds, offsets, "o", ms=4, label=corner)
        after.plot(seeds, residuals, "o", ms=4, label=corner)
        largest = max([largest] + list(np.abs(residuals[np.isfinite(residuals)])))
    after.axhspan(-limit, limit, color="tab:green", alpha=0.12, lw=0)
    after.set_ylim(-1.2 * largest, 1.2 * largest)
    before.set_title(f"before trim, code {MID_CODE}", fontsize=9)
    after.set_title("after trim", fontsize=9)
    before.set_ylabel("slicer offset (mV)")
    for axis in (before, after):
        axis.set_xlabel("seed")
        axis.axhline(0, color="0.5", lw=0.6)
        axis.grid(alpha=0.3)
    after.legend(fontsize=8, loc="upper right")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m caylo.slicer")
    parser.add_argument("--corner", default="tt", help="corner when run outside the sign-off command")
    parser.add_argument("--folder", default=None, help="run folder outside the sign-off command")
    parser.add_argument("--plot", default=None, metavar="PNG", help="plot the saved results of RUNS instead")
    parser.add_argument("runs", nargs="*", help="run folders or result files to plot")
    args = parser.parse_args(argv)
    if args.plot:
        try:
            plot(args.runs, args.plot)
        except SlicerError as error:
            print(f"slicer: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        setting = command_setting("slicer", args.corner, args.folder)
        _, failures = slicer_bench(setting)
    except (SlicerError, CharacteriseError, TrimError, spice.SpiceError, raw.RawError, OSError) as error:
        print(f"slicer: {error}", file=sys.stderr)
        figure("cpu_s", cpu_seconds())
        return 1
    figure("cpu_s", cpu_seconds())
    for failure in failures:
        print(f"slicer: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
