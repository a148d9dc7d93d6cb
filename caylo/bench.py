import argparse
import resource
import sys
from pathlib import Path

import numpy as np

from . import cosim, drift, lane, latency, measure, raw, spice
from .characterise import CharacteriseError, characterise
from .figures import SLICERS, UI, FiguresError
from .model import LATENCY_WORDS, Link, ModelError

ROOT = Path(__file__).resolve().parent.parent
SLICE_LANES = 16
LINK_SEED = 1                # offsets, skews, dividers and neighbour streams of the model's slice
TRAIN_SEED = 1               # noise and jitter draws inside the co-simulation
LANE_SEED = 7                # the one-lane link that stands for the transistor lane
DATA_WORDS = 4096            # user words a lane and a direction between the two slices
RANGE_ENDS = (-40.0, 125.0)
DRIFT_TRAIN_TEMP = {"tt": -40.0, "ss": -40.0, "ff": 125.0}   # the far end of the range from each corner's own


def figure(name, value):
    print(f"{name} = {value:.6g}")


def note(text):
    print(f"# {text}")


def command_setting(name, corner, folder=None):
    """The setting that the sign-off command hands a bench, or one of its own in build/NAME/CORNER."""
    setting = spice.from_signoff()
    if setting is None:
        folder = Path(folder or ROOT / "build" / name / corner)
        folder.mkdir(parents=True, exist_ok=True)
        setting = spice.standalone(corner, folder, lane.standalone_netlist(folder))
    return setting


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report_figures(figures):
    note(f"DAC {figures.dac[0] * 1e3:.1f} to {figures.dac[63] * 1e3:.1f} mV, "
         f"code 28 at {figures.dac[28] * 1e3:.1f} mV")
    note(f"slicer offset {figures.slicer_offset * 1e3:.2f} mV, sigma {figures.slicer_sigma * 1e3:.2f} mV, "
         f"noise {figures.slicer_noise * 1e3:.2f} mV rms ({figures.sources.get('slicer_noise', 'no source')}), "
         f"aperture {figures.slicer_aperture * 1e12:.1f} ps")
    note(f"deskew {figures.delay[0] * 1e12:.1f} to {figures.delay[63] * 1e12:.1f} ps; "
         f"driver {figures.tx_ohms:.1f} ohm")
    figure("characterise_cpu_s", figures.cpu_seconds)


def block_figures(setting, bench):
    """The blocks characterised at the setting's corner, in the bench's own run folder."""
    return characterise(setting, f"python -m caylo.bench {bench}")


def train_codes(result, index):
    return lane.Codes(reference=[int(code) for code in result.references[index]],
                      delay_i=int(result.delay_i[index]), delay_q=int(result.delay_q[index]))


