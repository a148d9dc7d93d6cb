import argparse
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parent.parent
SPICE_PATH = ROOT / "circuits" / "channel.sp"
PLOT_PATH = ROOT / "doc" / "channel.png"

MM = 1e-3
GHZ = 1e9

# GEOMETRY AND PORTS
LENGTH = 12 * MM
SECTIONS = 32
TRACES = 3
VICTIM = 1
PORTS = ["a0", "a1", "a2", "b0", "b1", "b2"]
Z_PORT = 50.0

# CONDUCTOR
R_DC = 0.80 / MM                           # ohm/m
R_SKIN = 1.062 / MM                        # ohm/m, rise of R per sqrt(f / 1 GHz)
SKIN_CORNERS = np.array([1, 4, 16, 64]) * GHZ
L_SELF = 270e-12 / MM                      # H/m, outside the copper
K_MUTUAL = {(0, 1): 0.12, (1, 2): 0.12, (0, 2): 0.04}

# DIELECTRIC
C_SELF = 120e-15 / MM                      # F/m, each trace to all other conductors
C_MUTUAL = {(0, 1): 12e-15 / MM, (1, 2): 12e-15 / MM, (0, 2): 1.5e-15 / MM}
LOSS_TANGENT = 0.020
DIELECTRIC_POLES = np.array([0.5, 2, 8, 32, 128]) * GHZ

# PADS
C_PAD = 150e-15                            # pad and ESD, each end of every trace

# PULSE AND SPECTRUM
UI = 62.5e-12
RISE = 10e-12
TOP_FREQUENCY = 200 * GHZ                  # S is taken as zero above, past the ladder's cut-off


class ChannelError(Exception):
    pass


# LADDER VALUES

@dataclass(frozen=True)
class Line:
    """Per-metre values of the three coupled traces."""
    resistance: float
    skin_resistance: np.ndarray            # parallel R-L branches in series, ohm/m
    skin_inductance: np.ndarray            # H/m
    inductance: np.ndarray                 # 3x3, H/m
    capacitance_ground: np.ndarray         # F/m to ground, each trace
    capacitance_mutual: dict               # F/m between traces
    dielectric_conductance: np.ndarray     # series R-C branches to ground, 1/R in S/m
    dielectric_capacitance: np.ndarray     # F/m

    def series_impedance(self, f):
        """Series impedance matrix per metre, shape (len(f), 3, 3)."""
        omega = 2 * np.pi * np.asarray(f, dtype=float)[:, None]
        jwl = 1j * omega * self.skin_inductance
        skin = (self.skin_resistance * jwl / (self.skin_resistance + jwl)).sum(axis=1)
        own = self.resistance + skin
        return own[:, None, None] * np.eye(TRACES) + 1j * omega[:, :, None] * self.inductance

    def shunt_admittance(self, f):
        """Shunt admittance matrix per metre, shape (len(f), 3, 3)."""
        omega = 2 * np.pi * np.asarray(f, dtype=float)[:, None]
        jwc = 1j * omega * self.dielectric_capacitance
        loss = (self.dielectric_conductance * jwc / (self.dielectric_conductance + jwc)).sum(axis=1)
        capacitance = np.diag(self.capacitance_ground)
        for (i, k), c in self.capacitance_mutual.items():
            capacitance[i, i] += c
            capacitance[k, k] += c
            capacitance[i, k] -= c
            capacitance[k, i] -= c
        return loss[:, None, None] * np.eye(TRACES) + 1j * omega[:, :, None] * capacitance

    def scaled(self, length):
        """The same values multiplied by a length, giving one ladder section."""
        return Line(self.resistance * length,
                    self.skin_resistance * length,
                    self.skin_inductance * length,
                    self.inductance * length,
                    self.capacitance_ground * length,
                    {pair: c * length for pair, c in self.capacitance_mutual.items()},
                    self.dielectric_conductance * length,
                    self.dielectric_capacitance * length)


