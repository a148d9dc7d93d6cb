import argparse
import importlib
import json
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .figures import UI, BlockFigures, FiguresError
from .figures import load as load_figures

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "benches" / "logic"
CASES = ROOT / "tests" / "cases"
TOP = "caylo_bench"
TEST_MODULE = "test_slice"
LINK = "caylo.model:Link"
SLICE_LANES = 16

# REGISTER MAP
ID = 0x000
CONTROL = 0x001
LANE_ENABLE = 0x002
SCAN_CONFIG = 0x003
TRAINED = 0x004
FLAGGED = 0x005
BUSY = 0x006
LANE_BASE = 0x100
ALIGNMENT = 0x007
ALIGN_FLAGS = 0x008
STATUS, REFERENCE, DELAY, ERRORS, WORDS, LANE_ALIGN, DRIFT, EDGES = range(8)
SCAN_MAP = 0x400
SLICE_ID = 0xCA710001
MARKER = 0xD5A91D4C          # word-lock marker of the transmitter, bit 0 first
ALIGNMENT_SIGNATURE = 0x5EF2E04  # upper 27 bits of the alignment word, above the data-lane number

TRAIN = 1 << 0
SCAN = 1 << 1
CLEAR = 1 << 4
CHECK = 1 << 5
DATA = 1 << 6
FAR = 1 << 7
ALIGN_SEND = 1 << 8
ALIGN = 1 << 9
RECENTRE = 1 << 10
RECENTRING = 1 << 26
RECENTRED = 1 << 27
RETRAINED = 1 << 28
PATTERNS = {"prbs7": 0, "prbs31": 1, "marker": 2, "idle": 3}
SCAN_BUSY = 1 << 16
SCAN_DONE = 1 << 17
ALIGNED = 1 << 0
FAILED = 1 << 1
ARMED = 1 << 2
LANE_ALIGN_BITS = {8: "seen", 9: "aligned", 10: "missing", 11: "beyond reach", 12: "names another lane"}

STEPS = ["idle", "signal check", "threshold trim", "I sweep", "Q search", "eye-centre trim",
         "word lock", "done"]
FLAG_BITS = {8: "signal", 9: "trim", 10: "I sweep", 11: "Q search", 12: "centre", 13: "word lock",
             14: "time-out", 15: "clock lost"}

# BENCH TIMING
WORD_NS = 1.0
RESET_CYCLES = 24
POLL_CYCLES = 16
READ_WAIT_CYCLES = 8         # clk_1g cycles waited for reg_rvalid (latency 3)
TRAIN_LIMIT_NS = 100_000     # well past the 50 us row, so a slow training still ends
SCAN_LIMIT_NS = 400_000
RECENTRE_LIMIT_NS = 40_000   # past the lanes' wait for PRBS7, so a lane that never sees it still ends
SETTLE_NS = 200              # checkers relock after a pattern change before counting
MIN_STEP_CYCLES = 8          # word clocks between two delay-code steps
BATCH = 4                    # receive words in one bank of the bench wrapper
ALIGN_LIMIT_NS = 2000
WIRE_CYCLES = 96             # tx_data kept after an alignment send, to find the first data word
CARRY_SLACK_NS = 2000
LATE_CYCLES = 64             # a word sent this long before the end is due even without a latency
DATA_SEED = 20               # tx_word of end A; end B takes the next seed
TESTBENCH_JOBS = ("fifo",)   # cases judged on a plain Icarus testbench instead of a cocotb job


class CosimError(Exception):
    pass


def integer(signal):
    """A signal's value as an integer, or None while any bit is unknown."""
    try:
        return int(signal.value)
    except ValueError:
        return None


def lane_address(lane, offset):
    return LANE_BASE + 16 * lane + offset


def unpack(value, lanes, width):
    mask = (1 << width) - 1
    return [(value >> (width * lane)) & mask for lane in range(lanes)]


def references_of(word):
    return [(word >> (6 * slicer)) & 63 for slicer in range(4)]


@dataclass
class LaneStatus:
    word: int

    @property
    def step(self):
        return STEPS[self.word & 7]

    @property
    def trained(self):
        return bool(self.word >> 3 & 1)

    @property
    def busy(self):
        return bool(self.word >> 4 & 1)

    @property
    def clock_active(self):
        return bool(self.word >> 5 & 1)

    @property
    def flags(self):
        return [name for bit, name in FLAG_BITS.items() if self.word >> bit & 1]

    @property
    def untrimmable(self):
        return self.word >> 16 & 15

    @property
    def bit_slip(self):
        return self.word >> 20 & 31

    @property
    def gearbox_phase(self):
        return self.word >> 25 & 1

    @property
    def recentring(self):
        return bool(self.word & RECENTRING)

    @property
    def recentred(self):
        return bool(self.word & RECENTRED)

    @property
    def retrained(self):
        return bool(self.word & RETRAINED)

    def __str__(self):
        flags = ", ".join(self.flags) or "no flag"
        text = f"{self.step}, {'trained' if self.trained else 'not trained'}, {flags}"
        if self.untrimmable:
            text += f", untrimmable slicers {self.untrimmable:04b}"
        return text


def step_violations(changes, minimum=MIN_STEP_CYCLES):
    """Breaches of the one-step rule in one delay line's history.

    changes[k] is (code, word clocks since change k - 1, time in ns); the first entry is the code
    at reset release. Where the word clock stopped in between, the count is None and clk_1g
    cycles stand in for it.
    """
    found = []
    for k in range(1, len(changes)):
        code, elapsed, at = changes[k]
        step = code - changes[k - 1][0]
        if abs(step) != 1:
            found.append(f"step of {step:+d} at {at:.0f} ns")
        if elapsed is None:
            elapsed = int((at - changes[k - 1][2]) / WORD_NS)
        if k > 1 and elapsed < minimum:
            found.append(f"{elapsed} word clocks between steps at {at:.0f} ns")
    return found


# RESULTS
@dataclass
class TrainResult:
    references: np.ndarray           # (lanes, 4) codes read back through the register port
    delay_i: np.ndarray
    delay_q: np.ndarray
    status: list                     # LaneStatus of every lane
    trained: int                     # masks of the TRAINED and FLAGGED registers
    flagged: int
    train_us: float                  # TRAIN write to the last lane trained or flagged
    finished: bool
    cpu_s: float = 0.0
    violations: list = field(default_factory=list)
    unknown_bits: int = 0
    trace: dict = field(default_factory=dict)

    @property
    def lanes(self):
        return len(self.status)

    def lane_trained(self, lane):
        return bool(self.trained >> lane & 1) and not self.flagged >> lane & 1


@dataclass
class PrbsResult:
    errors: np.ndarray
    words: np.ndarray
    cpu_s: float = 0.0

    @property
    def bits(self):
        return self.words * 32


@dataclass
class ScanResult:
    lane: int
    slicer: int
    low: np.ndarray
    high: np.ndarray
    passed: np.ndarray
    codes_before: dict
    codes_after: dict
    finished: bool
    cpu_s: float = 0.0


def train_result(record, cpu=0.0, violations=(), unknown=0, trace=None):
    status = [LaneStatus(word) for word in record["status"]]
    return TrainResult(references=np.array([references_of(w) for w in record["reference"]], dtype=int),
                       delay_i=np.array([w & 63 for w in record["delay"]], dtype=int),
                       delay_q=np.array([w >> 6 & 63 for w in record["delay"]], dtype=int),
                       status=status, trained=record["trained"], flagged=record["flagged"],
                       train_us=record["train_ns"] / 1000, finished=record["finished"], cpu_s=cpu,
                       violations=list(violations), unknown_bits=unknown, trace=trace or {})


def signed_byte(value):
    return value - 256 if value & 128 else value


@dataclass
class RecentreResult:
    """Codes before and after a re-centre of every enabled lane, read through the register port."""
    before: TrainResult
    after: TrainResult
    change_i: np.ndarray             # signed code changes of the DRIFT register
    change_q: np.ndarray
    change_reference: np.ndarray     # mean reference change, in codes
    windows: np.ndarray
    edges: np.ndarray                # (lanes, 4): I low, I high, Q low, Q high
    recentre_us: float
    finished: bool
    cpu_s: float = 0.0
    violations: list = field(default_factory=list)

    @property
    def lanes(self):
        return len(self.after.status)

    def outcome(self, lane):
        status = self.after.status[lane]
        if status.retrained:
            return "retrained" if status.trained else "retrain flagged"
        if status.recentred and status.trained and not status.flags:
            return "re-centred"
        return "flagged" if status.flags else "not re-centred"


def recentre_result(record, cpu=0.0, violations=()):
    drift = record["drift"]
    before = record["before"]
    before_record = {"status": before["status"], "reference": before["reference"], "delay": before["delay"],
                     "trained": record["trained"], "flagged": record["flagged"], "train_ns": 0, "finished": True}
    after_record = {**record, "train_ns": record["recentre_ns"]}
    return RecentreResult(
        before=train_result(before_record), after=train_result(after_record),
        change_i=np.array([signed_byte(w & 0xFF) for w in drift]),
        change_q=np.array([signed_byte(w >> 8 & 0xFF) for w in drift]),
        change_reference=np.array([signed_byte(w >> 16 & 0xFF) for w in drift]),
        windows=np.array([w >> 24 & 0xFF for w in drift]),
        edges=np.array([[w >> shift & 63 for shift in (0, 6, 12, 18)] for w in record["edges"]]),
        recentre_us=record["recentre_ns"] / 1000, finished=record["finished"], cpu_s=cpu,
        violations=list(violations))


def recentre(train_figures, judge_figures, lanes=SLICE_LANES, offsets=None, skews=None, seed=1, folder=None,
             **options):
    """Training on one set of block figures, then the same link on another (another temperature of the
    corner) and a re-centre there."""
    folder = Path(folder or ROOT / "build" / "cosim")
    judge = prepare(judge_figures, folder / "judge")
    actions = [{"do": "train"}, {"do": "retemper", "figures": str(judge)}, {"do": "recentre"}]
    record = run(train_figures, actions, lanes, offsets, skews, seed, folder, "recentre", **options)
    trained = train_result(record["results"][0], record["cpu_s"], record["violations"])
    return trained, recentre_result(record["results"][2], record["cpu_s"], record["violations"])


def scan_result(record, cpu=0.0):
    words = record["map"]
    return ScanResult(lane=record["lane"], slicer=record["slicer"],
                      low=np.array([w & 63 for w in words]), high=np.array([w >> 6 & 63 for w in words]),
                      passed=np.array([bool(w >> 12 & 1) for w in words]),
                      codes_before=record["before"], codes_after=record["after"],
                      finished=record["finished"], cpu_s=cpu)


# BUILD AND RUN
def rtl_sources(rtl=RTL):
    rtl = Path(rtl)
    if not rtl.is_dir():
        raise CosimError(f"no RTL folder {rtl}")
    sources = sorted(rtl.glob("*.sv"))
    if not sources:
        raise CosimError(f"no SystemVerilog in {rtl}")
    return sources


def build(folder, lanes, rtl=RTL, ends=1):
    """Compile one end, or two facing ends, inside the bench wrapper; returns the simulation file
    and CPU seconds."""
    from cocotb_tools.runner import get_runner

    if shutil.which("iverilog") is None:
        raise CosimError("iverilog is not on PATH")
    sources = rtl_sources(rtl) + [BENCH / "caylo_bench.sv"]
    build_dir = Path(folder) / (f"build{lanes}" if ends == 1 else f"build{lanes}x{ends}")
    build_dir.mkdir(parents=True, exist_ok=True)
    log = build_dir / "build.log"
    runner = get_runner("icarus")
    before = os.times()
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, parameters={"LANES": lanes, "ENDS": ends}, always=True,
                     build_dir=build_dir, build_args=["-Wno-timescale"], log_file=log)
    except (RuntimeError, SystemExit) as error:
        tail = log.read_text()[-2000:] if log.exists() else ""
        raise CosimError(f"Icarus build failed: {error}\n{tail}") from error
    after = os.times()
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    sim = build_dir / "sim.vvp"
    if not sim.exists():
        raise CosimError(f"the build left no {sim}")
    return sim, cpu


def simulation_environment(test_dir, seed):
    import cocotb_tools.config
    import find_libpython

    libpython = find_libpython.find_libpython()
    if libpython is None:
        raise CosimError("libpython not found for cocotb")
    env = dict(os.environ)
    env["PATH"] = env.get("PATH", "") + os.pathsep + str(cocotb_tools.config.libs_dir)
    env["PYTHONPATH"] = os.pathsep.join([str(BENCH), str(ROOT)] + sys.path)
    env["PYGPI_PYTHON_BIN"] = sys.executable
    env["GPI_USERS"] = f"{libpython};{cocotb_tools.config.pygpi_entry_point()}"
    env["COCOTB_TOPLEVEL"] = TOP
    env["COCOTB_TEST_MODULES"] = TEST_MODULE
    env["TOPLEVEL_LANG"] = "verilog"
    env["COCOTB_RANDOM_SEED"] = str(seed)
    env["COCOTB_RESULTS_FILE"] = str(Path(test_dir) / "results.xml")
    # No assertion rewriting. By default pytest rewrites every module imported after the test
    # starts, and with bytecode writing off it recompiles numpy, scipy and scikit-rf in every
    # simulation (about 2 CPU s). The harness reports through its record, not through asserts.
    env["COCOTB_REWRITE_ASSERTION_FILES"] = ""
    command = ["vvp", "-m", cocotb_tools.config.lib_entry("vpi", "icarus")]
    return env, command


