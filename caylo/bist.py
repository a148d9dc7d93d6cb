import argparse
import sys
from pathlib import Path

import numpy as np

from . import cosim
from .figures import FiguresError, load
from .records import RecordError, checkout_state, escape, table

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
SLICE_LANES = 16
SEED = 1
CODE_NAMES = ["delay I", "delay Q", "reference 0", "reference 1", "reference 2", "reference 3"]


def run_bist(lane, corner, folder, cases=cosim.CASES, slicer=0, delay_stride=1, reference_stride=1,
             prbs_ns=4000, rtl=cosim.RTL):
    """Training, PRBS31 checking and a margin scan of one lane of the slice on the model.

    The other fifteen lanes are disabled and their word clocks held stopped, so that only this
    lane trains; their logic still runs in the simulation.
    """
    if not 0 <= lane < SLICE_LANES:
        raise cosim.CosimError(f"no lane {lane} in a slice of {SLICE_LANES}")
    figures = load(Path(cases) / f"figures_{corner}.json")
    actions = [{"do": "train"}, {"do": "prbs", "ns": prbs_ns},
               {"do": "scan", "lane": lane, "slicer": slicer, "delay_stride": delay_stride,
                "reference_stride": reference_stride}]
    others = [k for k in range(SLICE_LANES) if k != lane]
    record = cosim.run(figures, actions, lanes=SLICE_LANES, seed=SEED, folder=folder, name="bist",
                       rtl=rtl, enable=1 << lane, stopped=others, trace=[lane])
    trained = cosim.train_result(record["results"][0], record["cpu_s"], record["violations"])
    check = record["results"][1]
    scan = cosim.scan_result(record["results"][2], record["cpu_s"])
    trace = np.array(record["trace"][str(lane)], dtype=float)
    start = record["results"][0]["start_ns"]
    end = start + 1000 * trained.train_us
    before = trace[trace[:, 0] <= start]
    during = trace[(trace[:, 0] > start) & (trace[:, 0] <= end)]
    if len(before) == 0:
        raise cosim.CosimError("the code trace holds nothing before the TRAIN write")
    first = np.concatenate([[start], before[-1, 1:]])
    last = np.concatenate([[end], (during if len(during) else before)[-1, 1:]])
    return trained, check, scan, np.vstack([first, during, last]), record


# REPORT
def map_rows(scan, stride):
    rows = []
    for code in range(0, 64, 1 << stride):
        if scan.passed[code]:
            rows.append((code, int(scan.low[code]), int(scan.high[code])))
        else:
            rows.append((code, None, None))
    return rows


def print_report(lane, corner, trained, check, scan, delay_stride, record):
    status = trained.status[lane]
    print(f"# lane {lane} at {corner}, alone in a slice of {SLICE_LANES}")
    print(f"# training: {status}, {trained.train_us:.2f} us")
    print(f"# references {trained.references[lane].tolist()}, delay I {trained.delay_i[lane]}, "
          f"Q {trained.delay_q[lane]}, bit slip {status.bit_slip}, gearbox phase {status.gearbox_phase}")
    errors, words = check["errors"][lane], check["words"][lane]
    print(f"# PRBS31: {errors} errors in {32 * words} bits ({words} words)")
    print(f"# margin map of slicer {scan.slicer}: passing reference codes at each delay code")
    for code, low, high in map_rows(scan, delay_stride):
        if low is None:
            print(f"#   {code:2d}   none")
        else:
            bar = "".join("#" if low <= ref <= high else "." for ref in range(64))
            print(f"#   {code:2d}  {low:2d} to {high:2d}  {bar}")
    if not scan.finished:
        print("# the scan did not finish inside the bench's limit")
    if scan.codes_after != scan.codes_before:
        print(f"# codes did not return: {scan.codes_after} after, {scan.codes_before} before")
    if record["violations"]:
        print(f"# delay-code step breaches: {'; '.join(record['violations'][:3])}")
    print(f"trained = {int(trained.lane_trained(lane))}")
    print(f"train_us = {trained.train_us:.3f}")
    print(f"prbs31_errors = {errors}")
    print(f"prbs31_bits = {32 * words}")
    print(f"cpu_s = {record['cpu_s']:.1f}")


