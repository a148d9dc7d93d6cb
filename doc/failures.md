# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Channel

- A least-squares fit of the skin and dielectric branches returned a zero branch, which became NaN,
  and an uneven staircase of poles. The branches now come from a closed formula.
- The first per-mm values gave 7.4 ps/mm at 8 GHz, because the copper's inner inductance and the pads
  add delay. L and C per mm were lowered to 270 pH and 120 fF.
- With 24 sections the ladder was 1.9° off a continuous line at 16 GHz. It now has 32 sections.
- ngspice skipped an invalid inductor line with a warning and exited 0. The channel's runner now
  deletes old output first and fails when no output is written or the transient stops early.

## Transmit serializer

- The operating point of the latches did not converge. The bench now ramps the supply from zero.
- At ss, lane 0 had −19 ps of setup margin, because its 2 GHz select switched only 62.5 ps before its
  output latch opened. Each lane's select now switches just after its own latch closes, the late mux
  takes clk1g as its select, and the output latch was enlarged. Setup margin at ss is now 42.5 ps.

## Reference DAC

- With 40 kΩ legs and small switches, the switch resistance was 1.8 % of 2R and the 31 to 32 step
  had 0.33 LSB of DNL. R was lowered to 30 kΩ, the switches were enlarged, and each leg resistor is
  2R less the switch.
- The bench's code loop lost its results because each operating point replaced the last one. The
  results are now kept in the constant plot.

## Slicer

- The StrongARM's outputs drove the SR latch's pull-downs directly, so the latch state loaded them
  unevenly and moved the threshold by 1.5 mV with the last decision. Inverters now sit between them,
  and the latch is made of NAND gates.
- The first cut had an offset sigma of 19 mV, mostly from the cross-coupled PMOS pair. The input pair
  is now rvt with 28 fins and the cross-coupled PMOS slvt with 20 fins, giving 12.3 mV at ss.
- Dummy devices meant to cancel kickback switched about 4 ps before the input pair and made the kick
  worse. They were removed.
- Exporting a picture of the schematic with xschem overwrote the built netlist, without its wire
  load, because the project's xschemrc set the netlist folder. That setting was removed, and the build
  names its own output folder.

## Clock amplifier

- With equal fins in every stage, the duty-cycle error at tt was −3.5 ps, because the PMOS of the
  heavily loaded buffer is weaker. The two drive stages now have a P:N ratio of 1.25.
- An rvt first stage gave slow edges at about 3.5 µA. The first two stages are now slvt with matched
  trip points.
- With a 12.5 kΩ bias resistor the bias took 1.8 ns to settle at ss and −40 °C. It is now 10 kΩ.

## Lane

- The behavioural delay line stuck at high codes: its comparator threshold lay beyond what the RC
  node reached in half a period. The model now has two stages with thresholds between one half and
  0.8 of the swing.
- The operating point of the lane did not converge at full supply, because every latch is bistable.
  The lane deck now ramps its supplies from zero and reads nothing during the first 4 ns.
- The 50 %-ones search on a slicer's own 16 bits of the calibration run gave a reference of code 6,
  because 16 bits of PRBS7 are not balanced. It now uses the pad samples of every UI at that
  slicer's phase.
- The eye centre came out at the start of a flat top, where the correlation first peaks, so the eye
  width of a clean test waveform read 0.6 UI. The measurement now recentres on the opening until it
  stops moving.
- DAC settling from the supply ramp took longer than the first 3 ns window, so the slicer's offset
  ramp read a moving reference. The stand-in benches now wait 5 ns before they measure.

## Driver

- Per-leg NMOS followers with plain 50 % phases dipped 30 mV at every hand-off, as DR-09 predicted.
- Skewed phase buffers with NMOS stacks put two legs in parallel and gave 20 to 60 mV bumps. The
  best skew was narrow and left 9 to 14 mV of sag at tt. A shared follower fed through NMOS stacks
  could not hold its drain above about 0.37 V, left saturation and sagged 23 mV at ss. The pull-up
  enables are now PMOS stacks into one shared NMOS follower, whose hand-off is make-before-break.
- Phase-gated pull-down devices next to the pad coupled phase edges into a run of ones. The data
  device now sits next to the output.
- Falling phase edges pulled the pull-down stack's inner nodes below ground, so an slvt data device
  leaked. It is now rvt.
- A follower alone spread 30 to 77 Ω over corners. A series resistor scaled by rscale now sets most
  of the impedance, with the follower in weak inversion.
- Separate pull-up and pull-down resistors dumped the follower's drain charge into the pad and gave
  32 ps of crossing error at ss. The pull-down now pulls the follower's source behind the shared
  resistor.
- Phase buffers of 160 and 150 fins let the leg window slide past the data at ss. They are now 250
  and 235 fins.

## Driver bias

- Comparing the replica at 170 mV with slvt PMOS at 125 °C gave too little gain at ss. The amplifier
  now compares the replica's follower source, 1.71 times VOH, with a matching divider.
- With its decap to ground, vgu started from zero and the 40 µA pull-up took tens of ns to charge
  it. Most of the decap now goes to vdd, so vgu lands high after the supply ramp and the strong
  pull-down corrects it.
- At ff and −40 °C with slow passives, the output device undershot vgu by 3.6 % and took until 2.1 ns
  to recover. A small diode clamp on the first stage fixed it (0.6 ns).
- With an undegenerated mirror the VOH spread from mismatch was 5.9 mV sigma. 500 Ω of degeneration
  brought it to 4.9 mV.
- At ff and −40 °C the lane's operating point failed even with every supply at zero, so the whole
  run aborted at its first time point. The lane's transient now skips the operating point (uic) and
  starts from zero with the supplies.

## Deserializer

- The operating point did not converge, because stack nodes between two off devices float, worst
  when cold. The bench sets a 1 GΩ shunt on every node, which also lets it start the divider in each
  state.
- At ff and −40 °C, steps of 4 ps or more aborted on lightly loaded inverter outputs. Damping, gear,
  KLU and gmin did not help, so the step is held to 2 ps.
- The word clock's duty cycle was 4 to 7 ps short, because the divider's output falls later than it
  rises. Its output inverter is now skewed (P 6, N 2).
- The capture margin read one ramp step high against a constant-delay check. Margins are now
  reported one step short of the last passing bit.

## Deskew line

- The operating point of the inverter chain needed gmin stepping and hung at ff. The bench starts
  from zero (uic).
- With an 8-node line, pulses shrank at ss and the highest codes until nodes stopped reaching the
  rail. The line now has 16 nodes.
- Enable lines driven by unsized stacked gates had not settled when the delay was read, giving steps
  of −3.7 ps. The stacks were widened.
- The enable lines bounced by an amount that depended on which gate held them, so steps depended on
  the code. Decaps on the enables fixed it.
- With the thermometer and LSB cells apart, an edge in flight saw the old code upstream and the new
  one downstream, and a one-step change cut a phase to 110 ps. The LSBs now sit inside the segment
  that is filling.
- At carries, enable-gate inputs moved in opposite directions and glitched. Skewed level copies,
  LSB buffer delays and weak pull-ups reduced it. A one-step change still cuts a phase by up to 1.2
  steps at ss and ff (DR-06).
- The bench aborted with "timestep too small" on the pins driven through 50 Ω. It now sets vntol to
  1e-4 and a 3 ps maximum step.

