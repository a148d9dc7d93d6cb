import re
import shutil
import subprocess
from pathlib import Path

import pytest

from caylo import testbenches
from caylo.prbs import prbs

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
FAULTS = Path(__file__).parent / "faults"

TRANSMIT_BENCH = """
`timescale 1ps/1ps
module tb_transmit;
  logic clk_1g = 0, tx_clk = 0, rst_n = 0, reg_write = 0, reg_read = 0, reg_rvalid;
  logic [11:0] reg_addr = 0;
  logic [31:0] reg_wdata = 0, reg_rdata;
  logic [15:0] tx_data, rx_data = 0;
  logic rx_clk = 0;
  logic [23:0] ref_code;
  logic [11:0] delay_code;
  logic [31:0] tx_word = 0, rx_word;
  logic tx_ready, rx_valid;
  int user = 0;
  caylo_slice #(.LANES(1)) dut (.*);
  always #500 clk_1g = ~clk_1g;
  always @(clk_1g) tx_clk <= #250 clk_1g;
  always #500 rx_clk = ~rx_clk;
  always @(posedge clk_1g) begin
    if (tx_ready === 1'b1) user++;
    #1 tx_word = 32'h5A00_0000 + user;
  end
  initial begin
    repeat (10) @(posedge clk_1g);
    rst_n = 1;
    for (int pattern = 0; pattern < 4; pattern++) begin
      @(posedge clk_1g) #1 reg_write = 1; reg_addr = 1; reg_wdata = pattern << 2;
      @(posedge clk_1g) #1 reg_write = 0;
      repeat (20) @(posedge clk_1g);
      for (int i = 0; i < 200; i++) @(posedge clk_1g) #1 $display("pattern %0d %h", pattern, tx_data);
    end
    @(posedge clk_1g) #1 reg_write = 1; reg_addr = 1; reg_wdata = 1 << 6;
    @(posedge clk_1g) #1 reg_write = 0;
    repeat (20) @(posedge clk_1g);
    for (int i = 0; i < 40; i++) @(posedge clk_1g) #1 $display("data %h %b", tx_data, tx_ready);
    @(posedge clk_1g) #1 reg_write = 1; reg_addr = 1; reg_wdata = (1 << 6) | (1 << 8);
    @(posedge clk_1g) #1 reg_write = 0;
    for (int i = 0; i < 40; i++) @(posedge clk_1g) #1 $display("data %h %b", tx_data, tx_ready);
    @(posedge clk_1g) #1 reg_read = 1; reg_addr = 0;
    @(posedge clk_1g) #1 reg_read = 0;
    repeat (2) @(posedge clk_1g);
    #1 $display("id %h %b", reg_rdata, reg_rvalid);
    $finish;
  end
endmodule
"""


WALK_BENCH = """
module tb_walk;
  logic clk = 0, rst_n = 0, idle;
  logic [5:0] target = 0, code;
  caylo_delay_walk #(.GAP(GAP)) walk (.*);
  always #1 clk = ~clk;
  int cycle = 0;
  always @(posedge clk) cycle++;
  always @(code) $display("code %0d %0d", cycle, code);
  initial begin
    #5 rst_n = 1;
    @(posedge clk) target = 20;
    wait (idle) @(posedge clk) target = 3;
    wait (idle) repeat (20) @(posedge clk);
    $finish;
  end
endmodule
"""


def simulate(folder, bench, top):
    (folder / "bench.sv").write_text(bench)
    sources = [str(path) for path in sorted(RTL.glob("*.sv"))]
    subprocess.run(["iverilog", "-g2012", "-o", "sim.vvp", "-s", top, "bench.sv"] + sources,
                   cwd=folder, check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", "sim.vvp"], cwd=folder, check=True,
                         capture_output=True, text=True)
    return run.stdout + run.stderr


