import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "benches" / "reset" / "tb_reset.sv"
TOP = "tb_reset"
FIGURES = ("reset_unknowns", "reset_outputs")


class ResetTestError(RuntimeError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetTestError(f"{command[0]} failed ({result.returncode}); see {folder / log}")
    return result.stdout


def parse(text):
    """Return the figures printed by the testbench; every one must appear exactly once."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ResetTestError(f"testbench printed {name} {len(found)} times")
        figures[name] = int(found[0])
    if figures["reset_outputs"] == 0:
        raise ResetTestError("testbench compared no output bits")
    return figures


def reset_test(folder, rtl=RTL, bench=BENCH):
    """Build and run the reset testbench in folder; return its figures and the CPU seconds."""
    rtl, bench, folder = Path(rtl), Path(bench), Path(folder)
    sources = sorted(rtl.glob("*.sv")) if rtl.is_dir() else []
    if not sources:
        raise ResetTestError(f"no SystemVerilog sources in {rtl}")
    if not bench.is_file():
        raise ResetTestError(f"no testbench {bench}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "reset.vvp").unlink(missing_ok=True)

    start = cpu_seconds()
    run(["iverilog", "-g2012", "-o", "reset.vvp", "-s", TOP, str(bench.resolve())]
        + [str(path.resolve()) for path in sources], folder, "build.log")
    output = run(["vvp", "-n", "reset.vvp"], folder, "run.log")
    figures = parse(output)
    return figures, cpu_seconds() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m caylo.reset_test")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR or build/reset)")
    parser.add_argument("--rtl", default=str(RTL), help="folder of the RTL sources")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset")
    try:
        figures, seconds = reset_test(folder, args.rtl)
    except (ResetTestError, OSError) as error:
        print(f"reset_test: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    print(f"reset_cpu_s = {seconds:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