- At the crossing of the slow process with resistors and capacitors at their low ends, the
  mid-scale change from code 32 to 31 cut a clock phase by 3.14 ps while the line's largest step was
  3.01 ps (3.00 against 3.03 ps at a 1 ps time step). The x cell of segment 2 took its enable from
  the thermometer line t2x, which switches in about 35 ps against about 200 ps for an LSB enable.
  Its kick through the varactor held a falling edge at n8 back by 0.5 ps on top of the full step.
  A deck with ten copies of the line, each changing code at its own phase of the clock, found the
  same at every hand-over: 16 to 15, 32 to 31 and 48 to 47 cut 1.11 to 1.32 times their own step,
  against about 0.8 for LSB changes. Each x cell now has its own enable line (e1x to e3x) with the
  decap, driven from its segment's o copy by a stacked gate sized like an LSB enable's, and a 3 fF
  decap keeps t1x to t3x, and so the level copies, as fast as before. In the ten-phase deck the
  hand-overs now cut 0.72 to 0.89 times their step at ss with low passives and 0.73 to 0.80 at ss
  and at ss cold (32 to 31 and 48 to 47). At ff they cut up to 1.24 times their own step (2.51 ps
  at 48 to 47), as LSB changes do there (1.09), which stays below the largest step of 2.59 ps. The `delay` bench at the crossing
  gives a cut of 2.41 ps against 3.00 ps, and at tt, ss and ff 2.18, 2.17 and 2.12 ps (`delay`
  bench at tt, ss and ff on commit 43cb53e, `python -m caylo.crossings --only delay` on e881c61). The
  `delay_walk` bench on 251b1cc still counts no word-clock slip at ss and ff.
- Weakening the driver of t2x (nfin 4 to 1) made the cut worse, 3.89 ps against a step of 2.59 ps
  in the ten-phase deck at ss with low passives. The a copy then fell after the LSB lines rose, so
  segment 3 switched on for a moment. The level copies must keep their timing.
- A 12 fF decap on t2x in place of 3 fF left the cut at 3.33 ps against 2.58 ps in the same deck.
- The x cells on their own lines, each driven by a one-fin inverter from the o copy, still cut 0.97
  to 1.03 times the step (2.48 and 2.62 ps against 2.55 ps, with and without the decap kept on
  t2x). One edge lost 0.4 ps more at n5 and n6 while segment 2's enables passed from t2o to the LSB
  lines. The stacked gate ramps the x line more slowly and loads t2o a little more, and brought the
  cut to 0.81 times the step.

## Block characterisation

- The whole receive clock path started from a supply ramp had not settled by 2.7 ns at ss. The deck
  now starts at full supply with vgu and the clock amplifier's bias near their settled values, and
  fails when a clock edge still drifts by more than 0.25 ps a period.
- Stepping the delay code inside one line during a run put the table 1.4 ps off a line held at each
  code. The table now has one line for each code.
- Maximum steps above 3 ps stopped the delay table with "timestep too small".
- The stand-in search measured the slicer's offset against the reference as it moved while clocked,
  which hid about 3.3 mV of DAC kickback at tt. The offset is now measured against the DAC's
  operating point, so the kickback is part of it.
- Launching the data edge of the whole-path deck one period earlier (serial bit 24 instead of 28)
  left a clock at ss moving 0.37 ps a period, above the 0.25 ps limit (ss, d439d7e). Starting vgu
  at its operating point (464.2 mV at ss, against 467.2 mV from the transmitter deck) lowered the
  worst drift of the full-length deck only from 0.197 to 0.185 ps (ss, d439d7e). In that deck the
  bias of the Q clock amplifier still moved about 5 mV between the second and the seventh period.
  The launch stays at bit 28.
- Table decks started from an operating point at full supply, with the first edge at 30 ps instead
  of 250 ps, took 29 % fewer time points but moved the out delay by up to −2.6 ps at code 0 against
  the table from the supply ramp (ss, 8a19e8a). The same eight lines with the ramp and 500 ps to
  settle agree with the operating point start within 0.03 ps, so at ss the low codes are still
  settling when the edge arrives. The table keeps the ramp start. The operating point of eight
  lines also needs `gminsteps=0`, since gmin stepping took 44 s of a 58 s deck.

## Link model

- Jitter moved each sample along the local slope of the pad voltage only, which undercounted errors
  at the early edge of the eye by up to 2.4 times against a bit-by-bit count. The curvature is now
  taken as well, and a test compares the two near both edges.

## Training logic and its bench

- A lane whose receive clock was stopped and restarted received words thousands of words old from
  the model. The bench now pauses a lane's transmit stream into the model while its clock is
  stopped.
- The slicer and word checkers were loops inside functions, and Icarus spent half of the logic
  bench's CPU on them. They are now written out, which halved the bench's run time.
- With the I and Q codes exactly half a UI apart, the Q search can tie between two openings and take
  the wrong one. Word lock then fails its whole-word check and flags the lane, so the lane is never
  trained wrong (DR-02).
- The PRBS step of the transmitter and of the word checker still made its 32 bits one at a time in
  a loop. A plain Icarus run of 16 idle lanes for 4 µs spent about 70 % of its 13.6 CPU s there. The
  step is now written out in slices of at most six bits inside the function (4.3 CPU s). Chained
  continuous assignments of the same slices (5.4 CPU s) and one masked XOR reduction for each bit
  (9.0 CPU s) were slower.
- cocotb had pytest rewrite the asserts of every module imported after start-up. With bytecode
  writing off, that recompiled numpy, scipy and scikit-rf in every simulation, about 2 CPU s a job.
  The co-simulation now turns the rewriting off.
- The model's receive spent more time in small numpy calls than in its matrix product. The harness
  now reads the four words of a bank in one call, which draws the same random numbers in the same
  order, and lanes of one skew and divider state share their sampling plans.
- With these three changes every job of the logic bench kept its record. The bench (`signoff sim
  signoff/caylo.toml logic`) took 359 CPU s on b887850 and 158 on b572bc6. The 16-lane training at
  tt on `tests/cases/figures_tt.json` with link and training seed 1 took 88 and 49 CPU s, with the
  same codes, status and training time of 12.77 µs.

## Lane bench

- The bench ran four ngspice processes at once for the delay table while the sign-off command had
  given it one core, so a CI run held 16 processes on 8 cores. Every command bench now runs one
  simulation at a time.
- The lane bench took 40 minutes on a machine 1.85 times slower than ours and timed out. The
  calibration run of the whole lane is gone; the receive clock path is characterised in a shorter
  deck without the serializer, and the lane deck runs once.
- A start-up of 2 ns from the bias point was stopped before it finished, because it cannot give
  144 bits. A word read at time T holds bits that reached the pad about 1.8 ns earlier, and the
  first bit reaches the pad at 0.74 ns, so 3 ns is the least start-up. The supply ramp keeps every
  figure at 3 ns (lane deck on fixed codes at tt, ss and ff, commit 61535ce), so the deck stays on it.

## Eye bench

- With plain PRBS7 in both windows, the quiet window put the same patterns on other driver legs than
  the switching window. Leg-to-leg differences of about 2 mV then read as crosstalk (4.1 mV at ss,
  −2.0 mV at ff). The victim stream now repeats itself one window and guard later, so both windows
  carry the same bits on the same legs and word slots.
