# CAYLO datasheet

Written by `make datasheet` (`python -m caylo.datasheet`) from the committed records of its runs. Do not edit by hand.

CAYLO is one 16 Gb/s data lane of a die-to-die PHY slice on the ASAP7 predictive FinFET kit at 0.7 V. A slice holds 16 lanes and a forwarded I/Q clock pair. The transmitter is quarter-rate, with a 16:4 serializer into a 4:1 N-over-N driver, and sends single-ended, ground-referenced symbols of 170 mV into 50 Ω across 12 mm of package trace. The receiver samples the pad with four StrongARM slicers, each on its own 6-bit reference DAC, clocked from the forwarded clocks through a per-lane deskew line, and a 4:16 deserializer hands 16-bit words to the slice logic. There is no equaliser. The slice logic trains every lane by setting each slicer's reference, which also cancels its offset, and the two deskew codes, and it checks PRBS7 and PRBS31 and scans a margin map. It carries a core's raw 32-bit words on every lane to a slice on the facing die, which hands the words of one transmit cycle out on every lane together at a fixed latency, after both slices have trained and aligned on what the other sends.

Every figure is tagged by what produced it. A `model` figure comes from the link model on block figures measured at the corner, or from the slice logic in Icarus around that model. A `schematic` figure comes from kit transistors with ideal resistors and capacitors and 0.15 fF on every local net. A `layout` figure comes from the logic after the place-and-route flow. Each table names the run that made its figures, and the runs are listed at the end.

## Ports

### Slice logic

| Port | Direction | Range | Width (LANES = 16) | Description |
|---|---|---|---|---|
| `clk_1g` | input |  | 1 | 1 GHz clock, always present (transmit words, registers, time-outs and status) |
| `tx_clk` | input | `[LANES-1:0]` | 16 | each lane's serializer clock, 1 GHz at any phase to clk_1g, the clk1g of the lane's serializer |
| `rst_n` | input |  | 1 | reset, asserted low, released synchronously in each domain |
| `reg_write` | input |  | 1 | register write strobe (clk_1g) |
| `reg_read` | input |  | 1 | register read strobe, one read a cycle at most (clk_1g) |
| `reg_addr` | input | `[11:0]` | 12 | register address (clk_1g) |
| `reg_wdata` | input | `[31:0]` | 32 | register write data (clk_1g) |
| `reg_rdata` | output | `[31:0]` | 32 | register read data, three cycles after the read (clk_1g) |
| `reg_rvalid` | output |  | 1 | read data valid, one cycle with each read's data (clk_1g) |
| `tx_data` | output | `[LANES*16-1:0]` | 256 | transmit word of each lane to its serializer, 16 bits a lane (tx_clk of the lane) |
| `rx_clk` | input | `[LANES-1:0]` | 16 | receive word clock of each lane, from its deserializer |
| `rx_data` | input | `[LANES*16-1:0]` | 256 | received word of each lane, 16 bits a lane (rx_clk of the lane) |
| `ref_code` | output | `[LANES*24-1:0]` | 384 | reference DAC codes, four slicers of 6 bits a lane |
| `delay_code` | output | `[LANES*12-1:0]` | 192 | deskew codes I and Q, 6 bits each a lane |
| `tx_word` | input | `[LANES*32-1:0]` | 512 | user word of each lane, 32 bits a lane, bit 0 sent first, taken at the end of a cycle with tx_ready high (clk_1g) |
| `tx_ready` | output |  | 1 | high one cycle in two on the slice's word phase, low for the three words of an alignment send (clk_1g) |
| `rx_word` | output | `[LANES*32-1:0]` | 512 | received user words, the words of one transmit cycle on every lane together, zero in every cycle without rx_valid (clk_1g) |
| `rx_valid` | output |  | 1 | high one cycle in two, with each word, once every enabled lane is aligned and DATA or FAR is set (clk_1g) |

### Lane

The analog pins of one lane as the lane's netlist orders them. Pins marked bench end the neighbour traces of the package model, where a testbench drives its aggressors.

