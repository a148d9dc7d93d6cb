# CAYLO

CAYLO is one 16 Gb/s lane of a die-to-die PHY slice on the ASAP7 predictive FinFET kit at 0.7 V. The
transmitter is quarter-rate: a 16:4 serializer feeds a 4:1 input-multiplexed N-over-N driver, so the
serial symbol exists only at the pad. Signalling is single-ended and ground-referenced, 170 mV above
ground into 50 Ω, across 12 mm of package trace with switching neighbours. The I and Q clocks are
forwarded through copies of the data driver. At the receiver, AC-coupled inverter amplifiers square
them up, a per-lane delay line deskews them, and four PMOS-input StrongARM slicers, each with its own
6-bit R-2R reference DAC, sample the pad for a 4:16 deserializer. There is no equaliser. The
reference codes cancel each slicer's offset and the delay codes centre the sampling. SystemVerilog
logic finds both codes: it trains each lane on a bit-by-bit Python model of the link, whose
parameters come from block simulations at the same corner, and the transistor lane then runs on the
codes that the logic found.

The slice carries a core's data to a slice on the facing die. Each lane takes a raw 32-bit word on
`tx_word` one clk_1g cycle in two, and the far slice hands the words of one transmit cycle out on
every lane together on `rx_word`, at a fixed latency. Each slice trains and aligns its receivers on
what the far slice sends, and each host sets only its own slice. A loopback of one slice onto itself
runs the same logic.

```
 core: tx_word 32 b a lane, tx_ready                      rx_word 32 b a lane, rx_valid (clk_1g)
   v                                                          ^
 caylo_slice logic: register port, 16 x caylo_lane (user words or PRBS7/31, training, margin scan,
                    deskew walk, receive word FIFO, alignment across lanes)
   | tx_data 16 b, 1 GHz            ^ rx_data 16 b, word clock      | ref codes 4 x 6 b, delay codes 2 x 6 b
   v                                |                               v (to rx_dac and clk_delay)
 words d0..d15, 1 GHz                                       bench: clk1g, ph0..ph3 (4 GHz), iref, aggressors
   -> tx_serializer 16:4 --q0..q3--> tx_driver 4:1 --pad--+   (vgu from tx_bias)
                                                          |  channel: 12 mm, 3 coupled traces, 150 fF pads
   <- rx_deserializer 4:16 <--s0..s3-- rx_slicer x4 <-----+-- 50 ohm to ground
          ^ ck4 = delayed I             ^ ref0..3 from rx_dac x4
          |                             ^ cki, ckq, ckib, ckqb
   clk_delay x2 (per lane) <-- trunk <-- clk_amp x2 <-- I, Q channels <-- tx_driver (1100, 0110)
```

## Results