- The deserializer on the slicer outputs doubled the deck's CPU. Each slicer output is loaded with
  the deserializer's input capacitance instead, measured at the corner in a short run.
- Crosstalk can open the eye slightly at a corner (−2.0 mV of loss at ff), and the sign-off command
  rejects a negative figure against a lone maximum as a missing unit prefix. The bench lists the
  loss under `as_printed`.
- With an .ic on the bias and DAC nodes alone, the supplies started at zero and their step lifted
  vgu by 328 mV. The eye read 70.0 mV against 79.3 mV (eye, ss, b887850 with the change), so the
  supplies have an .ic too.
- A start-up of 1 ns from the bias point kept every figure within 0.01 mV at ss, but then the four
  history bits that the repeat check needs begin at the first bit sent, and a pad latency 2 UI off
  the assumed one no longer fails. The start-up stays at 2 ns.
- KLU did not pay in the eye deck: −5 % and +2.5 % at ss in two pairs of runs, +0.6 % and −5.5 % at
  ss with doubled wire loads. The deck stays on the default solver.

## Slicer bench

- One operating point of all 1344 seeded DAC copies ran for more than 10 minutes, because every
  operating point of these models falls back to gmin stepping. The DACs now run in decks of 16
  copies a seed, each started from the nominal DAC's node voltages with `.nodeset`, in 14 s.
- Search decks with a maximum step of 5 or 10 ps stopped with "timestep too small" at start-up. They
  run at 2 ps.

## Driver and bias benches

- The driver bench loaded the pad with a fixed 50 Ω and 150 fF, and the bias bench its pads with a
  fixed 150 fF, while the lane's termination and pads spread with `rscale` and `cscale`. The loads
  now spread as in the lane, and the driver's impedance is computed against the load's actual value.

## Deserializer on a stepping line

- The deserializer added to the deskew line's whole 64-code sweep cost 760 to 880 CPU s a corner,
  and moved the line's table by 0.8 ps through the extra clock load. The line's own bench stays as
  it was, and a separate short deck walks the code through the mid-scale hand-over with the
  deserializer on the line (DR-06).

## Planted faults

- A first circuit fault for the model bench tapped the deskew line's inverted output one stage
  early. The clock then no longer swung rail to rail in the characterisation, which stopped with an
  error instead of carrying the fault into the model, and a bench that stops is no catch. The fault
  is now a slipped decimal point in the DAC's output divider, which the characterisation measures
  and the training flags at every corner.
- A first circuit fault for the slicer bench, a 30 kΩ series resistor of the DAC's ladder entered
  as 300 kΩ, left gaps of 14 mV in the DAC but moved the worst residual offset only to 8.7, 8.2 and
  7.1 mV at tt, ss and ff, too close to the 8 mV limit to be a sure catch. The second circuit fault
  is the transmit driver taking its phases in the reverse rotation, which closes the eye at ss.

## Slice logic timing

The placed slice missed 1 GHz at the slow corner (0.63 V, 100 °C, slow NLDM libraries) before any
timing repair. We found four causes, and the RTL now closes before placement.

- The training sequencer computed the reference centre in one clk_1g cycle: edge widths, their sum,
  a multiply by 43, the half opening, the centre and the state decision, about 60 cells (−2476 ps).
  The eye-centre search and the delay sweep (estimate, distance to the I code) were nearly as long.
  These cones are now registered pipelines, six stages for the centre and four for the sweep,
  that refill from the sequencer's own registers while it waits for them in S_CENTRE and in a new
  S_DECIDE state. A measurement takes 5 to 7 cycles more.
- The window results of the receive engine went straight from the rx_clk domain into that logic
  and missed the one-period crossing bound by 1211 ps. The receive port now captures them on clk_1g
  at the handshake, as it already did for the error counters.
- The whole-word check compared 32 bits, counted the errors and decided the lock in one rx_clk
  cycle (−530 ps). The expected word is now registered ahead, the byte counts are registered with
  the word, and their sum and the lock decision follow a cycle later, still ahead of the next word.
  The error and word counters follow CHECK and the snapshot one cycle late as well, so they count
  exactly the words they counted before. A word request runs one cycle longer for the same reason.
- The clk_1g reset synchroniser of the slice reached every lane through 15 buffers (recovery
  −784 ps). Each lane now releases its own clk_1g and clk_500 resets from the raw reset, and the
  slice's synchronisers serve only the slice's own flops and the register block.

Icarus miscounts `$countones` of a part-select indexed by a loop variable, which the first
pipelined word check ran into. Each byte count is now a separate elaborated instance.

Worst setup slack at the slow corner (ps), synthesis netlist without wires:

| Path group | Lane before | Lane after | Slice before | Slice after |
|---|---|---|---|---|
| clk_1g | −1941 | +271 | −1909 | +198 |
| clk_500 | +530 | +444 | +498 | +495 |
| rx_clk (worst lane) | −492 | +217 | −411 | +158 |
| rx_clk and clk_1g crossings | −649 | +602 | −784 | +536 |

The slice netlist varies by about 40 ps from one synthesis to the next, and its worst rx_clk path
is the lock decision of one lane. After placement without repair, with estimated wire parasitics,
the lane keeps +76 ps on clk_1g, +52 ps on rx_clk and +480 ps of recovery on its local reset nets,
so the flow's timing repair still has work to do on the sequencer's state decode and the counters.

## Slice logic through the flow

The first run put the whole slice through the stock flow flat, with the RTL of the earlier
sign-off (commit bb0415e). Synthesis at the slow corner gave 115,800 cells, 15,300 of them
flip-flops, and the flow added a tie cell for every flip-flop's unused asynchronous set. Placement
took about 2,500 CPU s. Global routing then spent 40 minutes on two threads in the router's pin
access alone and had covered 40,000 of its instance groups, at about 75 CPU ms a group, so pin
access for the slice would have cost over 2.5 CPU hours before any wire was drawn. The run was
stopped there, and its placement gave the slack figures of the timing note above.

The slice now goes through the flow in two levels. One lane is hardened once as a macro, which
needed the lanes to be one module: the per-lane PRBS seeds came in as a parameter, so each lane
was a module of its own. The seed is now an input, and the pattern registers hold the state XOR
the seed, so they still reset to a constant. An Icarus comparison of 16 lanes over 800 words of
PRBS7 and PRBS31 found the new transmitter equal to the old one word for word. The detailed router
now takes the pin access that global routing made, which saves a second pass of about 8 CPU
minutes on the lane. Even so the lane macro's first routing pass alone took about 17 CPU
minutes, so the flow stays a make target with its record (`doc/flow.md`) and does not run in CI.

The slice level failed twice before it was placed. The macro placement script read the lane index
from an instance name that carries escaped brackets, and the lane's power straps were on M6, where
the slice's grid could not reach them. The lane now has its own grid with straps and pins on M5
and routes no signal above M5. A first slice run on an early abstract then stopped in global
routing with no access point on any lane pin: the lanes sat off the slice's track grid. Each lane's
origin is now placed on a 0.576 um grid, a common multiple of the pitches of M3 to M7, and no lane
is mirrored.