| Pins | Count | Kind | Description |
|---|---|---|---|
| d0 to d15 | 16 | input | transmit word, 16 bits at 1 GHz, wired to the lane's tx_data and settled within the serializer's word window (see Timing at the logic's pins) |
| clk1g | 1 | input | 1 GHz word clock of the serializer, wired to the lane's tx_clk; it rises with ph0, and may lead ph0 by at most the serializer's setup margin on q and lag it by at most its hold margin, as the block table of the design notes gives them (CAYLO, Blocks) |
| ph0 to ph3 | 4 | input | 4 GHz transmit phases, 90° apart |
| ireftx | 1 | input | 20 µA reference current of the data driver's bias |
| irefclk | 1 | input | 20 µA reference current of the forwarded clock drivers' bias |
| r0c0 to r0c5 | 6 | input | reference DAC code of slicer 0 |
| r1c0 to r1c5 | 6 | input | reference DAC code of slicer 1 |
| r2c0 to r2c5 | 6 | input | reference DAC code of slicer 2 |
| r3c0 to r3c5 | 6 | input | reference DAC code of slicer 3 |
| di0 to di5 | 6 | input | deskew code of the I clock |
| dq0 to dq5 | 6 | input | deskew code of the Q clock |
| na0, na2 | 2 | bench | neighbour traces of the data channel, transmit end |
| nb0, nb2 | 2 | bench | neighbour traces of the data channel, receive end |
| ia0, ia2 | 2 | bench | neighbour traces of the I clock channel, transmit end |
| ib0, ib2 | 2 | bench | neighbour traces of the I clock channel, receive end |
| qa0, qa2 | 2 | bench | neighbour traces of the Q clock channel, transmit end |
| qb0, qb2 | 2 | bench | neighbour traces of the Q clock channel, receive end |
| rxd0 to rxd15 | 16 | output | received word, 16 bits, launched on the rising edge of clk1g_rx and wired to the lane's rx_data |
| clk1g_rx | 1 | output | receive word clock, the delayed I clock divided by 4, wired to the lane's rx_clk; the logic takes rxd on its falling edge |
| vddtx | 1 | supply | transmitter |
| vddrx | 1 | supply | slicers, DACs and deserializer |
| vddclk | 1 | supply | the lane's deskew lines |
| vddsclk | 1 | supply | shared clock path (clock drivers, amplifiers and trunk) |
| vss | 1 | ground | common ground |

### Timing at the logic's pins

The slice logic is timed at its tx_data and rx_data pins with the budgets below, counted from the rising edge of tx_clk or rx_clk at the pin (`flow/analog_pins.tcl`). The deserializer launches rxd on the rising edge of clk1g_rx, and the logic takes it on the falling edge, half a period from either change. The serializer sends the first half of a word while clk1g is low and latches the second half as clk1g rises again. The circuit rows hold the transistors inside the budgets at every corner, and the flow rows give the logic's slack against them.

| Row | Figure | Budget | tt | ss | ff | Tag | Run | Status |
|---|---|---|---|---|---|---|---|---|
| `rx_data_launch_earliest` | Earliest rxd change after clk1g_rx rises (ps) | ≥ 10 ps | 22.52 | 29.99 | 16.85 | schematic | sign-off 0f8ae4b | met |
| `rx_data_launch_latest` | Latest rxd change after clk1g_rx rises (ps) | ≤ 45 ps | 28.02 | 38.59 | 20.98 | schematic | sign-off 0f8ae4b | met |
| `tx_data_settle` | Latest settling of d0..d15 after clk1g rises that the serializer takes (ps) | ≥ 300 ps | 375 | 350 | 400 | schematic | sign-off 0f8ae4b | met |
| `tx_data_hold` | Earliest change of the next word on d0..d15 after clk1g rises that the serializer takes (ps) | ≤ 20 ps | 0 | -10 | 10 | schematic | sign-off 0f8ae4b | met |
| `flow_rx_data_setup_slack` | Worst setup slack of the logic from rx_data (ns) | ≥ 0 ns | 0.4914 |  |  | layout | sign-off 0f8ae4b | met |
| `flow_rx_data_hold_slack` | Worst hold slack of the logic from rx_data (ns) | ≥ 0 ns | 0.3265 |  |  | layout | sign-off 0f8ae4b | met |
| `flow_tx_data_setup_slack` | Worst setup slack of the logic to tx_data (ns) | ≥ 0 ns | 0.0742 |  |  | layout | sign-off 0f8ae4b | met |
| `flow_tx_data_hold_slack` | Worst hold slack of the logic to tx_data (ns) | ≥ 0 ns | 0.03027 |  |  | layout | sign-off 0f8ae4b | met |

## Registers

The slice logic (`rtl/caylo_slice.sv`) has a synchronous register port on the 1 GHz clock, with 32-bit words. Read data comes three cycles after the read, together with a one-cycle pulse on `reg_rvalid`, and stays on `reg_rdata` until the next read returns. A read can be issued in every cycle, and reads return in the order they were issued. A write is registered at the port and takes effect on the next cycle, and a write to a lane's field reaches the lane two cycles later with its own data, so writes can also be issued in every cycle. Writes to CONTROL's pattern, check, data and far bits and to SCAN_CONFIG are ignored while any of BUSY[16:0] is set and for seven cycles after a start, since a lane reads them throughout its training or scan. A CONTROL write with FAR set still changes the pattern and data bits, because the far end trains on them. CONTROL's start, clear and alignment bits always act.

| Address | Name | Access | Fields |
|---|---|---|---|
| 0x000 | ID | ro | 0xCA710001 |
| 0x001 | CONTROL | rw | [0] start training, self-clearing; [1] start scan, self-clearing; [3:2] pattern (0 PRBS7, 1 PRBS31, 2 marker, 3 idle); [4] clear error counters, self-clearing; [5] whole-word PRBS check; [6] DATA, send `tx_word` instead of the pattern; [7] FAR, the receivers train on the far slice; [8] send the alignment word, self-clearing; [9] align the receive words, self-clearing; [10] re-centre every enabled lane, self-clearing |
| 0x002 | LANE_ENABLE | rw | [15:0] one bit a lane, reset 0xFFFF |
| 0x003 | SCAN_CONFIG | rw | [3:0] lane; [5:4] slicer; [7:6] delay stride, log2; [9:8] reference stride, log2 |
| 0x004 | TRAINED | ro | [15:0] lanes trained without a flag |
| 0x005 | FLAGGED | ro | [15:0] lanes that ended training with a flag |
| 0x006 | BUSY | ro | [15:0] lanes training or re-centring; [16] scan busy; [17] scan done |
| 0x007 | ALIGN | ro | [0] aligned; [1] failed; [2] waiting for alignment words; [15:8] latency in clk_1g cycles from the first word taken after this slice's alignment send to its arrival on `rx_word`, saturating at 255 |
| 0x008 | ALIGN_FLAGS | ro | [15:0] enabled lanes flagged by the last alignment |
| 0x100 + 16k | LANE_STATUS | ro | [2:0] step; [3] trained; [4] busy; [5] word clock active; [8] dead transmitter; [9] trim; [10] I sweep; [11] Q search; [12] eye-centre trim; [13] word lock; [14] time-out; [15] word clock lost; [19:16] untrimmable slicers; [24:20] bit slip; [25] gearbox phase; [26] re-centring; [27] re-centred; [28] the last re-centre fell back to full training |
| 0x101 + 16k | LANE_REF | rw | reference codes, 6 bits a slicer from bit 0; writes are ignored while the lane is busy |
| 0x102 + 16k | LANE_DELAY | rw | [5:0] I, [11:6] Q; a write sets a target that the codes walk to one step at a time |
| 0x103 + 16k | LANE_ERRORS | ro | whole-word PRBS bit errors since the last clear, saturating |
| 0x104 + 16k | LANE_WORDS | ro | 32-bit words checked since the last clear, saturating |
| 0x105 + 16k | LANE_ALIGN | ro | [4:0] data lane named by the alignment word received; [8] alignment word seen; [9] aligned; [10] missing; [11] beyond the FIFO's reach; [12] names another lane |
| 0x106 + 16k | LANE_DRIFT | ro | from the last re-centre: [7:0] signed change of the I code; [15:8] of the Q code; [23:16] of the mean reference code; [31:24] windows measured, saturating at 255 |
| 0x107 + 16k | LANE_EDGES | ro | the delay openings that the last training or re-centre found, last passing codes: [5:0] I low, [11:6] I high, [17:12] Q low, [23:18] Q high; 0 or 63 where an end of the line cut the opening |
| 0x400 + c | SCAN_MAP | ro | delay code c of the last scan: [5:0] lowest and [11:6] highest passing reference code; [12] a code passed |

## Runtime re-centre

Training holds only at the temperature it ran at: the receive clock path slows with heat and the
data path has no delay to match it, so codes trained at one end of the range sample about 20 ps
from the eye centre at the other end at tt (see Re-centre after drift). RECENTRE in CONTROL re-centres every
enabled lane that is trained; a lane without trained codes trains instead.

1. The lane waits for PRBS7 at its own codes. A drift of half a UI puts those codes in a crossing,
   so windows alternate between the codes, 8 codes (a third of a UI) towards mid-scale, and 8 codes
   the other way, and the walks start from the first pair where every slicer passes. After 128
   windows with no pass, on its own codes, the lane flags no signal and keeps its codes: the far end
   is still sending data, or a slicer no longer sees the eye.
2. I and Q walk together, I judged by slicers 0 and 2 and Q by slicers 1 and 3: each steps down from
   the start while its window passes, then up from the start the same way, and a line that stops
   first steps back to its last passing code while the other walks on. A start whose first walk
   window fails lies on an edge, so the lane goes back to waiting on its next pair. I and Q move to
   the middle of the last passing codes. An opening cut by an end of the line is centred from its other
   edge with the trained I width, which leaves less drift room on that side; LANE_EDGES then reads 0
   or 63 there.
3. Each reference walks from its stored edges, outward while its window passes and inward while it
   fails, and moves to the middle. A reference has one opening, so its stored edges cannot land in
   the wrong one.
4. An edge not found within 28 codes, or a reference opening cut by an end of the DAC, sends the
   lane to full training with RETRAINED set in LANE_STATUS.

Every code moves one step at a time, delay codes with 12 cycles between steps. The stored delay
edges are not walked from: a drift larger than the crossing between two openings (about 5 codes at
tt) puts the trailing stored edge in the neighbouring opening, where it passes and walks away (see
`doc/failures.md`). LANE_DRIFT keeps the signed changes of the last re-centre so that a host can
learn the drift rate.

The re-centre is receive-only: the local transmitter keeps sending what CONTROL says. `rx_valid`
is low from the re-centre's start until the host aligns again, and the alignment is always redone,
so data resumes on an alignment word whether or not a delay code moved past the FIFO's slack. Each
host re-centres its own receivers while the far host sends PRBS7:

| Step | Host writes or waits for | Why |
|---|---|---|
| 1 | CONTROL = FAR, DATA, RECENTRE; tell the far host to send PRBS7 | the local receivers start and wait for PRBS7, and the local transmitter still carries the core's words |
| 2 | on the far host's word: CONTROL = FAR, pattern PRBS7 | the far receivers re-centre on it |
| 3 | BUSY clear for the enabled lanes; if a lane fell back to training and waits at word lock, ask the far host for the marker | re-centring is over; a retrained lane needs the marker to lock |
| 4 | CONTROL = FAR, the pattern being sent, ALIGN; tell the far host | the local receivers wait for the far end's alignment word |
| 5 | on the far host's word: CONTROL = FAR, DATA, ALIGN_SEND | the alignment word, two idle words, then the core's words |
| 6 | ALIGN aligned or failed | `rx_valid` rises with the first aligned word |

A loopback writes CONTROL = PRBS7 and RECENTRE, waits for BUSY to clear, and then resumes data as
after training, with DATA, ALIGN and ALIGN_SEND in one write. The logic bench checks PRBS31 after a
loopback re-centre, and user words after a re-centre on two slices; it has no case of user words
after a loopback re-centre.

**Interval rule.** The lane bench prints, at each corner, the temperature change from the far end
of the range at which the first slicer of the slice leaves its opening at an estimated 1e-12, with
codes trained there and held (`lane.drift_tolerance_c`). A host re-centres at least every time the
die temperature has moved by that change since the last training or re-centre (see Re-centre
after drift for the figures), and earlier when LANE_DRIFT shows codes moving faster than expected.

### Re-centre after drift

Figures of the `lane` bench in the sign-off run of CI on a clean clone of commit 278852a
(`.ci/run`, `signoff run signoff/caylo.toml`), at each corner's own temperature, read from the
bench's output. The slice's 16 lanes and the nominal lane were trained on the model at the far end
of the temperature range and re-centred at the corner's own; the transistor lane then ran on the
nominal lane's re-centred codes (model, then schematic). The plot is drawn from the same runs.

| Figure | tt, trained at −40 °C, judged at 25 °C | ss, −40 °C to 125 °C | ff, 125 °C to −40 °C |
|---|---|---|---|
| Re-centre of 16 lanes (µs) | 2.24 | 1.92 | 2.53 |
| Lanes re-centred / fell back to training | 16 / 0 | 16 / 0 | 16 / 0 |
| Slicers outside the 1e-12 opening, codes held / re-centred (of 64) | 56 / 0 | 0 / 0 | 57 / 0 |
| Worst error-rate estimate at a slicer, codes held / re-centred | 7.7e-04 / 9e-124 | 2.9e-28 / 1e-73 | 6.1e-03 / 2e-161 |
| Nominal lane: re-centre (µs), I and Q codes | 2.13, I 38 to 29, Q 38 to 29 | 1.77, I 33 to 35, Q 33 to 36 | 2.34, I 43 to 34, Q 44 to 35 |
| Transistor lane on the re-centred codes: errors in bits | 0 in 144 | 0 in 144 | 0 in 144 |
| Transistor lane: slicers' samples from the pad eye centre (ps) | −2.1 to 0.2 | −0.7 to 3.3 | −0.7 to 1.5 |
| Drift tolerance of the slice with codes held (`drift_tolerance_c`) | 51.0 °C | 48.7 °C | 72.1 °C |
| Lane bench CPU s (all of it) | 1,147 | 1,108 | 1,150 |

![Sampling error against temperature](recentre_drift.png)

The plot shows the nominal lane's four slicers (model), with its codes held from the training
temperature, taken as linear between the two characterisations, and after the re-centre at the
corner's own temperature; the band is the opening at an estimated 1e-12 of the slicer with the
narrowest. At ss the held codes sample about 55 ps late at 125 °C, 0.9 UI, inside the next bit's
eye: the opening test cannot tell it from the right one, so none of the 64 slicers reads outside,
but the words slip by a bit and alignment must be redone, as the re-centre always does. The drift
tolerance follows each sample through its whole move, so it counts that slip.

The interval rule from these runs and `make lane-all` (Lane at both temperature ends): a host
re-centres the slice at least every 35 °C of die temperature change since the last training or
re-centre. The smallest tolerance found was 39.4 °C, at ss cooling from 125 °C, and the rule keeps
a margin below it for the linear reading between two characterisations.

## Results

### Specification rows

Each row of the sign-off configuration is shown with its limit, its figures and its outcome in the sign-off run 0f8ae4b, which ended in SIGNOFF PASS. Met and unmet are that run's own outcome; a row is met when its figure is inside the limit at every corner the row names. A stretch row is printed with its result but binds nothing.

| Row | Figure | Limit | tt | ss | ff | Tag | Run | Status |
|---|---|---|---|---|---|---|---|---|
| `eye_height` | Eye height at the receiver pad, neighbours switching | ≥ 60 mV |  | 79.32 |  | schematic | sign-off 0f8ae4b | met |
| `eye_width` | Eye width at the receiver pad, neighbours switching | ≥ 0.55 UI |  | 0.836 |  | schematic | sign-off 0f8ae4b | met |
| `xtalk_height_loss` | Eye-height loss, neighbours switching against quiet | ≤ 30 mV | 1.624 | 6.088 | -1.989 | schematic | sign-off 0f8ae4b | met |
| `eye_width_wire2` | Eye width with every wire load doubled (cwire = 3e-16) | ≥ 0.45 UI |  | 0.828 |  | schematic | sign-off 0f8ae4b | stretch, met |
| `slicer_residual_offset` | Slicer residual offset after trim, worst of the fixed-seed mismatch run | ≤ 8 mV | 2.772 | 2.027 | 3.359 | schematic | sign-off 0f8ae4b | met |
| `slicer_raw_offset` | Slicer offset before trim, worst of the fixed-seed mismatch run | no limit | 18.7 | 19.19 | 19.89 | schematic | sign-off 0f8ae4b | stretch, measured |
| `slicer_seeds` | Mismatch seeds in the slicer run | ≥ 20 | 20 | 20 | 20 | schematic | sign-off 0f8ae4b | met |
| `delay_step` | Largest delay step of the deskew line | ≤ 4 ps | 2.71 | 3.24 | 2.59 | schematic | sign-off 0f8ae4b | met |
| `delay_range` | Delay range of the deskew line | ≥ 65 ps | 159.8 | 180.1 | 151.5 | schematic | sign-off 0f8ae4b | met |
| `delay_monotonic` | Smallest delay step of the deskew line; below 0.1 ps a step counts as flat | ≥ 0.1 ps | 2.15 | 2.37 | 2.13 | schematic | sign-off 0f8ae4b | met |
| `lane_energy` | Lane energy: transmit, receive and per-lane clock receive, shared clock path as 1/16 | ≤ 0.6 pJ/bit | 0.2971 |  |  | schematic | sign-off 0f8ae4b | met |
| `training_time` | Training of 16 lanes, offset and deskew, by the logic on the model | ≤ 50 us | 12.48 | 11.72 | 12.77 | model | sign-off 0f8ae4b | met |
| `timing_margin_1e12` | Timing margin at an estimated 1e-12 error rate, 1 ps rms random jitter and crosstalk | ≥ 0.3 UI | 0.67 | 0.5554 | 0.7095 | model | sign-off 0f8ae4b | stretch, met |
| `lane_prbs_tt` | PRBS7 errors through the transistor lane at the typical corner | ≤ 0 | 0 |  |  | schematic | sign-off 0f8ae4b | met |
| `lane_bits_tt` | Bits compared in the transistor lane at the typical corner | ≥ 127 | 144 |  |  | schematic | sign-off 0f8ae4b | met |
| `lane_prbs` | PRBS7 errors through the transistor lane, with the codes that the logic trained on the model | ≤ 0 | 0 | 0 | 0 | schematic | sign-off 0f8ae4b | met |
| `lane_bits` | Bits compared in the transistor lane | ≥ 127 | 144 | 144 | 144 | schematic | sign-off 0f8ae4b | met |
| `model_eye_height` | Model against transistors, eye height at the receiver pad | ≤ 20 % | 0.2636 | 3.001 | 1.499 | schematic | sign-off 0f8ae4b | met |
| `model_eye_width` | Model against transistors, eye width at the receiver pad | ≤ 20 % | 5.455 | 6.763 | 4.911 | schematic | sign-off 0f8ae4b | met |
| `logic_failures` | Failed checks in the logic's self-checking bench around the model | ≤ 0 | 0 |  |  | model | sign-off 0f8ae4b | met |
| `logic_checks` | Checks run by the logic's bench, the calibration-failure case among them | ≥ 8 | 43 |  |  | model | sign-off 0f8ae4b | met |
| `reset_unknowns` | Unknown outputs after reset in the Icarus reset test | ≤ 0 | 0 |  |  | model | sign-off 0f8ae4b | met |
| `flow_setup_slack` | Worst setup slack of the logic after the stock flow, slow and fast corners, 5 % derate | ≥ 0 ns | 0.01403 |  |  | layout | sign-off 0f8ae4b | met |
| `flow_hold_slack` | Worst hold slack of the logic after the stock flow, slow and fast corners, 5 % derate | ≥ 0 ns | 0.005813 |  |  | layout | sign-off 0f8ae4b | met |
| `flow_violations` | Routing violations of the logic after the stock flow | ≤ 0 | 0 |  |  | layout | sign-off 0f8ae4b | met |
| `delay_range_full_opening` | Delay range at the fast corner, one UI plus the widest opening, so that training always sees a complete opening | ≥ 102.5 ps |  |  | 151.5 | schematic | sign-off 0f8ae4b | met |
| `voh_every_corner` | VOH of the driver set by its bias, 170 mV within 10 % | 153 to 187 mV | 169.5 | 161.1 | 177.8 | schematic | sign-off 0f8ae4b | met |
| `driver_sag_ss` | Sag of the pad inside a run of ones | ≤ 10 mV |  | 0.3819 |  | schematic | sign-off 0f8ae4b | met |
| `driver_crossing_ss` | Mid-level crossing error of a 1010 pattern against the UI grid | ≤ 2 ps |  | 0.0565 |  | schematic | sign-off 0f8ae4b | met |
| `lanes_trained_every_corner` | Lanes of the slice that the logic trained on the model, without a flag | ≥ 16 | 16 | 16 | 16 | model | sign-off 0f8ae4b | met |
| `deserializer_code_walk` | Word-clock edges gained or lost while the deskew code walks one step a word with the clock running | ≤ 0 |  | 0 | 0 | schematic | sign-off 0f8ae4b | met |
| `data_errors` | Bit errors and lost words in seeded random user words carried both ways between two slices on the model after training and alignment (model, two slices) | ≤ 0 | 0 | 0 | 0 | model | sign-off 0f8ae4b | met |
| `data_words` | User words carried in each direction between two slices on the model, the fewer of the two directions (model, two slices) | ≥ 65536 | 65552 | 65632 | 65568 | model | sign-off 0f8ae4b | met |
| `data_words_lane` | User words carried on each lane in each direction between two slices on the model, the fewest (model, two slices) | ≥ 4096 | 4097 | 4102 | 4098 | model | sign-off 0f8ae4b | met |
| `data_latency` | Latency from tx_word taken to rx_word out: the logic's cycles on two slices on the model, less the model's whole words, plus the analog path's delay on transistors at the same corner | ≤ 20 ns | 14.95 | 14.98 | 14.93 | model | sign-off 0f8ae4b | met |
| `recentre_time` | Time for a re-centre of all 16 lanes of the slice after the drift from the far end of the temperature range | ≤ 3 us | 2.244 | 1.921 | 2.529 | schematic | sign-off 0f8ae4b | met |
| `recentre_not_retrained` | Lanes of the slice that fell back to full training in the re-centre after the drift from the far end of the temperature range | ≤ 0 | 0 | 0 | 0 | schematic | sign-off 0f8ae4b | met |
| `recentre_lane_recentred` | The transistor lane's codes came from a re-centre, not a fall-back to training, after the drift from the far end of the temperature range | ≥ 1 | 1 | 1 | 1 | schematic | sign-off 0f8ae4b | met |
| `recentre_inside_opening` | Slicers of the slice's 16 lanes sampling outside their opening at an estimated 1e-12 after the re-centre | ≤ 0 | 0 | 0 | 0 | schematic | sign-off 0f8ae4b | met |
| `recentre_lane_prbs` | Bit errors of the transistor lane on codes trained at the far end of the temperature range and re-centred at the corner's own | ≤ 0 | 0 | 0 | 0 | schematic | sign-off 0f8ae4b | met |
| `recentre_lane_bits` | Bits compared on the transistor lane on re-centred codes | ≥ 127 | 144 | 144 | 144 | schematic | sign-off 0f8ae4b | met |
| `rx_data_launch_earliest` | Earliest change of rxd after clk1g_rx rises, in the transistor lane on trained and re-centred codes | ≥ 10 ps | 22.52 | 29.99 | 16.85 | schematic | sign-off 0f8ae4b | met |
| `rx_data_launch_latest` | Latest change of rxd after clk1g_rx rises, in the transistor lane on trained and re-centred codes | ≤ 45 ps | 28.02 | 38.59 | 20.98 | schematic | sign-off 0f8ae4b | met |
| `tx_data_settle` | Latest change of d0..d15 after clk1g rises at which the serializer keeps every bit in its window | ≥ 300 ps | 375 | 350 | 400 | schematic | sign-off 0f8ae4b | met |
| `tx_data_hold` | Earliest change of d0..d15 after clk1g rises at which the serializer keeps the word before in its window | ≤ 20 ps | 0 | -10 | 10 | schematic | sign-off 0f8ae4b | met |
| `flow_rx_data_setup_slack` | Worst setup slack of the logic from rx_data, launched at the latest rxd change, after the stock flow, slow and fast corners, 5 % derate | ≥ 0 ns | 0.4914 |  |  | layout | sign-off 0f8ae4b | met |
| `flow_rx_data_hold_slack` | Worst hold slack of the logic from rx_data, launched at the earliest rxd change, after the stock flow, slow and fast corners, 5 % derate | ≥ 0 ns | 0.3265 |  |  | layout | sign-off 0f8ae4b | met |
| `flow_tx_data_setup_slack` | Worst setup slack of the logic to tx_data, settled before the serializer's window closes, after the stock flow, slow and fast corners, 5 % derate | ≥ 0 ns | 0.0742 |  |  | layout | sign-off 0f8ae4b | met |
| `flow_tx_data_hold_slack` | Worst hold slack of the logic to tx_data, held until the serializer has taken the word before, after the stock flow, slow and fast corners, 5 % derate | ≥ 0 ns | 0.03027 |  |  | layout | sign-off 0f8ae4b | met |

### Unmet rows

Every row that binds was met.

### Slice logic after place and route

`make flow` hardens one lane as a macro with the stock OpenROAD flow, then places sixteen copies around the register block and routes the slice (record "Slice logic through the stock flow"). Slack is the worst of the levels that the record's clean run routed, each timed at the kit's slow and fast libraries with a 5 % derate, and the Result column says which levels those were. The flow runs outside CI, so these rows are unmet in the sign-off run and stand in `signoff/pending`.

| Row or figure | Value | Limit | Tag | Run | Result |
|---|---|---|---|---|---|
| `flow_setup_slack` | 0.01403 | ≥ 0 ns | layout | make flow 0f8ae4b | met |
| `flow_hold_slack` | 0.005813 | ≥ 0 ns | layout | make flow 0f8ae4b | met |
| `flow_violations` | 0 | ≤ 0 | layout | make flow 0f8ae4b | met |
| `flow_rx_data_setup_slack` | 0.4914 | ≥ 0 ns | layout | make flow 0f8ae4b | met |
| `flow_rx_data_hold_slack` | 0.3265 | ≥ 0 ns | layout | make flow 0f8ae4b | met |
| `flow_tx_data_setup_slack` | 0.0742 | ≥ 0 ns | layout | make flow 0f8ae4b | met |
| `flow_tx_data_hold_slack` | 0.03027 | ≥ 0 ns | layout | make flow 0f8ae4b | met |
| Standard cells in the slice, sixteen lanes included | 256793 |  | layout | make flow 0f8ae4b |  |
| Cell area (µm²) | 36023 |  | layout | make flow 0f8ae4b |  |
| Core area of the slice (µm²) | 77004 |  | layout | make flow 0f8ae4b |  |

## Recorded sweeps

These sweeps run outside CI. Each figure below is taken from the record that its generator wrote.

### Lane at both temperature ends

The lane bench ran at every corner at -40 °C and 125 °C with the corner's supply and passives (`make lane-all`, record "Lane at both temperature ends"). A run passes when it compared at least 127 bits with no error.

| Corner | Temperature (°C) | Bits | Errors | Eye height (mV) | Eye width (UI) | Model error, height / width (%) | Energy (pJ/bit) | Tag | Result |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 144 | 0 | 105.6 | 0.884 | 0.6 / 5.4 | 0.292 | schematic | pass |
| tt | 125 | 144 | 0 | 96.4 | 0.872 | 0.6 / 5.0 | 0.317 | schematic | pass |
| ss | -40 | 144 | 0 | 92.0 | 0.868 | 0.5 / 6.0 | 0.227 | schematic | pass |
| ss | 125 | 144 | 0 | 78.2 | 0.828 | 3.0 / 6.8 | 0.246 | schematic | pass |
| ff | -40 | 144 | 0 | 112.9 | 0.896 | 1.5 / 4.9 | 0.384 | schematic | pass |
| ff | 125 | 144 | 0 | 106.3 | 0.884 | 1.7 / 4.5 | 0.417 | schematic | pass |

Every run passed.

### Doubled wire loads

The eye and slicer benches ran with cwire at 0.3 fF on every local net, and the clock trunk's wire capacitance doubled with it (`make wireload`, record "Wire loads doubled"). Nothing analog is drawn on ASAP7, so this stands for the layout of the lane.

| Corner | Eye height (mV) | Eye width (UI) | Crosstalk loss (mV) | Residual offset, worst (mV) | Raw offset, worst (mV) | Tag | Run |
|---|---|---|---|---|---|---|---|
| tt | 101.6 | 0.884 | 1.8 | 2.40 | 17.7 | schematic | ran |
| ss | 78.4 | 0.828 | 5.9 | 2.03 | 16.9 | schematic | ran |
| ff | 112.6 | 0.900 | -2.0 | 2.74 | 19.9 | schematic | ran |

All 8 checks of the record against the limits were met.

### Crossed corners

Each block's own bench ran once at four crossings of the specification's ranges (`make crossings`, record "Block benches at crossed corners").

| Crossing | Process | vdd (V) | Temperature (°C) | rscale | cscale |
|---|---|---|---|---|---|
| slow_cold | ss | 0.665 | -40 | 1.2 | 1.1 |
| fast_hot_low | ff | 0.665 | 125 | 0.8 | 0.9 |
| passives_low_ss | ss | 0.665 | 125 | 0.8 | 0.9 |
| passives_high_ff | ff | 0.735 | -40 | 1.2 | 1.1 |

Where the sign-off command refuses a passives crossing, the generator runs the deck itself behind its own corner header. Those runs were checked against signoff sim at ss: rx_dac pass (0.00323 %), tx_serializer pass (0.0024 %), delay pass (0.00062 %).

| Block | Figure | Budget | Over the crossings | Tag | Result |
|---|---|---|---|---|---|
| tx_serializer | setup_margin_ps | ≥ 0 | 45 to 62.5 | schematic | pass |
| tx_serializer | hold_margin_ps | ≥ 0 | 54.5 to 62 | schematic | pass |
| tx_serializer | errors | ≤ 0 | 0 to 0 | schematic | pass |
| tx_driver | rup_ohm | 37.5 to 62.5 | 41.88 to 56.08 | schematic | pass |
| tx_driver | rdn_ohm | 37.5 to 62.5 | 41.33 to 57.21 | schematic | pass |
| tx_driver | sag_mv | ≤ 10 at ss | 0.3471 to 0.5962 | schematic | pass |
| tx_driver | crossing_error_ps | ≤ 2 at ss | 0.1683 to 1.283 | schematic | pass |
| tx_bias | voh_mv | 153 to 187 | 161 to 177.7 | schematic | pass |
| rx_slicer | decision_ps | ≤ 60 at ss | 26.16 to 44.37 | schematic | pass |
| rx_slicer | input_ff | ≤ 5 | 1.501 to 2.271 | schematic | pass |
| rx_dac | inl_lsb | ≤ 1 | 0.001261 to 0.1306 | schematic | pass |
| rx_dac | settle_ns | ≤ 10 | 0.2584 to 1.75 | schematic | pass |
| rx_dac | settle_full_ns | ≤ 10 | 3.995 to 6.517 | schematic | pass |
| rx_deserializer | errors | ≤ 0 | 0 to 0 | schematic | pass |
| rx_deserializer | start_states_ok | ≥ 4 | 4 to 4 | schematic | pass |
| rx_deserializer | capture_margin_ps | ≥ 0 | 55 to 60 | schematic | pass |
| clk_amp | duty_error_ps | -3 to 3 | -0.7401 to 1.435 | schematic | pass |
| clk_amp | settle_ns | ≤ 2 | 0.5365 to 1.173 | schematic | pass |
| clk_delay | step_max_ps | ≤ 4 | 2.58 to 3 | schematic | pass |
| clk_delay | step_min_ps | ≥ 0.1 | 2.16 to 2.32 | schematic | pass |
| clk_delay | range_ps | ≥ 65 | 151.5 to 180.1 | schematic | pass |
| clk_delay | range_ps | ≥ 102.5 at ff | 151.5 to 180.1 | schematic | pass |
| clk_delay | phase_cut_ps | ≤ step_max_ps | 1.99 to 2.41 | schematic | pass |

Every budget held.

### Built-in self-test

`make bist` trains one lane of the slice on the model at tt, checks PRBS31 and scans one slicer's margin map (record "Built-in self-test of lane 5 at tt"). The lane's status after training reads "done, trained, no flag", and the scan finished.

| Figure | Value | Tag |
|---|---|---|
| Lane trained without a flag | yes | model |
| Training time (µs) | 12.26 | model |
| Reference codes, slicers 0 to 3 | 28, 29, 23, 24 | model |
| Delay codes I, Q | 26, 26 | model |
| Bit slip, gearbox phase | 15, 0 | model |
| PRBS31 errors / bits checked | 0 / 65184 | model |
| Margin map of slicer 0, delay codes passing / scanned | 29 / 32 | model |
| Reference opening at the trained delay code (codes) | 29 | model |
| Delay opening at the trained reference code (codes) | 22 | model |
| Breaches of the one-step delay rule | 0 | model |
| CPU seconds | 48.8 | model |

## Runs

| Run | Command | Commit | Record |
|---|---|---|---|
| sign-off 0f8ae4b | `signoff run signoff/caylo.toml` | 0f8ae4b (clean tree) | Sign-off run |
| make lane-all | `signoff sim signoff/caylo.toml lane --corner tt,ss,ff --out build/records/lane-all -j 8 --at temp=-40,125` | not recorded | Lane at both temperature ends |
| make wireload | `signoff sim signoff/caylo.toml eye --corner tt,ss,ff --out build/records/wireload-eye -j 8 --at cwire=3e-16`<br>`signoff sim signoff/caylo.toml slicer --corner tt,ss,ff --out build/records/wireload-slicer -j 8 --at cwire=3e-16` | not recorded | Wire loads doubled |
| make crossings | `python -m caylo.crossings` | not recorded | Block benches at crossed corners |
| make bist | `python -m caylo.bist --lane 5 --corner tt` | c24e1d6 (clean tree) | Built-in self-test of lane 5 at tt |
| make flow 0f8ae4b | `make flow` | 0f8ae4b | Slice logic through the stock flow |