# RECORD
def map_summary(scan, stride):
    """Openings of the margin map around the codes that training chose."""
    rows = map_rows(scan, stride)
    passing = [row for row in rows if row[1] is not None]
    home = scan.codes_before
    delay = home["delay_q" if scan.slicer % 2 else "delay_i"]
    reference = home["reference"][scan.slicer]
    summary = {"map_slicer": scan.slicer, "map_delay_codes_scanned": len(rows),
               "map_delay_codes_passing": len(passing)}
    if passing:
        widest = max(passing, key=lambda row: row[2] - row[1])
        summary["map_widest_reference_opening"] = widest[2] - widest[1] + 1
        summary["map_widest_at_delay_code"] = widest[0]

    # opening through the trained point, at the nearest scanned delay code
    nearest = min(range(len(rows)), key=lambda k: abs(rows[k][0] - delay))
    code, low, high = rows[nearest]
    summary["map_reference_opening_at_trained"] = 0 if low is None else high - low + 1
    inside = [low is not None and low <= reference <= high for _, low, high in rows]
    width = 0
    if inside[nearest]:
        first = last = nearest
        while first > 0 and inside[first - 1]:
            first -= 1
        while last < len(rows) - 1 and inside[last + 1]:
            last += 1
        width = rows[last][0] - rows[first][0] + (1 << stride)
    summary["map_delay_opening_at_trained"] = width
    return summary


def command_line(args):
    words = ["python -m caylo.bist", f"--lane {args.lane}", f"--corner {args.corner}"]
    if args.slicer:
        words.append(f"--slicer {args.slicer}")
    if args.delay_stride != 1:
        words.append(f"--delay-stride {args.delay_stride}")
    if args.reference_stride != 1:
        words.append(f"--reference-stride {args.reference_stride}")
    if Path(args.cases).resolve() != Path(cosim.CASES).resolve():
        words.append(f"--cases {args.cases}")
    return " ".join(words)


def record_text(args, commit, clean, trained, check, scan, record):
    lane = args.lane
    status = trained.status[lane]
    words = int(check["words"][lane])
    figures = [("trained", int(trained.lane_trained(lane)), ""),
               ("train_us", f"{trained.train_us:.3f}", "us"),
               *[(f"reference_code{slicer}", int(code), "") for slicer, code in enumerate(trained.references[lane])],
               ("delay_code_i", int(trained.delay_i[lane]), ""),
               ("delay_code_q", int(trained.delay_q[lane]), ""),
               ("bit_slip", status.bit_slip, ""),
               ("gearbox_phase", status.gearbox_phase, ""),
               ("prbs31_errors", int(check["errors"][lane]), ""),
               ("prbs31_bits", 32 * words, ""),
               *[(name, value, "") for name, value in map_summary(scan, args.delay_stride).items()],
               ("delay_step_breaches", len(record["violations"]), ""),
               ("cpu_s", f"{record['cpu_s']:.1f}", "s")]
    step = 1 << args.delay_stride
    lines = [f"# Built-in self-test of lane {lane} at {args.corner}",
             "",
             f"Written by `{command_line(args)}` (`make bist`). Do not edit by hand.",
             "",
             f"The slice logic ran in Icarus on the link model with the committed block figures of {args.corner}. "
             f"Lane {lane} was enabled alone and trained, then checked PRBS31, then scanned the margin map of "
             f"slicer {scan.slicer} every {step} delay codes and every {1 << args.reference_stride} reference codes. "
             "Every figure is from the model. Openings are counted in codes of the scanned grid.",
             "",
             "## Run",
             ""]
    lines += table(["Item", "Value"], [["Command", f"`{command_line(args)}`"],
                                       ["Commit", commit],
                                       ["Tree", "clean" if clean else "modified"],
                                       ["Training", escape(status)],
                                       ["Scan", "finished" if scan.finished else "not finished"]])
    lines += ["", "## Figures", ""]
    lines += table(["Figure", "Value", "Unit"], [[f"bist.{name}", value, unit] for name, value, unit in figures])
    return "\n".join(lines) + "\n"


