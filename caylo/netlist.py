"""Leaf netlists from xschem, with the wire load on every local net."""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# PORTS OF THE LEAVES
PORTS = {
    "tx_serializer": [f"d{i}" for i in range(16)] + ["clk1g", "ph0", "ph1", "ph2", "ph3",
                                                      "q0", "q1", "q2", "q3", "vdd", "vss"],
    "tx_driver": ["q0", "q1", "q2", "q3", "ph0", "ph1", "ph2", "ph3", "vgu", "pad", "vdd", "vss"],
    "tx_bias": ["iref", "vgu", "vdd", "vss"],
    "rx_slicer": ["in", "ref", "clk", "q", "qb", "vdd", "vss"],
    "rx_dac": [f"code{i}" for i in range(6)] + ["out", "vdd", "vss"],
    "rx_deserializer": ["s0", "s1", "s2", "s3", "ck4"] + [f"d{i}" for i in range(16)]
    + ["clk1g_rx", "vdd", "vss"],
    "clk_amp": ["pad", "out", "vdd", "vss"],
    "clk_delay": ["in"] + [f"code{i}" for i in range(6)] + ["out", "outb", "vdd", "vss"],
}

GLOBAL_NETS = {"0", "gnd"}

# Nodes a device line carries, by its first letter
NODE_COUNT = {"n": 4, "m": 4, "r": 2, "c": 2, "l": 2, "d": 2}


class NetlistError(Exception):
    pass


def device_nodes(line):
    """Nodes of one device line; an element we do not expect in a leaf is an error."""
    tokens = line.split()
    kind = tokens[0][0].lower()
    if kind in NODE_COUNT:
        count = NODE_COUNT[kind]
        if len(tokens) < count + 2:
            raise NetlistError(f"short device line: {line}")
        return tokens[1:1 + count]
    if kind == "x":
        plain = [t for t in tokens[1:] if "=" not in t]
        if len(plain) < 2:
            raise NetlistError(f"short instance line: {line}")
        return plain[:-1]
    raise NetlistError(f"unexpected element in a leaf: {line}")


def annotate(text, cell):
    """Return the netlist with cwire on every local net of the top cell.

    xschem writes the top cell between '**.subckt' and '**.ends' comment lines.
    The ports must be those of the plan, in its order.
    """
    lines = text.splitlines()
    starts = [i for i, l in enumerate(lines) if l.lower().startswith("**.subckt")]
    ends = [i for i, l in enumerate(lines) if l.lower().startswith("**.ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError(f"{cell}: no single top cell between **.subckt and **.ends")
    head = lines[starts[0]].split()
    if head[1] != cell:
        raise NetlistError(f"{cell}: the netlist's top cell is {head[1]}")
    ports = head[2:]
    if cell in PORTS and ports != PORTS[cell]:
        raise NetlistError(f"{cell}: ports {' '.join(ports)} differ from {' '.join(PORTS[cell])}")

    # join continuation lines before reading nodes
    body = []
    for l in lines[starts[0] + 1:ends[0]]:
        if l.startswith("+") and body:
            body[-1] += " " + l[1:]
        else:
            body.append(l)

    local = []
    for l in body:
        s = l.strip()
        if not s or s.startswith("*") or s.startswith("."):
            continue
        for node in device_nodes(s):
            if node not in ports and node.lower() not in GLOBAL_NETS and node not in local:
                local.append(node)
    if not local and len(body) > 1:
        raise NetlistError(f"{cell}: no local net found")

    wire = [f"Cwire_{re.sub(r'[^A-Za-z0-9_]', '_', n)} {n} 0 {{cwire}}" for n in local]
    out = lines[:ends[0]] + ["* wire load, one a local net"] + wire + lines[ends[0]:]
    return "\n".join(out) + "\n"


def netlist(schematic, out):
    """Run xschem headless on one schematic and write the annotated netlist."""
    schematic = Path(schematic).resolve()
    cell = schematic.stem
    rc = ROOT / "circuits" / "xschemrc"
    with tempfile.TemporaryDirectory() as tmp:
        # undo_type memory: many runs started together otherwise cut netlists short
        cmd = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl", "set undo_type memory",
               "-o", tmp, "-N", f"{cell}.spice", str(schematic)]
        result = subprocess.run(cmd, cwd=schematic.parent, capture_output=True, text=True)
        raw = Path(tmp, f"{cell}.spice")
        if result.returncode != 0 or not raw.exists():
            raise NetlistError(f"{cell}: xschem failed\n{result.stdout}{result.stderr}")
        text = raw.read_text()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(annotate(text, cell))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        netlist(args.schematic, args.out)
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