The slice level of the run on commit f4b1883 was placed but did not close. Timed after placement
with estimated wires at the slow library, the register block missed setup by 1311 ps on the read
path (reg_addr through the read multiplexer of all 16 lanes' status, code, error and word
registers to reg_rdata) and by about 660 ps on the margin-scan map's write path from the selected
lane. Both cross the whole 480 um row of lanes, where the wire and its repeaters alone take most of
a 1 ns cycle at 0.63 V. The flow's timing repair after the clock tree worked on these endpoints
for over ten minutes without gain and the run was stopped. A one-cycle register read over a slice
of this width cannot close at 1 GHz on the slow library: the read needs a pipeline stage near each
lane and a read latency of two or three cycles, which changes the register protocol, the logic
bench and the model's register access.

The third slice run (commit 0bf9259, record `doc/flow.md`) had the read pipelined to three cycles,
with the request registered at the port, one 32-bit stage per lane and the final select into
reg_rdata, and the scan map's write registered once after the lane select. Timed after the clock
tree with estimated wires at the slow library, the final read stage now meets setup by 342 ps and
the map write by 260 ps. The slice still missed by 400 ps, and the run stopped before routing.

- The slice's clk_1g tree spans the two rows of lanes and reaches its registers 670 to 885 ps after
  the port. With the register port timed from the ideal clock, the flow's hold repair at the fast
  library put about fifty buffers on each reg_addr path and setup then failed by 677 ps. The port
  times now count from the clock at lane 0's clock pin, and the codes to the DAC and deskew line,
  which no clock samples, get one period from their register's edge.
- The per-lane read stage misses by 400 ps. A lane's status leaves the macro up to 450 ps after its
  clock pin, since the lane's constraints give its outputs 60 % of the period, and the wire to the
  register block and the field select take the rest.
- A lane's scan_start input misses by 397 ps for the same reason on the input side.
- clk_500 has its own tree, which reaches the lanes about 300 ps before clk_1g does, so the pattern
  setting written on clk_1g misses the lanes' clk_500 registers by 169 ps. The lane macro's own
  crossings between the two clocks are timed with both clocks ideal at its pins, so this skew is
  not seen inside the macro at all.
- The slice-level reset of the register block, a buffer chain to about 1,600 flip-flops, misses
  recovery by 182 ps.

Closing the slice needs the lane's ports registered at its edge with budgets near a quarter of
the period, clk_500 balanced against clk_1g at every lane (or made inside the slice from clk_1g),
and a reset tree built for the register block. That is a new lane macro and a new slice run, which
were not done.

The attempts on the slice level's setup slack (`flow_setup_slack`), all at the slow library:

| Attempt | Commit | What changed | Worst setup slack | Stage |
|---|---|---|---|---|
| 1 | bb0415e | flat slice | −2476 ps | placed, no repair; stopped in the router's pin access |
| 2 | f4b1883 | RTL pipelined (slice logic timing), lane hardened as a macro | −1311 ps | placed, repair stopped |
| 3 | 0bf9259 | register read pipelined, ports timed from a lane's clock pin | −400 ps | after the clock tree |

## Flow inside the sign-off run

The flow rows need the flow as a bench of the sign-off run, which hands every bench one core, and
the whole CI run must stay within 3 CPU hours. We tried twice to make the lane macro cheap enough.

- One thread instead of four (commit 25feae7, `python -m caylo.flow run --threads 1 --lane-only`):
  3,260 CPU s and 55 minutes, with the same slack and no violations. The detailed router's first
  two passes alone took 864 and 965 CPU s and its pin access in global routing 456 CPU s, so the
  four-thread figure of 3,884 CPU s was not mostly thread overhead.
- Core utilisation 35 % instead of 50 % (same commit, one thread): the router's first pass took
  887 CPU s with 1,544 violations against 864 CPU s with 1,735, and the placed setup slack fell
  from −17 to −50 ps on the longer output wires. The run was stopped there.

CI without the flow took 9,218 CPU s on a clean clone of commit 25feae7 and 8,409 CPU s on one of
commit 82e3640 (`.ci/run`, whose CPU line counts every child process). The lane macro alone would
take the later run to about 11,700 CPU s, before the planted layout fault's run (about 210 CPU s,
since it now stops after the clock tree). The flow therefore stays a make target with its
record, and `flow_bench` and `fault_layout` stay in `signoff/pending`.

The budget has since been restated from these figures (DR-27): the whole CI run, flow included,
within 4 CPU hours, with 8,000 CPU s for the simulation benches and their faults and 5,000 CPU s
for the flow bench and its fault. The simulation benches were made cheaper to fit it, with no
result shared between them (README, CI run time).

## Lane macro run time

The lane macro sets the flow's run time. On commit 83f2517 it took 1,969 CPU s in the flow's own
steps on four threads (`python -m caylo.flow run --threads 4 --lane-only`), or 2,025 CPU s with
the constraint check and the corner reports. The 3,260 CPU s of commit 25feae7 came from another
machine and cannot be compared with it, because machines of one kind have differed by nearly a
factor of two on the same deck.

| Step | CPU (s) | Wall (s) |
|---|---|---|
| Synthesis | 22 | 22 |
| Floorplan | 23 | 22 |
| Placement | 58 | 42 |
| Clock tree | 21 | 16 |
| Global routing | 239 | 67 |
| Detailed routing | 1,542 | 441 |
| Fill, final report and abstract | 64 | 54 |

Pin access takes 221 CPU s of global routing, about one second for each of its 206 unique
instances. The detailed router's first three passes rip up and reroute every net in workers of
7 by 7 gcells, however few violations are left, and took 531, 559 and 245 CPU s. The three
repair passes after them took 176 CPU s. Global routing had put 91 % of its wire demand on M2 and
M3, with M4 at 4 % and M5 at 2 % of their capacity, and 1,251 of the 1,794 violations after the
first pass were on M2 (end-of-line keep-out, rechecks and shorts).

Only global and detailed routing make use of the threads (3.6 and 3.5 CPU seconds a wall second),
placement 1.4 and the other steps about one. Four threads cost no extra CPU. The first routing
pass on the global route of 83f2517 took 461 CPU s in 2.0 minutes on four threads and 527 CPU s
in 8.8 minutes on one.

### Trials

Every trial is a lane-only run on four threads in its own work folder. CPU is in seconds, from
the steps' logs. Slack is the worst over the lane's paths after extraction. A trial that was
clearly no better was stopped after the first routing pass, whose CPU and violations are given.

| Trial | Commit | Change | Synth | Floorplan | Place | CTS | GRT | DRT | Final and abstract | Total | Setup slow / fast (ps) | Hold slow / fast (ps) | Violations |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 83f2517 | none | 22 | 23 | 58 | 21 | 239 | 1,542 | 64 | 1,969 | 4.7 / 299.2 | 45.8 / 10.0 | 0 |
| 2 | 1b024f6 | signals up to M7 | 22 | 20 | 49 | 20 | 228 | first pass 542 | | stopped | | | 1,706 after the first pass |
| 3 | d893531 | utilisation 40 %, density 0.50 | 20 | 24 | 62 | 21 | 213 | first pass 541 | | stopped | | | 1,798 after the first pass |
| 4 | 8fa663f | M2 adjustment 0.70 | 22 | 23 | 59 | 23 | 246 | 1,284 | 76 | 1,733 | 7.1 / 298.6 | 45.5 / 9.7 | 0 |
| 5 | 93f9860 | M2 0.85, M3 0.50 | 23 | 20 | 48 | 18 | 235 | 1,022 | 60 | 1,426 | 12.4 / 297.8 | 44.9 / 9.9 | 0 |
| 6 | f905643 | as trial 5, kept | 18 | 19 | 58 | 24 | 267 | 973 | 57 | 1,417 | 12.4 / 297.8 | 44.9 / 9.9 | 0 |

