"""The serializer's word window: how late after clk1g rises a word may settle, and how early the next may begin."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from . import lane, latency, raw, spice
from .bench import command_setting, cpu_seconds, figure, note
from .prbs import WORD_BITS

UI = lane.UI
WORD = lane.WORD
LEADING_WORDS = 4            # words at the lane's own delay before a sweep starts
TRAILING_WORDS = 2           # words after the last step, at its delay, until its bits are out
# Each step moves one word's change against its clk1g edge. The late sweep walks towards the middle
# of the cycle, where the first bits of a word leave for the driver; the early sweep walks from the
# lane's own delay back past the rising edge, where the last bits are taken.
SWEEPS = {"late": 1e-12 * (200 + 25 * np.arange(14)), "early": 1e-12 * (50 - 10 * np.arange(12))}
# The driver's stack conducts a leg from 40 ps before its UI opens to 20 ps after it closes, so the
# leg must sit within 20 % of vdd of its rail over that span, as the serializer bench checks it.
OPENS_BEFORE = 40e-12
CLOSES_AFTER = 20e-12
RAIL_SHARE = 0.2
STEP = "2p"


class WindowError(Exception):
    pass


# STIMULUS
def word_delays(sweep):
    """Each word's change after its clk1g edge: leading words at the lane's delay, then the sweep."""
    sweep = np.asarray(sweep, dtype=float)
    return np.concatenate([np.full(LEADING_WORDS, lane.LOGIC_DELAY), sweep, np.full(TRAILING_WORDS, sweep[-1])])


def word_sources(prefix, words, delays, vdd, edge=lane.EDGE):
    """PWL sources for d0..d15 through the lane's source resistance, word k changing at its delay
    after clk1g's edge k."""
    changes = lane.FIRST_EDGE + WORD * np.arange(len(delays)) + np.asarray(delays)
    lines = []
    for bit in range(WORD_BITS):
        levels = words[:len(delays), bit]
        points = [(0.0, vdd * levels[0])]
        for k in range(1, len(delays)):
            if levels[k] != levels[k - 1]:
                points += [(changes[k] - edge / 2, vdd * levels[k - 1]), (changes[k] + edge / 2, vdd * levels[k])]
        text = " ".join(f"{time:.4e} {value:.4g}" for time, value in points)
        lines.append(f"v{prefix}d{bit} {prefix}d{bit}s 0 pwl({text})")
        lines.append(f"r{prefix}d{bit} {prefix}d{bit}s {prefix}d{bit} {lane.SOURCE_OHMS}")
    return lines


def deck(setting, cells, words, sweeps, stop):
    """One serializer a sweep, each on its own sources, in one transient."""
    lines = ["CAYLO serializer word window", f".include {setting.header}", f".include {cells}",
             "", "* SUPPLY", f"vdd vdd 0 {lane.RAMP}"]
    saved = []
    for name, sweep in sweeps.items():
        data = " ".join(f"{name}d{bit}" for bit in range(WORD_BITS))
        phases = " ".join(f"{name}ph{phase}" for phase in range(4))
        legs = " ".join(f"{name}q{leg}" for leg in range(4))
        lines += ["", f"* {name.upper()} SWEEP", *lane.clock_sources(name),
                  *word_sources(name, words, word_delays(sweep), setting.vdd)]
        lines.append(f"x{name} {data} {name}clk1g {phases} {legs} vdd 0 tx_serializer")
        # each leg drives the driver's gates in the lane; the serializer bench loads them alike
        lines += [f"c{name}q{leg} {name}q{leg} 0 {{2f*cscale+cwire}}" for leg in range(4)]
        saved += [f"v({name}q{leg})" for leg in range(4)]
    lines += lane.run_control(stop, "word_window.raw", saved, step=STEP)
    return "\n".join(lines) + "\n"


# MEASUREMENT
def leg_latency(t, legs, vdd, sent_bits, words):
    """UI index less sent bit index on the legs, read from the UIs that only the leading words can
    fill, since no bit leaves in a UI before its own index."""
    try:
        return latency.serializer_latency(t, legs, vdd, sent_bits, last=words * WORD_BITS) + WORD_BITS
    except latency.LatencyError as error:
        raise WindowError(str(error)) from error