def plot_training(trace, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = (trace[:, 0] - trace[0, 0]) / 1000
    fig, axis = plt.subplots(figsize=(6, 3.4), dpi=80)
    for column, name in enumerate(CODE_NAMES, start=1):
        axis.step(time, trace[:, column], where="post", lw=1.0, label=name)
    axis.set_xlabel("time from the TRAIN write (us)")
    axis.set_ylabel("code")
    axis.set_ylim(-1, 64)
    axis.set_title(title, fontsize=10)
    axis.legend(fontsize=7, ncol=3, loc="upper right")
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def plot_margin(scan, delay_stride, home, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axis = plt.subplots(figsize=(6, 3.4), dpi=80)
    step = 1 << delay_stride
    for code, low, high in map_rows(scan, delay_stride):
        if low is not None:
            axis.bar(code, high - low + 1, bottom=low - 0.5, width=0.8 * step, color="tab:blue", alpha=0.6)
    line = "delay_q" if scan.slicer % 2 else "delay_i"
    axis.plot(home[line], home["reference"][scan.slicer], "x", color="tab:red", ms=8, label="trained codes")
    axis.set_xlabel(f"delay code ({'Q' if scan.slicer % 2 else 'I'})")
    axis.set_ylabel(f"reference code, slicer {scan.slicer}")
    axis.set_xlim(-1, 64)
    axis.set_ylim(-1, 64)
    axis.set_title(title, fontsize=10)
    axis.legend(fontsize=7, loc="upper right")
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m caylo.bist",
                                     description="Training, PRBS31 and a margin map of one lane on the model.")
    parser.add_argument("--lane", type=int, default=5)
    parser.add_argument("--corner", default="tt", choices=cosim.CORNERS)
    parser.add_argument("--slicer", type=int, default=0, choices=range(4))
    parser.add_argument("--delay-stride", type=int, default=1, choices=range(4), help="log2 of the delay step")
    parser.add_argument("--reference-stride", type=int, default=1, choices=range(4),
                        help="log2 of the reference step")
    parser.add_argument("--folder", default=str(ROOT / "build" / "bist"))
    parser.add_argument("--cases", default=str(cosim.CASES), help="folder of figures_{tt,ss,ff}.json")
    parser.add_argument("--doc", default=str(DOC), help="folder of the two plots")
    parser.add_argument("--record", help="record to write (default doc/records/bist_CORNER.md)")
    args = parser.parse_args(argv)

    try:
        commit, clean = checkout_state(ROOT)
        trained, check, scan, trace, record = run_bist(args.lane, args.corner, args.folder, args.cases,
                                                       args.slicer, args.delay_stride, args.reference_stride)
    except (cosim.CosimError, FiguresError, RecordError) as error:
        print(f"bist: {error}", file=sys.stderr)
        return 1
    print_report(args.lane, args.corner, trained, check, scan, args.delay_stride, record)
    target = Path(args.record or DOC / "records" / f"bist_{args.corner}.md")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(record_text(args, commit, clean, trained, check, scan, record))
    print(f"# record written to {target}")
    doc = Path(args.doc)
    doc.mkdir(parents=True, exist_ok=True)
    if trace.ndim != 2 or len(trace) < 2:
        print("bist: no code trace was recorded", file=sys.stderr)
        return 1
    title = f"Lane {args.lane}, {args.corner}, logic on the model"
    plot_training(trace, doc / "bist_training.png", f"Training codes, {title.lower()}")
    plot_margin(scan, args.delay_stride, scan.codes_before, doc / "bist_margin.png", f"Margin map, {title.lower()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