@pytest.fixture(scope="module")
def transmitted(tmp_path_factory):
    output = simulate(tmp_path_factory.mktemp("transmit"), TRANSMIT_BENCH, "tb_transmit")
    words = {pattern: [] for pattern in range(4)}
    words["data"], words["ready"] = [], []
    identity = None
    for line in output.splitlines():
        fields = line.split()
        if fields[0] == "pattern":
            words[int(fields[1])].append(int(fields[2], 16))
        elif fields[0] == "data":
            words["data"].append(int(fields[1], 16))
            words["ready"].append(fields[2])
        elif fields[0] == "id":
            identity = int(fields[1], 16), fields[2]
    return words, identity


def serial(words):
    return [(word >> bit) & 1 for word in words for bit in range(16)]


def test_prbs7_goes_out_bit_0_first(transmitted):
    bits = serial(transmitted[0][0])
    sequence = "".join(map(str, prbs(7, 127 * 2)))
    assert "".join(map(str, bits[:127])) in sequence
    reversed_bits = serial([int(f"{word:016b}"[::-1], 2) for word in transmitted[0][0]])
    assert "".join(map(str, reversed_bits[:127])) not in sequence


def test_prbs31_follows_its_polynomial(transmitted):
    bits = serial(transmitted[0][1])
    assert all(bits[n] == bits[n - 31] ^ bits[n - 28] for n in range(31, len(bits)))
    assert 0.4 < sum(bits) / len(bits) < 0.6


def test_marker_low_half_first_and_idle_is_zero(transmitted):
    words = transmitted[0][2]
    assert set(words[0::2]) | set(words[1::2]) == {0x1D4C, 0xD5A9}
    assert set(words[0::2]) != set(words[1::2])
    first = words.index(0x1D4C)
    assert words[first + 1] == 0xD5A9
    assert set(transmitted[0][3]) == {0}


def user_words(halves):
    """32-bit words of a stream of 16-bit halves, low half first, at the alignment that holds the
    user words' 0x5A tag."""
    for start in (0, 1):
        words = [halves[n] | halves[n + 1] << 16 for n in range(start, len(halves) - 1, 2)]
        if sum(word >> 24 == 0x5A for word in words) > len(words) // 2:
            return words
    raise AssertionError("no user words in the stream")


def test_data_mode_sends_every_user_word_in_order(transmitted):
    words, ready = transmitted[0]["data"][:40], transmitted[0]["ready"][:40]
    assert set(ready) == {"0", "1"} and all(a != b for a, b in zip(ready, ready[1:]))
    sent = user_words(words)
    counts = [word & 0xFFFF for word in sent if word >> 24 == 0x5A]
    assert len(counts) >= 18
    assert all(b - a == 1 for a, b in zip(counts, counts[1:]))


def test_alignment_word_then_two_idle_words_and_no_user_word_lost(transmitted):
    words, ready = transmitted[0]["data"][40:], transmitted[0]["ready"][40:]
    sent = user_words(words)
    align = [n for n, word in enumerate(sent) if word >> 5 == 0x5EF2E04]
    assert len(align) == 1 and sent[align[0]] & 31 == 0
    assert sent[align[0] + 1:align[0] + 3] == [0, 0]
    before, after = sent[align[0] - 1], sent[align[0] + 3]
    assert before >> 24 == after >> 24 == 0x5A and after - before == 1
    # three word cycles without tx_ready
    runs = "".join(ready).split("1")
    assert max(len(run) for run in runs) == 7


def test_identity_register(transmitted):
    # the read strobe is sampled on the first edge and the data is out after the third
    assert transmitted[1] == (0xCA710001, "1")