def bits_inside(t, legs, vdd, sent_bits, shift, count):
    """Whether each of the first count sent bits holds its leg within RAIL_SHARE of its rail from
    OPENS_BEFORE ahead of its UI to CLOSES_AFTER behind it. Sent bit m goes out in the UI with index
    m + shift, which opens at FIRST_EDGE + (m + shift) UI, on leg (m + shift) % 4."""
    t = np.asarray(t, dtype=float)
    inside = np.empty(count, dtype=bool)
    for m in range(count):
        opens = lane.FIRST_EDGE + (m + shift) * UI
        start, end = opens - OPENS_BEFORE, opens + UI + CLOSES_AFTER
        if start < t[0] or end > t[-1]:
            raise WindowError(f"the window of sent bit {m} lies outside the run")
        leg = np.asarray(legs[(m + shift) % 4], dtype=float)
        span = (t > start) & (t < end)
        values = np.concatenate(([np.interp(start, t, leg)], leg[span], [np.interp(end, t, leg)]))
        if sent_bits[m]:
            inside[m] = bool(np.all(values > (1 - RAIL_SHARE) * vdd))
        else:
            inside[m] = bool(np.all(values < RAIL_SHARE * vdd))
    return inside


@dataclass
class Sweep:
    delays: np.ndarray       # change after the clk1g edge, one a step
    passed: np.ndarray       # both words around the change kept every bit inside its window
    outside: np.ndarray      # bits outside their windows in those two words

    @property
    def edge(self):
        """The last delay of the unbroken run of passing steps from the first."""
        if not self.passed[0]:
            raise WindowError(f"the first step, {self.delays[0] * 1e12:.0f} ps, already fails")
        if np.all(self.passed):
            raise WindowError(f"every step passes up to {self.delays[-1] * 1e12:.0f} ps, so the window's edge "
                              "lies beyond the sweep")
        return float(self.delays[int(np.argmin(self.passed)) - 1])

    def text(self):
        return ", ".join(f"{delay * 1e12:.0f} ps {outside}" for delay, outside in zip(self.delays, self.outside))


def judge(inside, sweep):
    """Each step of a sweep, judged on the words before and after its change."""
    words = inside[:(len(inside) // WORD_BITS) * WORD_BITS].reshape(-1, WORD_BITS)
    steps = np.asarray(sweep, dtype=float)
    changes = LEADING_WORDS + np.arange(steps.size)
    if changes[-1] >= words.shape[0]:
        raise WindowError("the run ends before the last step's word")
    outside = np.array([int(np.sum(~words[k - 1]) + np.sum(~words[k])) for k in changes])
    return Sweep(steps, outside == 0, outside)


# BENCH
def run(setting, sweeps=SWEEPS):
    cells = lane.subcircuits(setting.netlist.read_text())
    if "tx_serializer" not in cells:
        raise WindowError("no netlist of tx_serializer")
    library = setting.folder / "word_window_cells.spice"
    library.write_text("\n".join(cells["tx_serializer"]) + "\n")

    count = LEADING_WORDS + max(len(sweep) for sweep in sweeps.values()) + TRAILING_WORDS
    stop = lane.FIRST_EDGE + count * WORD
    words, sent_bits = lane.sent_stream(stop)
    _, cpu = spice.run(deck(setting, library, words, sweeps, stop), setting.folder, "word_window")
    waves = raw.read(setting.folder / "word_window.raw")
    t = waves["time"]
    if t[-1] < stop * 0.999:
        raise WindowError(f"word_window: the transient stopped at {t[-1]:.3e} s")

    results = {}
    for name, sweep in sweeps.items():
        legs = [waves[f"v({name}q{leg})"] for leg in range(4)]
        shift = leg_latency(t, legs, setting.vdd, sent_bits, LEADING_WORDS)
        judged = (LEADING_WORDS + len(sweep)) * WORD_BITS
        results[name] = judge(bits_inside(t, legs, setting.vdd, sent_bits, shift, judged), sweep)
        note(f"{name} sweep, bits outside their windows in the two words around each change: {results[name].text()}")
    return results, cpu


def bench(setting):
    results, cpu = run(setting)
    figure("settled_ps", round(results["late"].edge * 1e12, 3))
    figure("held_ps", round(results["early"].edge * 1e12, 3))
    figure("steps", sum(len(sweep.delays) for sweep in results.values()))
    figure("deck_cpu_s", cpu)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m caylo.word_window")
    parser.add_argument("--corner", default="tt", help="corner when run outside the sign-off command")
    parser.add_argument("--folder", default=None, help="run folder outside the sign-off command")
    args = parser.parse_args(argv)
    try:
        bench(command_setting("word_window", args.corner, args.folder))
    except (WindowError, spice.SpiceError, raw.RawError, latency.LatencyError, lane.LaneError) as error:
        print(f"word_window: {error}", file=sys.stderr)
        figure("cpu_s", cpu_seconds())
        return 1
    figure("cpu_s", cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