The router's passes took 531, 559, 245, 47, 3 and 126 CPU s in trial 1, 420, 538, 152, 21, 0 and
117 in trial 4, 413, 508, 64 and 10 in trial 5 and 376, 482, 79 and 10 in trial 6. Trials 5 and 6
gave the same layout and slack. Their CPU differs by the load of other jobs on the machine,
which moved pin access alone from 218 to 251 CPU s.

- With M6 and M7 open to signals, global routing used 0.09 % of M6 and none of M7, and the first
  pass cost as much as before. The grid and the pins therefore stay on M5 and the slice needs no
  change. Moving the lane's signals above M5 would need its straps and pins on M7 and a slice grid
  that drops its M6 straps over the lanes.
- At 40 % utilisation and a density of 0.50 the first pass left as many violations at the same
  cost. They sit at the cells' pins, not where cells are crowded, which also explains the earlier
  trial at 35 %. The placed setup slack fell from −23.0 to −50.8 ps on the longer wires.
- The layer adjustment in `flow/lane/fastroute.tcl` is kept. M2 demand in global routing fell from
  21,839 to 6,046 and M4 rose from 3,102 to 17,961, at 1 % more wire. The first two passes left 50
  violations instead of 140, the third pass cost 64 CPU s instead of 245 and one repair pass of
  10 CPU s finished the routing.
- After the first two passes of trial 1, DFFASRHQNx1 lay under 32 of the 140 violations (23 %)
  and takes 27 % of the cell area, so it draws no more than its share. The asynchronous flop's M2
  obstructions cover nearly every M2 track across its 1.4 um, and each of the 962 flops has its
  own tie cell on SETN. The library has no other flop with an asynchronous reset, so no list of
  cells to avoid can replace it. A synchronous reset would need the RTL.

Three side measurements ran on trial 1's global route, each one pass with `drt::step_dr` after
`detailed_route -single_step_dr`. None was kept.

| Change | First pass CPU (s) | Violations left |
|---|---|---|
| none | 461 | 1,794 |
| jemalloc preloaded | 458 | 1,794 |
| workers of 14 gcells | 517 | 1,156 |
| second pass in repair mode instead of a full pass | 654 (second pass) | 327, against 140 |

The lane now takes about 1,420 CPU s in the flow's steps on this machine, 28 % less than before,
and meets setup and hold at both libraries with no routing violation. Two hazards remain. M2 keeps
only 15 % of its capacity in global routing and was 71 % used there, so a denser lane RTL can
overflow it and stop global routing, in which case the M2 adjustment should be lowered towards
0.70 (trial 4). The first two full routing passes still cost about 450 CPU s each, which follows
from the netlist (10,365 cells, 962 of them asynchronous flops with a tie cell each) rather than
from any flow setting found here. The slice level was not run with the new lane.

## Slice on one clock tree

The slice was rebuilt on the plan's slice timing: only clk_1g, the serializer clock and the word
clock enter a lane, every lane input and output is a register at the macro edge, the word logic
runs on clk_1g with a word-phase enable, and the transmit word leaves through a FIFO on the
serializer clock. Each run below is `python -m caylo.flow bench` on four threads, with its CPU
from the flow's step logs.

- **Run 1** (commit 9230989). The lane routed with −29.2 ps of setup slack at the slow library and
  +8.9 ps of hold slack at the fast one, in 2,955 CPU s. Its detailed router spent about 1,080 CPU s
  in six passes over two metal-spacing violations between neighbouring pins at the macro edge
  (tx_data[10] beside tx_clk on M5, rx_data[10] beside rx_clk on M4), which it cannot move. The
  flow's repair after the clock tree worked on 5 % of the violating endpoints only. The slice missed
  setup by 290 ps after its clock tree: the scan map's lane select fanned scan_lane out to a 16:1
  multiplexer across the row (−290 ps), the slice field select −92 ps, the write decode from the
  port −60 ps and the busy guard from the lanes −53 ps. It was not routed (3,266 CPU s in all).
- **Run 2** (commit 3c747c1). Lane pins two tracks apart, repair of every violating endpoint, map
  rows ORed from the lanes (each lane holds its map outputs at zero unless it writes), a write stage
  at the port and a registered busy guard. The lane's detailed router took 1,404 CPU s with no
  stubborn passes, and after repair only the DAC code outputs missed, by 37 ps, against a port
  budget meant for clocked outputs. These are now bounded from their registers as at the slice
  (commit 59be722), and the lane was rebuilt inside the same run when that change reached the
  working tree. The slice met setup after its clock tree to within 58 ps (slice field and map field
  selects −58 ps, lane_enable decode −47 ps), but its detailed router had covered 30 % of the first
  pass after 5.5 minutes on four threads with 11 GB, which put the pass alone above 4,000 CPU s. The
  run was stopped there. The slice level then held 9,432 tap cells, 3,617 buffers (1,101 of them
  port buffers) and about 6,000 other cells, and half of the lanes' pins faced away from where
  their nets go.
- **Run 3** (commit a15749b). Writes decoded into a flag for each target at the port, slice
  registers and scan map banks read by flags, the lane's analog pins on its bottom edge and its
  register pins on its top edge, the upper row of lanes mirrored, and no port buffers at the slice
  level. The lane took 1,904 CPU s and met setup after its clock tree by 0.2 ps, and the slice met
  it by 47.6 ps. The slice's first routing pass took 2,862 CPU s (12 minutes on four threads) and
  left 3,582 violations, most of them end-of-line keep-out and shorts on M2, cut spacing on V4 and
  shorts on M5 and M6. The run was stopped, since the passes after it would have taken the flow
  far past its budget.
- **Run 4** (commit c16371a). Global routing kept most of M2 and M3 back in the lane (lane macro
  run time above) and in the slice (M2 0.90, M3 0.70). The lane fell to 1,624 CPU s, but the
  slice's first pass still took 2,752 CPU s and left 3,635 violations. Stopped in its second pass,
  at 70 % with 1,274 violations.
- **Run 5** (commit 8d71aaf; the bench in the CI runs of a71d642 and a034b28 gave setup −128.6 ps at the slow library on the one-pass route, hold +9.1 ps, 2,530 violations). Pins six tracks apart at both levels. The lane took 1,886 CPU s and
  met setup after its clock tree by 9.1 ps, the slice by 3.4 ps. The slice's first routing pass
  took 2,988 CPU s (12.8 minutes) and left 2,530 violations, fewer than before but no cheaper.
  `-droute_end_iter 1` then began a second pass, since the router counts its last pass from 0, and
  the run was stopped in it. The bench now stops the slice's router after its first pass
  (`-droute_end_iter 0`) and leaves out antenna repair, which routes again, so that the flow stays
  near its budget. The routing violations then remain, and the flow rows stand in
  `signoff/pending`.

