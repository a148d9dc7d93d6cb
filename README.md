# CAYLO

CAYLO is one 16 Gb/s lane of a die-to-die PHY slice on the ASAP7 predictive FinFET kit at 0.7 V. The
transmitter is quarter-rate: a 16:4 serializer feeds a 4:1 input-multiplexed N-over-N driver, so the
serial symbol exists only at the pad. Signalling is single-ended and ground-referenced, 170 mV above
ground into 50 Ω, across 12 mm of package trace with switching neighbours. The I and Q clocks are
forwarded through copies of the data driver. At the receiver, AC-coupled inverter amplifiers square
them up, a per-lane delay line deskews them, and four PMOS-input StrongARM slicers, each with its own
6-bit R-2R reference DAC, sample the pad for a 4:16 deserializer. There is no equaliser. The
reference codes cancel each slicer's offset and the delay codes centre the sampling.

```
 words d0..d15, 1 GHz                                       bench: clk1g, ph0..ph3 (4 GHz), iref, aggressors
   -> tx_serializer 16:4 --q0..q3--> tx_driver 4:1 --pad--+   (vgu from tx_bias)
                                                          |  channel: 12 mm, 3 coupled traces, 150 fF pads
   <- rx_deserializer 4:16 <--s0..s3-- rx_slicer x4 <-----+-- 50 ohm to ground
          ^ ck4 = delayed I             ^ ref0..3 from rx_dac x4
          |                             ^ cki, ckq, ckib, ckqb
   clk_delay x2 (per lane) <-- trunk <-- clk_amp x2 <-- I, Q channels <-- tx_driver (1100, 0110)
```

## Results

Every figure below is from a schematic simulation (transistors of the kit with ideal resistors and
capacitors, 0.15 fF on every local net), printed by the run named beside it.

### Lane

Figures of the whole transistor lane, printed by the `lane` bench of `signoff/caylo.toml` in the CI
run `signoff run signoff/caylo.toml` (schematic). The bench compares every received bit with the
bits sent, after its own word alignment.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 bits compared (`lane.bits`) | 144 | 144 | 128 | ≥ 127 |
| Bit errors (`lane.errors`) | 0 | 0 | 0 | 0 |
| Word slip found by the alignment (bits) | 9 | 15 | 7 | |
| Eye height at the receiver pad, this run (mV) | 102.7 | 78.2 | 112.9 | |
| Eye width at the receiver pad, this run (UI) | 0.88 | 0.83 | 0.90 | |
| Sampling offset from the eye centre, slicers 0 to 3 (ps) | −0.8, −1.8, 0.4, 0.0 | −1.4, 0.0, 0.1, 2.7 | 0.8, −0.1, 1.7, 1.2 | |
| Lane energy (pJ/bit) | 0.297 | 0.246 | 0.382 | ≤ 0.6 at tt |
| of which transmit / receive / lane clock / shared clock ÷ 16 (fJ/bit) | 250 / 10.5 / 6.6 / 29.8 | 206 / 8.9 / 5.8 / 24.7 | 323 / 13.3 / 7.0 / 38.6 | |
| Reference codes / delay codes I, Q (stand-in search) | 30 / 29, 29 | 30 / 35, 36 | 30 / 8, 8 | |
| CPU seconds of the lane deck (calibration deck) | 630 (321) | 626 (308) | 640 (323) | |

![Eye at the receiver pad, tt](doc/lane_eye.png)

The eye figures here come from the lane's own pad waveform with the codes and aggressors of that
run. They are not the specification's eye rows, which need the eye bench (pending).

### Blocks

Each block's own bench, run with `signoff sim signoff/caylo.toml BENCH --corner X` (schematic).
The delay, bias and driver rows are also judged in every CI run.