Every row of the specification at each corner it names, and the project's rows of the data path and
of the analog pins, from the sign-off run `signoff run signoff/caylo.toml` of CI on a clean clone of
commit 0f8ae4b,
which ended SIGNOFF PASS (schematic: kit transistors with ideal resistors and
capacitors and 0.15 fF on every local net; model: the link model on block figures of that corner,
or the logic in Icarus around it; layout: the stock flow's routed slice, extracted).
`doc/datasheet.md` holds the same table with the records of the longer sweeps, written by
`make datasheet`.

| Row | Limit | tt | ss | ff | Tag |
|---|---|---|---|---|---|
| Eye height at the receiver pad, neighbours switching (`eye_height`) | ≥ 60 mV |  | 79.32 |  | schematic |
| Eye width at the receiver pad, neighbours switching (`eye_width`) | ≥ 0.55 UI |  | 0.836 |  | schematic |
| Eye-height loss, neighbours switching against quiet (`xtalk_height_loss`) | ≤ 30 mV | 1.624 | 6.088 | -1.989 | schematic |
| Eye width with every wire load doubled (cwire = 3e-16) (`eye_width_wire2`) | ≥ 0.45 UI |  | 0.828 |  | schematic |
| Slicer residual offset after trim, worst of the fixed-seed mismatch run (`slicer_residual_offset`) | ≤ 8 mV | 2.772 | 2.027 | 3.359 | schematic |
| Slicer offset before trim, worst of the fixed-seed mismatch run (`slicer_raw_offset`) | no limit | 18.7 | 19.19 | 19.89 | schematic |
| Mismatch seeds in the slicer run (`slicer_seeds`) | ≥ 20 | 20 | 20 | 20 | schematic |
| Largest delay step of the deskew line (`delay_step`) | ≤ 4 ps | 2.71 | 3.24 | 2.59 | schematic |
| Delay range of the deskew line (`delay_range`) | ≥ 65 ps | 159.8 | 180.1 | 151.5 | schematic |
| Smallest delay step of the deskew line; below 0.1 ps a step counts as flat (`delay_monotonic`) | ≥ 0.1 ps | 2.15 | 2.37 | 2.13 | schematic |
| Lane energy: transmit, receive and per-lane clock receive, shared clock path as 1/16 (`lane_energy`) | ≤ 0.6 pJ/bit | 0.2971 |  |  | schematic |
| Training of 16 lanes, offset and deskew, by the logic on the model (`training_time`) | ≤ 50 us | 12.48 | 11.72 | 12.77 | model |
| Timing margin at an estimated 1e-12 error rate, 1 ps rms random jitter and crosstalk (`timing_margin_1e12`) | ≥ 0.3 UI | 0.67 | 0.5554 | 0.7095 | model |
| PRBS7 errors through the transistor lane at the typical corner (`lane_prbs_tt`) | ≤ 0 | 0 |  |  | schematic |
| Bits compared in the transistor lane at the typical corner (`lane_bits_tt`) | ≥ 127 | 144 |  |  | schematic |
| PRBS7 errors through the transistor lane, with the codes that the logic trained on the model (`lane_prbs`) | ≤ 0 | 0 | 0 | 0 | schematic |
| Bits compared in the transistor lane (`lane_bits`) | ≥ 127 | 144 | 144 | 144 | schematic |
| Model against transistors, eye height at the receiver pad (`model_eye_height`) | ≤ 20 % | 0.2636 | 3.001 | 1.499 | schematic |
| Model against transistors, eye width at the receiver pad (`model_eye_width`) | ≤ 20 % | 5.455 | 6.763 | 4.911 | schematic |
| Failed checks in the logic's self-checking bench around the model (`logic_failures`) | ≤ 0 | 0 |  |  | model |
| Checks run by the logic's bench, the calibration-failure case among them (`logic_checks`) | ≥ 8 | 43 |  |  | model |
| Unknown outputs after reset in the Icarus reset test (`reset_unknowns`) | ≤ 0 | 0 |  |  | model |
| Worst setup slack of the logic after the stock flow, slow and fast corners, 5 % derate (`flow_setup_slack`) | ≥ 0 ns | 0.01403 |  |  | layout |
| Worst hold slack of the logic after the stock flow, slow and fast corners, 5 % derate (`flow_hold_slack`) | ≥ 0 ns | 0.005813 |  |  | layout |
| Routing violations of the logic after the stock flow (`flow_violations`) | ≤ 0 | 0 |  |  | layout |
| Delay range at the fast corner, one UI plus the widest opening, so that training always sees a complete opening (`delay_range_full_opening`) | ≥ 102.5 ps |  |  | 151.5 | schematic |
| VOH of the driver set by its bias, 170 mV within 10 % (`voh_every_corner`) | 153 to 187 mV | 169.5 | 161.1 | 177.8 | schematic |
| Sag of the pad inside a run of ones (`driver_sag_ss`) | ≤ 10 mV |  | 0.3819 |  | schematic |
| Mid-level crossing error of a 1010 pattern against the UI grid (`driver_crossing_ss`) | ≤ 2 ps |  | 0.0565 |  | schematic |
| Lanes of the slice that the logic trained on the model, without a flag (`lanes_trained_every_corner`) | ≥ 16 | 16 | 16 | 16 | model |
| Word-clock edges gained or lost while the deskew code walks one step a word with the clock running (`deserializer_code_walk`) | ≤ 0 |  | 0 | 0 | schematic |
| Bit errors and lost words in seeded random user words carried both ways between two slices (`data_errors`) | ≤ 0 | 0 | 0 | 0 | model |
| User words carried in each direction between two slices, the fewer (`data_words`) | ≥ 65536 | 65552 | 65632 | 65568 | model |
| User words carried on each lane in each direction, the fewest (`data_words_lane`) | ≥ 4096 | 4097 | 4102 | 4098 | model |
| Latency from `tx_word` taken to `rx_word` out, the logic's cycles on the model plus the analog path on transistors (`data_latency`) | ≤ 20 ns | 14.95 | 14.98 | 14.93 | model |
| Time for a re-centre of all 16 lanes of the slice after the drift from the far end of the temperature range (`recentre_time`) | ≤ 3 us | 2.244 | 1.921 | 2.529 | schematic |
| Lanes of the slice that fell back to full training in the re-centre after the drift from the far end of the temperature range (`recentre_not_retrained`) | ≤ 0 | 0 | 0 | 0 | schematic |
| The transistor lane's codes came from a re-centre, not a fall-back to training, after the drift from the far end of the temperature range (`recentre_lane_recentred`) | ≥ 1 | 1 | 1 | 1 | schematic |
| Slicers of the slice's 16 lanes sampling outside their opening at an estimated 1e-12 after the re-centre (`recentre_inside_opening`) | ≤ 0 | 0 | 0 | 0 | schematic |
| Bit errors of the transistor lane on codes trained at the far end of the temperature range and re-centred at the corner's own (`recentre_lane_prbs`) | ≤ 0 | 0 | 0 | 0 | schematic |
| Bits compared on the transistor lane on re-centred codes (`recentre_lane_bits`) | ≥ 127 | 144 | 144 | 144 | schematic |
| Earliest change of rxd after clk1g_rx rises, in the transistor lane on trained and re-centred codes (`rx_data_launch_earliest`) | ≥ 10 ps | 22.52 | 29.99 | 16.85 | schematic |
| Latest change of rxd after clk1g_rx rises, in the transistor lane on trained and re-centred codes (`rx_data_launch_latest`) | ≤ 45 ps | 28.02 | 38.59 | 20.98 | schematic |
| Latest change of d0..d15 after clk1g rises at which the serializer keeps every bit in its window (`tx_data_settle`) | ≥ 300 ps | 375 | 350 | 400 | schematic |
| Earliest change of d0..d15 after clk1g rises at which the serializer keeps the word before in its window (`tx_data_hold`) | ≤ 20 ps | 0 | −10 | 10 | schematic |
| Worst setup slack of the logic from rx_data, launched at the latest rxd change, after the stock flow, slow and fast corners, 5 % derate (`flow_rx_data_setup_slack`) | ≥ 0 ns | 0.4914 |  |  | layout |
| Worst hold slack of the logic from rx_data, launched at the earliest rxd change, after the stock flow, slow and fast corners, 5 % derate (`flow_rx_data_hold_slack`) | ≥ 0 ns | 0.3265 |  |  | layout |
| Worst setup slack of the logic to tx_data, settled before the serializer's window closes, after the stock flow, slow and fast corners, 5 % derate (`flow_tx_data_setup_slack`) | ≥ 0 ns | 0.0742 |  |  | layout |
| Worst hold slack of the logic to tx_data, held until the serializer has taken the word before, after the stock flow, slow and fast corners, 5 % derate (`flow_tx_data_hold_slack`) | ≥ 0 ns | 0.03027 |  |  | layout |

The flow rows are met on the routed slice (see Slice logic through the flow), with the lane's
setup at the slow library and its hold at the fast library setting the worst figures. Of the
analog pins, tx_data's setup at the slice level and the slow library is the nearest, at +74.2 ps
(layout).

The sections below give each bench's figures in full, and each names the run that printed it.

### Lane on trained codes

Figures of the `lane` bench of `signoff/caylo.toml` in the release run `signoff run signoff/caylo.toml
--release` on commit f4b1883.
At each corner the bench characterises the blocks, the training logic trains one lane on the model
whose slicers carry the transistor slicer's measured offset, and the transistor lane then runs
PRBS7 on the codes that the logic read back through its registers. Both neighbours of the data, I
and Q channels switch. The bench compares every received bit with the bits sent, after its own word
alignment.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 bits compared (`lane.bits`, schematic) | 144 | 144 | 144 | ≥ 127 |
| Bit errors (`lane.errors`, schematic) | 0 | 0 | 0 | 0 |
| Word slip found by the alignment (bits) | 9 | 14 | 8 | |
| Reference codes, slicers 0 to 3 (trained by the logic on the model) | 27, 28, 28, 28 | 28, 27, 28, 27 | 28, 28, 28, 28 | |
| Delay codes I, Q (trained by the logic on the model) | 29, 29 | 13, 13 | 34, 35 | |
| Training time of the one lane (model, µs) | 10.84 | 7.90 | 11.43 | |
| Eye height at the receiver pad, schematic / model (mV) | 102.7 / 103.0 | 78.5 / 80.5 | 113.1 / 114.6 | |
| Eye width at the receiver pad, schematic / model (UI) | 0.880 / 0.928 | 0.832 / 0.884 | 0.896 / 0.936 | |
| Model against schematic, height / width (%) | 0.3 / 5.5 | 2.7 / 6.3 | 1.3 / 4.5 | ≤ 20 |
| Sampling offset from the eye centre, slicers 0 to 3, schematic (ps) | −1.0, −2.0, 0.2, −0.1 | −1.0, −2.5, 0.7, 0.4 | −0.6, 1.0, −0.6, 1.6 | |
| The same from the model (ps) | −2.3, −3.3, −0.8, −1.2 | −3.0, −4.2, −0.8, −1.1 | −1.5, 0.0, −1.6, 0.4 | |
| Lane energy (schematic, pJ/bit) | 0.297 | 0.245 | 0.384 | ≤ 0.6 at tt |
| of which transmit / receive / lane clock / shared clock ÷ 16 (fJ/bit) | 250 / 10.5 / 6.6 / 29.8 | 206 / 9.1 / 5.1 / 24.7 | 323 / 13.0 / 8.7 / 38.6 | |
| CPU seconds: characterisation / lane deck / whole bench | 387 / 868 / 1271 | 378 / 825 / 1217 | 339 / 907 / 1264 | |

The CPU seconds above were taken while the OpenROAD flow ran beside the release run, so they are
higher than on a quiet machine. In a sign-off run the `model` and `lane` benches each characterise
the corner in their own run folders.

![Eye at the receiver pad, tt](doc/lane_eye.png)

The eye figures come from the lane's own pad waveform with the aggressors of that run. The
specification's eye rows are judged on the shorter `eye` bench below, which agrees with them within
1.4 mV and 0.004 UI. The model's eye is computed for the same bits and the same neighbour streams on
the same time base.

### Analog path delay

Figures of `signoff sim signoff/caylo.toml model --corner X` and `signoff sim signoff/caylo.toml lane
--corner tt` on commit 04d4ebc. The delay runs from the clk1g edge that takes a word into the
serializer to the clk1g_rx edge at which the deserializer presents it, for words framed alike at
both ends (see How the lane is run).

| Figure | tt | ss | ff |
|---|---|---|---|
| Analog path delay, lane bench, measured on its deck (`lane.analog_delay_ns`, ns) | 0.9475 | | |
| The same as run, the lane's word slip of 9 bits kept (ns) | 1.5100 | | |
| Analog path delay, model bench, slowest of 16 trained lanes (`model.analog_delay_ns`, ns) | 0.9501 | 0.9819 | 0.9307 |
| The same, fastest lane (ns) | 0.9468 | 0.9774 | 0.9277 |
| CPU seconds of the model bench's serializer and deserializer deck | 26.0 | 30.0 | 36.5 |

At tt the model bench's terms are −8 UI from the take edge to the word's first UI, 0.06 ps from the
clk1g source to its pin, 111.89 ps from the UI's opening to the mid-level crossing at the receive
pad, 25.0 to 28.3 ps from the crossing to slicer 0's sample, −7.62 ps of aperture and 1317.57 ps
from the ck4 edge of a word's bit 0 to its clk1g_rx edge. The lane trained I code 29, where the
sampling table puts the sample 26.2 ps after the crossing, so the sum for that lane is 948.0 ps,
0.5 ps from the lane bench. The lane's waveforms agree term by term: from its second word on, the
cki edge that samples a word's bit 0 falls within 0.3 ps of where the sum puts it, and the word's
clk1g_rx edge follows 1316.5 to 1317.5 ps later, against 1317.6 ps in the short deck at its 4 ps
step (1317.2 ps at 2 ps). The model bench's figure is its slowest lane, 2.6 ps above the transistor
lane.

### Receiver eye

Figures of the `eye` bench in the same release run (schematic). The transmit lane drives the data channel
with both neighbours switching, then again with them held low, into the termination and the four
slicers. Each window holds 128 bits of PRBS7. The sign-off run repeats the bench at ss with every wire
load doubled for the stretch row.

| Figure | tt | ss | ff | ss, wire loads doubled | Limit |
|---|---|---|---|---|---|
| Eye height, neighbours switching (`eye.height_mv`, mV) | 102.7 | 79.3 | 112.9 | 78.4 | ≥ 60 at ss |
| Eye width, neighbours switching (`eye.width_ui`, UI) | 0.880 | 0.836 | 0.896 | 0.828 | ≥ 0.55 at ss; ≥ 0.45 doubled (stretch) |
| Eye height, neighbours quiet (mV) | 104.3 | 85.4 | 110.9 | 84.3 | |
| Height lost to crosstalk (`eye.xtalk_loss_mv`, mV) | 1.6 | 6.1 | −2.0 | 5.9 | ≤ 30 |
| Bits in each window | 128 | 128 | 128 | 128 | |
| CPU seconds of the bench | 354 | 341 | 341 | 335 | |

At ff the switching neighbours happened to lower the worst zero by more than they lowered the worst
one, so the loss is slightly negative.

![Eye at the receiver pad, ss, schematic](doc/eye_ss.png)

### Slicer offset

Figures of the `slicer` bench in the same release run (schematic), 20 fixed mismatch seeds at each
corner.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Residual offset after trim, worst seed (`slicer.residual_offset_mv`, mV) | 2.77 | 2.03 | 3.36 | ≤ 8 |
| Offset before trim at code 28, worst seed (`slicer.raw_offset_mv`, mV) | 18.7 | 19.2 | 19.9 | reported (stretch) |
| Sample deviation of the offsets before trim (mV) | 8.37 | 8.73 | 7.99 | |
| Seeds (`slicer.seeds`) / flagged as untrimmable | 20 / 0 | 20 / 0 | 20 / 0 | ≥ 20 |
| CPU seconds of the bench | 157 | 159 | 154 | |

The residual is made of the DAC step of 3 mV, the rule's rounding of a half code, and the
slicer's offset moving by 2 to 3 % of the reference's own change between code 28 and the trimmed code.

![Slicer offsets before and after trim, schematic](doc/slicer_offsets.png)

### Lane at both temperature ends

`make lane-all` ran on the checkout of commit 7bae5d2 (the README edit after it changes no code) and
wrote `doc/lane_all.md`: the lane bench at tt, ss and ff, each at −40 °C and at 125 °C (schematic,
training on the model, then the transistor lane). Every run compared 144 bits of PRBS7 with no
error. The pad eye was smallest at ss and 125 °C (78.2 mV, 0.828 UI) and largest at ff and −40 °C
(112.9 mV, 0.896 UI), and the model stayed within 3.0 % in height and 6.8 % in width. Each run also
made the re-centre proof from the other end of the range: every run re-centred all 16 lanes in 1.92
to 2.53 µs with none falling back and none outside its opening, and the transistor lane ran its
144 bits on the re-centred codes with no error. The smallest drift tolerance was 39.4 °C, at ss
cooling from 125 to −40 °C. The six runs took 114 CPU minutes and 20 minutes on 8 cores, beside a
run of the logic bench.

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

![Sampling error against temperature](doc/recentre_drift.png)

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

### Doubled wire loads and crossed corners

Nothing analog is drawn on ASAP7, so the layout step is `make wireload`: the eye and slicer benches
with `cwire` at 0.3 fF on every local net and the clock trunk's wire capacitance doubled with it. Its
record, `doc/wireload.md`, has every limit of the two benches met at tt, ss and ff, with an eye of
78.4 mV and 0.828 UI at ss and a worst residual offset of 2.7 mV.

`make crossings` ran each block's own bench at the crossed corners that the specification's ranges
allow (ss at −40 °C; ff at 125 °C and 0.665 V; ss with resistors and capacitors at their low ends; ff
with them at their high ends) and wrote `doc/crossings.md`. Every block budget holds. The deskew
line's mid-scale change from code 32 to 31 had cut a clock phase by 3.14 ps against its largest step
of 3.01 ps at ss with low passives. The x cells now have enable lines of their own, and the line's
largest cut at that crossing is 2.41 ps against 3.00 ps. The sign-off command refuses `--at rscale` and
`--at cscale` for a deck that does not name the parameter, so four benches were run at the passives
crossings by the generator itself, behind its own corner header; that method matched `signoff sim`
at ss within 0.004 %.

### Training on the model

Figures of the `model` bench in the same release run (model, on block figures that the bench
characterised at the corner). A slice of 16 lanes with slicer offsets drawn from the measured
mismatch sigma and starting skews spread over one UI, both from fixed seeds, is trained by the
logic in Icarus through cocotb.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lanes trained without a flag (`model.lanes_trained`) | 16 | 16 | 16 | 16 (project row) |
| Training time of 16 lanes, offset and deskew (`model.train_us`, µs) | 11.55 | 10.42 | 11.97 | ≤ 50 |
| Eye at the receiver pad, worst lane, height (mV) / width (UI) | 100.5 / 0.916 | 77.7 / 0.844 | 111.6 / 0.928 | |
| Timing margin at an estimated 1e-12 error rate (UI) | 0.670 | 0.555 | 0.710 | ≥ 0.3 (stretch) |
| Slicer offset sigma from 8 mismatch seeds, schematic (mV) | 10.4 | 10.7 | 10.0 | |
| CPU seconds: characterisation / co-simulation / whole bench | 346 / 152 / 511 | 379 / 125 / 516 | 346 / 144 / 505 | |

The margin is an estimate from the model's statistical bathtub. It assumes 1 ps rms random jitter
(the specification's figure) and 1.0 mV rms slicer noise, an assumed value because ngspice's devices
are silent in transient and the slicer's `.noise` run has no operating point that represents its
integrating phase. Crosstalk is on the data and on both forwarded clocks. No low error rate is
proven by simulation.

### User words between two slices

Figures of `signoff sim signoff/caylo.toml model --corner X` on the code of commit d80ec51 (model for the
words, schematic for the analog path). After the slice of the bench above, the model bench trains
two slices facing each other on the model, each direction through its own link with its own seed,
with each host following the two-slice sequence of Data path. Seeded random words then cross both
ways on all 16 lanes until every lane has delivered 4,096.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Words carried, A to B / B to A | 65,552 / 68,144 | 68,336 / 65,616 | 65,664 / 65,600 | |
| Words a direction, the fewer (`model.data_words`) | 65,552 | 65,616 | 65,600 | ≥ 65,536 (project row) |
| Words a lane and a direction, the fewest (`model.data_words_lane`) | 4,097 | 4,101 | 4,100 | ≥ 4,096 (project row) |
| Bit errors and words never delivered (`model.data_errors`) | 0 | 0 | 0 | 0 (project row) |
| Latency in the co-simulation, each direction (clk_1g cycles) | 30 / 30 | 30 / 30 | 30 / 30 | |
| Logic's share, less the model's 16 whole words (`model.data_logic_ns`, ns) | 14 | 14 | 14 | |
| Analog path delay, slowest lane, schematic (`model.analog_delay_ns`, ns) | 0.951 | 0.982 | 0.930 | |
| Latency from `tx_word` to `rx_word` (`model.data_latency_ns`, ns) | 14.95 | 14.98 | 14.93 | ≤ 20 (project row) |
| CPU seconds: two-slice co-simulation / whole bench | 172 / 429 | 165 / 410 | 179 / 428 | |

The model holds each word for 16 clk_1g cycles of its own, which stand for the analog path and are
taken out. The model's fraction of a word is left in the logic's share, so the latency is high by
less than a cycle. On a wire loopback, with no analog path at all, the logic takes 12 to 16 cycles
(`tests/test_rtl.py`), depending on the word lock and on where the receive FIFO's pointer crossing
falls.

### Logic

The `logic` bench runs the slice logic in Icarus against the model on the committed block figures
of `tests/cases` (no transistor corner bears on it), then the Icarus reset test.

| Figure | Value | Limit |
|---|---|---|
| Cases run (`logic.checks`) | 36 | ≥ 8 |
| Cases failed (`logic.failures`) | 0 | 0 |
| Unknown output bits after reset, of 1,379 compared (`logic.reset_unknowns`) | 0 | 0 |
| CPU seconds of the bench | 439 | |

The cases are normal training of 16 lanes; PRBS31 checking after training (0 errors in 16,563
words); word lock at all 32 bit slips and both word phases with random words arriving as sent;
the one-step delay rule through training and a margin scan (214 changes); a margin scan whose codes
return one step at a time; slicer offsets of +45 and −65 mV (trimmed) and +100 and −110 mV (flagged
with a time-out), each sampling at the eye centre and at a crossing; a start delay on a crossing; a
slicer 40 mV low at a crossing; a slicer stuck at 0 and at 1 and an idle transmitter (flagged); the
receive clock stopped at reset and during training (flagged, no unknown output) and restarted; I and
Q skews across the point where the chosen opening jumps; a flickering code at the edge of an
opening; and 16 starting skews over one UI at ff. Three planted faults were caught in the same run:
a Q search that keeps the first opening (logic bench), a slipped decimal point in the DAC's output
divider (model bench, where no lane trained at any corner), and the transmit lane's driver taking its
phases in the reverse rotation (eye bench at ss, where the eye closed).

The data-path cases run one slice in loopback and two slices facing each other, each direction
through its own link model with its own seed, the receiving slice's codes setting that direction's
sampling and word-clock phases. Each host drives only its own slice's register port and follows
the host sequence of its mode; the two hosts of facing slices talk through mailboxes that stand
for the layer above. Seeded random words go into `tx_word` on every cycle with `tx_ready`, and
every `rx_word` with `rx_valid` is compared with the words sent after the alignment word, counting
word and bit errors, words never delivered and the latency of every word in clk_1g cycles. The
cases are 4,096 words a lane and a direction on 16 lanes in loopback and on two slices; skews over
the deskew range, serializer clock phases on both sides of the transmit FIFO's half-cycle boundary
and word-lock slips that differ between lanes; a lane beyond the receive FIFO's reach and two
crossed lanes, which must fail alignment with their flags and deliver nothing; PRBS and data in
turn with a reset in data mode; and `rx_word` at zero whenever `rx_valid` is low.

![Training codes of lane 5, tt](doc/bist_training.png) ![Margin map of lane 5, tt](doc/bist_margin.png)

The two plots are written by `make bist LANE=5` (model, tt).

### Slice logic through the flow

The `flow` bench (`python -m caylo.flow bench`) puts the slice logic through the kit's stock
OpenROAD flow on four threads at most, and never on more than half of the machine's cores. `make
flow` runs the same script with the planted fault beside it and writes `doc/flow.md` and the layout
plot. One lane (`caylo_lane`) is synthesised at the slow library, placed, given its clock trees,
repaired at the slow and fast libraries, routed on M2 to M5, extracted and abstracted. Its pins to
the analog lane (serializer, deserializer, DAC and deskew line) and its data port sit on its bottom
edge, its pins to the register block on its top edge, and the read chain's input and output on its two side
edges, facing each other on the same M4 tracks. The slice places sixteen copies in two rows of
eight. The upper row is mirrored about x, so that every lane's register pins face the middle
channel that holds the register block, and the right half of each row about y, so that both read
chains of a row end beside the register block. Each lane's tx_word and rx_word ports sit on the
die edge beside it, and tx_ready and rx_valid leave between the middle lanes of the lower row. The slice builds one clk_1g tree for the register
block and all lanes, repairs timing against that tree and routes in full. Each level is timed alone at the slow and fast libraries with a 5 %
derate after extraction, and a level that misses setup by more than 100 ps after its clock tree is
not routed.

| Clock | Reaches | Crossings |
|---|---|---|
| clk_1g | the register block and every lane, one tree | none at the slice level |
| tx_clk, one a lane | the lane's FIFO read side and tx_data | from clk_1g inside the lane, 400 ps with clock latency left out |
| rx_clk, one a lane | the lane's receive engine, which takes rx_data on the falling edge | to and from clk_1g inside the lane, one period with clock latency left out |

Constraints are in `flow/lane/constraint.sdc` and `flow/constraint.sdc` (ps, 20 ps of
uncertainty). Inside the lane, every input and output that the register block sees is a register
at the macro edge, with 60 % of the period left for the slice's wire. The exception is the read
chain: each lane ORs its own read field and map row, which are zero unless it was read or writes a
row, into what the lanes before it pass on, within 150 ps from edge to edge, and the slice times
the whole chain of four lanes. At the slice level the register port counts from the mean clock
arrival at the register block, as the sign-off timing does, and the codes to the DAC and the
deskew line get one period from their registers. At both levels tx_data and rx_data carry the
analog lane's own budgets (see Ports), counted from the clock's edge at the pin, since tx_clk and
rx_clk are the serializer's and deserializer's own clocks there.

The slice's detailed routing is the expensive step, at about 10 CPU s for each millimetre of its
wire. The read chains took the slice's global route from 235 mm to 130 mm, the slice's power
straps are five times sparser than the kit's default, so that fewer via stacks from M2 to M5 cross
the channel, and the die leaves 3 µm around each lane. The slice then routes to zero violations
in six passes, which took 3,719 CPU s in the CI run (`doc/failures.md`, routing the
slice in full). The bench with its fault takes about 5,700 CPU s against the 5,000 of DR-27, which
stands in `signoff/pending`. With the data port it took 7,006 CPU s on commit 06b476f, outside CI,
with the rows met (Design failures, word port in the flow).

| Figure (`flow` bench in the CI run of commit ccd21c0, layout) | Lane macro | Slice level | Limit |
|---|---|---|---|
| Worst setup slack after the clock tree, slow library, wires estimated | +41.8 ps | +34.4 ps | |
| Worst setup slack, slow / fast library, extracted | +28.3 / +103.1 ps | +153.1 / +345.0 ps | ≥ 0 |
| Worst hold slack, slow / fast library, extracted | +23.6 / +10.0 ps | +29.9 / +26.1 ps | ≥ 0 |
| Routing violations | 0 | 0 | 0 |
| Standard cells / core area | 10,444 / 2,612 µm² | 174,264 with the lanes / 62,977 µm² | |
| CPU of the bench on four threads | | 5,537 s in all | |

![Routed slice, sixteen lane macros around the register block](doc/layout.png)

The planted fault `tests/faults/flow_crossing_bound_ns.patch` writes the bound of the lane's receive
crossings in ns where the constraints count ps. It is a `[[fault]]` of the sign-off run. In the CI
run of commit ccd21c0 the lane missed setup by 352 ps after its clock tree on the patched copy and
was not routed, so the bench printed that slack in 133 CPU s and `flow_setup_slack` caught it.

### Blocks

Each block's own bench, run with `signoff sim signoff/caylo.toml BENCH --corner X` (schematic) when
the block was designed; the deskew line's bench is named `delay`. The sign-off run simulates
the benches whose figures its rows judge, so the `delay`, `tx_bias` and `tx_driver` benches also run
in every CI run, and the other block benches run on demand. The reference DAC has
since lost its unused `iref` port and the diode that loaded it, which carried no current into the
ladder. The driver's figures are from its bench with the pad's termination and capacitance spread by
`rscale` and `cscale`, as in the lane.

| Block | Figure | tt | ss | ff | Budget |
|---|---|---|---|---|---|
| tx_serializer | setup / hold margin on q (ps) | 55.5 / 57.5 | 42.5 / 63 | 63.5 / 54 | ≥ 0 / ≥ 0 |
| tx_serializer | power (µW) | 18.1 | 16.7 | 20.3 | |
| tx_driver | pull-up / pull-down (Ω) | 48.5 / 48.6 | 62.1 / 61.0 | 37.6 / 38.3 | 37.5 to 62.5 |
| tx_driver | sag in a run of ones (mV) | 0.42 | 0.38 | 0.55 | ≤ 10 at ss |
| tx_driver | mid-level crossing error (ps) | 0.47 | 0.06 | 0.65 | ≤ 2 at ss |
| tx_driver | power (µW) | 3907 | 3227 | 5090 | |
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
| clk_delay | largest / smallest step (ps) | 2.71 / 2.15 | 3.24 / 2.37 | 2.59 / 2.13 | ≤ 4 / ≥ 0.1 |
| clk_delay | range (ps) | 159.8 | 180.1 | 151.5 | ≥ 65; ≥ 102.5 at ff |
| clk_delay | narrowest phase on a one-step change (ps) | 121.9 | 121.9 | 121.5 | |
| clk_delay | largest phase cut on a one-step change (ps) | 2.18 | 2.17 | 2.12 | ≤ largest step |
| clk_delay with rx_deserializer | word-clock edges gained or lost, code walking 40 to 24 one step a word (`delay_walk.word_clock_slips`) | | 0 | 0 | 0 at ss and ff |
| clk_delay with rx_deserializer | narrowest word-clock phase / period in that walk (ps) | | 494.9 / 996.9 | 496.9 / 997.3 | |

The deserializer's bench checks PRBS7 words with slicer decision delays of 20 and 60 ps, from each
of the divider's four start states, and ramps the data edges to find its capture margin.

| Block | Figure | tt | ss | ff | Budget |
|---|---|---|---|---|---|
| rx_deserializer | word errors in 18 words, four start states | 0 | 0 | 0 | 0 |
| rx_deserializer | capture margin (ps) | 60 | 55 | 60 | ≥ 0 |
| rx_deserializer | word clock duty-cycle error (ps) | 0.52 | 1.32 | 0.16 | |
| rx_deserializer | power (µW) | 41.0 | 35.3 | 49.3 | |

The release run `signoff run signoff/caylo.toml --release` on commit ccd21c0 (clean clone, empty
HOME folder, nothing else running) ended in SIGNOFF PASS. It met all 28 binding rows at every
corner they name, the three flow rows on the routed slice among them, and caught the four planted
faults. It took 33 minutes 37 seconds on 8 cores (`doc/records/signoff_run.md`). The sign-off
command gates on rows and faults, so the items that `signoff/pending` still lists did not bar the
release. They are these:

| Open item | State |
|---|---|
| `flow_cpu_budget` | the flow bench with its planted fault took 5,670 CPU s in CI against the 5,000 of DR-27 |
| `crossing_passives` | `tool:` signoff sim refuses `--at rscale` and `--at cscale` for decks that do not name them |
| `driver_nmos_pullup` | the driver's pull-ups are PMOS stacks into an NMOS follower, not series NMOS stacks |

The previous release run, on commit f4b1883, ended SIGNOFF FAIL on the three flow rows, which had
no bench in that run.

### CI run time

CI runs the same sign-off without `--release`, printing `signoff/pending` and its own CPU seconds.
The budget is the whole run, flow included, within 4 CPU hours and 45 minutes on 8 cores, with the simulation benches and their planted faults within 8,000 CPU s and the flow
bench with its fault within 5,000 CPU s (DR-27). The `model` and `lane` benches each characterise
their corner in their own run folder, so a CI run pays for nine characterisations (two benches and
the DAC fault's model bench at three corners).

With the logic timed at the analog pins, on a clean clone of commit 0f8ae4b (empty HOME folder,
`../shared` beside it, 8 cores), `.ci/run` passed 600 tests and ended SIGNOFF PASS with all 46 rows
met and the six planted faults caught, in 74 minutes 51 seconds and 21,949 CPU s (6.10 h). The spec
rows took 3,186 s of wall time and the faults 1,249 s. The flow bench took 9,462 CPU s, the lane
bench 1,218, 1,175 and 1,201 CPU s at tt, ss and ff, and the new `word_window` bench 125, 114 and
121 CPU s. Side by side on one machine outside CI, the flow of commit 0f8ae4b took 8,491 CPU s and
that of commit cbefc7e, before the change, 8,590 CPU s, 7 % more than in its own CI run, and the
logic bench took 665 against 612 CPU s on three workers. Beside those two benches, the rise follows
the machine, which ran the unchanged flow 7 % slower than in its own CI run.

With the runtime re-centre, on a clean clone of commit 278852a (empty HOME folder, `../shared`
beside it, 8 cores), `.ci/run` passed 570 tests and ended SIGNOFF PASS with all 38 rows met and the
six planted faults caught, in 68 minutes 32 seconds and 18,441 CPU s (5.12 h), above both the 45
minutes and the 4 CPU hours. The spec rows took 3,062 s of wall time and the faults 982 s. The flow
bench took 8,043 CPU s on four threads. The lane bench, which now characterises a second
temperature and runs a second lane deck, took 1,147, 1,108 and 1,150 CPU s at tt, ss and ff, and
the logic bench gained the re-centre cases and a third planted logic fault
(`recentre_one_direction`). The earlier runs below are kept for comparison.

On a clean clone of commit ff43f83, with the data path (empty HOME folder, `../shared` beside it,
8 cores and nothing else running), `.ci/run` passed 519 tests and ended SIGNOFF PASS, with all 32
rows met (the 28 binding rows and the four rows of the data path) and the five planted faults
caught. It took 12,628 CPU s (3.51 h), within the 4 CPU hours, but 49 minutes 33 seconds, above the
45 minutes. The flow bench took 6,498 CPU s on four threads and its fault 149, together above the
5,000 of DR-27. The rest, build and tests included, took about 5,980 CPU s, within the 8,000 of the
simulation benches and their faults. The spec rows took 37 minutes, set by the flow, and the planted faults then 11.5 minutes,
set by the two logic faults, each a whole logic bench of 8 to 10 minutes. A second run, on commit
7171f4d, which adds only documents and records, also ended SIGNOFF PASS but took 14,984 CPU s
(4.16 h) and 56 minutes 54 seconds, its flow bench 7,368 CPU s, so both budgets stand in
`signoff/pending`. Each command bench of the first run printed its own CPU seconds:

| Bench | tt | ss | ff | Planted fault |
|---|---|---|---|---|
| lane | 469 | 463 | 477 | |
| model | 327 | 330 | 335 | `dac_divider_decimal`: 225 / 227 / 232 |
| eye | 116 | 116, and 112 with doubled wire loads | 119 | `driver_phase_order` at ss: 126 |
| slicer | 60 | 61 | 60 | |
| logic | 439 | | | `q_search_first_opening`: 576; `alignment_without_lane_number`: 495 |
| flow | 6,498 on four threads | | | `flow_crossing_bound_ns`: 149 |

Before the data path, on a clean clone of commit ccd21c0 (empty HOME folder, `../shared` beside it, 8 cores and nothing
else running), `.ci/run` passed 448 tests and ended SIGNOFF PASS, with all 28 binding rows met and
the four planted faults caught, while `signoff/pending` still holds the flow's CPU budget and two
findings. It took 9,759 CPU s (2.71 h) and 37 minutes 33 seconds. The flow bench took 5,537 CPU s
on four threads and 30 minutes, and its fault 133 CPU s, together above the 5,000 of DR-27. The
rest of the run (build, tests, simulation benches and their faults) took about 4,090 CPU s. Each
command bench printed its own CPU seconds:

| Bench | tt | ss | ff | Planted fault |
|---|---|---|---|---|
| lane | 480 | 466 | 483 | |
| model | 170 | 172 | 172 | `dac_divider_decimal`: 149 / 149 / 135 |
| eye | 130 | 118, and 120 with doubled wire loads | 127 | `driver_phase_order` at ss: 115 |
| slicer | 66 | 68 | 62 | |
| logic | 127 | | | `q_search_first_opening`: 126 |
| flow | 5,537 on four threads | | | `flow_crossing_bound_ns`: 133 |

A second run, on a clean clone of commit 3fd4b71, which changes only documents, records and the
record's wording, ended SIGNOFF PASS with the same flow figures in 8,740 CPU s (2.43 h) and 33
minutes 45 seconds. Its flow bench took 4,964 CPU s and its fault 116, together 5,080 against the
5,000 of DR-27, so single runs of the flow move by about 10 % on this machine. Earlier runs of
commits a034b28 and a71d642, with the slice routed in one pass, took 10,625 CPU s in 43 minutes and
12,153 CPU s in 45 minutes 39 seconds.

The machine's speed moves between runs. The CI run on commit b887850 took 845 CPU s for the lane
deck at tt, where the same deck took 591 CPU s on a quiet machine before the cuts below, so the
same work can cost about 1.4 times more than this run shows.

The cuts below were each measured on one bench at one corner before they were kept, side by side
with the code before them on a machine shared with other runs, where single CPU figures move by up
to a quarter. Time points are the firmer measure.

| Change | Run | CPU s before | CPU s after | Figures | Commit |
|---|---|---|---|---|---|
| KLU on every characterisation deck but the transmitter's; the delay table decks stop once every output has crossed | characterisation at tt / ss / ff | 266 / 214 / 196 | 236 / 179 / 187 | delay and sampling tables within 1e-5 ps, DAC within 1e-7 mV; the model bench's 16 lanes trained to the same codes at tt | 608292a |
| KLU in the lane deck, start-up cut from 4 to 3 ns with every stream led by one word | lane deck on fixed codes at tt / ss / ff | 591 / 603 / 596 | 441 / 419 / 420 | the same 144 bits with no error, eye within 0.05 mV and 0.001 UI, energy within 0.01 %, sampling offsets within 0.02 ps | 61535ce |
| Eye deck started at full supply from its bias point, start-up cut from 3 to 2 ns | eye bench, time points at tt / ss / ff | 10,938 / 10,974 / 10,926 | 10,371 / 10,406 / 10,368 | heights and crosstalk loss within 0.01 mV, widths equal, also at ss with doubled wire loads | 142ab65 |
| PRBS step written out in slices, the model reading a bank's four words in one call, no assertion rewriting in cocotb | logic bench | 359 | 158 | the same 24 checks and identical job records | b572bc6 |
| The same, in the 16-lane training of the model bench | training at tt on the committed figures | 88 | 49 | the same codes, status and training time | b572bc6 |
| KLU in the deskew line's bench | delay bench at tt | 109 | 99 | every figure equal | 43cb53e |

KLU did not pay in the eye deck at ss and stays out of it (`doc/failures.md`). The lane bench at tt
on commit 209709e, with every cut in, took 708 CPU s, of which 183 s in the characterisation.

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
  at most once. Each segment's x cell, the step that completes it, has an enable line of its own
  that ramps like an LSB enable, so a hand-over between segments cuts a clock phase by less than
  the line's largest step.

### Data path

- The core offers a word on every lane when `tx_ready` is high, one clk_1g cycle in two. All lanes
  load their transmit gearboxes on the slice's word phase, which runs from the slice's reset, so a
  slice word leaves on every lane in the same cycle. Bit 0 goes out first.
- DATA in CONTROL sends `tx_word` in place of the pattern. The format is raw: every word cycle
  carries a word, and framing, idle words and error checks belong to the layer above. PRBS7,
  PRBS31, the marker and idle stay as they were.
- Each lane writes its locked 32-bit words into an eight-word FIFO on its word clock. clk_1g reads
  it one word in two, in step with the word phase. An arm puts the read pointer one word behind the
  last write that the synchroniser shows, one to three words behind the true write pointer.
- Alignment uses one alignment word, sent once on every lane in one slice-wide word cycle: the
  27-bit signature 0x5EF2E04 above the 5-bit data-lane number. Two idle words follow it, and
  `tx_ready` stays low for those three word cycles, so no user word is lost. The signature lies at
  least six bits from every PRBS7 and marker word at any bit offset.
- ALIGN arms every enabled lane. A lane that reads its alignment word reports it to the slice, and
  when every enabled lane has, the slice sends a go. Each lane then moves its read pointer to three
  words after its alignment word. The latest lane keeps its pointer and every earlier lane steps
  back by its lead, which the FIFO holds for up to four words. The first word delivered is the first
  word taken after the alignment send. Words taken before it are never delivered.
- A lane whose alignment word names another data lane flags at once. If the enabled lanes have not
  all reported four words after the first did, the slice gives up. The lanes it had not seen read
  missing, or beyond the FIFO's reach if their word arrives later. ALIGN reads failed, ALIGN_FLAGS
  names the lanes and `rx_valid` stays low.
- `rx_valid` needs the lanes aligned and DATA set in a loopback, or FAR set when the words come
  from the far slice. `rx_word` is zero in every cycle without it.
- The latency is fixed once the lanes are aligned. In a loopback ALIGN.LATENCY reads it in clk_1g
  cycles: 12 to 16 with the serializer wired straight to the deserializer, depending on where the
  word lock and the FIFO's pointer crossing fall. Between two slices it has no common start and
  reads nothing useful. The model bench adds the analog path's delay to the logic's cycles (see
  User words between two slices).

The two slices agree through the layer above, since the slice has no sideband. Each host writes
only its own slice:

| Step | Host writes or waits for | Why |
|---|---|---|
| 1 | CONTROL = FAR, pattern PRBS7, then FAR and TRAIN | the receivers train on the far end's PRBS7; training never switches the local transmitter |
| 2 | every enabled lane at step 6 (word lock) or ended; tell the far host | the far end's receivers now need the marker |
| 3 | on the far host's word: CONTROL = FAR, pattern marker | the far receivers lock on it; a second marker window confirms the lock |
| 4 | every enabled lane trained or flagged; CONTROL = FAR, marker, ALIGN; tell the far host | the local receivers wait for the far end's alignment word, and the local transmitter keeps the marker for a far end still locking |
| 5 | on the far host's word: CONTROL = FAR, DATA, ALIGN_SEND | the alignment word, two idle words, then the core's words |
| 6 | ALIGN aligned or failed | `rx_valid` rises with the first aligned word |

A loopback writes CONTROL = PRBS7 and TRAIN, waits for TRAINED or FLAGGED to cover the enabled lanes,
and then writes DATA, ALIGN and ALIGN_SEND in one write. A receiver in FAR waits for the marker
through the step's time-out of 16,383 cycles.

### Training

Each lane trains in six steps on the always-present 1 GHz clock, each with a time-out and a flag:

1. Signal check at reference code 28. The transmitter is reported dead only when none of the four
   slicers sees 20 to 80 % ones in a 128-bit window.
2. Threshold trim. All four references sweep the DAC together, and each reference is the midpoint of
   the two codes where the slicer's ones count leaves 50 % by more than an eighth of the window.
   That point is the mid level plus the slicer's offset at any sampling phase, so it works before
   deskew. Where a DAC end hides one edge, the visible edge is moved by half the opening that the
   lane's other slicers see, toward the hidden end; a slicer is flagged only when that centre lies
   outside the DAC.
3. I sweep. Slicers 0 and 2 judge the I delay codes one step at a time, and the centre of the
   complete opening nearest mid-scale (code 32) is kept, so that both edges have room to drift with
   temperature. The sweep stops at the first complete opening centred at or above code 32. An opening
   counts only when at least 8 codes wide, and a crossing is called after two failing codes in a row.
4. Q search. Slicers 1 and 3 accept only the opening whose centre is nearest the I code, so that I
   and Q sit in adjacent UIs.
5. Eye-centre trim. Each reference moves to the middle of its passing range.
6. Word lock. The lane sends the marker 0xD5A91D4C, whose 32 rotations all differ, and moves bit slip
   and gearbox phase until it matches, then checks whole 32-bit PRBS7 words across all four slicers.

A window passes only with a non-zero checker state, no error and at least 32 ones and 32 zeros in
its 128 bits, so a stuck slicer or an idle transmitter never passes. Delay codes walk one step at a
time with 12 clock cycles between steps, returns included. Every register of the receive word clock
domain is reset asynchronously and released synchronously, and an activity detector flags a stopped
word clock.

### Runtime re-centre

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

### Link model

The model (`caylo/model.py`) runs bit by bit on block figures that `caylo/characterise.py` measures
at the corner in short decks: the driver's rising and falling edges into 50 Ω and its output
resistance, the DAC at 64 codes, the slicer's offset on its own DAC, its aperture, input capacitance
and mismatch sigma (8 fixed seeds of `delvtrand`), and the receive clock path. The clock path is
characterised whole at one code (clock drivers, channels, amplifiers, the trunk loaded by the other
15 lanes, the lane's delay lines with their slicers, DACs and deserializer), and the delay line alone
at every code, so that each slicer's sampling time is known against a data edge at the receive pad.
The channel comes from scikit-rf on the same RLGC definition that generates `circuits/channel.sp`.
The pad voltage is a superposition of rising and falling edge responses through the channel, with
crosstalk from both neighbours on the data channel and, as timing error, on both clock channels.

## Getting started

The project needs `ngspice` 45, `xschem` 3.4.7, Icarus Verilog 13, Yosys with `read_slang`, Python 3.11
and the sign-off command `signoff`, all on the PATH, and the ASAP7 kit under `$PDK_ROOT`. The Python
packages (numpy, scipy, scikit-rf, matplotlib, cocotb, pytest) are pinned in `pyproject.toml`. `signoff` is the project's sign-off: only a verdict
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make lane` | builds the Python environment and the netlists, then runs the lane bench at `CORNER=tt` (or `ss`, `ff`) through `signoff sim`: block characterisation, training on the model, and the transistor lane on the trained codes, then the same after training at the far end of the temperature range and a re-centre; it prints the bits compared (`lane.bits`, `lane.recentre_bits`) and the errors (`lane.errors`, `lane.recentre_errors`) |
| `make test` | builds the same, then runs the tests with pytest |

Further targets:

| Command | What it does |
|---|---|
| `make bist LANE=5 CORNER=tt` | trains the slice on the model at the corner's committed block figures, checks PRBS31 on every lane, scans the margin map of one lane, prints the training result, the error count and the map, and writes `doc/bist_training.png`, `doc/bist_margin.png` and the record `doc/records/bist_tt.md` |
| `make data CORNER=tt WORDS=4096` | trains two slices facing each other on the model at the corner's committed block figures, aligns them and carries seeded random words both ways on all 16 lanes; prints the words sent, word and bit errors, the words never delivered, the latency in clk_1g cycles of the co-simulation and the logic's share of it in ns, without the link model's own 16 words, and the CPU seconds, and exits non-zero unless every word arrived as sent (144 CPU s at tt and 4,096 words). The analog path's delay of about 1 ns comes on top of the logic's share; the `model` bench measures it on transistors |
| `make flow` | hardens one lane of the slice logic with the kit's stock OpenROAD flow, places sixteen copies around the register block and routes the slice, then repeats the run with the planted constraint fault, and writes `doc/flow.md` and `doc/layout.png` (four threads at most, as the `flow` bench; about 1.7 CPU hours a run) |
| `make datasheet` | writes `doc/datasheet.md` from the committed records: the sign-off run (`doc/records/signoff_run.md`, written by `python -m caylo.records signoff` after a sign-off run), `make lane-all`, `make wireload`, `make crossings`, `make bist` and `make flow`; it fails on a missing or garbled record |
| `make lane-all` | runs the lane bench at tt, ss and ff, each at −40 °C and 125 °C with the corner's supply and passives, through one `signoff sim` on as many cores as the machine has, and writes the results, failures included, to `doc/lane_all.md` (about 100 CPU minutes before the lane bench took in the re-centre proof, which about doubles it; the committed record predates the proof) |
| `make wireload` | runs the eye and slicer benches at tt, ss and ff with every wire load doubled (`cwire` = 0.3 fF, the clock trunk's wire capacitance with it) and writes `doc/wireload.md` (about 25 CPU minutes) |
| `make crossings` | runs each block's own bench at the four crossed corners and writes `doc/crossings.md` (about an hour of CPU) |
| `make channel` | writes `circuits/channel.sp` and `doc/channel.png` from the channel's definition |

`.ci/run` runs the two set-up steps, then `signoff run signoff/caylo.toml` whole, prints
`signoff/pending`, and ends with the CPU seconds of the whole run. `signoff` hands every bench one
core, and every command bench runs one simulation at a time.

## How the lane is run

The `model` and `lane` benches are command benches of `signoff/caylo.toml` (`python -m caylo.bench
model` and `python -m caylo.bench lane`). They write their own decks around the corner's header and
the netlists of the eight leaf cells that the sign-off command hands them, and they fail on any
ngspice error, a transient that stops early or a measurement that cannot be made. They share no
results and write no cache.

1. The blocks are characterised at the corner (236 CPU s at tt on 608292a, on a shared machine).
2. The logic is built in Icarus and trains on the model through cocotb. The lane bench trains one
   lane whose slicers carry the measured offset of the nominal slicer; the model bench trains 16.
3. The lane deck starts from a supply ramp, because the operating point of the bistable latches does
   not converge at full supply. Nothing is read during the first 3 ns. A word read then holds bits
   that reached the pad about 1.8 ns earlier, so a shorter start-up would compare bits from before
   the first one arrived. Every stream starts one word into its sequence, so the bits compared are
   those of the earlier 4 ns start-up.
4. The deck drives PRBS7 words at 1 GHz, ph0..ph3 at 4 GHz, clk1g and 20 µA reference currents,
   each through 50 Ω (or a 1 MΩ shunt) with 10 ps edges, and the trained codes. Both neighbours of
   each of the three channels carry their own PRBS at the lane's swing behind 50 Ω. Transmit,
   receive, lane clock and shared clock have their own supply sources.
5. The other 15 lanes of the slice load the clock trunk with the input capacitance of their delay
   lines, measured in the characterisation.
6. The words are read at the falling edge of the receive word clock, as the logic takes them. The
   divider starts in any state, so the bench finds the offset of the received stream in the sent
   one. The lane's latency is below one PRBS7 period, so exactly one offset fits, and the word slip
   is printed. Every rxd change after start-up is timed from the clk1g_rx rising edge before it.
7. The model's pad waveform for the same bits and neighbour streams gives the model's eye, and each
   slicer's sampling point is printed against the eye centre from the transistors and from the model.
8. The lane bench then proves the re-centre (see Runtime re-centre). It characterises the blocks
   again at the far end of the temperature range from the corner's own (tt and ss at −40 °C, ff at
   125 °C; a run at a far end itself, as `make lane-all` makes, trains at the other end), in its
   own subfolder. The logic trains 16 lanes on the model there, whose offsets and skews are drawn
   there with the model bench's seed, and re-centres them on the corner's own figures, each slicer
   keeping its offset as the same number of sigmas. Each slicer's sample is printed against its
   opening at an estimated 1e-12 before and after the re-centre (`caylo/drift.py`), with the
   temperature change at which the first slicer of the slice leaves its opening with the codes
   held, taken as linear between the two characterisations. A nominal lane is trained and
   re-centred the same way, and the transistor lane runs a second deck on its re-centred codes.

Both benches print the analog path delay `analog_delay_ns` (`caylo/latency.py`). It runs from the
rising clk1g edge that closes the serializer's hold latches on a word, the first rising edge after
the word is presented on d0..d15 and the edge at which the co-simulation's harness takes tx_data, to
the rising clk1g_rx edge at which the deserializer's output flops present the word, both at vdd/2 on
the pins. The serializer passes d0..d7 through while clk1g is low, so a word's first bit leaves 8 UI
before its take edge. The deserializer frames its words wherever its divider starts and its I
slicer sits, and a lane whose words start s bits into the sent ones presents each s UI later than
an aligned one. The figure is that of aligned words; the lane bench notes the delay as run.

- The lane bench measures it on every word read from its deck, from clk1g and clk1g_rx at the pins
  and the word alignment of step 6.
- The model bench sums it from the blocks at its corner: the whole UI from the take edge to the
  first bit's UI, and the deserializer's delay from the ck4 edge that samples a word's bit 0 to its
  clk1g_rx edge, both from a 3.5 ns deck of the serializer on the lane deck's clocks and words and
  the deserializer on a copy of cki from the whole-path run; the mid-level crossing at the receive
  pad after the UI opens, from the whole-path run; each trained lane's I sample after that crossing,
  from its code and the sampling table; less the slicer's aperture. The deserializer launches a
  word on its own clock, which training has set on the data, so the sum is the lane's figure for
  the same codes. The bench prints the slowest of its 16 lanes.

The `eye` bench (`python -m caylo.eye`) is a shorter deck for the receiver's own rows. It holds the
transmit lane, the data channel with both neighbours driven by their own PRBS behind 50 Ω, and at the
receive pad the termination and the four slicers on their DACs at code 28, clocked from the bench.
Each slicer output carries the deserializer's input capacitance, measured at the corner. The deck
starts at full supply with tx_bias and the DACs at their own operating point, found first in a small
deck of their own. After 2 ns of start-up, 128 bits of PRBS7 are read with the neighbours switching,
and after a 16-bit guard the same 128 bits again on the same driver legs with the neighbours held low. The eye at the pad in each
window gives `eye.height_mv`, `eye.width_ui` and the crosstalk loss (quiet less switching height).

The `slicer` bench (`python -m caylo.slicer`) draws `delvtrand` on every device of the slicer and of
its own DAC from 20 fixed seeds (1 to 20), with a sigma of 25 mV over the square root of the
device's fin count. Each seed's offset at code 28 comes from a successive-approximation search on a
held input while the slicer is clocked. Steps 2 and 5 of the training rule (`caylo/trim.py`, the
logic's integer arithmetic in Python) then pick the seed's code from its own DAC table, in an eye of
the specification's least height (60 mV) centred on VOH/2. The residual is the seed's threshold
measured again on transistors at that code, less the eye's middle.

## Ports

The slice logic (`rtl/caylo_slice.sv`), with LANES = 16. Each lane's tx_clk is wired to the clk1g
of that lane's serializer and its rx_clk to the clk1g_rx of its deserializer, and rx_data and tx_data
to rxd and d0..d15. clk1g rises with ph0. It may lead ph0 by at most the serializer's setup margin
on q and lag it by at most its hold margin, as the block table (Blocks) gives them. The datasheet
lists the analog lane's pins too.

The logic is timed at those pins with the budgets of `flow/analog_pins.tcl`, counted from the
rising edge of the clock at the pin. The deserializer launches rxd on the rising edge of clk1g_rx,
and each lane takes rx_data on the falling edge of rx_clk, half a period from either change, so the
insertion delay of the lane's own clock tree does not eat into the hold margin. The rest of the
receive domain works on the rising edge. The serializer sends d0..d7 while clk1g is low and latches
d8..d15 as clk1g rises, so a word must settle early in the cycle and hold until just after the next
rising edge.

| Pin | Budget of the logic | Circuit, worst corner (schematic) |
|---|---|---|
| rx_data | changes 10 to 45 ps after rx_clk rises | rxd changes 16.9 ps (ff) to 38.6 ps (ss) after clk1g_rx rises |
| tx_data | settled 300 ps after tx_clk rises | the serializer takes words settling up to 350 ps (ss) after clk1g rises |
| tx_data | held until 20 ps after tx_clk rises | the serializer keeps the word before while the next changes from 10 ps (ff) after clk1g rises |

The figures are those of the sign-off run in the Results (schematic). The rxd figures come from the
transistor lane of the `lane` bench at tt, ss and ff, on the trained and the re-centred codes alike,
with each rxd loaded by 1 fF and clk1g_rx by 4 fF. The serializer's figures come from the
`word_window` bench (`python -m caylo.word_window`), in which one serializer moves each word's change
25 ps later than the last, from 200 to 525 ps after its clk1g edge, and a second moves it 10 ps
earlier, from 50 to −60 ps, each on the lane deck's clocks and loads. A step passes when the words
on both sides of its change keep every bit inside the window that the serializer bench checks, and
the figure is the last step of the unbroken run of passing steps, so it depends on the bits of the
words near the edge by up to a step. The rows `rx_data_launch_earliest`, `rx_data_launch_latest`,
`tx_data_settle` and `tx_data_hold` hold the circuits inside the budgets at every corner, and the
flow rows `flow_rx_data_setup_slack` to `flow_tx_data_hold_slack` give the logic's slack against
them.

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
| `tx_word` | input | `[LANES*32-1:0]` | 512 | user word of each lane, 32 bits a lane, bit 0 sent first, taken at the end of a cycle with `tx_ready` high (clk_1g) |
| `tx_ready` | output |  | 1 | high one cycle in two on the slice's word phase, low for the three words of an alignment send (clk_1g) |
| `rx_word` | output | `[LANES*32-1:0]` | 512 | received user words, the words of one transmit cycle on every lane together, zero in every cycle without `rx_valid` (clk_1g) |
| `rx_valid` | output |  | 1 | high one cycle in two, with each word, once every enabled lane is aligned and DATA or FAR is set (clk_1g) |

## Registers

The slice logic (`rtl/caylo_slice.sv`) has a synchronous register port on the 1 GHz clock, with
32-bit words. Read data comes three cycles after the read, together with a one-cycle pulse on
`reg_rvalid`, and stays on `reg_rdata` until the next read returns. A read can be issued in every
cycle, and reads return in the order they were issued. A write is registered at the port and takes
effect on the next cycle, and a write to a lane's field reaches the lane two cycles later with its
own data, so writes can also be issued in every cycle. Writes to CONTROL's pattern, check, data and
far bits and to SCAN_CONFIG are ignored while any of BUSY[16:0] is set and for seven cycles after a
start, since a lane reads them throughout its training or scan. A CONTROL write with FAR set still
changes the pattern and data bits, because the far end trains on them. CONTROL's start, clear and
alignment bits always act.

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

## Repository

| Path | Contents |
|---|---|
| `circuits/*.sch` | the eight leaf blocks, xschem schematics on the project's FinFET symbols (`circuits/finfet`) |
| `circuits/*.sp` | levels above the leaves (`tx_lane`, `rx_lane`, `clk_rx`, `lane`) and the generated channel |
| `circuits/behavioural` | models of the leaves used while the lane was first closed; never in a signed run |
| `rtl` | the slice logic, synthesisable SystemVerilog, one module a file |
| `benches` | block testbenches (plain ngspice decks), the cocotb logic bench (`benches/logic`) and the Icarus reset test (`benches/reset`) |
| `caylo` | netlisting, channel, block characterisation, link model, co-simulation, lane deck, benches and measurements |
| `signoff` | the sign-off configuration, the locked limits and the pending list |
| `flow` | the OpenROAD flow's configuration and constraints for the lane macro (`flow/lane`) and the slice, with the scripts that check the constraints and report slack and size |
| `doc` | the datasheet, design review, failure notes, plots, and the records of `make lane-all`, `make wireload`, `make crossings` and `make flow` (`lane_all.md`, `wireload.md`, `crossings.md`, `flow.md`), of `make bist` and of the sign-off run (`doc/records`), each written by its generator |
| `tests` | pytest tests; inputs written by the project in `tests/cases`, among them the block figures of each corner written by `python -m caylo.characterise --corner X --write tests/cases/figures_X.json`, each with that command and a sha256 of every netlist it read, so that `make test` fails on figures older than the built netlists; planted faults in `tests/faults` |

The channel is the project's own RLGC model, generated with `python -m caylo.channel`, which writes
`circuits/channel.sp` and `doc/channel.png` from one definition. No compliance with any standard is
claimed.