# MODEL BENCH
def model_bench(setting):
    figures = block_figures(setting, "model")
    report_figures(figures)

    link = Link(figures, lanes=SLICE_LANES, seed=LINK_SEED)
    note(f"slice of {SLICE_LANES} lanes, seed {LINK_SEED}: slicer offsets "
         f"{link.offsets.min() * 1e3:.1f} to {link.offsets.max() * 1e3:.1f} mV, skews "
         f"{link.skews.min() * 1e12:.1f} to {link.skews.max() * 1e12:.1f} ps")
    result = cosim.train(figures, lanes=SLICE_LANES, offsets=link.offsets, skews=link.skews,
                         seed=TRAIN_SEED, folder=setting.folder / "cosim")
    trained = [k for k in range(result.lanes) if result.lane_trained(k)]
    for k in range(result.lanes):
        codes = train_codes(result, k)
        note(f"lane {k}: {result.status[k]}; references {codes.reference}, "
             f"delay I {codes.delay_i}, Q {codes.delay_q}")
    if not result.finished:
        raise BenchError("the training did not finish inside the bench's limit")
    if result.violations:
        raise BenchError(f"delay-code steps broke the one-step rule: {result.violations[:3]}")
    figure("train_us", result.train_us)
    figure("lanes_trained", len(trained))
    figure("train_cpu_s", result.cpu_s)

    eye = link.eye()
    figure("eye_height_mv", eye.height * 1e3)
    figure("eye_width_ui", eye.width)
    tub = link.bathtub()
    for line in tub.lines():
        note(line)
    figure("margin_1e12_ui", tub.opening)

    # A slice with no trained lane still reports its figures, so that its rows fail on their values.
    path = None
    if trained:
        path = latency.from_blocks(setting, figures, result.delay_i[trained], link.skews[trained])
        note(path.describe())
        figure("analog_delay_ns", path.delay * 1e9)
    else:
        note("no lane trained, so no I code places a sample for the analog path's delay")

    # USER WORDS BETWEEN TWO SLICES
    # The model holds every word for a whole number of words, which the logic's share leaves out.
    # Its fraction of a word, the model's own analog path, stays in the logic's share, so the
    # latency below is high by less than a cycle.
    carried = cosim.data_link(figures, words=DATA_WORDS, folder=setting.folder / "data", seed=TRAIN_SEED)
    for index, direction in enumerate(carried.DIRECTIONS):
        note(f"{direction}: trained lanes {carried.trained[index]:#06x}, aligned {carried.aligned[index]}, "
             f"{int(carried.words[index].sum())} words, {int(carried.bit_errors[index].sum())} bit errors, "
             f"latency {carried.latency_cycles[index]} cycles")
        for text in carried.problems[index]:
            note(f"{direction}: {text}")
    figure("data_words", int(carried.words.sum(axis=1).min()))
    figure("data_words_lane", int(carried.words.min()))
    figure("data_errors", int(carried.bit_errors.sum() + carried.missing.sum()))
    figure("data_cpu_s", carried.cpu_s)
    if any(cycles is None for cycles in carried.latency_cycles):
        note("the words did not cross at one constant latency in each direction, so no latency is given")
        return
    hold = LATENCY_WORDS * cosim.WORD_NS
    logic = max(carried.latency_cycles) * cosim.WORD_NS - hold
    figure("data_logic_ns", logic)
    if path is not None:
        figure("data_latency_ns", logic + path.delay * 1e9)


# LANE BENCH
def model_eye_on_lane(link, waves, sent_bits, transistor_eye):
    """The model's eye at the receive pad for the deck's bits and neighbours, on the deck's time base.

    The serializer's latency is a whole number of UI, taken from the transistors' eye centre;
    whatever is left over is the model's own timing error.
    """
    t = waves["time"]
    window = (lane.SETTLE, t[-1] - UI)
    trial = link.pad_waveform(sent_bits, t, lane.FIRST_EDGE)
    first = measure.eye(t, trial, sent_bits, UI, np.arange(0, 4e-9, 0.5e-12), *window)
    latency = int(round((transistor_eye.centre - first.centre) / UI))
    launch = lane.FIRST_EDGE + latency * UI
    wave = link.pad_waveform(sent_bits, t, launch)
    eye = measure.eye(t, wave, sent_bits, UI, first.centre + latency * UI + np.arange(-8, 8.5, 0.5) * 1e-12,
                      *window)
    return eye, launch, latency