READ_BENCH = """
`timescale 1ps/1ps
module tb_read;
  logic [11:0] addresses [8] = '{12'h000, 12'h002, 12'h003, 12'h101, 12'h111, 12'h400, 12'h7FF, 12'h000};
  logic clk_1g = 0, rst_n = 0, reg_write = 0, reg_read = 0, reg_rvalid;
  logic [11:0] reg_addr = 0;
  logic [31:0] reg_wdata = 0, reg_rdata;
  logic [31:0] tx_data, rx_data = 0;
  logic [1:0] tx_clk = 0, rx_clk = 0;
  logic [47:0] ref_code;
  logic [23:0] delay_code;
  logic [63:0] tx_word = 0, rx_word;
  logic tx_ready, rx_valid;
  caylo_slice #(.LANES(2)) dut (.*);
  always #500 clk_1g = ~clk_1g;
  always #500 tx_clk = ~tx_clk;
  always #500 rx_clk = ~rx_clk;
  int cycle = 0;
  always @(posedge clk_1g) cycle++;
  always @(negedge clk_1g) if (reg_rvalid !== 1'b0) $display("data %0d %b %h", cycle, reg_rvalid, reg_rdata);
  task automatic write(input logic [11:0] address, input logic [31:0] data);
    @(posedge clk_1g) #1 reg_write = 1; reg_addr = address; reg_wdata = data;
    @(posedge clk_1g) #1 reg_write = 0;
  endtask
  initial begin
    repeat (10) @(posedge clk_1g);
    rst_n = 1;
    repeat (10) @(posedge clk_1g);
    write(12'h003, 32'h2A5);
    write(12'h111, 32'h0ABCDE);
    repeat (4) @(posedge clk_1g);
    #1;
    foreach (addresses[n]) begin
      reg_read = 1;
      reg_addr = addresses[n];
      $display("read %0d %h", cycle, reg_addr);
      @(posedge clk_1g) #1;
    end
    reg_read = 0;
    repeat (10) @(posedge clk_1g);
    $finish;
  end
endmodule
"""


def test_back_to_back_reads_return_in_order(tmp_path):
    output = simulate(tmp_path, READ_BENCH, "tb_read")
    reads = [int(line.split()[1]) for line in output.splitlines() if line.startswith("read ")]
    data = [line.split()[1:] for line in output.splitlines() if line.startswith("data ")]
    assert len(reads) == 8 and reads == list(range(reads[0], reads[0] + 8))
    assert [int(cycle) for cycle, _, _ in data] == [cycle + 3 for cycle in reads]
    assert all(valid == "1" for _, valid, _ in data)
    assert [int(word, 16) for _, _, word in data] == [0xCA710001, 0x3, 0x2A5, 0x71C71C, 0x0ABCDE, 0, 0,
                                                      0xCA710001]


def walk(folder, gap):
    output = simulate(folder, WALK_BENCH.replace("GAP(GAP)", f"GAP({gap})"), "tb_walk")
    changes = [tuple(map(int, line.split()[1:])) for line in output.splitlines()
               if line.startswith("code ")]
    return changes[1:], output


def test_delay_code_walks_one_step_every_12_cycles(tmp_path):
    changes, output = walk(tmp_path, 12)
    codes = [code for _, code in changes]
    assert codes == list(range(1, 21)) + list(range(19, 2, -1))
    assert min(b[0] - a[0] for a, b in zip(changes, changes[1:])) == 12
    assert "ERROR" not in output


def test_delay_code_rule_is_checked_in_the_rtl(tmp_path):
    _, output = walk(tmp_path, 4)
    assert "fewer than 8" in output


def copy_rtl(folder):
    shutil.copytree(RTL, folder / "rtl")
    return folder / "rtl"


def test_reset_leaves_no_unknown_output(tmp_path):
    rtl = copy_rtl(tmp_path)
    figures, seconds = testbenches.reset_test(tmp_path / "run", rtl)
    assert figures == {"reset_unknowns": 0, "reset_outputs": 16 * (16 + 24 + 12 + 32) + 32 + 1 + 2}
    assert seconds > 0