| Block | Figure | tt | ss | ff | Budget |
|---|---|---|---|---|---|
| tx_serializer | setup / hold margin on q (ps) | 55.5 / 57.5 | 42.5 / 63 | 63.5 / 54 | ≥ 0 / ≥ 0 |
| tx_serializer | power (µW) | 18.1 | 16.7 | 20.3 | |
| tx_driver | pull-up / pull-down (Ω) | 48.5 / 48.6 | 60.9 / 61.0 | 38.6 / 38.3 | 37.5 to 62.5 |
| tx_driver | sag in a run of ones (mV) | 0.42 | 0.41 | 0.50 | ≤ 10 at ss |
| tx_driver | mid-level crossing error (ps) | 0.47 | 0.95 | 1.09 | ≤ 2 at ss |
| tx_driver | power (µW) | 3907 | 3386 | 4788 | |
| tx_bias | VOH (mV) | 169.5 | 161.1 | 177.8 | 153 to 187 |
| tx_bias | settling after the supply ramp (ns) | 0.85 | 1.85 | 0.60 | |
| rx_slicer | decision time at ±5 mV (ps) | 33.6 | 44.3 | 26.2 | ≤ 60 at ss |
| rx_slicer | systematic offset (mV) | −5.5 | −4.0 | −8.5 | trimmed |
| rx_slicer | input capacitance (fF) | 1.80 | 1.50 | 2.27 | ≤ 5 |
| rx_dac | code 28 / full scale (mV) | 84.0 / 189.0 | 79.7 / 179.1 | 88.3 / 198.6 | |
| rx_dac | INL / DNL (LSB) | 0.005 / 0.010 | 0.048 / 0.087 | 0.015 / 0.024 | ≤ 1 |
| rx_dac | settling of a mid-scale step to ½ LSB (ns) | 1.26 | 1.24 | 1.24 | ≤ 10 |
| clk_amp | duty-cycle error at the far end of the trunk (ps) | 0.62 | −0.64 | 1.20 | ≤ 3 |
| clk_amp | bias settling (ns) | 0.79 | 0.93 | 0.53 | ≤ 2 |
| clk_delay | largest / smallest step (ps) | 2.71 / 2.18 | 3.24 / 2.40 | 2.58 / 2.15 | ≤ 4 / ≥ 0.1 |
| clk_delay | range (ps) | 159.9 | 180.2 | 151.6 | ≥ 65; ≥ 102.5 at ff |
| clk_delay | narrowest phase on a one-step change (ps) | 121.9 | 121.0 | 121.3 | |

The deserializer's bench checks PRBS7 words with slicer decision delays of 20 and 60 ps, from each
of the divider's four start states, and ramps the data edges to find its capture margin.

| Block | Figure | tt | ss | ff | Budget |
|---|---|---|---|---|---|
| rx_deserializer | word errors in 18 words, four start states | 0 | 0 | 0 | 0 |
| rx_deserializer | capture margin (ps) | 60 | 55 | 60 | ≥ 0 |
| rx_deserializer | word clock duty-cycle error (ps) | 0.52 | 1.32 | 0.16 | |
| rx_deserializer | power (µW) | 41.0 | 35.3 | 49.3 | |