def line():
    # The branch weights come from spreading the branches evenly over log f. Between the
    # lowest and highest corners the skin branches then add R_SKIN sqrt(f) to R, less a
    # constant, and the dielectric branches give a loss tangent close to LOSS_TANGENT.
    skin_step = np.log(SKIN_CORNERS[1] / SKIN_CORNERS[0])
    skin_resistance = np.sqrt(2) / np.pi * skin_step * R_SKIN * np.sqrt(SKIN_CORNERS / GHZ)
    skin_inductance = skin_resistance / (2 * np.pi * SKIN_CORNERS)

    inductance = np.eye(TRACES) * L_SELF
    for (i, k), coupling in K_MUTUAL.items():
        inductance[i, k] = inductance[k, i] = coupling * L_SELF

    # The outer traces count their unmodelled outer neighbours as ground, so all three
    # have the same C_SELF and impedance.
    capacitance_ground = np.full(TRACES, C_SELF)
    for (i, k), c in C_MUTUAL.items():
        capacitance_ground[i] -= c
        capacitance_ground[k] -= c

    # The dielectric loss of the coupling capacitance is lumped with the ground branches.
    dielectric_step = np.log(DIELECTRIC_POLES[1] / DIELECTRIC_POLES[0])
    dielectric_capacitance = 2 / np.pi * dielectric_step * LOSS_TANGENT * C_SELF
    dielectric_capacitance = np.full(len(DIELECTRIC_POLES), dielectric_capacitance)
    dielectric_conductance = 2 * np.pi * DIELECTRIC_POLES * dielectric_capacitance

    return Line(R_DC, skin_resistance, skin_inductance, inductance, capacitance_ground,
                dict(C_MUTUAL), dielectric_conductance, dielectric_capacitance)


def section():
    return line().scaled(LENGTH / SECTIONS)


# NETWORK

def series_chain(z):
    chain = np.zeros(z.shape[:-2] + (2 * TRACES, 2 * TRACES), dtype=complex)
    chain[..., :TRACES, :TRACES] = np.eye(TRACES)
    chain[..., TRACES:, TRACES:] = np.eye(TRACES)
    chain[..., :TRACES, TRACES:] = z
    return chain


def shunt_chain(y):
    chain = np.zeros(y.shape[:-2] + (2 * TRACES, 2 * TRACES), dtype=complex)
    chain[..., :TRACES, :TRACES] = np.eye(TRACES)
    chain[..., TRACES:, TRACES:] = np.eye(TRACES)
    chain[..., TRACES:, :TRACES] = y
    return chain


def chain_to_s(chain):
    """S-matrix of a 2n-port from its chain (ABCD) matrix, ports ordered a0..a2, b0..b2."""
    a = chain[..., :TRACES, :TRACES]
    b = chain[..., :TRACES, TRACES:]
    c = chain[..., TRACES:, :TRACES]
    d = chain[..., TRACES:, TRACES:]
    b_inverse = np.linalg.inv(b)
    y = np.empty_like(chain)
    y[..., :TRACES, :TRACES] = d @ b_inverse
    y[..., :TRACES, TRACES:] = c - d @ b_inverse @ a
    y[..., TRACES:, :TRACES] = -b_inverse
    y[..., TRACES:, TRACES:] = b_inverse @ a
    return skrf.network.y2s(y, Z_PORT)


def pad_admittance(f, cscale):
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    return 1j * omega[:, None, None] * C_PAD * cscale * np.eye(TRACES)


def ladder_chain(f, cscale=1.0):
    """Chain matrix of the pi-section ladder with its pads, the circuit that write_spice emits."""
    part = section()
    z = part.series_impedance(f)
    y = part.shunt_admittance(f)
    end = shunt_chain(y / 2 + pad_admittance(f, cscale))
    middle = np.linalg.matrix_power(series_chain(z) @ shunt_chain(y), SECTIONS - 1)
    return end @ middle @ series_chain(z) @ end


def distributed_chain(f, cscale=1.0):
    """Chain matrix of the continuous line with the same per-metre values, to check the ladder."""
    per_metre = line()
    z = per_metre.series_impedance(f)
    y = per_metre.shunt_admittance(f)
    zero = np.zeros_like(z)
    generator = np.block([[zero, z], [y, zero]]) * LENGTH
    values, vectors = np.linalg.eig(generator)
    exponential = vectors @ (np.exp(values)[..., None] * np.linalg.inv(vectors))
    pad = shunt_chain(pad_admittance(f, cscale))
    return pad @ exponential @ pad