def test_reset_counts_a_register_without_reset(tmp_path):
    rtl = copy_rtl(tmp_path)
    patch = FAULTS / "reset_missing.patch"
    assert patch.read_text().lower().startswith("deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    figures, _ = testbenches.reset_test(tmp_path / "run", rtl)
    assert figures["reset_unknowns"] == 16 * 24


def test_missing_rtl_folder_fails(tmp_path, capsys):
    assert testbenches.main(["reset", str(tmp_path / "run"), "--rtl", str(tmp_path / "no_rtl")]) != 0
    assert "reset_unknowns" not in capsys.readouterr().out


def test_unparsed_output_fails():
    with pytest.raises(testbenches.TestbenchError):
        testbenches.parse("reset_unknowns = 0\n")
    with pytest.raises(testbenches.TestbenchError):
        testbenches.parse("reset_unknowns = 0\nreset_unknowns = 0\nreset_outputs = 10\n")
    with pytest.raises(testbenches.TestbenchError):
        testbenches.parse("reset_unknowns = 0\nreset_outputs = 0\n")


FIFO = testbenches.TESTBENCHES["fifo"]


def test_fifo_figures_are_read_and_an_empty_run_fails():
    text = "lane 0 phase 0 latency 1000 words 596 breaks 0\nfifo_phases = 12\nfifo_locked = 11\n" \
           "fifo_words = 7152\nfifo_breaks = 3\n"
    assert testbenches.parse(text, FIFO) == {"fifo_phases": 12, "fifo_locked": 11, "fifo_words": 7152,
                                             "fifo_breaks": 3}
    with pytest.raises(testbenches.TestbenchError):
        testbenches.parse(text.replace("fifo_phases = 12", "fifo_phases = 0"), FIFO)
    with pytest.raises(testbenches.TestbenchError):
        testbenches.parse(text.replace("fifo_breaks = 3\n", ""), FIFO)


def test_fifo_carries_every_word_at_every_serializer_phase(tmp_path):
    figures, _ = testbenches.run_testbench("fifo", tmp_path / "run", copy_rtl(tmp_path))
    assert figures["fifo_phases"] >= 8
    assert figures["fifo_locked"] == figures["fifo_phases"]
    assert figures["fifo_breaks"] == 0
    assert figures["fifo_words"] >= 500 * figures["fifo_phases"]
    lines = (tmp_path / "run" / "run.log").read_text().splitlines()
    latencies = [int(line.split()[5]) for line in lines if line.startswith("lane ")]
    assert len(latencies) == figures["fifo_phases"] and all(500 <= value < 1500 for value in latencies)


def test_fifo_testbench_catches_the_pointers_set_side_by_side(tmp_path):
    rtl = copy_rtl(tmp_path)
    patch = FAULTS / "fifo_pointer_parity.patch"
    assert patch.read_text().lower().startswith("deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    figures, _ = testbenches.run_testbench("fifo", tmp_path / "run", rtl)
    assert figures["fifo_locked"] < figures["fifo_phases"]


def test_yosys_synthesises_the_slice(tmp_path):
    # the whole slice takes minutes in Yosys, so the top is built with one lane
    sources = " ".join(str(path) for path in sorted(RTL.glob("*.sv")))
    script = f"read_slang -G LANES=1 --top caylo_slice {sources}; synth -top caylo_slice; stat"
    run = subprocess.run(["yosys", "-q", "-l", "synth.log", "-p", script], cwd=tmp_path,
                         capture_output=True, text=True)
    log = (tmp_path / "synth.log").read_text()
    assert run.returncode == 0, run.stderr[-2000:]
    assert "ERROR" not in log
    assert "caylo_slice" in log and "cells" in log


WORD_CHECK_BENCH = """
module tb_word_check;
  logic clk = 0, rst_n = 0, restart = 0, poly31 = POLY, valid = 0, checked;
  logic [31:0] word = 0;
  logic [5:0] errors;
  logic [31:0] words [WORDS];
  caylo_word_check check (.*);
  always #1 clk = ~clk;
  int cycle = 0;
  always @(posedge clk) begin
    cycle++;
    if (checked) $display("checked %0d %0d", cycle, errors);
  end
  initial begin
    $readmemh("words.hex", words);
    #5 rst_n = 1;
    foreach (words[n]) begin
      @(negedge clk) valid = 1; word = words[n];
      @(negedge clk) valid = 0;
    end
    repeat (4) @(negedge clk);
    $finish;
  end
endmodule
"""


def check_words(folder, words, order=7):
    (folder / "words.hex").write_text("".join(f"{word:08x}\n" for word in words))
    bench = WORD_CHECK_BENCH.replace("POLY", str(int(order == 31))).replace("WORDS", str(len(words)))
    output = simulate(folder, bench, "tb_word_check")
    return [tuple(map(int, line.split()[1:])) for line in output.splitlines()
            if line.startswith("checked ")]


def prbs_words(order, count):
    bits = prbs(order, 32 * count)
    return [sum(int(bit) << k for k, bit in enumerate(bits[32 * n:32 * n + 32])) for n in range(count)]


@pytest.mark.parametrize("order", [7, 31])
def test_word_check_counts_each_error_once(tmp_path, order):
    words = prbs_words(order, 12)
    words[4] ^= 0x0000_0001
    words[6] ^= 0x8001_0100
    words[8] ^= 0xF0F0_0000
    checks = check_words(tmp_path, words, order)
    # the first word seeds, and every later word is reported a cycle after it is taken
    assert [errors for _, errors in checks] == [0, 0, 0, 1, 0, 3, 0, 8, 0, 0, 0]
    assert all(b[0] - a[0] == 2 for a, b in zip(checks, checks[1:]))


def test_word_check_reseeds_after_more_than_8_errors(tmp_path):
    words = prbs_words(7, 10)
    words[3] ^= 0x0000_01FF
    checks = check_words(tmp_path, words)
    # nine errors drop the lock, so word 4 seeds and word 5 is the next one compared
    assert [errors for _, errors in checks] == [0, 0, 9, 0, 0, 0, 0, 0]
    assert checks[3][0] - checks[2][0] == 4


SEED_BENCH = """
module tb_seed;
  logic clk_1g = 0, rst_n = 0;
  logic load = 0;
  logic [15:0] data [0:3];
  always #1 clk_1g = ~clk_1g;
  always @(posedge clk_1g) load <= rst_n && !load;
  for (genvar k = 0; k < 4; k++) begin : lanes
    caylo_tx tx (.clk_1g, .rst_1g_n(rst_n), .seed7(7'(3 * k)), .seed31(31'(3 * k) << 11),
                 .pattern(PATTERN), .data(1'b0), .load, .user_word('0), .align(1'b0), .data_lane('0),
                 .word(data[k]));
  end
  initial begin
    #9 rst_n = 1;
    repeat (40) begin
      @(negedge clk_1g);
      $display("%h %h %h %h", data[0], data[1], data[2], data[3]);
    end
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("pattern, length, taps, start", [(0, 7, (7, 6), 0x7F), (1, 31, (31, 28), 0x7FFF_FFFF)])
def test_each_lane_starts_its_pattern_from_its_own_seed(tmp_path, pattern, length, taps, start):
    output = simulate(tmp_path, SEED_BENCH.replace("PATTERN", f"2'd{pattern}"), "tb_seed")
    columns = list(zip(*(line.split() for line in output.splitlines() if len(line.split()) == 4)))
    first_bits = []
    for k, column in enumerate(columns):
        bits = serial([int(word, 16) for word in column])
        seed = start ^ ((3 * k) << (0 if length == 7 else 11))
        state = [(seed >> bit) & 1 for bit in range(length)]        # oldest bit first
        for _ in range(64):
            state.append(state[-taps[0]] ^ state[-taps[1]])
        expected = state[length:length + 64]
        # the first word follows the zeros held in reset, at a word boundary
        found = [offset for offset in range(0, len(bits) - 64, 16) if bits[offset:offset + 64] == expected]
        assert found and all(bit == 0 for bit in bits[:found[0]]), f"lane {k}"
        first_bits.append(tuple(expected))
    assert len(set(first_bits)) == 4


LOOP_BENCH = """
`timescale 1ps/1ps
module tb_loop;
  logic clk_1g = 0, tx_clk = 0, rx_clk = 0, rst_n = 0, reg_write = 0, reg_read = 0, reg_rvalid;
  logic [11:0] reg_addr = 0;
  logic [31:0] reg_wdata = 0, reg_rdata;
  logic [15:0] tx_data;
  logic [23:0] ref_code;
  logic [11:0] delay_code;
  logic [31:0] tx_word = 0, rx_word;
  logic tx_ready, rx_valid;
  int user = 0, cycle = 0;
  int taken [0:4095];
  caylo_slice #(.LANES(1)) dut (.*, .rx_data(tx_data));
  always #500 clk_1g = ~clk_1g;
  always @(clk_1g) tx_clk <= #250 clk_1g;
  always @(tx_clk) rx_clk <= #(RX_PHASE) tx_clk;
  always @(posedge clk_1g) begin
    cycle++;
    if (tx_ready === 1'b1) begin
      taken[user % 4096] = cycle;
      user++;
    end
    if (rx_valid === 1'b1) $display("word %0d %0d", rx_word[11:0], cycle - taken[rx_word[11:0]]);
    if (rx_valid === 1'b1 && rx_word[31:24] != 8'h5A) $display("wrong %h", rx_word);
    #1 tx_word = 32'h5A00_0000 + user;
  end
  task automatic write(input logic [11:0] address, input logic [31:0] data);
    @(posedge clk_1g) #1 reg_write = 1; reg_addr = address; reg_wdata = data;
    @(posedge clk_1g) #1 reg_write = 0;
  endtask
  // Word lock needs training, which needs the model, so the slip is forced here to each of the
  // four that a wire loopback can need.
  initial begin
    repeat (10) @(posedge clk_1g);
    rst_n = 1;
    repeat (10) @(posedge clk_1g);
    for (int phase = 0; phase < 2; phase++)
      for (int slip = 0; slip < 32; slip += 16) begin
        force dut.lanes[0].lane_logic.train.slip = slip;
        force dut.lanes[0].lane_logic.train.phase = phase;
        $display("config %0d %0d", phase, slip);
        write(12'h001, (1 << 6) | (1 << 8) | (1 << 9));
        repeat (100) @(posedge clk_1g);
        @(posedge clk_1g) #1 reg_read = 1; reg_addr = 12'h007;
        @(posedge clk_1g) #1 reg_read = 0;
        repeat (3) @(posedge clk_1g);
        $display("align %0d %0d %h", phase, slip, reg_rdata);
        write(12'h001, 0);
        repeat (10) @(posedge clk_1g);
      end
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("rx_phase", [100, 900])
def test_wire_loopback_latency_reads_as_measured(tmp_path, rx_phase):
    output = simulate(tmp_path, LOOP_BENCH.replace("RX_PHASE", str(rx_phase)), "tb_loop")
    lines = output.splitlines()
    assert not [line for line in lines if line.startswith("wrong")]
    starts = [n for n, line in enumerate(lines) if line.startswith("config ")] + [len(lines)]
    assert len(starts) == 5
    aligned = []
    for first, last in zip(starts, starts[1:]):
        status = [int(line.split()[3], 16) for line in lines[first:last] if line.startswith("align ")]
        words = [tuple(map(int, line.split()[1:])) for line in lines[first:last] if line.startswith("word ")]
        assert len(status) == 1
        if status[0] & 1:
            aligned.append((status[0] >> 8 & 255, words))
        else:
            assert status[0] & 4 and not status[0] & 2 and not words
    # one slip in two aligns, and every word then arrives in order at the latency ALIGN reads
    assert len(aligned) == 2
    for latency, words in aligned:
        assert len(words) >= 20 and 10 <= latency <= 20
        assert {late for _, late in words} == {latency}
        counts = [count for count, _ in words]
        assert all(b - a == 1 for a, b in zip(counts, counts[1:]))


def alignment_signature(path):
    found = re.findall(r"ALIGNMENT\s*=\s*27'h([0-9A-Fa-f_]+)", path.read_text())
    assert len(found) == 1, path
    return int(found[0].replace("_", ""), 16)


def test_alignment_word_stands_apart_from_prbs7_and_the_marker():
    signature = alignment_signature(RTL / "caylo_tx.sv")
    assert alignment_signature(RTL / "caylo_rx_fifo.sv") == signature
    bits = [int(bit) for bit in prbs(7, 127 + 32)]
    marker = [(0xD5A91D4C >> bit) & 1 for bit in range(32)] * 2
    windows = [bits[offset:offset + 32] for offset in range(127)] + [marker[offset:offset + 32] for offset in range(32)]
    upper = {sum(bit << n for n, bit in enumerate(window)) >> 5 for window in windows}
    assert len(upper) > 100
    assert min(bin(signature ^ word).count("1") for word in upper) >= 6


# SLICER CHECK
BIT_CHECK_BENCH = """
`timescale 1ps/1ps
module tb_bit_check;
  logic clk = 0, rst_n = 0, clear = 0, count = 0;
  logic [3:0] bits = 0;
  logic [7:0] ones;
  logic error, zero;
  int seed = 5;
  caylo_bit_check check (.*);
  always #500 clk = ~clk;
  // bits change on the falling edge, as the receive word is taken there, and stick at zero now
  // and then, so that the all-zero state is reached
  always @(negedge clk) bits = (($random(seed) % 5) == 0) ? 4'd0 : 4'($random(seed));
  initial begin
    #700 rst_n = 1;
    repeat (400) begin
      @(posedge clk);
      #1 $display("out %0d %0d %0d", ones, error, zero);
      clear = ($random(seed) % 13) == 0;
      count = ($random(seed) % 4) != 0;
      #898 $display("in %0d %0d %0d", bits, clear, count);
    end
    $finish;
  end
endmodule
"""


def reference_bit_check(inputs):
    """The check's window terms as registers updated at the rising edge with that word's bits."""
    history = ones = error = zero = 0
    values = []
    for bits, clear, count in inputs:
        b = [(bits >> k) & 1 for k in range(4)]
        step = ((history & 7) << 4) | (b[0] << 3) | (b[1] << 2) | (b[2] << 1) | b[3]
        h = [(history >> k) & 1 for k in range(7)]
        mismatch = (b[0] ^ h[6] ^ h[5]) | (b[1] ^ h[5] ^ h[4]) | (b[2] ^ h[4] ^ h[3]) | (b[3] ^ h[3] ^ h[2])
        if clear:
            ones = error = zero = 0
        elif count:
            ones = (ones + sum(b)) & 0xFF
            error |= mismatch
            zero |= step == 0
        history = step
        values.append((ones, error, zero))
    return values


def test_slicer_check_sums_as_registers_of_each_word_would(tmp_path):
    output = simulate(tmp_path, BIT_CHECK_BENCH, "tb_bit_check")
    outputs, inputs = [], []
    for line in output.splitlines():
        fields = line.split()
        if fields[0] == "out":
            outputs.append(tuple(int(value) for value in fields[1:]))
        elif fields[0] == "in":
            inputs.append(tuple(int(value) for value in fields[1:]))
    # each output follows the inputs printed in the cycle before it, the first those of reset
    expected = reference_bit_check(inputs)
    assert len(inputs) == 400 and outputs[0] == (0, 0, 0) and outputs[1:] == expected[:-1]
    assert any(ones > 40 for ones, _, _ in outputs) and any(error for _, error, _ in outputs)
    assert any(zero for _, _, zero in outputs) and any(not error for _, error, _ in outputs[1:])
