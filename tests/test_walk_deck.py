import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "clk_delay_walk.sp"

# ideal waveforms around the deck's own measurements
PERIOD = 250e-12
FIRST = 825e-12
END = 19.55e-9
DELAY = 300e-12
LATENCY = 80e-12
VDD = 0.7


def deck_parts():
    deck = DECK.read_text()
    control = deck[deck.index(".control"):deck.index(".endc") + len(".endc")]
    code_lines = [line for line in deck.splitlines() if re.match(r"^[vr]code\d", line)]
    return control, code_lines


def pulses(edges):
    points = [(0.0, 0.0)]
    for rise, width in edges:
        points += [(rise - 5e-12, 0.0), (rise + 5e-12, VDD), (rise + width - 5e-12, VDD), (rise + width + 5e-12, 0.0)]
    points.append((END, 0.0))
    return "\n+ ".join(" ".join(f"{t:.7e} {v:g}" for t, v in points[i:i + 6]) for i in range(0, len(points), 6))


def case(folder, name, state, out_extra=(), out_width=None, word_drop=(), word_width=None, word_shift=None,
         lead_shift=0, stop=None, code_override=None, no_word=False, stub_nets=("divider0_q", "divider1_q")):
    stop = stop or END - 20e-12
    ins = [FIRST + k * PERIOD for k in range(int((END - FIRST) / PERIOD) + 1)]
    out = [t + DELAY for t in ins if t + DELAY < stop]
    widths = [125e-12] * len(out)
    for index, width in (out_width or {}).items():
        widths[index] = width
    out_edges = sorted(list(zip(out, widths)) + list(out_extra))
    leading = {(0, 1): 1, (1, 1): 2, (1, 0): 3, (0, 0): 4}[state] + lead_shift
    words = [out[k] + LATENCY for k in range(leading - 1, len(out), 4) if out[k] + LATENCY < stop]
    word_widths = [500e-12] * len(words)
    for index, width in (word_width or {}).items():
        word_widths[index] = width
    for index, shift in (word_shift or {}).items():
        words[index] += shift
    word_edges = [(w, wd) for j, (w, wd) in enumerate(zip(words, word_widths)) if j not in word_drop]
    control, code_lines = deck_parts()
    codes = list(code_lines)
    for old, new in (code_override or {}).items():
        codes = [new if line.startswith(old + " ") else line for line in codes]
    stub = "\n".join(f"v{i} {net} 0 {VDD * bit}" for i, (net, bit) in enumerate(zip(stub_nets, state)))
    word = "vword clk1g_rx 0 0" if no_word else f"vword clk1g_rx 0 pwl({pulses(word_edges)})"
    text = f"""known {name}
.param vdd={VDD}
vdd vdd 0 {{vdd}}
vin in 0 pulse(0 {{vdd}} 820p 10p 10p 115p 250p)
vout out 0 pwl({pulses(out_edges)})
{word}
{chr(10).join(codes)}
.subckt stub
{stub}
.ends
xdes stub
{control}
.end
"""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    return path


CASES = {
    "state01": (dict(state=(0, 1)), dict(word_clock_slips=0, steps=16, word_phase_min_ps=500, word_period_min_ps=1000, word_period_max_ps=1000, out_phase_min_ps=125)),
    "state11": (dict(state=(1, 1)), dict(word_clock_slips=0, steps=16)),
    "state10": (dict(state=(1, 0)), dict(word_clock_slips=0, steps=16)),
    "state00": (dict(state=(0, 0)), dict(word_clock_slips=0, steps=16)),
    "wrong_state": (dict(state=(1, 0), lead_shift=-2), dict(word_clock_slips=0.5)),
    "extra_out_edge": (dict(state=(0, 1), out_extra=[(9.325e-9 + DELAY + 165e-12, 40e-12)]), dict(word_clock_slips=0.25, out_phase_min_ps=40)),
    "out_high_early_low_late": (dict(state=(0, 1), out_width={10: 100e-12, 50: 160e-12}), dict(out_phase_min_ps=90, word_clock_slips=0)),
    "out_low_early_high_late": (dict(state=(0, 1), out_width={10: 160e-12, 50: 100e-12}), dict(out_phase_min_ps=90, word_clock_slips=0)),
    "word_missing": (dict(state=(0, 1), word_drop=[8]), dict(word_clock_slips=1, word_period_max_ps=2000, word_period_min_ps=1000)),
    "word_high_early_low_late": (dict(state=(0, 0), word_width={3: 440e-12, 12: 570e-12}), dict(word_phase_min_ps=430, word_period_min_ps=1000)),
    "word_low_early_high_late": (dict(state=(0, 0), word_width={3: 570e-12, 12: 440e-12}), dict(word_phase_min_ps=430)),
    "word_late": (dict(state=(1, 1), word_shift={6: 30e-12}), dict(word_period_min_ps=970, word_period_max_ps=1030, word_clock_slips=0)),
    "word_early": (dict(state=(1, 1), word_shift={6: -30e-12}), dict(word_period_min_ps=970, word_period_max_ps=1030, word_clock_slips=0)),
    "code_jump": (dict(state=(0, 1), code_override={"vcode4": "vcode4 drive4 0 pwl(0 0 11326.25p 0 11336.25p {vdd})"}), dict(steps=14, word_clock_slips=0)),
    "early_end": (dict(state=(0, 1), stop=17.8e-9), None),
    "code_mid_rail": (dict(state=(0, 1), code_override={"rcode2": "rcode2 drive2 code2 50\nrmid code2 0 50"}), None),
    "no_word_clock": (dict(state=(0, 1), no_word=True), None),
    "state_missing": (dict(state=(0, 1), stub_nets=("divider0_q", "other")), None),
}


@pytest.mark.parametrize("name", list(CASES))
def test_walk_measurements(tmp_path, name):
    settings, expected = CASES[name]
    path = case(tmp_path, name, **settings)
    log = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=tmp_path)
    figures = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", log.stdout, re.M)}
    if expected is None:
        assert figures == {}, "a failed measurement must withhold every figure"
    else:
        for figure, value in expected.items():
            assert figure in figures and abs(figures[figure] - value) < 0.05, (figure, figures)