def s_matrix(f, cscale=1.0, chain=ladder_chain):
    f = np.atleast_1d(np.asarray(f, dtype=float))
    s = np.zeros((len(f), 2 * TRACES, 2 * TRACES), dtype=complex)
    inside = f <= TOP_FREQUENCY
    if inside.any():
        s[inside] = chain_to_s(chain(f[inside], cscale))
    return s


def network(f, cscale=1.0):
    """Six-port skrf network of the ladder, ports a0, a1, a2, b0, b1, b2."""
    frequency = skrf.Frequency.from_f(np.asarray(f, dtype=float), unit="Hz")
    result = skrf.Network(frequency=frequency, s=s_matrix(frequency.f, cscale), z0=Z_PORT,
                          name="channel")
    result.port_names = list(PORTS)
    return result


def transfer(f, source, sink, cscale=1.0):
    """S-parameter from port name source to port name sink."""
    return s_matrix(f, cscale)[:, PORTS.index(sink), PORTS.index(source)]


def insertion_loss_db(f, cscale=1.0):
    return -20 * np.log10(np.abs(transfer(f, f"a{VICTIM}", f"b{VICTIM}", cscale)))


def crosstalk_db(f, cscale=1.0, aggressor=VICTIM - 1):
    """Near- and far-end crosstalk from one aggressor into the victim, dB."""
    s = s_matrix(f, cscale)
    near = s[:, PORTS.index(f"a{VICTIM}"), PORTS.index(f"a{aggressor}")]
    far = s[:, PORTS.index(f"b{VICTIM}"), PORTS.index(f"a{aggressor}")]
    return 20 * np.log10(np.abs(near)), 20 * np.log10(np.abs(far))