The slice's detailed router costs about twice the lane's for a tenth of its cells at the slice
level, over a die of 514 by 164 um. A smaller die and fewer wires between the lanes and the
register block (32 bits of read data and 20 of map rows from every lane) are the next levers.

The first CI run with the flow bench (commit a71d642) ended SIGNOFF FAIL on the planted flow
fault alone. Its row `flow_setup_slack` already failed without the fault on the one-pass route
(−128.6 ps), so the sign-off run could not count the catch. The fault now stands in
`signoff/pending` until that row is met, and the next run (a034b28) ended SIGNOFF OPEN.

### Routing the slice in full

The runs below routed the slice to the end, or tried to, from working trees on commit 3869e38 with
the changes named. Each ran `python -m caylo.flow bench` on four threads, often beside another run
on the same eight cores, so their CPU seconds run a little high. Runs A and C reused the lane of
the CI run of a034b28, and run G the lane of run F. Slack is extracted at the slow and fast
libraries.

| Run | Change | Slice routing CPU (s), pass by pass | Violations after the first pass | Setup, lane / slice, slow (ps) | Hold, fast (ps) | Bench CPU (s) |
|---|---|---|---|---|---|---|
| A | slice straps sparse (M5 every 10.8 µm, M6 every 8.64 µm), full routing | 2,268, 2,989, 200, 51, … | 842, then 0 | +6.9 / −74.8 | +9.1 | slice 6,226 |
| B | lane straps every 10.8 µm instead of 5.4 µm, lane alone | lane 1,223 in all | 0 | +7.8 / | +9.0 | lane 1,709 (1,804 before) |
| C | A, map rows read by flags, rows only in the middle channel | 2,587, 3,806, 698, 178, 22, 1,555 | 1,180, then 0 | stopped in the report | | |
| D | A and B, map rows read by flags, one routing pass | 2,858 | 2,101 left | +7.8 / −128.5 | +9.0 | 5,639 |
| E | read and map chains of four lanes passing to the right, lane port buffers kept | not routed | | −24.9 / −199 after the tree | | 2,375 |
| F | chains towards the middle of each row, no lane port buffers, scan starts registered per lane | 1,725, 2,273, 186, 105, 2, 87 | 884, then 0 | −15.4 / +94.8 | +8.8 | 6,388 |
| G | F's lane; 3 µm around each lane and a 24 µm channel | 1,648, 1,889, 160, 68, 4, 2, 113 | 698, then 0 | −15.4 / +125.5 | +0.4 | slice 4,263 |
| H | G, with the lane's repair aiming 40 ps above zero, lane and slice | 1,614, 1,832, 169, 72, 4, 233 | 741, then 0 | +28.3 / +143.9 | +4.4 | 5,664 (lane 1,277) |

The routing passes cost about 10 CPU s per millimetre of the slice's wire, close to the lane's
rate, so the wire itself was the lever. In run A the wires between the lanes and the register
block made up about 120 of the slice's 211 mm: 32 bits of read data and 20 of map rows from each
lane to the middle of the row, most of them with repeaters. Sparse straps (A) halved the
violations left by the first pass, since the stock grid dropped a via stack from M2 to M5 across
the channel's M3 and M4 tracks every 1.08 µm. Rows only in the channel (C) crowded the register
block into 26 µm and cost more than it saved. On the one-pass route (D) a scan start decoded from
the scan lane at the slice level drove lane 15 through an unbuffered AND gate and missed by
128.5 ps, so each lane's scan start is now a register of its own.

Each lane now ORs its read field and map row, zero unless it was read or writes a row, into a
chain that enters on one side edge and leaves on the other on matching M4 tracks. The lanes of the
right half of each row are mirrored about y, so both chains of a row end beside the register
block, and their origins move by (2 offset − size) modulo the pitch to keep every pin on the
slice's tracks. Chains of four running the same way (E) put lane 12's field through three lanes
and 250 µm back to the register block, 1,181 ps after the clock, with a port buffer on each side of
every OR. Without port buffers and with the chains meeting in the middle (F), the slice's global
route fell from 235 mm to 130 mm and the slice met setup by 94.8 ps, but its routing still cost
4,380 CPU s. The lane then missed by 15.4 ps on training's fine trim, which had 12.3 ps after the
tree, so the lane's repair now aims 40 ps above zero. A tighter floorplan (G) saved 11 % of the
slice's routing. Its slice hold slack fell to 0.4 ps on a lane's scan start, whose pin asks for
97 ps of hold now that it has no buffer, so the slice's repair now aims 30 ps above zero for hold.
Run H met all three flow rows on the routed slice, and took 29 minutes on four threads. The
slice's two full routing passes, about 3,450 CPU s, still keep the bench above its budget. The CI
run of commit ccd21c0, which adds the slice's hold margin to run H, met the rows with +28.3 ps of
setup and +10.0 ps of hold (slice hold +26.1 ps) and no violation, in 5,537 CPU s and 30 minutes.

## Data path and alignment

The data path was first built with `rx_valid` and each lane's release gated by the receiving
slice's own DATA bit, `rx_word` held for both cycles of a word, and the slice's give-up reaching a
lane two register stages after it was decided. The logic bench's data cases on two slices found
four faults on that RTL (commit e48bfad), each fixed in commit 902aae2:

- **Far words lost.** The host sequence for two slices sets DATA on a slice only after its own
  receivers are aligned, so the far slice's first words arrived while the receiving slice still
  held DATA low: 145 words a lane were lost in `data_two_slices` and 353 in
  `data_skews_phases_slips`. The release now follows DATA in a loopback and FAR between two slices.
- **`rx_word` held.** `rx_word` kept its word in the cycle after `rx_valid`. It is now zero in every
  cycle without `rx_valid`.
- **Beyond reach unflagged.** A lane 5.25 words late read its alignment word between the slice's
  decision to give up and the failure's arrival at the lane, so it counted as seen and ALIGN read
  failed with ALIGN_FLAGS at zero. Each lane now keeps three cycles of its seen flag and judges the
  failure against what the slice saw.
- **Crossed lanes blamed others.** A lane naming another data lane made the slice give up at once,
  and every lane not yet seen read missing as well. That failure no longer reaches the lanes.

The first cut also took one cycle more from `tx_word` to `rx_word`: 13 to 17 cycles on a wire
loopback, against 12 to 16 with the FIFO written from the gearbox's mux and read straight into
`rx_word` (commit e48bfad).

With the planted DAC fault no lane trains, and the model bench first crashed in the analog path's
delay, which needs a trained I code. The sign-off run counts a crash as no catch, so the bench now
notes the missing delay and goes on, and its rows fail on their values. The two-slice run then
waited out its 100 µs training limit and a carry of 4,096 words for alignment words that never
came, 650 CPU s at tt. Each host now gives up 2 µs after both sides have armed and sent, and the
carry stops when no end delivers anything, which brought the fault's bench back to 199 CPU s at tt.

## Word port in the flow

The data port gives every lane a 32-bit word in each direction on clk_1g. The lane gains tx_word
and rx_word and nine one-bit pins (word_phase, data, far, align_send, align_arm, align_go and
align_fail in, align_seen and align_flag out), each a register at the macro edge, and the slice
gains tx_word, rx_word, tx_ready and rx_valid.

- **Lane pins.** The data pins join the analog pins on the lane's bottom edge, which the slice
  turns towards the die edge in both rows. That edge now holds 143 pins, which the pin placer packed
  six tracks apart from 1.0 to 43.9 µm along the 58.1 µm edge of run 2.