def simulate(sim, job, test_dir):
    """Run one job in Icarus; returns the harness's record and the CPU seconds of the run."""
    test_dir = Path(test_dir)
    test_dir.mkdir(parents=True, exist_ok=True)
    job_path = test_dir / "job.json"
    record_path = test_dir / "record.json"
    record_path.unlink(missing_ok=True)
    job = dict(job, record=str(record_path))
    job_path.write_text(json.dumps(job, indent=1) + "\n")

    env, command = simulation_environment(test_dir, job.get("seed", 1))
    env["CAYLO_JOB"] = str(job_path)
    with open(test_dir / "sim.log", "w") as log:
        process = subprocess.Popen(command + [str(sim), "-none"], cwd=test_dir, env=env,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    if not record_path.exists():
        lines = (test_dir / "sim.log").read_text().splitlines()
        errors = [line.strip() for line in lines if "Error" in line or "error" in line]
        cause = errors[-1] if errors else f"exit {process.returncode}"
        raise CosimError(f"the simulation in {test_dir} left no record ({cause})")
    record = json.loads(record_path.read_text())
    if record.get("error"):
        raise CosimError(f"the harness failed in {test_dir}: {record['error']}")
    return record, cpu


def prepare(figures, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(figures, BlockFigures):
        path = folder / "figures.json"
        figures.save(path)
    else:
        path = Path(figures)
        load_figures(path)
    return path.resolve()


def run(figures, actions, lanes=SLICE_LANES, offsets=None, skews=None, seed=1, folder=None,
        name="job", link=LINK, rtl=RTL, **options):
    """Build if needed, then run actions on the slice against the link model.

    options: stuck {lane: {slicer: 0|1}}, idle [lanes], slips {lane: bits of added delay},
    remap {lane: {I code: I code the model samples instead}}, stopped [lanes held without a word
    clock from reset], trace [lanes], enable mask, cross [[lane, lane]] (two lanes' streams
    swapped between transmitter and receiver), tx_phases {lane: serializer clock after clk_1g, ps},
    data (drive tx_word and record the data port), data_seed, and ends: a list of two option
    dicts, one for each end's receive direction, for two slices facing each other.
    """
    folder = Path(folder or ROOT / "build" / "cosim")
    job = {"figures": str(prepare(figures, folder)), "lanes": lanes, "seed": seed, "link": link,
           "offsets": None if offsets is None else np.asarray(offsets, float).tolist(),
           "skews": None if skews is None else np.asarray(skews, float).tolist(),
           "actions": actions}
    for key, value in options.items():
        job[key] = value
    sim, build_cpu = build(folder, lanes, rtl, end_count(job))
    record, cpu = simulate(sim, job, folder / name)
    record["cpu_s"] = cpu + build_cpu
    return record


def train(figures, lanes=SLICE_LANES, offsets=None, skews=None, seed=1, folder=None, **options):
    """Train every lane on the model; codes, masks and flags come back through the register port."""
    record = run(figures, [{"do": "train"}], lanes, offsets, skews, seed, folder, "train", **options)
    return train_result(record["results"][0], record["cpu_s"], record["violations"],
                        record["unknown_bits"], record.get("trace"))


def prbs_check(figures, lanes=SLICE_LANES, offsets=None, skews=None, seed=1, folder=None, ns=2000,
               **options):
    """Training, then PRBS31 whole-word checking of every lane for ns."""
    actions = [{"do": "train"}, {"do": "prbs", "ns": ns}]
    record = run(figures, actions, lanes, offsets, skews, seed, folder, "prbs", **options)
    trained = train_result(record["results"][0], record["cpu_s"], record["violations"])
    check = record["results"][1]
    return trained, PrbsResult(np.array(check["errors"]), np.array(check["words"]), record["cpu_s"])


def margin_scan(figures, lane, slicer=0, lanes=SLICE_LANES, offsets=None, skews=None, seed=1,
                folder=None, delay_stride=0, reference_stride=0, **options):
    """Training, then a margin scan of one lane and slicer."""
    actions = [{"do": "train"}, {"do": "scan", "lane": lane, "slicer": slicer,
                                 "delay_stride": delay_stride, "reference_stride": reference_stride}]
    record = run(figures, actions, lanes, offsets, skews, seed, folder, "scan", **options)
    trained = train_result(record["results"][0], record["cpu_s"], record["violations"])
    return trained, scan_result(record["results"][1], record["cpu_s"])


# DATA CHECK
@dataclass
class LaneCheck:
    words: int                   # words compared
    word_errors: int
    bit_errors: int
    missing: int                 # words due by the end of the run that never arrived
    extra: int                   # words delivered beyond those sent
    latencies: dict              # cycles from tx_word taken to rx_word delivered: count of words
    skipped: object = 0          # words sent after the alignment word before the first one delivered

    @property
    def latency(self):
        return next(iter(self.latencies)) if len(self.latencies) == 1 else None


def lane_check(sent, received, first, end_cycle):
    """Compare one lane's delivered words with the words sent from its first data word on.

    sent and received are (cycle, word) in order. The first word delivered must be sent word
    `first`; where it is a later one, the words in between count as skipped and the comparison
    goes on from there, so that a late start is not also counted as every word wrong. first None
    means the lane's first data word was never found on the wire.
    """
    if first is None:
        return LaneCheck(0, 0, 0, len(received) == 0, len(received), {}, None)
    due = sent[first:]
    words = [word for _, word in due]
    skipped = words.index(received[0][1]) if received and received[0][1] in words else (None if received else 0)
    due = due[skipped or 0:]
    word_errors = bit_errors = 0
    latencies = {}
    for (sent_cycle, word), (cycle, value) in zip(due, received):
        latency = cycle - sent_cycle
        latencies[latency] = latencies.get(latency, 0) + 1
        if value != word:
            word_errors += 1
            bit_errors += bin(value ^ word).count("1")
    extra = max(0, len(received) - len(due))
    if latencies:
        usual = max(latencies, key=latencies.get)
        expected = sum(1 for sent_cycle, _ in due if sent_cycle + usual <= end_cycle)
        missing = max(0, expected - len(received))
    else:
        missing = sum(1 for sent_cycle, _ in due if sent_cycle < end_cycle - LATE_CYCLES)
    return LaneCheck(min(len(due), len(received)), word_errors, bit_errors, missing, extra, latencies, skipped)


@dataclass
class DataCheck:
    lanes: list                  # LaneCheck of each lane
    first: list                  # index of each lane's first data word among the words sent

    @property
    def latencies(self):
        return sorted({latency for lane in self.lanes for latency in lane.latencies})

    @property
    def latency(self):
        found = self.latencies
        return found[0] if len(found) == 1 else None

    def clean(self, words=1):
        """No error, nothing missing or extra, one latency, and at least `words` words a lane."""
        return (self.latency is not None and len(set(self.first)) == 1
                and all(lane.words >= words and lane.skipped == 0
                        and not (lane.word_errors or lane.missing or lane.extra) for lane in self.lanes))

    def summary(self):
        return {"words": [lane.words for lane in self.lanes],
                "word_errors": [lane.word_errors for lane in self.lanes],
                "bit_errors": [lane.bit_errors for lane in self.lanes],
                "missing": [lane.missing for lane in self.lanes],
                "extra": [lane.extra for lane in self.lanes],
                "skipped": [lane.skipped for lane in self.lanes],
                "latencies": self.latencies, "first": self.first}


def lane_words(pairs, lane):
    return [(cycle, (value >> (32 * lane)) & 0xFFFFFFFF) for cycle, value in pairs]


def data_check(sent, received, first, end_cycle, lanes):
    """The data check of every lane; sent and received hold (cycle, all lanes' words as one
    integer, lane k at bits 32k and up)."""
    return DataCheck([lane_check(lane_words(sent, k), lane_words(received, k), first[k], end_cycle)
                      for k in range(lanes)], list(first))


def first_data_words(sent, wire, lanes):
    """Index of each lane's first taken word that follows the lane's alignment word on its tx_data.

    wire holds (cycle, tx_data) of every clk_1g cycle, 16 bits a lane. A lane whose alignment word
    never went out gets None.
    """
    found = []
    for lane in range(lanes):
        halves = [(value >> (16 * lane)) & 0xFFFF for _, value in wire]
        pairs = [halves[i] | halves[i + 1] << 16 for i in range(len(halves) - 1)]
        alignment = ALIGNMENT_SIGNATURE << 5 | lane
        if alignment not in pairs:
            found.append(None)
            continue
        after = set(pairs[pairs.index(alignment) + 2:])
        words = lane_words(sent, lane)
        found.append(next((index for index, (_, word) in enumerate(words) if word in after), None))
    return found


# HARNESS (runs inside the simulator)
def end_options(job):
    """Options of each end of a job: the job's own, overridden by its entry in job["ends"]. An end
    without a seed of its own takes the job's seed plus its index, so the two directions differ."""
    overrides = job.get("ends") or [{}]
    options = []
    for index, override in enumerate(overrides):
        merged = {key: value for key, value in job.items() if key != "ends"}
        merged["seed"] = job.get("seed", 1) + index
        merged.update(override)
        options.append(merged)
    return options


def end_count(job):
    return len(job.get("ends") or [{}])


class End:
    """One slice of the bench: its register port, its receive word clocks and the link model that
    carries the facing transmitter's words into its receivers."""

    def __init__(self, harness, index, scope, options, figures):
        self.harness = harness
        self.index = index
        self.name = "AB"[index]
        self.scope = scope
        self.options = options
        self.lanes = harness.lanes
        module, name = options.get("link", LINK).split(":")
        model = getattr(importlib.import_module(module), name)
        self.link = model(figures, lanes=self.lanes, seed=options["seed"], offsets=options.get("offsets"),
                          skews=options.get("skews"))
        for lane, slicers in options.get("stuck", {}).items():
            for slicer, level in slicers.items():
                self.link.stuck[int(lane)][int(slicer)] = level
        self.source = self           # the end whose tx_data reaches these receivers

        # stream changes between the facing transmitter and these receivers
        self.idle = set(options.get("idle", []))
        self.slips = {int(lane): bits for lane, bits in options.get("slips", {}).items()}
        self.carry = [0] * self.lanes
        self.route = list(range(self.lanes))      # receiver lane k hears transmitter lane route[k]
        for first, second in options.get("cross", []):
            self.route[first], self.route[second] = second, first
        self.remap = {int(lane): {int(code): int(other) for code, other in codes.items()}
                      for lane, codes in options.get("remap", {}).items()}
        self.substitute = {}
        self.tx_phases = {int(lane): int(ps) for lane, ps in options.get("tx_phases", {}).items()}

        # receive codes and word clocks
        self.references = [[0] * 4 for _ in range(self.lanes)]
        self.delay_i = [0] * self.lanes
        self.delay_q = [0] * self.lanes
        self.stops = [0] * self.lanes
        self.running = [False] * self.lanes
        self.changes = self.fresh_changes()
        self.closed = []             # histories ended by a slice reset, which sets every code at once
        self.resetting = False
        self.trace = {int(lane): [] for lane in options.get("trace", [])}

        # data port
        self.word_source = np.random.default_rng(options.get("data_seed", DATA_SEED + index))
        self.taken = []              # (cycle, tx_word) of every cycle with tx_ready high
        self.delivered = []          # (cycle, rx_word) of every cycle with rx_valid high
        self.wire = []               # (cycle, tx_data) for a while after each alignment send
        self.wire_until = -1
        self.sent_from = None        # first taken word and wire entry of the last alignment send
        self.received_from = None    # first delivered word after the last ALIGN write
        self.valid_unknown = 0       # cycles with rx_valid unknown
        self.word_unknown = 0        # unknown rx_word bits while rx_valid is high
        self.stray = 0               # cycles with rx_valid low and rx_word not zero
        self.stray_held = 0          # of those, cycles right after one with rx_valid high
        self.cycle = None            # last cycle the data port was sampled
        self.ready_unknown = 0

    def count(self, bits=1):
        if self.harness.checking:
            self.harness.unknown += bits

    # CLOCKS AND DATA
    def lane_scope(self, lane):
        return self.scope.lane[lane]

    def set_phase(self, lane):
        code = self.delay_i[lane]
        phase = self.link.word_clock_phase(lane, code)
        self.lane_scope(lane).phase.value = int(round(phase * 1e12)) % 1000

    def start_clock(self, lane):
        if not self.running[lane]:
            self.set_phase(lane)
            self.running[lane] = True
            self.lane_scope(lane).run.value = 1

    def stop_clock(self, lane):
        if self.running[lane]:
            self.running[lane] = False
            self.stops[lane] += 1
            self.lane_scope(lane).run.value = 0

    async def transmit(self):
        """The facing transmitter's tx_data into this end's receivers, a word a lane each clk_1g."""
        from cocotb.triggers import RisingEdge
        mask = (1 << 16) - 1
        source = self.source
        while True:
            await RisingEdge(self.harness.clock)
            value = integer(source.scope.tx_data)
            if value is None:
                self.count()
                value = 0
            if source.wire_until >= 0:
                cycle = int(self.harness.now())
                if cycle <= source.wire_until:
                    source.wire.append((cycle, value))
            words = unpack(value, self.lanes, 16)
            for lane in range(self.lanes):
                # A receiver whose word clock is stopped takes nothing in, so its stream pauses too.
                if not self.running[lane]:
                    continue
                word = words[self.route[lane]]
                if lane in self.idle:
                    word = 0
                if lane in self.substitute:
                    word = self.substitute_word(lane, word)
                if lane in self.slips:
                    stream = self.carry[lane] | (word << self.slips[lane])
                    word, self.carry[lane] = stream & mask, stream >> 16
                self.link.send(lane, word)

    def substitute_word(self, lane, word):
        """Each marker word pair leaves as one random 32-bit word, low half first."""
        state = self.substitute[lane]
        if word == MARKER & 0xFFFF:
            value = int(state["generator"].integers(0, 1 << 32))
            state["sent"].append(value)
            state["high"] = value >> 16
            return value & 0xFFFF
        if word == MARKER >> 16 and state["high"] is not None:
            word, state["high"] = state["high"], None
        return word

    def refill(self, lane, bank):
        delay_i = self.remap.get(lane, {}).get(self.delay_i[lane], self.delay_i[lane])
        received = self.link.receive_words(lane, self.references[lane], delay_i, self.delay_q[lane], BATCH)
        words = 0
        for slot, word in enumerate(received):
            words |= word << (16 * slot)
        self.lane_scope(lane).bank[bank].value = words

    async def receive(self, lane):
        from cocotb.triggers import ValueChange
        scope = self.lane_scope(lane)
        self.refill(lane, 0)
        self.refill(lane, 1)
        bank = 0
        while True:
            await ValueChange(scope.drained)
            self.refill(lane, bank)
            bank ^= 1

    def word_clocks(self, lane):
        return integer(self.lane_scope(lane).edges) or 0

    async def watch_codes(self):
        from cocotb.triggers import First, ValueChange
        scope = self.scope
        while True:
            await First(ValueChange(scope.delay_code), ValueChange(scope.ref_code))
            now = self.harness.now()
            delay, reference = integer(scope.delay_code), integer(scope.ref_code)
            if delay is None or reference is None:
                self.count()
                continue
            delays = unpack(delay, self.lanes, 12)
            references = unpack(reference, self.lanes, 24)
            for lane in range(self.lanes):
                code_i, code_q = delays[lane] & 63, delays[lane] >> 6
                refs = references_of(references[lane])
                if self.harness.checking and not self.resetting:
                    for line, old, new in (("i", self.delay_i[lane], code_i), ("q", self.delay_q[lane], code_q)):
                        if new != old:
                            self.note_change(lane, line, new, now)
                if lane in self.trace and (code_i, code_q, refs) != (self.delay_i[lane], self.delay_q[lane],
                                                                     self.references[lane]):
                    self.trace[lane].append([now, code_i, code_q] + refs)
                moved = code_i != self.delay_i[lane]
                self.delay_i[lane], self.delay_q[lane] = code_i, code_q
                self.references[lane] = refs
                if moved and self.running[lane]:
                    self.set_phase(lane)

    def fresh_changes(self):
        return {(lane, line): [] for lane in range(self.lanes) for line in "iq"}

    def note_change(self, lane, line, code, now):
        history = self.changes[(lane, line)]
        count = self.word_clocks(lane)
        elapsed = None
        if history and self.running[lane] and history[-1][3] == self.stops[lane]:
            elapsed = count - history[-1][1]
        history.append((code, count, now, self.stops[lane], elapsed))

    def note_codes(self):
        now = self.harness.now()
        for lane in range(self.lanes):
            self.note_change(lane, "i", self.delay_i[lane], now)
            self.note_change(lane, "q", self.delay_q[lane], now)
            if lane in self.trace:
                self.trace[lane].append([now, self.delay_i[lane], self.delay_q[lane]] + self.references[lane])

    def violations(self):
        found = []
        for histories in self.closed + [self.changes]:
            for (lane, line), history in histories.items():
                changes = [(code, elapsed, at) for code, _, at, _, elapsed in history]
                found += [f"lane {lane} {line.upper()}: {text}" for text in step_violations(changes)]
        return found

    def change_count(self):
        return sum(len(history) for histories in self.closed + [self.changes] for history in histories.values())

    # DATA PORT
    async def data_port(self):
        """Drives tx_word and records the words taken and delivered, once each clk_1g cycle.

        A cycle without tx_ready carries the complement of the last word, so that a word taken on
        the wrong phase arrives wrong.
        """
        from cocotb.triggers import FallingEdge
        scope = self.scope
        width = 4 * self.lanes
        mask = (1 << (8 * width)) - 1
        last = 0
        while True:
            await FallingEdge(self.harness.clock)
            cycle = int(round(self.harness.now()))
            self.cycle = cycle
            ready = integer(scope.tx_ready)
            if ready is None:
                self.ready_unknown += self.harness.checking
            if ready == 1:
                last = int.from_bytes(self.word_source.bytes(width), "little")
                scope.tx_word.value = last
                self.taken.append((cycle, last))
            else:
                scope.tx_word.value = ~last & mask

            valid = integer(scope.rx_valid)
            if valid is None:
                self.valid_unknown += self.harness.checking
                continue
            value = scope.rx_word.value
            try:
                word = int(value)
            except ValueError:
                text = str(value).lower()
                unknown = sum(text.count(c) for c in "xzuw-")
                if valid:
                    self.word_unknown += unknown
                word = int("".join("1" if c == "1" else "0" for c in text), 2) | (0 if valid else 1)
            if valid:
                self.delivered.append((cycle, word))
            elif word:
                self.stray += 1
                self.stray_held += bool(self.delivered) and self.delivered[-1][0] == cycle - 1

    def begin_send(self):
        cycle = int(round(self.harness.now()))
        self.sent_from = (len(self.taken), len(self.wire))
        self.wire_until = cycle + WIRE_CYCLES

    def begin_receive(self):
        self.received_from = len(self.delivered)

    def data_result(self):
        """The data check of the words delivered since this end's last ALIGN write."""
        source = self.source
        if self.received_from is None or source.sent_from is None:
            raise CosimError(f"end {self.name}: no alignment was started before the words were compared")
        taken_from, wire_from = source.sent_from
        sent = source.taken[taken_from:]
        received = self.delivered[self.received_from:]
        first = first_data_words(sent, source.wire[wire_from:], self.lanes)
        check = data_check(sent, received, first, self.cycle, self.lanes)
        return {"end": self.name, **check.summary(), "valid_cycles": len(self.delivered),
                "valid_unknown": self.valid_unknown, "word_unknown": self.word_unknown, "stray": self.stray,
                "stray_held": self.stray_held, "ready_unknown": self.ready_unknown, "taken": len(source.taken),
                "link_ns": self.link.latency_words * WORD_NS}

    # REGISTER PORT
    async def write(self, address, value):
        from cocotb.triggers import FallingEdge
        scope = self.scope
        await FallingEdge(self.harness.clock)
        scope.reg_addr.value = address
        scope.reg_wdata.value = value
        scope.reg_write.value = 1
        await FallingEdge(self.harness.clock)
        scope.reg_write.value = 0

    async def read(self, address):
        from cocotb.triggers import FallingEdge
        scope = self.scope
        await FallingEdge(self.harness.clock)
        scope.reg_addr.value = address
        scope.reg_read.value = 1
        await FallingEdge(self.harness.clock)
        scope.reg_read.value = 0
        for _ in range(READ_WAIT_CYCLES):
            if integer(scope.reg_rvalid) == 1:
                break
            await FallingEdge(self.harness.clock)
        else:
            raise CosimError(f"end {self.name}: no reg_rvalid within {READ_WAIT_CYCLES} cycles of the read "
                             f"of {address:#05x}")
        value = integer(scope.reg_rdata)
        if value is None:
            # an unknown read is the design's failure, judged through unknown_bits
            self.harness.unknown += 1
            return 0
        return value

    async def port_sequence(self, steps):
        """Drives the register port one clk_1g cycle a step (["write", address, value], ["read",
        address] or ["idle"]) and returns the data of the reads in order."""
        import cocotb
        from cocotb.triggers import FallingEdge
        scope = self.scope
        clock = self.harness.clock
        data = []

        async def collect():
            while True:
                await FallingEdge(clock)
                if integer(scope.reg_rvalid) == 1:
                    data.append(integer(scope.reg_rdata))

        await FallingEdge(clock)
        collector = cocotb.start_soon(collect())
        for step in steps:
            scope.reg_write.value = int(step[0] == "write")
            scope.reg_read.value = int(step[0] == "read")
            if step[0] != "idle":
                scope.reg_addr.value = step[1]
            if step[0] == "write":
                scope.reg_wdata.value = step[2]
            await FallingEdge(clock)
        scope.reg_write.value = 0
        scope.reg_read.value = 0
        for _ in range(READ_WAIT_CYCLES):
            await FallingEdge(clock)
        collector.cancel()
        return data

    async def enabled(self):
        return await self.read(LANE_ENABLE) & ((1 << self.lanes) - 1)

    async def lane_registers(self):
        status, reference, delay = [], [], []
        for lane in range(self.lanes):
            status.append(await self.read(lane_address(lane, STATUS)))
            reference.append(await self.read(lane_address(lane, REFERENCE)))
            delay.append(await self.read(lane_address(lane, DELAY)))
        return status, reference, delay

    async def training_record(self, finished, start, end, mask):
        status, reference, delay = await self.lane_registers()
        return {"do": "train", "finished": finished, "train_ns": end - start, "start_ns": start, "enabled": mask,
                "trained": await self.read(TRAINED), "flagged": await self.read(FLAGGED),
                "status": status, "reference": reference, "delay": delay,
                "outputs": {"reference": [list(r) for r in self.references],
                            "delay_i": list(self.delay_i), "delay_q": list(self.delay_q)}}

    async def alignment_record(self, finished, start):
        return {"finished": finished, "align_ns": self.harness.now() - start,
                "alignment": await self.read(ALIGNMENT), "align_flags": await self.read(ALIGN_FLAGS),
                "lanes": [await self.read(lane_address(lane, LANE_ALIGN)) for lane in range(self.lanes)]}

    async def wait_alignment(self, start, limit_ns):
        limit = start + limit_ns
        while self.harness.now() < limit:
            await self.harness.cycles_1g(POLL_CYCLES)
            if await self.read(ALIGNMENT) & (ALIGNED | FAILED):
                return True
        return False

    # HOST SEQUENCES
    async def train(self, action):
        mask = await self.enabled()
        start = self.harness.now()
        await self.write(CONTROL, TRAIN)
        limit = start + action.get("limit_ns", TRAIN_LIMIT_NS)
        finished = False
        while self.harness.now() < limit:
            await self.harness.cycles_1g(POLL_CYCLES)
            busy = await self.read(BUSY) & mask
            done = (await self.read(TRAINED) | await self.read(FLAGGED)) & mask
            if busy == 0 and done == mask:
                finished = True
                break
        return await self.training_record(finished, start, self.harness.now(), mask)

    async def align(self, action):
        """Loopback: data mode, receive alignment armed and the alignment word sent in one write."""
        start = self.harness.now()
        delivered = len(self.delivered)
        self.begin_receive()
        self.begin_send()
        await self.write(CONTROL, DATA | ALIGN | ALIGN_SEND)
        finished = await self.wait_alignment(start, action.get("limit_ns", ALIGN_LIMIT_NS))
        return {"do": "align", "delivered": delivered, **await self.alignment_record(finished, start)}

    async def recentre_record(self, finished, start, end, mask, before):
        status, reference, delay = await self.lane_registers()
        drift = [await self.read(lane_address(lane, DRIFT)) for lane in range(self.lanes)]
        edges = [await self.read(lane_address(lane, EDGES)) for lane in range(self.lanes)]
        return {"do": "recentre", "finished": finished, "recentre_ns": end - start, "start_ns": start,
                "enabled": mask, "trained": await self.read(TRAINED), "flagged": await self.read(FLAGGED),
                "status": status, "reference": reference, "delay": delay, "drift": drift, "edges": edges,
                "before": before}

    async def recentre(self, action):
        """Loopback: the host's own PRBS7 stands for the far end's, then RECENTRE on every enabled lane."""
        mask = await self.enabled()
        pattern = FAR | DATA if action.get("far") else PATTERNS["prbs7"] << 2
        await self.write(CONTROL, pattern)
        before = dict(zip(("status", "reference", "delay"), await self.lane_registers()))
        start = self.harness.now()
        await self.write(CONTROL, pattern | RECENTRE)
        if "return_after_ns" in action:
            await self.harness.cycles_1g(int(action["return_after_ns"]))
            return {"do": "recentre", "left_at": self.harness.now(), "start_ns": start}
        limit = start + action.get("limit_ns", RECENTRE_LIMIT_NS)
        finished = False
        end = start
        while self.harness.now() < limit:
            await self.harness.cycles_1g(POLL_CYCLES)
            if await self.read(BUSY) & mask == 0:
                end = self.harness.now()
                finished = True
                break
        return await self.recentre_record(finished, start, end, mask, before)

    async def service_host(self, inbox, outbox, action):
        """Two slices in data mode: each host re-centres its own receivers while the far host sends
        PRBS7, then re-arms its alignment and has the far end resume data behind an alignment word."""
        mask = await self.enabled()
        prbs_after = action.get("prbs_after_ns", 0)       # None: the far host never leaves data
        limit = self.harness.now() + action.get("limit_ns", TRAIN_LIMIT_NS)
        before = dict(zip(("status", "reference", "delay"), await self.lane_registers()))
        start = self.harness.now()
        await self.write(CONTROL, FAR | DATA | RECENTRE)
        outbox.put_nowait("send prbs7")
        transmit = DATA
        told, prbs_at = [], None
        record = None
        asked = armed = sent = aligned = False
        align_start = None
        while self.harness.now() < limit:
            await self.harness.cycles_1g(POLL_CYCLES)
            while not inbox.empty():
                message = inbox.get_nowait()
                told.append([self.harness.now(), message])
                if message == "send prbs7" and prbs_after is not None:
                    prbs_at = self.harness.now() + prbs_after
                elif message == "send marker" and not sent:
                    transmit = PATTERNS["marker"] << 2
                    await self.write(CONTROL, FAR | transmit)
                elif message == "armed":
                    transmit = DATA
                    self.begin_send()
                    await self.write(CONTROL, FAR | DATA | ALIGN_SEND)
                    sent = True
            if prbs_at is not None and self.harness.now() >= prbs_at:
                prbs_at = None
                if not sent:
                    transmit = PATTERNS["prbs7"] << 2
                    await self.write(CONTROL, FAR | transmit)
            if record is None:
                if await self.read(BUSY) & mask == 0:
                    record = await self.recentre_record(True, start, self.harness.now(), mask, before)
                elif not asked:
                    # lanes that fell back to training lock on the marker once no lane still re-centres
                    words = [await self.read(lane_address(lane, STATUS)) for lane in range(self.lanes)
                             if mask >> lane & 1]
                    waiting = [w for w in words if w & RETRAINED and w & 1 << 4 and not w >> 8 & 0xFF]
                    if waiting and all(not w & RECENTRING for w in words) and all(w & 7 >= 6 for w in waiting):
                        asked = True
                        outbox.put_nowait("send marker")
            if record is not None and not armed:
                self.begin_receive()
                align_start = self.harness.now()
                await self.write(CONTROL, FAR | transmit | ALIGN)
                armed = True
                outbox.put_nowait("armed")
            if armed and not aligned and await self.read(ALIGNMENT) & (ALIGNED | FAILED):
                aligned = True
            if aligned and sent:
                break
            if armed and sent and self.harness.now() > align_start + ALIGN_LIMIT_NS:
                break
        if record is None:
            record = await self.recentre_record(False, start, self.harness.now(), mask, before)
        record.update({"end": self.name, "asked": asked, "armed": armed, "sent": sent, "told": told})
        if align_start is not None:
            record["align"] = await self.alignment_record(aligned, align_start)
        return record

    def retemper(self, figures):
        self.link.retemper(figures)
        for lane in range(self.lanes):
            if self.running[lane]:
                self.set_phase(lane)

    async def far_host(self, inbox, outbox, action):
        """Two slices: this end's host, writing only its own slice and talking to the far host
        through the layer above (inbox and outbox)."""
        mask = await self.enabled()
        limit = self.harness.now() + action.get("limit_ns", TRAIN_LIMIT_NS)
        await self.write(CONTROL, FAR | PATTERNS["prbs7"] << 2)
        start = self.harness.now()
        await self.write(CONTROL, FAR | TRAIN)
        transmit = PATTERNS["prbs7"] << 2       # what this end's transmitter sends
        asked = armed = far_armed = sent = aligned = False
        trained, trained_at, align_start, sent_at = None, None, None, None
        told = []
        while self.harness.now() < limit:
            await self.harness.cycles_1g(POLL_CYCLES)
            while not inbox.empty():
                message = inbox.get_nowait()
                told.append([self.harness.now(), message])
                if message == "send marker" and not transmit & DATA:
                    transmit = PATTERNS["marker"] << 2
                    await self.write(CONTROL, FAR | transmit)
                elif message == "armed":
                    far_armed = True
            if trained is None:
                busy = await self.read(BUSY) & mask
                done = (await self.read(TRAINED) | await self.read(FLAGGED)) & mask
                if busy == 0 and done == mask:
                    trained_at = self.harness.now()
                    trained = await self.training_record(True, start, trained_at, mask)
                elif not asked:
                    steps = [await self.read(lane_address(lane, STATUS)) for lane in range(self.lanes)
                             if mask >> lane & 1]
                    if all(word & 7 >= 6 or word >> 8 & 0xFF for word in steps):
                        asked = True
                        outbox.put_nowait("send marker")
            if trained is not None and not armed:
                # the transmitter keeps what it sends, since the far end may still be locking
                self.begin_receive()
                align_start = self.harness.now()
                await self.write(CONTROL, FAR | transmit | ALIGN)
                armed = True
                outbox.put_nowait("armed")
            if far_armed and not sent:
                transmit = DATA
                self.begin_send()
                await self.write(CONTROL, FAR | DATA | ALIGN_SEND)
                sent = True
                sent_at = self.harness.now()
            if armed and sent and await self.read(ALIGNMENT) & (ALIGNED | FAILED):
                aligned = True
                break
            # a host gives up on alignment words that never come, as where no lane trained
            if armed and sent and far_armed and self.harness.now() > max(align_start, sent_at) + ALIGN_LIMIT_NS:
                break
        if trained is None:
            trained = await self.training_record(False, start, self.harness.now(), mask)
        record = {"end": self.name, "train": trained, "asked": asked, "armed": armed, "sent": sent,
                  "told": told}
        if align_start is not None:
            record["align"] = await self.alignment_record(aligned, align_start)
        return record

    async def prbs(self, action):
        pattern = PATTERNS[action.get("pattern", "prbs31")] << 2
        await self.write(CONTROL, pattern | CHECK)
        await self.harness.cycles_1g(SETTLE_NS)
        valid = len(self.delivered)
        await self.write(CONTROL, pattern | CHECK | CLEAR)
        await self.harness.cycles_1g(int(action.get("ns", 2000)))
        errors = [await self.read(lane_address(lane, ERRORS)) for lane in range(self.lanes)]
        words = [await self.read(lane_address(lane, WORDS)) for lane in range(self.lanes)]
        return {"do": "prbs", "errors": errors, "words": words, "valid_cycles": len(self.delivered) - valid}

    async def scan(self, action):
        lane, slicer = action["lane"], action.get("slicer", 0)
        before = self.codes(lane)
        config = lane | slicer << 4 | action.get("delay_stride", 0) << 6 | action.get("reference_stride", 0) << 8
        await self.write(SCAN_CONFIG, config)
        pattern = PATTERNS[action.get("pattern", "prbs31")] << 2
        start = self.harness.now()
        await self.write(CONTROL, pattern | SCAN)
        if "config_during" in action:
            await self.harness.cycles_1g(action["config_during"]["after_ns"])
            await self.write(SCAN_CONFIG, action["config_during"]["config"])
        limit = start + action.get("limit_ns", SCAN_LIMIT_NS)
        finished = False
        while self.harness.now() < limit:
            await self.harness.cycles_1g(4 * POLL_CYCLES)
            busy = await self.read(BUSY)
            if busy & SCAN_DONE and not busy & SCAN_BUSY:
                finished = True
                break
        scan_ns = self.harness.now() - start
        words = [await self.read(SCAN_MAP + code) for code in range(64)]
        return {"do": "scan", "lane": lane, "slicer": slicer, "finished": finished, "scan_ns": scan_ns,
                "map": words, "before": before, "after": self.codes(lane), "config": config,
                "config_after": await self.read(SCAN_CONFIG)}

    async def collect(self, lane, count, limit_ns):
        from cocotb.triggers import RisingEdge
        receive = self.scope.slice.lanes[lane].lane_logic.rx
        clock = self.lane_scope(lane).clock
        words = []
        end = self.harness.now() + limit_ns
        while len(words) < count and self.harness.now() < end:
            await RisingEdge(clock)
            if integer(receive.gear_valid) == 1:
                words.append(integer(receive.gear_word))
        return words

    async def words(self, action):
        """Non-PRBS words through the trained lanes, compared with the receive gearbox's words."""
        import cocotb
        lanes = action.get("lanes", list(range(self.lanes)))
        count = action.get("count", 48)
        await self.write(CONTROL, PATTERNS["marker"] << 2)
        await self.harness.cycles_1g(64)
        generator = np.random.default_rng(self.options["seed"] + 1000)
        for lane in lanes:
            self.substitute[lane] = {"generator": np.random.default_rng(generator.integers(1 << 31)),
                                     "sent": [], "high": None}
        tasks = {lane: cocotb.start_soon(self.collect(lane, count + 32, 40 * (count + 32)))
                 for lane in lanes}
        received = {lane: await task for lane, task in tasks.items()}
        sent = {lane: self.substitute.pop(lane)["sent"] for lane in lanes}
        return {"do": "words", "sent": {str(k): v for k, v in sent.items()},
                "received": {str(k): v for k, v in received.items()}}

    def codes(self, lane):
        return {"reference": list(self.references[lane]), "delay_i": self.delay_i[lane],
                "delay_q": self.delay_q[lane]}

    async def stop_later(self, lanes, delay_ns):
        from cocotb.triggers import Timer
        await Timer(delay_ns, "ns")
        for lane in lanes:
            self.stop_clock(lane)

    def count_unknown(self):
        count = 0
        scope = self.scope
        for signal in (scope.tx_data, scope.ref_code, scope.delay_code, scope.reg_rdata, scope.reg_rvalid):
            text = str(signal.value).lower()
            count += sum(text.count(c) for c in "xzuw-")
        return count


class Harness:
    """One simulation: one end in loopback, or two ends facing each other through two links."""

    def __init__(self, dut, job):
        self.dut = dut
        self.job = job
        self.lanes = job["lanes"]
        self.clock = dut.clk_1g
        self.unknown = 0
        self.checking = False
        figures = load_figures(job["figures"])
        self.ends = [End(self, index, dut.ends[index].bench_end, options, figures)
                     for index, options in enumerate(end_options(job))]
        if len(self.ends) == 2:
            self.ends[0].source, self.ends[1].source = self.ends[1], self.ends[0]
        self.data = bool(job.get("data"))

    async def cycles_1g(self, count):
        from cocotb.triggers import ClockCycles
        await ClockCycles(self.clock, count)

    def now(self):
        from cocotb.simtime import get_sim_time
        return get_sim_time("ns")

    def end(self, action):
        index = action.get("end", 0)
        if not 0 <= index < len(self.ends):
            raise CosimError(f"no end {index} in a bench of {len(self.ends)}")
        return self.ends[index]

    # ACTIONS
    async def reset(self):
        import cocotb
        for end in self.ends:
            end.scope.rst_n.value = 0
            for lane, phase in end.tx_phases.items():
                end.lane_scope(lane).tx_phase.value = phase
            stopped = set(end.options.get("stopped", []))
            for lane in range(self.lanes):
                if lane not in stopped:
                    end.start_clock(lane)
        for end in self.ends:
            cocotb.start_soon(end.transmit())
            for lane in range(self.lanes):
                cocotb.start_soon(end.receive(lane))
            cocotb.start_soon(end.watch_codes())
            if self.data:
                cocotb.start_soon(end.data_port())
        await self.cycles_1g(RESET_CYCLES)
        for end in self.ends:
            end.scope.rst_n.value = 1
        await self.cycles_1g(RESET_CYCLES)
        for end in self.ends:
            end.note_codes()
        self.checking = True
        self.unknown += self.count_unknown()
        for end in self.ends:
            identity = await end.read(ID)
            if identity != SLICE_ID:
                raise CosimError(f"end {end.name}: ID reads {identity:#010x}")
            if "enable" in end.options:
                await end.write(LANE_ENABLE, end.options["enable"])

    async def reset_again(self, action):
        """Slice reset in service: rst_n low on the chosen ends, clocks and links running."""
        chosen = [self.ends[index] for index in action.get("ends", range(len(self.ends)))]
        delivered = len(chosen[0].delivered)
        for end in chosen:
            end.resetting = True
            end.closed.append(end.changes)
            end.changes = end.fresh_changes()
            end.scope.rst_n.value = 0
        await self.cycles_1g(RESET_CYCLES)
        for end in chosen:
            end.scope.rst_n.value = 1
        await self.cycles_1g(RESET_CYCLES)
        for end in chosen:
            end.note_codes()
            end.resetting = False
        return {"do": "reset", "delivered": delivered}

    async def both_hosts(self, host, action, what):
        """Both hosts of two facing slices at once, each telling the other through its own queue."""
        import cocotb
        from cocotb.queue import Queue
        if len(self.ends) != 2:
            raise CosimError(f"{what} needs two ends")
        boxes = [Queue(), Queue()]
        tasks = [cocotb.start_soon(getattr(end, host)(boxes[index], boxes[1 - index], action))
                 for index, end in enumerate(self.ends)]
        return [await task for task in tasks]

    async def link(self, action):
        """Both hosts of two facing slices at once: training, marker, arming and alignment."""
        return {"do": "link", "ends": await self.both_hosts("far_host", action, "the two-slice host sequence")}

    async def service(self, action):
        """Both hosts of two facing slices re-centre their receivers in data mode."""
        return {"do": "service", "ends": await self.both_hosts("service_host", action, "the two-slice re-centre")}

    async def carry(self, action):
        """Waits until every end has delivered the words asked for (or the time given), then
        compares them with the words sent."""
        words = action.get("words", 0)
        limit = self.now() + action.get("limit_ns", 2 * WORD_NS * words + CARRY_SLACK_NS)
        hold = self.now() + action.get("ns", 0)
        while self.now() < limit:
            await self.cycles_1g(POLL_CYCLES)
            if self.now() < hold:
                continue
            if all(end.received_from is not None and len(end.delivered) - end.received_from >= words
                   for end in self.ends):
                break
            # no end delivering after the slack means that no word can come
            if self.now() > hold + CARRY_SLACK_NS and all(
                    end.received_from is None or len(end.delivered) == end.received_from for end in self.ends):
                break
        return {"do": "carry", "ends": [end.data_result() for end in self.ends]}

    async def perform(self, action):
        import cocotb
        kind = action["do"]
        end = self.end(action)
        if kind == "train":
            return await end.train(action)
        if kind == "prbs":
            return await end.prbs(action)
        if kind == "scan":
            return await end.scan(action)
        if kind == "words":
            return await end.words(action)
        if kind == "align":
            return await end.align(action)
        if kind == "link":
            return await self.link(action)
        if kind == "carry":
            return await self.carry(action)
        if kind == "reset":
            return await self.reset_again(action)
        if kind == "recentre":
            return await end.recentre(action)
        if kind == "service":
            return await self.service(action)
        if kind == "skew":
            end.link.skews[action["lane"]] += action["ps"] * 1e-12
            if end.running[action["lane"]]:
                end.set_phase(action["lane"])
            return {"do": "skew"}
        if kind == "offset":
            end.link.offsets[action["lane"], action["slicer"]] += action["mv"] * 1e-3
            return {"do": "offset"}
        if kind == "retemper":
            figures = load_figures(action["figures"])
            for chosen in self.ends:
                chosen.retemper(figures)
            return {"do": "retemper", "temp": figures.temp}
        if kind == "port":
            return {"do": "port", "reads": await end.port_sequence(action["steps"])}
        if kind == "wait":
            await self.cycles_1g(int(action["ns"]))
            return {"do": "wait"}
        if kind == "stop":
            cocotb.start_soon(end.stop_later(action["lanes"], action.get("after_ns", 0)))
            return {"do": "stop"}
        if kind == "start":
            for lane in action["lanes"]:
                end.start_clock(lane)
            return {"do": "start"}
        if kind == "status":
            status, reference, delay = await end.lane_registers()
            return {"do": "status", "status": status, "reference": reference, "delay": delay}
        raise CosimError(f"unknown action {kind}")

    def count_unknown(self):
        return sum(end.count_unknown() for end in self.ends)

    def violations(self):
        if len(self.ends) == 1:
            return self.ends[0].violations()
        return [f"end {end.name} {text}" for end in self.ends for text in end.violations()]

    async def run(self):
        await self.reset()
        results = []
        for action in self.job["actions"]:
            results.append(await self.perform(action))
            self.unknown += self.count_unknown()
        trace = {}
        for end in self.ends:
            prefix = "" if len(self.ends) == 1 else end.name
            trace.update({f"{prefix}{lane}": rows for lane, rows in end.trace.items()})
        return {"results": results, "violations": self.violations(), "unknown_bits": self.unknown,
                "changes": sum(end.change_count() for end in self.ends),
                "sim_ns": self.now(), "trace": trace}


async def run_job(dut):
    """Entry point of the cocotb test module: run the job named by CAYLO_JOB and write its record."""
    job = json.loads(Path(os.environ["CAYLO_JOB"]).read_text())
    try:
        record = await Harness(dut, job).run()
    except Exception as error:
        import traceback
        record = {"error": f"{type(error).__name__}: {error}", "traceback": traceback.format_exc()}
    Path(job["record"]).write_text(json.dumps(record) + "\n")


# LOGIC BENCH
CORNERS = ("tt", "ss", "ff")
BENCH_SEED = 1
PRBS_NS = 1000
TRIM_TOLERANCE = 4           # codes between a trimmed reference and the eye's mid level plus offset
MID_SCALE = 32                # delay code that training centres its I opening nearest
MID_SCALE_SLACK = 2          # codes beyond half a UI for a centre rounded to the nearest code
FLICKER_LIMIT = 0.2          # UI from the eye centre that the trained I code may sample
DATA_WORDS = 4096            # words a lane and a direction
SPREAD_LANES = 8
SPREAD_WORDS = 1024
SWITCH_WORDS = 256
SWITCH_PRBS_NS = 500
REFUSED_NS = 500             # clk_1g cycles watched for rx_valid after a failed alignment
DRIFT_FIGURES = {"tt": "tt_cold", "ff": "ff_hot"}   # corner: figures at the other end of the range
RECENTRE_LIMIT_US = 3.0
RECENTRE_KEEP = 0.5          # part of the sampling error before a re-centre that may stay after it
RECENTRE_FLOOR = 4e-12       # sampling error a re-centre need not take out, about two delay codes
RECENTRE_WORDS = 512
PRBS_LATE_NS = 1000          # the far host leaves data this long after it is asked
RESET_AFTER_NS = 400


@dataclass
class Job:
    name: str
    corner: str
    lanes: int
    actions: list
    offsets: object = None
    skews: object = None
    options: dict = field(default_factory=dict)

    @property
    def ends(self):
        return end_count(self.options)


@dataclass
class Case:
    name: str
    job: object                  # a job's name, or a tuple of names whose records are judged together
    judge: object                # record(s) -> (passed, reason)


class Geometry:
    """Where each slicer samples against the model's eye at one corner, for placing skews."""

    def __init__(self, figures):
        from .model import Link

        link = Link(figures, lanes=1, seed=BENCH_SEED, offsets=np.zeros((1, 4)), skews=[0.0])
        eye = link.lane_eye(0)
        self.figures = figures
        self.centre = float(np.mod(eye.centre - link.pad.crossing, UI))
        self.width = float(eye.width)
        self.middle = link.pad.low + (link.pad.high - link.pad.low) / 2
        self.sampling = np.asarray(figures.sampling, dtype=float)

    def skew(self, slicer, code, fraction):
        """Skew that puts the slicer's sample at this code fraction of a UI after the eye centre."""
        return float(np.mod(self.centre + fraction * UI - self.sampling[slicer, code], UI))

    def phase(self, slicer, code, skew):
        """Sample less the eye centre, wrapped into half a UI each way."""
        offset = self.sampling[slicer, code] + skew - self.centre
        return float(np.mod(offset + UI / 2, UI) - UI / 2)

    def reference(self, offset):
        """Code whose DAC level, plus the slicer's offset, is nearest the eye's mid level."""
        return int(np.argmin(np.abs(self.figures.dac + offset - self.middle)))


def verdict(condition, passed, failed):
    return (True, passed) if condition else (False, failed)


def bench_jobs(figures, geometry):
    """Jobs of the logic bench and the cases judged on them."""
    jobs, cases = [], []
    tt, ss, ff = (figures[c] for c in CORNERS)

    # NORMAL TRAINING, PRBS31 AND WORD LOCK AT EVERY BIT SLIP
    # Two slices of 16 lanes train with the model's own slicer offsets and one common skew, so that
    # their streams differ only by the model's divider start (4 bits a state). Added delays take
    # that out and step the stream over 32 bit offsets, half of them a 16-bit word later, so that
    # word lock meets every bit slip and both gearbox phases.
    from .model import Link
    dividers = Link(tt, lanes=16, seed=BENCH_SEED).dividers
    lock_skew = geometry["tt"].skew(0, 24, 0.0)
    for part in range(2):
        slips = {}
        for lane in range(16):
            target = 16 * part + lane
            slips[str(lane)] = int(target + 32 * (target % 2) + 4 * dividers[lane])
        actions = [{"do": "train"}, {"do": "prbs", "ns": PRBS_NS}, {"do": "words"}]
        jobs.append(Job(f"lock{part}", "tt", 16, actions, skews=[lock_skew] * 16, options={"slips": slips}))

    def normal(record):
        result = train_result(record["results"][0])
        missing = [k for k in range(16) if not result.lane_trained(k)]
        return verdict(result.finished and not missing,
                       f"16 of 16 lanes trained in {result.train_us:.2f} us",
                       f"lanes {missing} not trained ({'; '.join(str(result.status[k]) for k in missing[:3])})")
    cases.append(Case("normal_training", "lock0", normal))

    def prbs31(records):
        errors = np.concatenate([record["results"][1]["errors"] for record in records])
        words = np.concatenate([record["results"][1]["words"] for record in records])
        least = int(0.8 * PRBS_NS / 2)
        return verdict(errors.sum() == 0 and words.min() >= least,
                       f"0 errors in {words.sum()} words of 32 bits on 32 lanes, at least {words.min()} a lane",
                       f"errors {errors.tolist()}, words {words.tolist()} (at least {least} expected)")
    cases.append(Case("prbs31_after_training", ("lock0", "lock1"), prbs31))

    def word_lock(records):
        slips, problems = set(), []
        for part, record in enumerate(records):
            result = train_result(record["results"][0])
            words = record["results"][2]
            for lane in range(16):
                if not result.lane_trained(lane):
                    problems.append(f"lock{part} lane {lane} {result.status[lane]}")
                    continue
                slips.add(result.status[lane].bit_slip)
                matched, reason = words_as_sent(words["sent"][str(lane)], words["received"][str(lane)])
                if not matched:
                    problems.append(f"lock{part} lane {lane}: {reason}")
        missing = sorted(set(range(32)) - slips)
        if missing:
            problems.append(f"bit slips {missing} never reached")
        return verdict(not problems, "32 lanes locked at all 32 bit slips, both word phases, "
                       "random words arrived as sent", "; ".join(problems[:4]))
    cases.append(Case("word_lock_every_slip", ("lock0", "lock1"), word_lock))

    # DELAY STEPS AND MARGIN SCAN
    scan = {"do": "scan", "lane": 0, "slicer": 0, "delay_stride": 2, "reference_stride": 2}
    jobs.append(Job("scan", "tt", 1, [{"do": "train"}, scan]))

    def one_step(record):
        violations = record["violations"]
        return verdict(not violations and record["changes"] > 20,
                       f"{record['changes']} delay-code changes through training and a scan, each one step "
                       f"after at least {MIN_STEP_CYCLES} word clocks",
                       f"{len(violations)} breaches: {'; '.join(violations[:3])}" if violations
                       else f"only {record['changes']} delay-code changes seen")
    cases.append(Case("delay_one_step", "scan", one_step))

    def margin(record):
        result = train_result(record["results"][0])
        done = scan_result(record["results"][1])
        rows = np.nonzero(done.passed)[0]
        if not result.lane_trained(0) or not done.finished or rows.size == 0:
            return False, f"lane {result.status[0]}, scan finished {done.finished}, {rows.size} passing rows"
        home = done.codes_before
        back = done.codes_after == home
        nearest = rows[np.argmin(np.abs(rows - home["delay_i"]))]
        inside = done.low[nearest] <= home["reference"][0] <= done.high[nearest]
        return verdict(back and inside and not record["violations"],
                       f"{rows.size} delay rows pass, trained reference {home['reference'][0]} inside "
                       f"{done.low[nearest]} to {done.high[nearest]} at code {nearest}, codes back one step at a time",
                       f"codes after the scan {done.codes_after}, before {home}; row {nearest} "
                       f"{done.low[nearest]} to {done.high[nearest]}; {len(record['violations'])} step breaches")
    cases.append(Case("margin_scan_return", "scan", margin))

    # SCAN_CONFIG WRITTEN DURING A SCAN
    # A write naming lane 1 arrives 2 us into lane 0's scan. It must be ignored, so that the map
    # keeps coming from lane 0.
    moved = {**scan, "config_during": {"after_ns": 2000, "config": 1 | 2 << 4}}
    jobs.append(Job("scan_config", "tt", 2, [{"do": "train"}, moved]))

    def scan_config(record):
        result = train_result(record["results"][0])
        done = scan_result(record["results"][1])
        kept = record["results"][1]["config_after"] == record["results"][1]["config"]
        rows = np.nonzero(done.passed)[0]
        if not result.lane_trained(0) or not done.finished or rows.size == 0:
            return False, (f"lane {result.status[0]}, scan finished {done.finished}, {rows.size} passing rows, "
                           f"SCAN_CONFIG {record['results'][1]['config_after']:#x}")
        nearest = rows[np.argmin(np.abs(rows - done.codes_before["delay_i"]))]
        inside = done.low[nearest] <= done.codes_before["reference"][0] <= done.high[nearest]
        return verdict(kept and inside, f"SCAN_CONFIG kept, {rows.size} delay rows pass, trained reference "
                       f"inside row {nearest}", f"SCAN_CONFIG {record['results'][1]['config_after']:#x} after "
                       f"the write, {rows.size} passing rows, trained reference inside row {nearest}: {inside}")
    cases.append(Case("scan_config_during_scan", "scan_config", scan_config))

    # REGISTER WRITES IN CONSECUTIVE CYCLES
    # Lanes 0 and 1 take LANE_REF writes in consecutive cycles, so that each write's data is on the
    # port for one cycle only. The second pair starts an odd number of cycles after the first, so
    # that each lane takes a write on each of its two word phases.
    first = [0x0A28A2, 0x1C71C7]
    second = [0x2BEF3C, 0x05145B]

    def pair(values):
        return [["write", lane_address(lane, REFERENCE), value] for lane, value in enumerate(values)]

    readback = [["read", lane_address(0, REFERENCE)], ["read", lane_address(1, REFERENCE)]]
    steps = pair(first) + [["idle"]] * 4 + readback + [["idle"]] * 5
    gap = len(steps)
    steps += pair(second) + [["idle"]] * 4 + readback
    assert gap % 2 == 1
    jobs.append(Job("port", "tt", 2, [{"do": "port", "steps": steps}]))

    def reads_as_written(record, values, start):
        reads = record["results"][0]["reads"]
        found = reads[start:start + 2]
        return verdict(found == values, "lanes 0 and 1 read back " + ", ".join(f"{v:#08x}" for v in values),
                       f"read {[f'{v:#08x}' for v in found]} for {[f'{v:#08x}' for v in values]} written")
    cases.append(Case("back_to_back_lane_writes", "port",
                      lambda record, values=tuple(first): reads_as_written(record, list(values), 0)))
    cases.append(Case("writes_on_both_word_phases", "port",
                      lambda record, values=tuple(second): reads_as_written(record, list(values), 2)))

    # READS ALONG THE CHAINS
    # Every lane of a full slice takes its own reference codes, and the sixteen reads back to back
    # must each return that lane's codes alone, whichever place in its chain the lane holds.
    chained = [(0x0A28A3 * (lane + 1)) & 0xFFFFFF for lane in range(16)]
    steps = [["write", lane_address(lane, REFERENCE), value] for lane, value in enumerate(chained)]
    steps += [["idle"]] * 4 + [["read", lane_address(lane, REFERENCE)] for lane in range(16)]
    jobs.append(Job("chain", "tt", 16, [{"do": "port", "steps": steps}]))

    def chain_reads(record):
        found = record["results"][0]["reads"]
        wrong = [lane for lane, value in enumerate(chained) if lane >= len(found) or found[lane] != value]
        return verdict(not wrong and len(found) == 16, "all 16 lanes read back their own codes",
                       f"lanes {wrong} read {[f'{found[lane]:#08x}' for lane in wrong if lane < len(found)]}"
                       f" of {len(found)} reads")
    cases.append(Case("reads_along_the_chains", "chain", chain_reads))

    # TRANSMIT FIFO ACROSS SERIALIZER CLOCK PHASES
    def fifo(record):
        phases, locked, words, breaks = (record[f"fifo_{name}"] for name in ("phases", "locked", "words", "breaks"))
        return verdict(phases >= 8 and locked == phases and breaks == 0 and words >= 500 * phases,
                       f"{words} words in order and unbroken through {phases} phases, each at one latency",
                       f"{locked} of {phases} phases locked, {breaks} breaks in {words} words")
    cases.append(Case("tx_fifo_serializer_phases", "fifo", fifo))

    # OFFSETS, CROSSINGS AND THE SIGNAL CHECK, SLOW CORNER
    nominal = ss.slicer_offset
    centre, crossing = geometry["ss"].skew(0, 0, 0.0), geometry["ss"].skew(0, 0, 0.5)
    placements = []
    for offset, must_trim in ((0.045, True), (-0.065, True), (0.100, False), (-0.110, False)):
        for where, skew, slicer in (("centre", centre, 0), ("crossing", crossing, 3)):
            placements.append((offset, must_trim, where, skew, slicer))
    offsets = np.full((len(placements) + 2, 4), nominal)
    skews = []
    for lane, (offset, _, _, skew, slicer) in enumerate(placements):
        offsets[lane, slicer] = offset
        skews.append(skew)
    start_lane, low_lane = len(placements), len(placements) + 1
    offsets[low_lane, 0] = -0.040
    skews += [crossing, crossing]
    jobs.append(Job("offsets", "ss", len(skews), [{"do": "train"}], offsets, skews))

    for lane, (offset, must_trim, where, _, slicer) in enumerate(placements):
        name = f"offset_{'p' if offset > 0 else 'm'}{abs(offset) * 1e3:.0f}mv_{where}"

        def judge(record, lane=lane, offset=offset, must_trim=must_trim, slicer=slicer):
            result = train_result(record["results"][0])
            status = result.status[lane]
            if must_trim:
                expected = geometry["ss"].reference(offset)
                code = int(result.references[lane][slicer])
                return verdict(result.lane_trained(lane) and abs(code - expected) <= TRIM_TOLERANCE,
                               f"trained, slicer {slicer} at code {code} for {expected} expected",
                               f"{status}, slicer {slicer} at code {code} for {expected} expected")
            flagged = (result.finished and not result.lane_trained(lane) and "trim" in status.flags
                       and "time-out" in status.flags and status.untrimmable >> slicer & 1)
            return verdict(flagged, f"flagged: {status}", f"{status}, finished {result.finished}")
        cases.append(Case(name, "offsets", judge))

    def start_on_crossing(record):
        result = train_result(record["results"][0])
        return verdict(result.lane_trained(start_lane), "trained from a start delay on a data crossing",
                       f"{result.status[start_lane]}")
    cases.append(Case("start_delay_on_crossing", "offsets", start_on_crossing))

    def low_slicer(record):
        result = train_result(record["results"][0])
        status = result.status[low_lane]
        return verdict(result.lane_trained(low_lane), "trained with slicer 0 40 mV low at a crossing",
                       f"{status}")
    cases.append(Case("slicer_40mv_low_at_crossing", "offsets", low_slicer))

    # DEAD SLICERS AND AN IDLE TRANSMITTER
    jobs.append(Job("dead", "tt", 3, [{"do": "train"}],
                    options={"stuck": {"0": {"2": 0}, "1": {"1": 1}}, "idle": [2]}))
    for lane, name in enumerate(("slicer_stuck_at_0", "slicer_stuck_at_1", "idle_transmitter")):
        def judge(record, lane=lane):
            result = train_result(record["results"][0])
            caught = result.finished and not result.lane_trained(lane) and result.flagged >> lane & 1
            return verdict(caught, f"flagged: {result.status[lane]}", f"{result.status[lane]}")
        cases.append(Case(name, "dead", judge))

    # STOPPED RECEIVE CLOCKS
    jobs.append(Job("clock", "tt", 3, [{"do": "stop", "lanes": [1], "after_ns": 2000}, {"do": "train"},
                                       {"do": "start", "lanes": [0, 1]}, {"do": "wait", "ns": 200},
                                       {"do": "train"}], options={"stopped": [0]}))
    for lane, name in ((0, "clock_stopped_at_reset"), (1, "clock_stopped_in_training")):
        def judge(record, lane=lane):
            result = train_result(trainings(record)[0])
            status = result.status[lane]
            caught = (result.finished and "clock lost" in status.flags and not result.lane_trained(lane)
                      and record["unknown_bits"] == 0)
            return verdict(caught, f"{status}; no unknown output bit",
                           f"{status}, finished {result.finished}, {record['unknown_bits']} unknown bits")
        cases.append(Case(name, "clock", judge))

    def restart(record):
        result = train_result(trainings(record)[1])
        every = all(result.lane_trained(k) for k in range(3))
        return verdict(result.finished and every, "all three lanes trained after the clocks restarted",
                       "; ".join(f"lane {k} {result.status[k]}" for k in range(3)))
    cases.append(Case("clock_restart_retrains", "clock", restart))

    # I AND Q AT THE JUMP OF THE CHOSEN OPENING, SLOW CORNER
    jump = geometry["ss"].skew(0, 1, 0.5)
    jump_skews = [float(np.mod(jump + step * 1e-12, UI)) for step in (-6, -3, 0, 3, 6)]
    jobs.append(Job("jump", "ss", len(jump_skews), [{"do": "train"}, {"do": "prbs", "ns": PRBS_NS}],
                    np.full((len(jump_skews), 4), nominal), jump_skews))

    def iq_jump(record):
        result = train_result(record["results"][0])
        check = record["results"][1]
        sampling = geometry["ss"].sampling
        problems = []
        for k in range(len(jump_skews)):
            if not result.lane_trained(k):
                problems.append(f"lane {k} {result.status[k]}")
                continue
            gap = sampling[1, result.delay_q[k]] - sampling[0, result.delay_i[k]]
            gap = np.mod(gap + 2 * UI, 4 * UI) - 2 * UI
            if abs(gap - UI) > UI / 2:
                problems.append(f"lane {k} Q {gap / UI:+.2f} UI from I")
            if check["errors"][k] or check["words"][k] == 0:
                problems.append(f"lane {k} {check['errors'][k]} errors in {check['words'][k]} words")
        return verdict(not problems, f"{len(jump_skews)} skews across the jump: Q one UI after I, "
                       f"PRBS31 clean", "; ".join(problems))
    cases.append(Case("iq_opening_jump", "jump", iq_jump))

    # A FLICKERING CODE AT AN OPENING'S EDGE, SLOW CORNER
    # Windows near a crossing pass or fail at random. The model is made to read a crossing at the
    # codes below the opening and the opening's centre at one of them, so that the sweep sees
    # fail, pass, fail, pass, pass (lane 0) or fail, pass, fail, fail, pass (lane 1). Lane 2 has no
    # flicker.
    flicker_geometry = geometry["ss"]
    skew = flicker_geometry.skew(0, 8, 0.5)
    distance = [abs(flicker_geometry.phase(0, code, skew)) for code in range(64)]
    centre_code = 9 + int(np.argmin(distance[9:40]))
    first = 8 + int(np.argmax([d < flicker_geometry.width * UI / 2 for d in distance[8:]]))
    remaps = [{first - 3: 8, first - 2: 8, first - 1: centre_code, first: 8},
              {first - 3: 8, first - 2: centre_code, first - 1: 8, first: 8}]
    jobs.append(Job("flicker", "ss", 3, [{"do": "train"}], np.full((3, 4), nominal), [skew] * 3,
                    {"remap": {str(lane): {str(c): o for c, o in remap.items()} for lane, remap in enumerate(remaps)}}))

    def flickering(record):
        result = train_result(record["results"][0])
        if not all(result.lane_trained(k) for k in range(3)):
            return False, "; ".join(f"lane {k} {result.status[k]}" for k in range(3))
        offsets = [flicker_geometry.phase(0, int(result.delay_i[k]), skew) for k in range(3)]
        text = ", ".join(f"I {result.delay_i[k]} at {offsets[k] * 1e12:+.1f} ps" for k in range(3))
        return verdict(max(abs(x) for x in offsets) <= FLICKER_LIMIT * UI,
                       f"{text} from the eye centre", f"{text}: a sliver was taken for an opening")
    cases.append(Case("flickering_edge_code", "flicker", flickering))

    # FULL UI OF STARTING SKEWS, FAST CORNER
    ff_skews = [UI * k / 16 for k in range(16)]
    jobs.append(Job("skews", "ff", 16, [{"do": "train"}], skews=ff_skews))

    def every_skew(record):
        result = train_result(record["results"][0])
        missing = [k for k in range(16) if not result.lane_trained(k)]
        return verdict(result.finished and not missing, f"16 skews over one UI all trained at ff",
                       f"skews {[round(ff_skews[k] * 1e12, 1) for k in missing]} ps not trained: "
                       f"{'; '.join(str(result.status[k]) for k in missing[:3])}")
    cases.append(Case("start_skew_full_ui_ff", "skews", every_skew))

    # OPENING NEAREST MID-SCALE, FAST CORNER
    # Openings repeat every UI along the line, so the one nearest code 32 has its centre within half
    # a UI of it. Skews whose lowest eye centre lies further below are the ones that tell.
    ff_geometry = geometry["ff"]
    unwrapped = np.unwrap(ff_geometry.sampling[0], period=4 * UI)
    codes_per_ui = UI * 24 / abs(unwrapped[44] - unwrapped[20])
    reach = codes_per_ui / 2 + MID_SCALE_SLACK

    def lowest_centre(skew):
        phases = np.array([ff_geometry.phase(0, code, skew) for code in range(64)])
        near = [code for code in range(1, 63)
                if abs(phases[code]) <= abs(phases[code - 1]) and abs(phases[code]) <= abs(phases[code + 1])]
        if not near:
            raise CosimError(f"no eye centre along the line for a skew of {skew * 1e12:.1f} ps")
        return near[0]

    lowest = {k: lowest_centre(skew) for k, skew in enumerate(ff_skews)}
    low_skews = [k for k in range(16) if lowest[k] < MID_SCALE - reach]

    def nearest_mid_scale(record):
        result = train_result(record["results"][0])
        far = [k for k in range(16) if result.lane_trained(k) and abs(int(result.delay_i[k]) - MID_SCALE) > reach]
        untrained = [k for k in range(16) if not result.lane_trained(k)]
        worst = max(abs(int(result.delay_i[k]) - MID_SCALE) for k in range(16))
        text = (f"I codes {int(min(result.delay_i))} to {int(max(result.delay_i))}, at most {worst} from "
                f"code {MID_SCALE} against {reach:.1f}; {len(low_skews)} skews have an eye centre at code "
                f"{'/'.join(str(lowest[k]) for k in low_skews)}")
        return verdict(not far and not untrained and low_skews, text,
                       f"{text}; lanes {far} off mid-scale, {untrained} not trained")
    cases.append(Case("opening_nearest_mid_scale", "skews", nearest_mid_scale))

    more_jobs, more_cases = data_jobs(figures, geometry)
    jobs, cases = jobs + more_jobs, cases + more_cases
    if all(name in figures for name in DRIFT_FIGURES.values()):
        more_jobs, more_cases = recentre_jobs(figures, geometry)
        jobs, cases = jobs + more_jobs, cases + more_cases
    return jobs, cases


def recentres(record):
    return [result for result in record["results"] if result["do"] == "recentre"]


def recentre_problems(result, wanted="re-centred"):
    """What keeps a re-centre record from ending with every enabled lane in the wanted outcome."""
    problems = []
    if not result.finished:
        problems.append("the re-centre did not end")
    for lane in range(result.lanes):
        outcome = result.outcome(lane)
        if outcome != wanted:
            problems.append(f"lane {lane} {outcome} ({result.after.status[lane]})")
    return problems


def drift_register_problems(result):
    """DRIFT must hold the code changes that the register port shows."""
    problems = []
    for lane in range(result.lanes):
        if result.outcome(lane) != "re-centred":
            continue
        change_i = int(result.after.delay_i[lane]) - int(result.before.delay_i[lane])
        change_q = int(result.after.delay_q[lane]) - int(result.before.delay_q[lane])
        change_reference = (int(result.after.references[lane].sum()) - int(result.before.references[lane].sum())) // 4
        if (result.change_i[lane], result.change_q[lane], result.change_reference[lane]) != (
                change_i, change_q, change_reference):
            problems.append(f"lane {lane} DRIFT {result.change_i[lane]}/{result.change_q[lane]}/"
                            f"{result.change_reference[lane]} for {change_i}/{change_q}/{change_reference}")
    return problems


def recentre_jobs(figures, geometry):
    """Jobs and cases of the runtime re-centre: drift between the temperature ends, edges beyond reach,
    and two slices in data mode."""
    from .model import Link
    jobs, cases = [], []
    prbs = {"do": "prbs", "ns": PRBS_NS}

    # DRIFT ACROSS THE TEMPERATURE RANGE
    # The slice trains at one end of the range and is judged at the corner's own temperature.
    for corner, trained_at in DRIFT_FIGURES.items():
        actions = [{"do": "train"}, {"do": "retemper", "corner": corner}, {"do": "recentre"}, prbs]
        jobs.append(Job(f"drift_{corner}", trained_at, 16, actions))

    def drifted(corner):
        own = geometry[corner]
        skews = Link(figures[corner], lanes=16, seed=BENCH_SEED).skews

        def judge(record):
            result = recentre_result(recentres(record)[0])
            check = [r for r in record["results"] if r["do"] == "prbs"][0]
            problems = recentre_problems(result) + drift_register_problems(result)
            if result.recentre_us > RECENTRE_LIMIT_US:
                problems.append(f"re-centre took {result.recentre_us:.2f} us")
            if record["violations"]:
                problems.append(f"delay steps broke the one-step rule: {record['violations'][:2]}")
            if any(check["errors"]) or min(check["words"]) == 0:
                problems.append(f"PRBS31 errors {check['errors']}")
            worst_before = worst_after = 0.0
            for lane in range(16):
                for code_before, code_after, slicer in (
                        (result.before.delay_i[lane], result.after.delay_i[lane], 0),
                        (result.before.delay_q[lane], result.after.delay_q[lane], 1)):
                    before = abs(own.phase(slicer, int(code_before), skews[lane]))
                    after = abs(own.phase(slicer, int(code_after), skews[lane]))
                    worst_before, worst_after = max(worst_before, before), max(worst_after, after)
                    if after > max(RECENTRE_KEEP * before, RECENTRE_FLOOR):
                        problems.append(f"lane {lane} {'IQ'[slicer]} samples {after * 1e12:.1f} ps from the eye "
                                        f"centre after the re-centre, {before * 1e12:.1f} ps before")
            text = (f"16 lanes re-centred in {result.recentre_us:.2f} us, I codes moved "
                    f"{int(result.change_i.min())} to {int(result.change_i.max())}, Q {int(result.change_q.min())} "
                    f"to {int(result.change_q.max())}, mean references {int(result.change_reference.min())} to "
                    f"{int(result.change_reference.max())}; I and Q samples at most {worst_before * 1e12:.1f} ps "
                    f"from the eye centre before, {worst_after * 1e12:.1f} ps after; PRBS31 clean")
            return verdict(not problems, text, "; ".join(problems[:5]))
        return judge

    for corner in DRIFT_FIGURES:
        cases.append(Case(f"recentre_after_drift_{corner}", f"drift_{corner}", drifted(corner)))

    # A SLICER THAT NO LONGER SEES THE EYE
    # Slicer 0 of lane 1 moves its threshold by 60 mV after training, far beyond any drift and off
    # the eye: the lane never passes at its codes or either probe, so it must wait, flag no signal
    # and keep its codes, while the other lanes re-centre.
    actions = [{"do": "train"}, {"do": "offset", "lane": 1, "slicer": 0, "mv": 60}, {"do": "recentre"}, prbs]
    jobs.append(Job("recentre_lost", "tt", 4, actions))

    def slicer_lost(record):
        result = recentre_result(recentres(record)[0])
        check = [r for r in record["results"] if r["do"] == "prbs"][0]
        outcomes = [result.outcome(lane) for lane in range(4)]
        wanted = ["re-centred", "flagged", "re-centred", "re-centred"]
        lost = result.after.status[1]
        kept = (list(result.after.references[1]), result.after.delay_i[1], result.after.delay_q[1]) == (
            list(result.before.references[1]), result.before.delay_i[1], result.before.delay_q[1])
        clean = [check["errors"][lane] for lane in (0, 2, 3)]
        text = (f"outcomes {outcomes}, lane 1 {lost} after {int(result.windows[1])} windows with its codes "
                f"{'kept' if kept else 'moved'}, PRBS31 errors {check['errors']}")
        passed = (outcomes == wanted and lost.flags == ["signal"] and not lost.retrained and kept
                  and result.finished and not any(clean))
        return verdict(passed, text, f"{text}; {wanted}, a no-signal flag, kept codes and clean lanes 0, 2 and 3 wanted")
    cases.append(Case("recentre_slicer_off_eye_flags", "recentre_lost", slicer_lost))

    # TWO SLICES IN DATA MODE
    # Each host re-centres its own receivers while the far host sends PRBS7, which it starts late,
    # or never, so that the lanes must wait for it and then flag.
    two = {"data": True, "ends": [{"seed": BENCH_SEED}, {"seed": BENCH_SEED + 1}]}
    chunk = {"do": "carry", "words": RECENTRE_WORDS}
    jobs.append(Job("service_two", "tt", 4, [{"do": "link"}, chunk,
                                            {"do": "service", "prbs_after_ns": PRBS_LATE_NS}, chunk],
                    options=two))
    jobs.append(Job("service_data", "tt", 4, [{"do": "link"}, chunk, {"do": "service", "prbs_after_ns": None},
                                             chunk], options=two))

    def serviced(flagged):
        def judge(record):
            service = [r for r in record["results"] if r["do"] == "service"][0]
            problems = []
            texts = []
            for index, end in enumerate(service["ends"]):
                result = recentre_result(end)
                name = f"into {end['end']}"
                if flagged:
                    for lane in range(result.lanes):
                        status = result.after.status[lane]
                        codes = (list(result.after.references[lane]), result.after.delay_i[lane],
                                 result.after.delay_q[lane])
                        codes_before = (list(result.before.references[lane]), result.before.delay_i[lane],
                                        result.before.delay_q[lane])
                        if status.flags != ["signal"] or status.retrained or status.recentred or codes != codes_before:
                            problems.append(f"{name} lane {lane}: {status}, codes {codes_before} to {codes}")
                    texts.append(f"{name}: every lane waited {int(result.windows.min())} windows, flagged no "
                                 f"signal and kept its codes")
                else:
                    problems += [f"{name} {text}" for text in recentre_problems(result)]
                    texts.append(f"{name}: {result.lanes} lanes re-centred in {result.recentre_us:.2f} us after "
                                 f"{int(result.windows.min())} to {int(result.windows.max())} windows")
            passed, reason = carried(record, RECENTRE_WORDS)
            if not passed:
                problems.append(reason)
            if record["violations"]:
                problems.append(f"delay steps broke the one-step rule: {record['violations'][:2]}")
            return verdict(not problems, "; ".join(texts) + f"; then {reason}", "; ".join(problems[:5]))
        return judge
    cases.append(Case("recentre_two_slices_prbs", "service_two", serviced(False)))
    cases.append(Case("recentre_far_end_sends_data", "service_data", serviced(True)))

    # RESET DURING A RE-CENTRE
    # Both slices are reset, since a slice that comes back alone is not yet re-linked correctly.
    jobs.append(Job("service_reset", "tt", 4, [{"do": "link"}, {"do": "recentre", "far": True,
                                                                "return_after_ns": RESET_AFTER_NS},
                                              {"do": "reset"}, {"do": "link"}, chunk], options=two))

    def reset_during(record):
        links = [r for r in record["results"] if r["do"] == "link"]
        reset = [r for r in record["results"] if r["do"] == "reset"][0]
        problems = []
        for end in links[-1]["ends"]:
            trained = train_result(end["train"])
            if not trained.finished or trained.trained != 15 or trained.flagged:
                problems.append(f"end {end['end']} after the reset: " + "; ".join(str(s) for s in trained.status))
        passed, reason = carried(record, RECENTRE_WORDS)
        if not passed:
            problems.append(reason)
        return verdict(not problems, f"both slices reset {RESET_AFTER_NS} ns into end A's re-centre, both trained again "
                       f"and {reason}", "; ".join(problems[:5]))
    cases.append(Case("recentre_reset", "service_reset", reset_during))
    return jobs, cases


def alignment_text(alignment):
    state = [name for bit, name in ((ALIGNED, "aligned"), (FAILED, "failed"), (ARMED, "armed"))
             if alignment & bit]
    return f"{', '.join(state) or 'idle'}, LATENCY {alignment >> 8 & 0xFF}"


def lane_alignment_text(word):
    names = [name for bit, name in LANE_ALIGN_BITS.items() if word >> bit & 1]
    return f"number {word & 31}, {', '.join(names) or 'nothing seen'}"


def alignments(record):
    """ALIGN readings of each end, in end order, from the job's last alignment."""
    found = []
    for result in record["results"]:
        if result["do"] == "align":
            found = [result]
        elif result["do"] in ("link", "service"):
            found = [end.get("align") for end in result["ends"]]
    return found


def carried_problems(check, words):
    """What keeps one end's delivered words from being exactly the words sent."""
    problems = []
    latencies = check["latencies"]
    if len(latencies) != 1:
        problems.append(f"latencies {latencies[:6]} cycles")
    if len(set(check["first"])) != 1:
        problems.append(f"first data words {check['first']} differ between lanes")
    skipped = check["skipped"]
    if any(skipped):
        problems.append(f"{skipped[0]} words sent after the alignment word were never delivered: the first "
                        f"word delivered is the one sent after them (lanes: {skipped[:8]})")
    short = [k for k, count in enumerate(check["words"]) if count < words]
    if short:
        problems.append(f"lanes {short[:6]} carried {min(check['words'])} words, {words} wanted")
    for key, label in (("word_errors", "word errors"), ("bit_errors", "bit errors"), ("missing", "missing words"),
                       ("extra", "extra words")):
        if any(check[key]):
            problems.append(f"{label} {check[key]}")
    for key, label in (("word_unknown", "unknown rx_word bits with rx_valid high"),
                       ("valid_unknown", "cycles with rx_valid unknown"),
                       ("ready_unknown", "cycles with tx_ready unknown")):
        if check[key]:
            problems.append(f"{check[key]} {label}")
    return problems


def carried(record, words, loopback_latency=False):
    """Pass and text for a job that aligned and carried words; one check a receiving end."""
    found = alignments(record)
    carry = [result for result in record["results"] if result["do"] == "carry"][-1]
    problems, texts = [], []
    for index, check in enumerate(carry["ends"]):
        name = "" if len(carry["ends"]) == 1 else f"into {check['end']}: "
        align = found[index] if index < len(found) else None
        if align is None or not align["alignment"] & ALIGNED or align["alignment"] & FAILED:
            state = alignment_text(align["alignment"]) if align else "never armed"
            flags = align["align_flags"] if align else 0
            problems.append(f"{name}alignment {state}, ALIGN_FLAGS {flags:#06x}")
        lane_problems = carried_problems(check, words)
        if align and loopback_latency and len(check["latencies"]) == 1:
            field = align["alignment"] >> 8 & 0xFF
            if field != check["latencies"][0]:
                lane_problems.append(f"ALIGN.LATENCY {field} for {check['latencies'][0]} cycles measured")
        problems += [name + text for text in lane_problems]
        latency = check["latencies"][0] if len(check["latencies"]) == 1 else None
        field = align["alignment"] >> 8 & 0xFF if align else None
        texts.append(f"{name}{sum(check['words'])} words on {len(check['words'])} lanes, latency {latency} cycles "
                     f"({latency} ns, of which the link model holds {check['link_ns']:.0f}), ALIGN.LATENCY {field}")
    return verdict(not problems, "; ".join(texts) + ", no error and no unknown rx_word bit with rx_valid high",
                   "; ".join(problems[:6]))


def refused(record, end, flagged, bit):
    """Pass and text for an end whose alignment must fail, flagging these lanes with this bit."""
    align = alignments(record)[end]
    carry = [result for result in record["results"] if result["do"] == "carry"][-1]["ends"][end]
    if align is None:
        return False, f"end {'AB'[end]} never armed its alignment"
    wanted = sum(1 << lane for lane in flagged)
    lanes = align["lanes"]
    problems = []
    if not align["finished"] or not align["alignment"] & FAILED or align["alignment"] & ALIGNED:
        problems.append(f"ALIGN {alignment_text(align['alignment'])}, finished {align['finished']}")
    if align["align_flags"] != wanted:
        problems.append(f"ALIGN_FLAGS {align['align_flags']:#06x} for {wanted:#06x}")
    for lane in flagged:
        if not lanes[lane] >> bit & 1:
            problems.append(f"lane {lane} {lane_alignment_text(lanes[lane])}")
    if carry["valid_cycles"]:
        problems.append(f"rx_valid high in {carry['valid_cycles']} cycles")
    if carry["stray"] or carry["valid_unknown"]:
        problems.append(f"{carry['stray']} cycles with rx_word not zero, {carry['valid_unknown']} with rx_valid unknown")
    texts = "; ".join(f"lane {lane} {lane_alignment_text(lanes[lane])}" for lane in flagged)
    return verdict(not problems, f"{texts}; FAILED, ALIGN_FLAGS {align['align_flags']:#06x}, rx_valid low "
                   f"throughout, no word delivered", "; ".join(problems[:5]))


def data_jobs(figures, geometry):
    """Jobs and cases of the data port: words through one end in loopback and through two slices
    facing each other."""
    jobs, cases = [], []
    two = {"ends": [{"seed": BENCH_SEED}, {"seed": BENCH_SEED + 1}]}

    # WORDS ON ALL LANES
    jobs.append(Job("data_loop", "tt", 16, [{"do": "train"}, {"do": "align"},
                                            {"do": "carry", "words": DATA_WORDS}], options={"data": True}))
    cases.append(Case("data_loopback", "data_loop",
                      lambda record: carried(record, DATA_WORDS, loopback_latency=True)))
    jobs.append(Job("data_two", "tt", 16, [{"do": "link"}, {"do": "carry", "words": DATA_WORDS}],
                    options={"data": True, **two}))
    cases.append(Case("data_two_slices", "data_two", lambda record: carried(record, DATA_WORDS)))

    def zero_when_invalid(records):
        counts = []
        for record in records:
            carry = [result for result in record["results"] if result["do"] == "carry"][-1]
            counts += [(check["stray"], check["stray_held"], check["valid_cycles"]) for check in carry["ends"]]
        stray = sum(count[0] for count in counts)
        held = sum(count[1] for count in counts)
        valid = sum(count[2] for count in counts)
        return verdict(stray == 0, f"rx_word zero in every cycle with rx_valid low, {valid} cycles with rx_valid high",
                       f"rx_word not zero in {stray} cycles with rx_valid low, {held} of them right after a "
                       f"cycle with rx_valid high ({valid} cycles with rx_valid high)")
    cases.append(Case("rx_word_zero_when_invalid", ("data_loop", "data_two"), zero_when_invalid))

    # SKEWS, TRANSMIT FIFO PHASES AND WORD-LOCK SLIPS
    # Skews span the deskew line's range, serializer clocks sit on both sides of the transmit FIFO's
    # half-cycle boundary and further out, and each lane adds its own slip of 0 to 42 bits, so that
    # the lanes' alignment words reach their receive FIFOs in different cycles.
    span = float(np.ptp(figures["tt"].delay))
    count = SPREAD_LANES
    skews = [span * k / (count - 1) for k in range(count)]
    phases = [450, 550, 0, 999, 250, 750, 480, 520]
    slips = [6 * k for k in range(count)]
    loop = {"skews": skews, "tx_phases": {str(k): phases[k] for k in range(count)},
            "slips": {str(k): slips[k] for k in range(count)}}
    far = {"skews": skews[::-1], "tx_phases": {str(k): phases[count - 1 - k] for k in range(count)},
           "slips": {str(k): slips[(k + 3) % count] for k in range(count)}}
    jobs.append(Job("spread_loop", "tt", count, [{"do": "train"}, {"do": "align"},
                                                 {"do": "carry", "words": SPREAD_WORDS}],
                    options={"data": True, **loop}))
    jobs.append(Job("spread_two", "tt", count, [{"do": "link"}, {"do": "carry", "words": SPREAD_WORDS}],
                    options={"data": True, "ends": [{"seed": BENCH_SEED, **loop}, {"seed": BENCH_SEED + 1, **far}]}))

    def spread(records):
        results = [carried(record, SPREAD_WORDS) for record in records]
        text = "; ".join(f"{label}: {reason}" for label, (_, reason) in zip(("loopback", "two slices"), results))
        return all(passed for passed, _ in results), text
    cases.append(Case("data_skews_phases_slips", ("spread_loop", "spread_two"), spread))

    # ALIGNMENT THAT MUST FAIL
    # Lane 2's stream trails the others by five words and a quarter, beyond the receive FIFO's
    # reach; lanes 1 and 2 swap streams between transmitter and receiver. In the two-slice job each
    # direction carries one of the two, so each end's verdict has one cause.
    reach_slip = 5 * 32 + 8
    hold = {"do": "carry", "words": 0, "ns": REFUSED_NS}
    jobs.append(Job("reach_loop", "tt", 4, [{"do": "train"}, {"do": "align"}, hold],
                    options={"data": True, "slips": {"2": reach_slip}}))
    jobs.append(Job("refuse_two", "tt", 4, [{"do": "link"}, hold],
                    options={"data": True, "ends": [{"seed": BENCH_SEED, "cross": [[1, 2]]},
                                                    {"seed": BENCH_SEED + 1, "slips": {"2": reach_slip}}]}))

    def beyond(records):
        loop, two_slices = refused(records[0], 0, [2], 11), refused(records[1], 1, [2], 11)
        return (loop[0] and two_slices[0]), f"loopback: {loop[1]}; two slices, A to B: {two_slices[1]}"
    cases.append(Case("align_beyond_reach", ("reach_loop", "refuse_two"), beyond))

    # Crossed lanes run on two slices only: in a loopback each lane's sequencer sends the marker on
    # its own transmitter, so two crossed lanes never finish word lock and training flags them first.
    def crossed(record):
        passed, reason = refused(record, 0, [1, 2], 12)
        return passed, f"two slices, B to A: {reason}"
    cases.append(Case("align_crossed_lanes", "refuse_two", crossed))

    # PATTERN AND DATA IN TURN, AND A RESET IN DATA MODE
    chunk = {"do": "carry", "words": SWITCH_WORDS}
    prbs = {"do": "prbs", "ns": SWITCH_PRBS_NS}
    jobs.append(Job("switch", "tt", 4, [{"do": "train"}, prbs, {"do": "align"}, chunk, prbs, {"do": "align"},
                                        chunk, {"do": "reset"}, {"do": "train"}, {"do": "align"}, chunk],
                    options={"data": True}))

    def switching(record):
        results = record["results"]
        problems = []
        for index, result in enumerate(r for r in results if r["do"] == "train"):
            trained = train_result(result)
            if not trained.finished or trained.flagged or trained.trained != (1 << trained.lanes) - 1:
                problems.append(f"training {index + 1}: " + "; ".join(str(s) for s in trained.status))
        for index, result in enumerate(r for r in results if r["do"] == "prbs"):
            if any(result["errors"]) or min(result["words"]) == 0 or result["valid_cycles"]:
                problems.append(f"PRBS {index + 1}: errors {result['errors']}, words {result['words']}, "
                                f"rx_valid high in {result['valid_cycles']} cycles")
        latencies = []
        aligns = [r for r in results if r["do"] == "align"]
        for index, (align, carry) in enumerate(zip(aligns, [r for r in results if r["do"] == "carry"])):
            check = carry["ends"][0]
            found = carried_problems(check, SWITCH_WORDS)
            if not align["alignment"] & ALIGNED or align["alignment"] & FAILED:
                found.append(f"alignment {alignment_text(align['alignment'])}")
            problems += [f"data {index + 1}: {text}" for text in found]
            latencies.append(check["latencies"][0] if len(check["latencies"]) == 1 else None)
        reset = next(index for index, r in enumerate(results) if r["do"] == "reset")
        after = [r for r in results[reset:] if r["do"] == "align"][0]
        if after["delivered"] != results[reset]["delivered"]:
            problems.append(f"{after['delivered'] - results[reset]['delivered']} words delivered between the "
                            f"reset and the new alignment")
        if len(aligns) != 3:
            problems.append(f"{len(aligns)} alignments, 3 expected")
        return verdict(not problems, f"PRBS31 clean with rx_valid low, {SWITCH_WORDS} words as sent after each "
                       f"of 3 returns to data (latencies {latencies} cycles), none delivered across the reset",
                       "; ".join(problems[:5]))
    cases.append(Case("pattern_data_switching", "switch", switching))
    return jobs, cases


@dataclass
class DataLinkResult:
    """Words carried both ways between two facing slices; index 0 is A to B, 1 is B to A."""
    corner: str
    words: np.ndarray                # (2, lanes) words compared on each lane
    word_errors: np.ndarray
    bit_errors: np.ndarray
    missing: np.ndarray
    skipped: list                    # words a lane sent after the alignment word and never delivered
    latency_cycles: list             # one latency a direction, None where it was not one constant
    aligned: list
    trained: list
    problems: list                   # what kept each direction from carrying cleanly, as text
    cpu_s: float = 0.0

    DIRECTIONS = ("A to B", "B to A")

    @property
    def clean(self):
        return not any(self.problems)


def data_link(figures, words=DATA_WORDS, folder=None, lanes=SLICE_LANES, seed=BENCH_SEED, offsets=None,
              skews=None):
    """Two slices facing each other on the model: both hosts train and align, then seeded random
    words cross both ways until every lane has delivered `words` words."""
    if not isinstance(words, (int, np.integer)) or words < 1:
        raise CosimError(f"a word count must be a whole number above zero, not {words!r}")
    actions = [{"do": "link"}, {"do": "carry", "words": int(words)}]
    record = run(figures, actions, lanes, offsets, skews, seed, folder, "data_link", data=True,
                 ends=[{"seed": seed}, {"seed": seed + 1}])
    link, carry = record["results"]
    checks, aligned, trained, problems = [], [], [], []
    # end B's receivers carry A to B
    for index in (1, 0):
        check = carry["ends"][index]
        host = link["ends"][index]
        align = host.get("align")
        result = train_result(host["train"])
        found = carried_problems(check, int(words))
        ok = align is not None and bool(align["alignment"] & ALIGNED) and not align["alignment"] & FAILED
        if not ok:
            found.insert(0, "alignment " + (alignment_text(align["alignment"]) if align else "never armed"))
        checks.append(check)
        aligned.append(ok)
        trained.append(result.trained & ~result.flagged & ((1 << lanes) - 1))
        problems.append(found)
    return DataLinkResult(
        corner=(figures if isinstance(figures, BlockFigures) else load_figures(figures)).corner,
        words=np.array([c["words"] for c in checks]), word_errors=np.array([c["word_errors"] for c in checks]),
        bit_errors=np.array([c["bit_errors"] for c in checks]), missing=np.array([c["missing"] for c in checks]),
        skipped=[c["skipped"] for c in checks],
        latency_cycles=[c["latencies"][0] if len(c["latencies"]) == 1 else None for c in checks],
        aligned=aligned, trained=trained, problems=problems, cpu_s=record["cpu_s"])


def words_as_sent(sent, received):
    """The sent words must appear in order, each whole, somewhere in the received ones."""
    if len(sent) < 16:
        return False, f"only {len(sent)} words sent"
    if sent[0] not in received:
        return False, "the first word sent never arrived whole"
    start = received.index(sent[0])
    span = min(len(sent), len(received) - start)
    wrong = sum(a != b for a, b in zip(sent[:span], received[start:start + span]))
    if span < 16 or wrong:
        return False, f"{wrong} of {span} words differ"
    return True, f"{span} words as sent"


# BENCH RUN
def job_dict(job, figures_path, paths=None):
    actions = []
    for action in job.actions:
        if action["do"] == "retemper" and "corner" in action:
            if not paths or action["corner"] not in paths:
                raise CosimError(f"job {job.name}: no figures of corner {action['corner']} to retemper to")
            action = {"do": "retemper", "figures": str(paths[action["corner"]])}
        actions.append(action)
    data = {"figures": str(figures_path), "lanes": job.lanes, "seed": BENCH_SEED, "link": LINK,
            "offsets": None if job.offsets is None else np.asarray(job.offsets, float).tolist(),
            "skews": None if job.skews is None else np.asarray(job.skews, float).tolist(),
            "actions": actions}
    data.update(job.options)
    return data


def trainings(record):
    return [result for result in record["results"] if result["do"] == "train"]


def judge_case(case, records):
    names = case.job if isinstance(case.job, tuple) else (case.job,)
    missing = [name for name in names if name not in records]
    if missing:
        return False, f"job {', '.join(missing)} did not run", True
    chosen = [records[name] for name in names]
    try:
        passed, reason = case.judge(chosen if isinstance(case.job, tuple) else chosen[0])
    except (KeyError, IndexError, TypeError, ValueError) as error:
        return False, f"the judge could not read its job: {type(error).__name__}: {error}", True
    return bool(passed), reason, False


def testbench(name, folder, rtl):
    """One of the plain Icarus testbenches, run as its own command; returns its figures and CPU
    seconds."""
    from .testbenches import TESTBENCHES
    command = [sys.executable, "-m", "caylo.testbenches", name, str(folder), "--rtl", str(rtl)]
    before = children_cpu()
    process = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output, errors = process.stdout, process.stderr
    usage = children_cpu() - before
    if process.returncode != 0:
        raise CosimError(f"the {name} testbench failed ({process.returncode}): {errors.strip()[-500:]}")
    figures = {}
    for figure_name in TESTBENCHES[name].figures:
        found = [line.split("=", 1)[1].strip() for line in output.splitlines()
                 if line.startswith(f"{figure_name} =")]
        if len(found) != 1:
            raise CosimError(f"the {name} testbench printed no single {figure_name} figure")
        figures[figure_name] = int(found[0])
    return figures, usage


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def run_bench(folder, cases_dir=CASES, rtl=RTL, workers=1, only=None):
    """Run the logic bench; prints every case and the figures, returns the exit code."""
    from concurrent.futures import ThreadPoolExecutor

    started = os.times()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figures, paths = {}, {}
    for corner in CORNERS + tuple(DRIFT_FIGURES.values()):
        path = Path(cases_dir) / f"figures_{corner}.json"
        figures[corner] = load_figures(path)
        paths[corner] = path.resolve()
    geometry = {corner: Geometry(figures[corner]) for corner in CORNERS}
    jobs, cases = bench_jobs(figures, geometry)
    if only:
        unknown = set(only) - {case.name for case in cases}
        if unknown:
            raise CosimError(f"no case {', '.join(sorted(unknown))}")
        cases = [case for case in cases if case.name in only]
        wanted = {name for case in cases for name in (case.job if isinstance(case.job, tuple) else (case.job,))}
        jobs = [job for job in jobs if job.name in wanted]

    cpu = 0.0
    sims = {}
    for lanes, ends in sorted({(job.lanes, job.ends) for job in jobs}):
        sims[lanes, ends], seconds = build(folder, lanes, rtl, ends)
        cpu += seconds

    def execute(job):
        try:
            record, seconds = simulate(sims[job.lanes, job.ends], job_dict(job, paths[job.corner], paths),
                                       folder / job.name)
            return job, record, seconds, None
        except (CosimError, OSError, ValueError) as error:
            return job, None, 0.0, str(error)

    records, crashed = {}, []
    if any(case.job in TESTBENCH_JOBS for case in cases):
        try:
            records["fifo"], seconds = testbench("fifo", folder / "fifo", rtl)
            cpu += seconds
            print(f"# testbench fifo: {records['fifo']['fifo_words']} words through "
                  f"{records['fifo']['fifo_phases']} serializer clock phases, {seconds:.1f} CPU s")
        except CosimError as error:
            crashed.append("fifo")
            print(f"# testbench fifo could not run: {error}")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for job, record, seconds, error in pool.map(execute, jobs):
            cpu += seconds
            if error:
                crashed.append(job.name)
                print(f"# job {job.name}: could not run: {error.splitlines()[0]}")
                continue
            records[job.name] = record
            lanes = f"{job.lanes} lanes" if job.ends == 1 else f"two slices of {job.lanes} lanes"
            print(f"# job {job.name}: {lanes} at {job.corner}, {record['sim_ns'] / 1000:.1f} us "
                  f"simulated, {len(record['violations'])} delay-step breaches, {record['unknown_bits']} "
                  f"unknown output bits, {seconds:.1f} CPU s")

    failures = []
    for case in cases:
        passed, reason, broken = judge_case(case, records)
        if broken:
            crashed.append(case.name)
        if not passed:
            failures.append(case.name)
        print(f"# case {case.name}: {'pass' if passed else 'FAIL'} ({reason})")

    unknowns = None
    try:
        figures_reset, seconds = testbench("reset", folder / "reset", rtl)
        unknowns = figures_reset["reset_unknowns"]
        cpu += seconds
        print(f"# reset test: {unknowns} unknown output bits after reset")
    except CosimError as error:
        crashed.append("reset test")
        print(f"# reset test could not run: {error}")

    ended = os.times()
    cpu += ended.user + ended.system - started.user - started.system
    print(f"checks = {len(cases)}")
    print(f"failures = {len(failures)}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {cpu:.1f}")
    if failures:
        print(f"# failing cases: {', '.join(failures)}")
    if crashed:
        print(f"# could not run: {', '.join(crashed)}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m caylo.cosim",
                                     description="The logic's cocotb bench on Icarus around the link model.")
    parser.add_argument("--bench", action="store_true", help="run the logic bench")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR or build/logic)")
    parser.add_argument("--cases", default=str(CASES), help="folder of figures_{tt,ss,ff}.json")
    parser.add_argument("--rtl", default=str(RTL), help="folder of the RTL sources")
    parser.add_argument("--workers", type=int, default=1,
                        help="simulations run at once; the sign-off command gives a bench one core")
    parser.add_argument("--only", nargs="*", help="run only these cases")
    args = parser.parse_args(argv)
    if not args.bench:
        parser.error("nothing to do without --bench")
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        return run_bench(folder, args.cases, args.rtl, args.workers, args.only)
    except (CosimError, FiguresError) as error:
        print(f"cosim: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