def group_delay(f, cscale=1.0):
    """Victim group delay in seconds, by a central difference of the S21 phase."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    delta = 10e6
    s21 = transfer(np.concatenate([f - delta, f + delta]), f"a{VICTIM}", f"b{VICTIM}", cscale)
    turn = np.angle(s21[len(f):] / s21[:len(f)])
    return -turn / (2 * np.pi * 2 * delta)


# PULSE RESPONSE

def pulse_spectrum(f, ui=UI, rise=RISE):
    """Spectrum of a 1 V trapezoid starting at t = 0, ui wide at half height, edges of rise."""
    return ui * np.sinc(f * ui) * np.sinc(f * rise) * np.exp(-1j * np.pi * f * (ui + rise))


def pulse(response, step=0.25e-12, span=4e-9, ui=UI, rise=RISE):
    """Load voltage for a 1 V source pulse behind Z_PORT, given the transfer S(f) as a function.

    The response is periodic in span, so span must cover the whole tail.
    """
    count = int(round(span / step))
    f = np.fft.rfftfreq(count, step)
    spectrum = response(f) * pulse_spectrum(f, ui, rise) / 2
    time = np.arange(count) * step
    return time, np.fft.irfft(spectrum / step, count)


def pulse_response(source=f"a{VICTIM}", sink=f"b{VICTIM}", cscale=1.0, **options):
    """Pulse response of the channel from one port to another, from the IFFT of its S-parameter."""
    return pulse(lambda f: transfer(f, source, sink, cscale), **options)


# SPICE

def spice_number(value):
    if value == 0:
        return "0"
    exponent = int(np.floor(np.log10(abs(value)) / 3) * 3)
    exponent = min(max(exponent, -15), 9)
    suffix = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "meg", 9: "g"}
    text = f"{value / 10.0**exponent:.6g}"
    return text + suffix[exponent]


def ladder_node(trace, index):
    if index == 0:
        return f"a{trace}"
    if index == SECTIONS:
        return f"b{trace}"
    return f"n{trace}_{index}"


def spice_text():
    part = section()
    lines = [f"* Package channel, {LENGTH / MM:g} mm of three coupled traces as an RLGC ladder "
             f"of {SECTIONS} sections.",
             "* Generated by python -m caylo.channel; do not edit by hand.",
             "",
             ".subckt channel a0 a1 a2 b0 b1 b2"]

    lines += ["", "* PADS AND ESD"]
    for trace in range(TRACES):
        for end in "ab":
            lines.append(f"Cpad_{end}{trace} {end}{trace} 0 {{{spice_number(C_PAD)}*cscale}}")

    for index in range(SECTIONS + 1):
        weight = 0.5 if index in (0, SECTIONS) else 1.0
        lines += ["", f"* NODE {index}"]

        # series branch from the previous node
        if index > 0:
            for trace in range(TRACES):
                head = ladder_node(trace, index - 1)
                names = [f"s{trace}_{index}_{k}" for k in range(len(part.skin_resistance) + 1)]
                nodes = [head] + names + [ladder_node(trace, index)]
                lines.append(f"Rdc{trace}_{index} {nodes[0]} {nodes[1]} "
                             f"{spice_number(part.resistance)}")
                lines.append(f"L{trace}_{index} {nodes[1]} {nodes[2]} "
                             f"{spice_number(part.inductance[trace, trace])}")
                for k, (r, l) in enumerate(zip(part.skin_resistance, part.skin_inductance)):
                    lines.append(f"Rskin{trace}_{index}_{k} {nodes[k + 2]} {nodes[k + 3]} "
                                 f"{spice_number(r)}")
                    lines.append(f"Lskin{trace}_{index}_{k} {nodes[k + 2]} {nodes[k + 3]} "
                                 f"{spice_number(l)}")
            for (i, k) in K_MUTUAL:
                coupling = part.inductance[i, k] / np.sqrt(part.inductance[i, i]
                                                           * part.inductance[k, k])
                lines.append(f"K{i}{k}_{index} L{i}_{index} L{k}_{index} {coupling:.6g}")

        # shunt branches at this node
        for trace in range(TRACES):
            node = ladder_node(trace, index)
            lines.append(f"Cg{trace}_{index} {node} 0 "
                         f"{spice_number(weight * part.capacitance_ground[trace])}")
            for k, (g, c) in enumerate(zip(part.dielectric_conductance,
                                           part.dielectric_capacitance)):
                inner = f"d{trace}_{index}_{k}"
                lines.append(f"Rdiel{trace}_{index}_{k} {node} {inner} "
                             f"{spice_number(1 / (weight * g))}")
                lines.append(f"Cdiel{trace}_{index}_{k} {inner} 0 {spice_number(weight * c)}")
        for (i, k), c in part.capacitance_mutual.items():
            lines.append(f"Cm{i}{k}_{index} {ladder_node(i, index)} {ladder_node(k, index)} "
                         f"{spice_number(weight * c)}")

    lines += ["", ".ends channel"]
    return "\n".join(lines) + "\n"


def write_spice(path):
    Path(path).write_text(spice_text())


def check(path):
    """Raise ChannelError unless the file at path holds exactly what write_spice would write."""
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"{path} is missing; run python -m caylo.channel")
    try:
        committed = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ChannelError(f"{path} cannot be read: {error}") from error
    generated = spice_text()
    if committed == generated:
        return
    old, new = committed.splitlines(), generated.splitlines()
    for number, (a, b) in enumerate(zip(old, new), start=1):
        if a != b:
            raise ChannelError(f"{path} differs from the generated netlist at line {number}: "
                               f"{a!r} instead of {b!r}; run python -m caylo.channel")
    raise ChannelError(f"{path} has {len(old)} lines, the generated netlist {len(new)}; "
                       f"run python -m caylo.channel")


# NGSPICE

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"ngspice wrote no {path}; read deck.log beside it")
    rows = path.read_text(errors="replace").splitlines()
    if not rows:
        raise ChannelError(f"{path} is empty")
    header = rows[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise ChannelError(f"{path} has no column {', '.join(missing)} (header {rows[0]!r})")
    try:
        table = [[float(value) for value in row.split()] for row in rows[1:] if row.strip()]
    except ValueError as error:
        raise ChannelError(f"{path} holds a value that is not a number: {error}") from error
    if len(table) < 2 or any(len(row) != len(header) for row in table):
        raise ChannelError(f"{path} is not a table of {len(header)} columns and several rows")
    table = np.array(table)
    return {name: table[:, column] for column, name in enumerate(header)}


def run_ngspice(folder, deck, output, names):
    """Run a deck in batch in its own folder; return its named wrdata columns and CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    (folder / output).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "deck.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ChannelError(f"ngspice failed ({run.returncode}); see {folder / 'deck.log'}")
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return read_wrdata(folder / output, names), seconds