def lane_bench(setting):
    figures = block_figures(setting, "lane")
    report_figures(figures)

    # the transistor lane's slicers are nominal devices: each carries the measured offset
    offsets = np.full((1, SLICERS), figures.slicer_offset)
    result = cosim.train(figures, lanes=1, offsets=offsets, skews=[0.0], seed=TRAIN_SEED,
                         folder=setting.folder / "cosim")
    codes = train_codes(result, 0)
    note(f"training on the model: {result.status[0]}")
    note(f"codes: references {codes.reference}, delay I {codes.delay_i}, Q {codes.delay_q}")
    if not result.finished:
        raise BenchError("the training did not finish inside the bench's limit")
    figure("trained", int(result.lane_trained(0)))
    figure("train_us", result.train_us)
    for slicer in range(SLICERS):
        figure(f"reference_code{slicer}", codes.reference[slicer])
    figure("delay_code_i", codes.delay_i)
    figure("delay_code_q", codes.delay_q)

    # the transistor lane on those codes
    load = figures.sources.get("cdelayin")
    if load is None:
        raise BenchError("the block figures hold no delay-line input capacitance for the trunk")
    cells, includes = lane.cell_file(setting)
    _, sent_bits = lane.sent_stream(lane.LANE_STOP)
    waves, deck_cpu = lane.run_lane(setting, cells, includes, codes, lane.LANE_STOP, "lane", float(load))
    t = waves["time"]
    alignment, reads = lane.received(setting, waves, sent_bits)
    figure("errors", alignment.errors)
    figure("bits", alignment.bits)
    figure("word_slip", alignment.word_slip)
    figure("align_runner_up_errors", alignment.second_best_errors)
    path = latency.on_lane(setting, waves, alignment, reads)
    note(path.describe())
    figure("analog_delay_ns", path.delay * 1e9)
    launches = [lane.rxd_launch_delays(setting, waves)]

    pad = measure.eye(t, waves["v(xlane.padrx)"], sent_bits, UI, np.arange(0, 4e-9, 0.5e-12),
                      lane.SETTLE, t[-1] - UI)
    figure("eye_height_mv", pad.height * 1e3)
    figure("eye_width_ui", pad.width)

    # the model on the same bits and neighbours
    link = Link(figures, lanes=1, seed=LANE_SEED, offsets=offsets, skews=[0.0])
    model_pad, launch, serial_latency = model_eye_on_lane(link, waves, sent_bits, pad)
    note(f"serializer latency {serial_latency} UI; model eye centre {(model_pad.centre - pad.centre) * 1e12:.1f} ps "
         f"from the transistors'")
    figure("model_eye_height_mv", model_pad.height * 1e3)
    figure("model_eye_width_ui", model_pad.width)
    figure("model_height_error_pct", 100 * abs(model_pad.height - pad.height) / pad.height)
    figure("model_width_error_pct", 100 * abs(model_pad.width - pad.width) / pad.width)

    # each slicer's sampling point against its own eye centre, transistors and model (DR-01)
    model_centre = np.mod(model_pad.centre - launch - link.pad.crossing, UI)
    model_offsets = link.sampling_from_centre(0, codes.delay_i, codes.delay_q, model_centre)
    for slicer, clock in enumerate(lane.SLICER_CLOCKS):
        sample = lane.sampling_times(waves, clock, lane.SETTLE, t[-1] - UI, setting.vdd,
                                     figures.slicer_aperture)
        figure(f"sample_from_centre{slicer}_ps", np.mean(lane.wrap(sample - pad.centre)) * 1e12)
        figure(f"model_sample_from_centre{slicer}_ps", model_offsets[slicer] * 1e12)

    parts = lane.energy(setting, waves)
    for name, value in parts.items():
        figure(name, value)
    figure("deck_cpu_s", deck_cpu)
    np.savez_compressed(setting.folder / "lane_eye.npz", t=t, pad=waves["v(xlane.padrx)"],
                        centre=pad.centre, bits=sent_bits)

    launches.append(drift_proof(setting, figures, cells, includes, float(load), sent_bits))

    # rxd against its word clock on both decks, for the logic's budget at the rx_data pins
    for name, delays in zip(("lane", "re-centred lane"), launches):
        note(f"{name}: {delays.size} rxd changes {np.min(delays) * 1e12:.1f} to {np.max(delays) * 1e12:.1f} ps "
             "after clk1g_rx rose")
    delays = np.concatenate(launches)
    figure("rxd_changes", delays.size)
    figure("rxd_earliest_ps", np.min(delays) * 1e12)
    figure("rxd_latest_ps", np.max(delays) * 1e12)


# RE-CENTRE AFTER DRIFT (DR-36)
def placement_notes(name, before, after):
    for slicer, label in enumerate(drift.NAMES):
        note(f"{name} slicer {label}: before {before.text(slicer)}; after {after.text(slicer)}")