The CI run on a clean clone ended in SIGNOFF OPEN: 12 of the 26 rows were met (the lane's PRBS and
bit-count rows at every corner, lane energy, the delay rows and the project's bias and driver rows),
and every row that failed stands in `signoff/pending`. Rows not met, and parts of the specification
not built yet, are listed there, and CI prints the list at the end of every run.

## Design notes

- The driver's pull-down legs are series NMOS stacks gated by the bit and the two adjacent phases,
  and the output stage is NMOS over NMOS. The pull-up enables, however, are PMOS stacks into one
  shared NMOS follower whose gate is vgu, because every NMOS-only pull-up that was tried sagged more
  than 10 mV at a hand-off (see `doc/failures.md`). This departure from the specification's series
  NMOS pull-up stands in `signoff/pending`.
- VOH is set by `tx_bias`, a 1/50 replica of the pull-up path whose amplifier holds the replica at
  170/700 of vdd from a resistor divider. The DAC's full scale comes from a divider of the same kind,
  so mid-eye stays near code 28 at every corner.
- The deskew line loads 16 inverter nodes with NMOS varactors in four thermometer segments, with
  the binary LSBs inside the segment that is filling, so a one-step code change moves each switch
  at most once.

## Getting started

The project needs `ngspice` 45, `xschem` 3.4.7, Python 3.11 and the sign-off command `signoff`, all on
the PATH, and the ASAP7 kit under `$PDK_ROOT`. `signoff` is the project's sign-off: only a verdict
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make lane` | builds the Python environment and the netlists, then runs the transistor lane at `CORNER=tt` (or `ss`, `ff`) through `signoff sim` and prints the bits compared (`lane.bits`) and the errors (`lane.errors`) |
| `make test` | builds the same, then runs the tests with pytest |

`.ci/run` runs both of these steps, then `signoff run signoff/caylo.toml` whole, and prints
`signoff/pending`.

## How the lane is run

The lane bench is a command bench of `signoff/caylo.toml` (`python -m caylo.lane`). It writes its
own decks around the corner's header and the netlists of the eight leaf cells that the sign-off
command hands it, and it fails on any ngspice error, a transient that stops early or a measurement
that cannot be made.

1. The deck starts from a supply ramp, because the operating point of the bistable latches does not
   converge at full supply. Nothing is read during the first 4 ns.
2. The bench drives PRBS7 words at 1 GHz, ph0..ph3 at 4 GHz, clk1g and 20 µA reference currents,
   each through 50 Ω (or a 1 MΩ shunt) with 10 ps edges. Both neighbours of each of the three
   channels (data, I and Q) carry their own PRBS at the lane's swing behind 50 Ω. Transmit, receive,
   lane clock and shared clock have their own supply sources.
3. The other 15 lanes of the slice load the clock trunk with the input capacitance of their delay
   lines, which the bench measures on the transistor netlist at the same corner.
4. The words are read at the falling edge of the receive word clock. The divider starts in any
   state, so the bench finds the offset of the received stream in the sent one. The lane's latency
   is below one PRBS7 period, so exactly one offset fits, and the word slip is printed.

### Stand-in for the training logic

The logic that trains the codes on the model is not built yet. Until it is, the lane script picks
the codes itself with a stand-in search on the transistor blocks at the same corner:

- Blocks: the DAC's output at all 64 codes, the slicer's offset on its own DAC (a slow ramp), the
  slicer's sampling instant after its clock edge (a bisection on a step), and the delay line's delay
  at all 64 codes.
- A calibration run of the whole transistor lane at reference code 28 and delay code 32 gives the
  pad waveform and the clock edges at each slicer, so the sampling point comes from the whole
  receive clock path, from the clock driver to the slicer. Each line's code moves its slicers to the
  eye centre, and Q takes the opening one UI after I.
- Each reference is the midpoint of the two codes where the ones count leaves 50 % clearly, above and
  below, on the calibration run's pad samples at the new sampling phase.

## Repository

| Path | Contents |
|---|---|
| `circuits/*.sch` | the eight leaf blocks, xschem schematics on the project's FinFET symbols (`circuits/finfet`) |
| `circuits/*.sp` | levels above the leaves (`tx_lane`, `rx_lane`, `clk_rx`, `lane`) and the generated channel |
| `circuits/behavioural` | models of the leaves used while the lane was first closed; never in a signed run |
| `benches` | block testbenches, plain ngspice decks |
| `caylo` | netlisting, channel model, lane script and measurements |
| `signoff` | the sign-off configuration, the locked limits and the pending list |
| `doc` | design review, failure notes and plots |
| `tests` | pytest tests; inputs written by the project in `tests/cases` |

The channel is the project's own RLGC model, generated with `python -m caylo.channel`, which writes
`circuits/channel.sp` and `doc/channel.png` from one definition. No compliance with any standard is
claimed.
