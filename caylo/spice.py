"""ngspice runs for the project's command benches."""

import math
import os
import re
import resource
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "caylo.limits.toml"
OSDI = "osdi {pdk}/asap7/models/osdi/bsimcmg.osdi"

# ngspice can stop a transient and still exit 0
FATAL = re.compile(r"(^|\s)(error|aborted|timestep too small|singular matrix|"
                   r"no convergence|cannot|could not)", re.IGNORECASE)
HARMLESS = ("unrecognized parameter", "warning")


class SpiceError(Exception):
    pass


@dataclass
class Setting:
    """Where the corner's models, parameters and cells come from."""
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    params: dict


def from_signoff():
    """The setting that the sign-off command hands a command bench, or None outside it."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header and not netlist:
        return None
    if not header or not netlist:
        raise SpiceError("only one of SIGNOFF_HEADER and SIGNOFF_NETLIST is set")
    header, netlist = Path(header), Path(netlist)
    for path in (header, netlist):
        if not path.is_file():
            raise SpiceError(f"{path}: missing")
    text = header.read_text()
    params = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE))
    if "vdd" not in params:
        raise SpiceError(f"{header}: no .param vdd")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    folder = Path(os.environ.get("SIGNOFF_DIR", header.parent))
    return Setting(header, netlist, folder, corner, float(params["vdd"]),
                   {k: float(v) for k, v in params.items()})


def standalone(corner, folder, netlist):
    """Header for a run outside the sign-off command, from the locked corner table."""
    limits = tomllib.loads(LIMITS.read_text())
    match = [c for c in limits.get("corner", []) if c["name"] == corner]
    if not match:
        raise SpiceError(f"no corner {corner} in {LIMITS.name}")
    entry = match[0]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = {"vdd": float(entry["vdd"]), **{k: float(v) for k, v in entry.get("params", {}).items()}}
    lines = [f"* {corner}",
             f".include {pdk}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm",
             f".temp {entry['temp']}"]
    lines += [f".param {k}={v}" for k, v in params.items()]
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + OSDI.format(pdk=pdk) + "\n")
    return Setting(header, Path(netlist), folder, corner, params["vdd"], params)


def check_log(log):
    """Raise on a log line that says the run went wrong."""
    for line in log.splitlines():
        low = line.lower()
        if any(h in low for h in HARMLESS):
            continue
        if FATAL.search(line):
            raise SpiceError(f"ngspice: {line.strip()}")


def run(deck, folder, name):
    """Run one deck in batch in its folder; return (log text, CPU seconds)."""
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    env = dict(os.environ)
    if (folder / ".spiceinit").exists():
        env["SPICE_USERINIT_DIR"] = str(folder)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=env)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode}; see {log_path}")
    check_log(text)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return text, cpu


TEMP_LINE = re.compile(r"^[ \t]*\.temp\b.*$", re.MULTILINE | re.IGNORECASE)


def at_temperature(setting, temp, folder):
    """The same corner at another temperature, its header copied into folder with the .temp line changed."""
    temp = float(temp)
    if not math.isfinite(temp):
        raise SpiceError(f"temperature {temp} is not finite")
    text = Path(setting.header).read_text()
    found = TEMP_LINE.findall(text)
    if len(found) != 1:
        raise SpiceError(f"{setting.header}: {len(found)} .temp lines, exactly one expected")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # a name of its own, so that a copy into the corner's folder never overwrites the header it reads
    header = folder / f"{Path(setting.header).stem}_{temp:g}C{Path(setting.header).suffix}"
    header.write_text(TEMP_LINE.sub(f".temp {temp:g}", text))
    init = Path(setting.folder) / ".spiceinit"
    if init.is_file() and init.resolve() != (folder / ".spiceinit").resolve():
        shutil.copyfile(init, folder / ".spiceinit")
    return Setting(header, Path(setting.netlist), folder, setting.corner, setting.vdd, dict(setting.params))