- **Slice pins.** `flow/pins.tcl` holds each lane's 64 word ports to the die edge over that lane's
  span, the bottom edge for lanes 0 to 7 and the top edge for lanes 8 to 15. Every word port landed
  on the M5 track of its lane pin, 8.6 µm away. tx_ready and rx_valid leave the register block
  through the 3.5 µm gap between lanes 3 and 4 to the bottom edge, the shortest way from the channel
  to a die edge and halfway along both rows of words.
- **Constraints.** The slice's word ports and their handshake get the register port's budget, 200 ps
  from the mean clk_1g arrival at the register block. Inside the lane the data pins get 60 % of the
  period outside, as the other control pins do, and the receive FIFO's crossing from the word clock
  to clk_1g falls under the lane's existing crossing bound, which the planted fault breaks.

Each run below is `python -m caylo.flow bench` on four threads in its own folder under
`build/flow`, with the CPU of the whole bench. Run 1 used a stand-in for the data path of about the
right size (an input register, an eight-word receive FIFO and an output register), and was stopped
in the lane's detailed routing when the data path itself was merged.

| Run | Commit | Change | Folder | Lane cells / core (µm²) | Lane CPU (s) | Slice global route (mm) | Slice routing CPU (s), pass by pass | Violations after the first pass | Bench CPU (s) | Wall (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 95536d8 | stand-in data path, pins and constraints | `stub1/flow` | 11,111 synthesised | stopped in routing | | | | 402 in the steps before the router | 7 |
| 2 | 099f269 | data path merged | `real1/flow` | 12,282 / 3,133 | 1,906 | 152 | 2,282, 2,885, 303, 77 | 2,237, then 0 | 8,113 | 42.5 |
| 3 | 671587f | slice repair after the tree estimates clock wires on M4 | `real2/flow` | 12,282 / 3,133 | 1,823 | 149 | 2,402, 2,605, 326, 107 | 2,384, then 0 | 7,846 | 40.0 |
| 4 | 06b476f | lane core at 60 % utilisation, slice router's report after every pass | `real3/flow` | 12,234 / 2,612 | 1,701 | 143 | 2,077, 2,205, 278, 87 | 2,281, then 0 | 6,878 | 34.8 |

| Run | Setup slow, lane / slice (ps) | Setup fast, lane / slice (ps) | Hold slow, lane / slice (ps) | Hold fast, lane / slice (ps) | Violations | Cells, lanes included | Cell area (µm²) | Core area (µm²) |
|---|---|---|---|---|---|---|---|---|
| 1 | +42.0 placed, lane | | | | | | | |
| 2 | +40.7 / +118.1 | +106.3 / +377.4 | +23.2 / +30.0 | +8.8 / +20.3 | 0 | 204,807 | 28,591 | 73,144 |
| 3 | +40.7 / +148.1 | +106.3 / +396.5 | +23.2 / +30.0 | +8.8 / +15.9 | 0 | 204,015 | 28,533 | 73,144 |
| 4 | +45.2 / +138.8 | +115.5 / +366.6 | +28.6 / +34.5 | +9.2 / +9.0 | 0 | 203,205 | 28,332 | 62,939 |

The planted fault, run on commit 099f269 in `build/flow/fault`, stopped the lane after its clock
tree with −360.6 ps of setup slack in 170 CPU s and 2.2 minutes, so run 2 and its fault took
8,283 CPU s against the 5,000 of DR-27.

- The lane grew by 18 % in cells and 20 % in core area, mostly the eight-word receive FIFO, and is
  now 58.1 µm square instead of 51.1. Its detailed router's passes took 499, 663, 142 and 59 CPU s,
  against 376, 482, 79 and 10 in the last trial of the lane's run time.
- The slice's die grew to 507 by 157 µm, its global route from 130 to 152 mm and its cells from
  7,160 to 8,295. The first routing pass left 2,237 violations, 904 of them cut spacing on V4,
  against 741 in run H of routing the slice in full, and the second pass cost more than the first.
  The slice's router peaked at 9.3 GB and spent 818 s in the system, and other workers'
  simulations loaded the machine (load average about 7 on 8 cores), so its CPU runs high.
- Hold repair after the clock tree put 1,574 buffers into the slice, and 442 of the 512 tx_word
  ports drove one. With wires estimated after the tree at the fast library, lane 0's clock pin
  trailed the register that the port budgets count from by 40 ps (368 against 329 ps), which with
  the lane pin's 104 ps of hold and the 30 ps margin asked for a buffer. Extracted after routing it
  led by 43 ps (192 against 235 ps), and tx_word[0] met hold by 141 ps through its two buffers. The
  platform estimates clock wires at 2.5 times the resistance of M4, while the routed tree runs
  mostly on M4 (1.7 of its 3.6 mm). The buffers sit at the core edge between the die edge and the
  lanes, where their via stacks share the strip with the word and analog wires: 3,261 of the
  slice's 8,824 V4 cuts after routing lie in the two strips.

Run 3 estimates clock wires on M4 in the slice's repair after the tree (`flow/post_cts.tcl`).
Lane 0's clock pin then leads that register by 4 ps at the fast library instead of trailing it by
40, hold repair found 543 endpoints instead of 1,159 and put in 782 buffers instead of 1,574, none
of them on a tx_word port, and the slice level fell to 7,503 cells. Its hold slack at the fast library fell from 20.3 to 15.9 ps and its setup
slack at the slow library rose to 148.1 ps. The routing hardly changed: the first pass left 2,384
violations, 1,050 of them cut spacing on V4, so the hold buffers were not their cause. The bench
took 7,846 CPU s, 3 % less, and 7,999 with its fault, rerun on the same commit (−360.6 ps,
153 CPU s).

Run 4 puts the lane's core at 60 % utilisation (placement density 0.70), which takes the lane back
to 51.1 µm square and the slice's die to 468 by 148 µm, about the core area of run H. The lane met
setup after its tree by 45.7 ps and its router's passes took 441, 572, 145 and 19 CPU s, so the
denser lane routed for less. The slice's global route fell to 143 mm and its routing to 4,669 CPU s.
The slice's hold slack at the fast library fell to 9.0 ps and now sets the hold row. The bench took
6,878 CPU s in 35 minutes, 12 % less than run 3, and 7,006 with its fault (−374.5 ps, 128 CPU s),
still 40 % above the budget. The fault ran on commit c4fb991, whose flow files are those of 06b476f.

The slice's router now writes its violations after every pass. After the second pass, 966 of the
1,075 listed were cut spacing on V4 at the slice's own ports on the bottom and top die edges, each
naming one net alone (tx_word, rx_word, ref_code, tx_data, delay_code and rx_data, in that order),
0.1 µm inside the die. The third pass left 1,013 and the fourth cleared them. The data port takes
the ports on these two edges from 70 to 134 a lane, and its wires themselves run straight on M5
from port to lane, so the ports' pin access, which the router takes from global routing, is the
next lever on the slice's routing. The flow rows are met, and the bench stays above its budget.

## Opening nearest mid-scale

- **First complete opening near code 0.** The I sweep kept the first complete opening from code 0,
  so at ff a lane could train at code 13, with its lower edge a few codes above the end of the line
  and no room for the opening to move down as the die cools. Training now keeps the complete opening
  nearest code 32 and stops at the first complete one centred at or above it. The logic case
  `opening_nearest_mid_scale` read I codes 13 to 38 (19 from mid-scale) on the old rule and 20 to 44
  (12 from mid-scale, against half a UI of 15 codes) on the new one, on the logic bench outside CI.

## Runtime re-centre

- **Stored delay edges walked into the neighbouring opening.** The first re-centre walked each of
  the four stored delay edges from its own code, outward while its window passed and inward while it
  failed. On the logic bench outside CI (cases `recentre_after_drift_tt` and `_ff`, 16 lanes trained
  on the committed block figures at one end of the range and re-centred at the corner's own), every
  lane fell back to full training and took 15 µs. At tt the eye moved 8 to 10 codes down between
  −40 and 25 °C, more than the crossing between two openings (about 5 codes), so the stored high
  edge lay inside the next opening, passed, and walked up 16 codes to the reach without a failing
  window. The delay walks now start from a pair of codes that passes, the lane's own or one 8 codes
  either side, and step outward only as far as the first failing window. The references keep their
  stored edges, since a threshold has one opening. On the same cases the 16 lanes then re-centred in
  2.24 µs at tt.
- **Opening cut by the end of the line.** At ff, trained at 125 °C and re-centred at −40 °C, lanes
  4 and 12 still fell back to training: lane 4's codes (I 20) lay in a crossing at −40 °C, the probe
  8 codes down passed, and the walk down reached code 0 with the window still passing, which the
  first re-centre counted as a lost edge. The probe towards mid-scale is now tried first, and an I
  opening cut by an end of the line is kept and centred from its other edge with the trained I
  width, as training already did for Q. The ff case then re-centred all 16 lanes in 2.53 µs.
- **A start on the edge of its opening.** In `make lane-all`, at ff and 125 °C with codes trained at
  −40 °C, lane 10 of the slice fell back to training (17.0 µs). Its codes sampled 24 to 27 ps early,
  at the edge of the opening: the wait's window passed, the first window of the low walk failed for
  I, and I walked inward while Q walked outward, until I and Q were so far apart that Q never passed
  again and its walk ran beyond reach. Training keeps I and Q in adjacent UIs, and the walks assume
  it. A delay walk now ends at the first failing window with its last passing code as the edge, a
  line that ends first steps back to that edge, and a start pair whose first walk window fails sends
  the lane back to waiting on its next pair. On the same figures (the model, outside CI) lane 10
  then re-centred on the opening 8 codes down, in 2.36 µs.
- **A lane's threshold off the eye.** The case planned to make a lane fall back to training moved
  slicer 0 of lane 1 by 60 mV, beyond the reference walks' reach. The lane never passed at its codes
  or a probe, so it waited 130 windows and flagged no signal, as a lane does when the far end still
  sends data; the case now expects that. With the walks starting from a passing pair, no case on the
  model reaches the fall-back for an edge beyond reach (see `signoff/pending`).
- **One slice reset while its far end runs on.** A case that reset only one of two facing slices
  during a re-centre and then linked them again failed with wrong words at the slice that was not
  reset. The same happens with no re-centre at all: a slice that comes back alone is not yet
  re-linked correctly by the host sequence. The reset case now resets both slices, and the one-end
  reset stands in `signoff/pending`.
- **Setup at the slow library.** A run of `.ci/run` on a clean clone of commit 28f779d (its lock check
  not run, the clone lying away from the shared plan) missed the flow's setup row by 4.1 ps: the lane
  at the slow library had −4.1 ps on `train.ref_sum`, the sum of the four reference codes for
  LANE_DRIFT, a chain of ten full adders in one cycle, and +2.5 to +8 ps on paths from the
  sequencer's state through the re-centre's decisions. The sum now takes two stages (the re-centre
  reads it at least five cycles after the codes settle), and the test of a start pair that fails
  its first walk window comes from the walk pipeline's register instead of the slicers' pass bits.
  The lane alone through the flow (`python -m caylo.flow run --lane-only`) still missed by 4.8 ps,
  now on `train.ref_code`: the decode of S_DECIDE with its wait at zero drove about a hundred
  loads through five buffers. A window's decision now runs on `decide_go`, a register set in the
  cycle before, and the lane alone then closed at +21.4 ps at the slow library, hold +7.9 ps at the
  fast one.

## Slice logic at the analog pins

The lane's tx_data and rx_data carried the generic 200 ps port budgets, and the logic bench changed
rx_data on the falling edge of its word clock, so the hand-off as wired was neither timed nor
simulated. In the sign-off run of commit 0f8ae4b (schematic), rxd changes 16.85 ps (ff) to 38.59 ps
(ss) after clk1g_rx rises in the transistor lane of the `lane` bench (rxd loaded by 1 fF and
clk1g_rx by 4 fF), and the `word_window` bench shows that the serializer takes words settling up to
350 ps (ss) after clk1g rises and keeps the word before while the next changes from 10 ps (ff) on.
Both levels of the flow now time the pins with budgets inside those figures
(`flow/analog_pins.tcl`).

- **Capture on the launching edge.** With the circuits' figures and the old RTL, the lane macro
  missed hold on rx_data by 170.7 ps after its clock tree (76 endpoints, worst at `rx.history[60]`,
  −180.7 ps against the repair's 10 ps margin), because the rx_clk tree's insertion delay put every
  capture after the next word's launch. The flow's hold repair stopped with ODB-1200 after 30
  buffers. The run was `python -m caylo.flow run` on commit 157bace with the new constraints,
  outside CI.
- **A falling-edge register in front of the old logic.** Taking rx_data into a falling-edge register
  and feeding the rising-edge logic from it left the ones counter of each slicer check on a
  half-cycle path. The lane missed setup by 145.1 ps after its clock tree at the slow library, wires
  estimated, on `rx.slicer[3].check.ones[7]` (an 8-bit add of four bits behind 127 ps of clock to
  output), and was not routed.
- **The whole receive domain on the falling edge.** Running every receive register on rx_clk
  inverted gave the lane +27.9 ps after its clock tree, but moved the domain half a period against
  clk_1g. The model's words then fell into the windows differently, one lane of the logic case
  `recentre_after_drift_ff` walked through a crossing into the next opening, and the re-centre took
  4.20 µs against 3. The old RTL does the same on a slice drawn with seed 3 (4.05 µs, 59 windows on
  one lane), so the re-centre time at ff holds for the bench's slice and not for every draw (see
  `signoff/pending`). This variant was not kept.
- **Kept.** rx_data is taken on the falling edge and the rest of the domain stays on the rising edge.
  Each slicer check registers its word's count of ones and its mismatch on the next rising edge and
  adds them a cycle later, and it hands out the sums with the registered word in, which are the
  values its registers held before. The logic bench launches each word 25 ps after the rising edge
  and counts it read on the falling edge, where cocotb read it before. The domain then behaves as
  before cycle for cycle: the job of `recentre_after_drift_ff` gave results identical to the old
  RTL's, re-centring in 2.53 µs.

The flow figures of the attempts come from `python -m caylo.flow run` on the working tree of each
attempt (layout, wires estimated after the clock tree), and the re-centre times from
`python -m caylo.cosim --bench --only recentre_after_drift_ff` (model), all outside CI.