def drift_proof(setting, figures, cells, includes, load, sent_bits):
    """Training at the far end of the temperature range, a re-centre at the corner's own, and the
    transistor lane on the re-centred codes, whose rxd launch delays it returns."""
    temp = DRIFT_TRAIN_TEMP.get(setting.corner)
    if temp is None:
        raise BenchError(f"no training temperature is set for corner {setting.corner}")
    if temp == figures.temp:
        # a run at the far end itself, as make lane-all makes, trains at the other end
        temp = sum(RANGE_ENDS) - temp
    other = characterise(spice.at_temperature(setting, temp, setting.folder / "drift"),
                         "python -m caylo.bench lane")
    if other.temp == figures.temp:
        raise BenchError(f"the drift figures are at the corner's own {figures.temp:g} C")
    note(f"drift: blocks characterised at {other.temp:g} C as well; the logic trains on the model there, "
         f"re-centres on the model at {figures.temp:g} C, and the transistor lane runs there on the re-centred codes")
    figure("drift_characterise_cpu_s", other.cpu_seconds)
    figure("drift_train_temp_c", other.temp)

    # the slice, its lanes drawn at the training temperature
    drawn = Link(other, lanes=SLICE_LANES, seed=LINK_SEED)
    trained, result = cosim.recentre(other, figures, lanes=SLICE_LANES, offsets=drawn.offsets, skews=drawn.skews,
                                     seed=TRAIN_SEED, folder=setting.folder / "recentre_slice")
    if not trained.finished or not result.finished:
        raise BenchError("the training or the re-centre of the slice did not finish inside the bench's limit")
    if result.violations:
        raise BenchError(f"delay-code steps broke the one-step rule: {result.violations[:3]}")
    judged = Link(other, lanes=SLICE_LANES, seed=LINK_SEED).retemper(figures)
    outcomes = [result.outcome(k) for k in range(SLICE_LANES)]
    outside_before = outside_after = 0
    rate_before = rate_after = 0.0
    held = []
    for k in range(SLICE_LANES):
        codes_before, codes_after = train_codes(result.before, k), train_codes(result.after, k)
        before = drift.placement(judged, k, codes_before.delay_i, codes_before.delay_q, codes_before.reference)
        after = drift.placement(judged, k, codes_after.delay_i, codes_after.delay_q, codes_after.reference)
        outside_before += int(np.sum(~before.inside))
        outside_after += int(np.sum(~after.inside))
        rate_before, rate_after = max(rate_before, before.rates.max()), max(rate_after, after.rates.max())
        note(f"slice lane {k}: {outcomes[k]} in {int(result.windows[k])} windows, I {codes_before.delay_i} to "
             f"{codes_after.delay_i}, Q {codes_before.delay_q} to {codes_after.delay_q}, references "
             f"{codes_before.reference} to {codes_after.reference}; samples from the eye centre "
             f"{', '.join(f'{e * 1e12:+.1f}' for e in before.errors)} ps before, "
             f"{', '.join(f'{e * 1e12:+.1f}' for e in after.errors)} ps after")

        # how far the codes trained at the far end hold towards the corner's own temperature
        held.append(drift.measure(other, figures, codes_before.delay_i, codes_before.delay_q,
                                  skew=drawn.skews[k], offsets=drawn.offsets[k], references=codes_before.reference))
    figure("recentre_us", result.recentre_us)
    figure("recentre_lanes", outcomes.count("re-centred"))
    figure("recentre_retrained", sum(outcome.startswith("retrain") for outcome in outcomes))
    figure("drift_outside", outside_before)
    figure("recentre_outside", outside_after)
    figure("drift_worst_rate", rate_before)
    figure("recentre_worst_rate", rate_after)
    figure("recentre_cpu_s", result.cpu_s)

    k, change, stays = drift.earliest(held)
    for line in held[k].lines():
        note(f"drift tolerance, lane {k}: {line}")
    if stays:
        note(f"drift tolerance: every slicer of every lane stays inside its opening at an estimated 1e-12 over the "
             f"{change:g} C from {other.temp:g} to {figures.temp:g} C, so the figure is a lower bound")
    else:
        note(f"drift tolerance: lane {k} leaves first, {change:.1f} C from {other.temp:g} C towards "
             f"{figures.temp:g} C, interpolated linearly between the two characterisations")
    figure("drift_tolerance_c", change)
    figure("drift_tolerance_bound", int(stays))

    # the transistor lane's own codes: a nominal lane trained at the far end, re-centred here
    offsets = np.full((1, SLICERS), other.slicer_offset)
    trained, result = cosim.recentre(other, figures, lanes=1, offsets=offsets, skews=[0.0], seed=TRAIN_SEED,
                                     folder=setting.folder / "recentre_lane")
    if not trained.finished or not result.finished:
        raise BenchError("the training or the re-centre of the lane did not finish inside the bench's limit")
    codes_before, codes = train_codes(result.before, 0), train_codes(result.after, 0)
    note(f"lane: {result.outcome(0)} in {result.recentre_us:.2f} us; delay I {codes_before.delay_i} to "
         f"{codes.delay_i}, Q {codes_before.delay_q} to {codes.delay_q}, references {codes_before.reference} to "
         f"{codes.reference}")
    figure("recentre_lane_recentred", int(result.outcome(0) == "re-centred"))
    judged = Link(other, lanes=1, seed=LANE_SEED, offsets=offsets, skews=[0.0]).retemper(figures)
    after = drift.placement(judged, 0, codes.delay_i, codes.delay_q, codes.reference)
    placement_notes("lane (model)", drift.placement(judged, 0, codes_before.delay_i, codes_before.delay_q,
                                                    codes_before.reference), after)
    held = drift.measure(other, figures, codes_before.delay_i, codes_before.delay_q, offsets=offsets[0],
                         references=codes_before.reference)
    for line in held.lines():
        note(f"lane (model), codes held: {line}")
    np.savez(setting.folder / "drift.npz", corner=setting.corner, temps=held.temps, errors=held.errors,
             left=held.left, right=held.right, after_errors=after.errors, after_left=after.left,
             after_right=after.right)

    waves, deck_cpu = lane.run_lane(setting, cells, includes, codes, lane.LANE_STOP, "recentred", load)
    t = waves["time"]
    alignment, _ = lane.received(setting, waves, sent_bits)
    figure("recentre_errors", alignment.errors)
    figure("recentre_bits", alignment.bits)
    pad = measure.eye(t, waves["v(xlane.padrx)"], sent_bits, UI, np.arange(0, 4e-9, 0.5e-12),
                      lane.SETTLE, t[-1] - UI)
    for slicer, clock in enumerate(lane.SLICER_CLOCKS):
        sample = lane.sampling_times(waves, clock, lane.SETTLE, t[-1] - UI, setting.vdd, figures.slicer_aperture)
        figure(f"recentre_sample_from_centre{slicer}_ps", np.mean(lane.wrap(sample - pad.centre)) * 1e12)
    figure("recentre_deck_cpu_s", deck_cpu)
    return lane.rxd_launch_delays(setting, waves)


class BenchError(Exception):
    pass


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m caylo.bench")
    parser.add_argument("bench", choices=["model", "lane"])
    parser.add_argument("--corner", default="tt", help="corner when run outside the sign-off command")
    parser.add_argument("--folder", default=None, help="run folder outside the sign-off command")
    args = parser.parse_args(argv)
    try:
        setting = command_setting(args.bench, args.corner, args.folder)
        (model_bench if args.bench == "model" else lane_bench)(setting)
    except (BenchError, CharacteriseError, FiguresError, ModelError, cosim.CosimError, lane.LaneError,
            drift.DriftError, spice.SpiceError, raw.RawError, measure.MeasureError, latency.LatencyError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        figure("cpu_s", cpu_seconds())
        return 1
    figure("cpu_s", cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