def port_deck(title, netlist, cscale, drive, analysis, probes):
    """Deck with every port behind Z_PORT and the victim's source driven; writes data.txt."""
    lines = [title, f".include {Path(netlist).resolve()}", f".param cscale={cscale:g}"]
    for trace in range(TRACES):
        lines.append(f"Vs{trace} s{trace} 0 {drive if trace == VICTIM else 0}")
        lines.append(f"Rs{trace} s{trace} a{trace} {Z_PORT:g}")
        lines.append(f"Rl{trace} b{trace} 0 {Z_PORT:g}")
    lines += ["x1 a0 a1 a2 b0 b1 b2 channel",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              analysis,
              f"wrdata data.txt {' '.join(probes)}",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def spice_pulse_response(folder, stop=1e-9, step=0.25e-12, cscale=1.0, netlist=SPICE_PATH):
    """Pad voltages from ngspice for a 1 V one-UI pulse into the victim; also the CPU seconds."""
    drive = (f"PULSE(0 1 0 {spice_number(RISE)} {spice_number(RISE)} "
             f"{spice_number(UI - RISE)} 1)")
    analysis = f"tran {spice_number(step)} {spice_number(stop)} 0 {spice_number(step)}"
    probes = [f"v({port})" for port in PORTS]
    deck = port_deck("channel pulse response", netlist, cscale, drive, analysis, probes)
    waves, seconds = run_ngspice(folder, deck, "data.txt", ["time"] + probes)

    # ngspice can stop early and still exit 0
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise ChannelError(f"ngspice stopped at {waves['time'][-1]:.4g} s of {stop:.4g} s; "
                           f"see {Path(folder) / 'deck.log'}")
    return waves, seconds


def spice_transfer(folder, start, stop, points, cscale=1.0, netlist=SPICE_PATH):
    """S-parameters from the victim's transmit port to every port, by an ngspice ac run."""
    analysis = f"ac lin {points} {spice_number(start)} {spice_number(stop)}"
    probes = []
    for port in PORTS:
        probes += [f"real(v({port}))", f"imag(v({port}))"]
    deck = port_deck("channel transfer", netlist, cscale, "0 ac 1", analysis, probes)
    columns, _ = run_ngspice(folder, deck, "data.txt", ["frequency"] + probes)
    if len(columns["frequency"]) != points:
        raise ChannelError(f"ngspice gave {len(columns['frequency'])} of {points} frequencies")

    # a port's incident wave is half the source, so S is twice the port voltage
    transfers = {}
    for port in PORTS:
        voltage = columns[f"real(v({port}))"] + 1j * columns[f"imag(v({port}))"]
        transfers[port] = 2 * voltage - (1 if port == f"a{VICTIM}" else 0)
    return columns["frequency"], transfers


# PLOT

def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.linspace(0.05, 20, 400) * GHZ
    loss = insertion_loss_db(f)
    near, far = crosstalk_db(f)
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    axes.plot(f / GHZ, -loss, label="victim S21")
    axes.plot(f / GHZ, near, label="NEXT, one neighbour")
    axes.plot(f / GHZ, far, label="FEXT, one neighbour")
    marker = -insertion_loss_db([8 * GHZ])[0]
    axes.plot([8], [marker], "ko")
    axes.annotate(f"{-marker:.1f} dB loss at 8 GHz", (8, marker), (9.5, marker - 8),
                  arrowprops={"arrowstyle": "-"})
    axes.set_xlim(0, 20)
    axes.set_ylim(-60, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB)")
    axes.set_title(f"Package channel, {LENGTH / MM:g} mm, pads {C_PAD * 1e15:g} fF (cscale = 1)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m caylo.channel")
    parser.add_argument("--check", action="store_true",
                        help="exit non-zero if the netlist differs from the generated one")
    arguments = parser.parse_args(argv)
    if arguments.check:
        try:
            check(SPICE_PATH)
        except ChannelError as error:
            print(f"channel: {error}", file=sys.stderr)
            return 1
        return 0
    write_spice(SPICE_PATH)
    plot(PLOT_PATH)
    return 0


if __name__ == "__main__":
    sys.exit(main())
