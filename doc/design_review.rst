Design review
=============

The plan was read by reviewers who had no part in it, working concrete cases through it by hand. A
second reading of the plan and the specification added DR-13 to DR-16, and a review of training,
the model and the first lane as built added DR-17 to DR-22. Nothing in these readings was
simulated. The first runs of the slice logic through the stock flow added DR-23 to DR-26, each from
those runs' figures. A third review of the slice timing and of the cost of the proof added DR-27 to
DR-31, by reading the RTL, the constraints and the failure notes. A fourth review, of the plan for a
lane in service (user data, two slices facing each other, re-centre and repair), added DR-32 to
DR-36. Each case below names the test or run that covers it and its present status.

Status words: *run* means the named run exists and is part of CI; *recorded* means it runs as a
make target outside CI and its record is committed; *open* means the part that must carry the fix
is not built yet, or the run still misses, so the case stands in ``signoff/pending``. Logic bench cases
are printed by ``python -m caylo.cosim --bench`` as ``# case NAME: pass|FAIL``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 18 8

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run
     - Status
   * - DR-01
     - blocking
     - The model knew only the delay line's table. The amplifier, buffers and the slicer's
       clock-to-sample move by about a factor of two from ss to ff, so codes trained on the
       model sampled 15 ps or more from where the transistors do.
     - The receive clock path is characterised whole (``caylo/characterise.py``): clock
       drivers, channels, amplifiers, trunk and the lane's delay lines with their real loads at
       one code, the line's table at every code, and the slicer's aperture, as sampling times
       against a data edge at the receive pad. The lane aligns words itself.
     - ``lane`` bench: ``lane.sample_from_centre0_ps`` to ``3_ps`` beside
       ``lane.model_sample_from_centre0_ps`` to ``3_ps`` at every corner
     - run
   * - DR-02
     - blocking
     - I and Q swept alone can settle one UI apart when the line spans two UI. Two slots are
       then sampled twice, and PRBS7 decimated by four still passes each slicer's checker.
     - Q accepts only the opening nearest the I code; a whole-word PRBS check after word lock
       flags the lane otherwise.
     - logic bench case ``iq_opening_jump``; planted fault ``q_search_first_opening``
     - run
   * - DR-03
     - blocking
     - A first trim at a nominal delay that samples a crossing finds no passing reference and
       flags a good lane.
     - The first trim searches the 50 %-ones code, which is the mid level plus the offset at
       any phase.
     - logic bench case ``start_delay_on_crossing``
     - run
   * - DR-04
     - serious
     - A slicer whose passing range only touched a DAC end was flagged, about a third of
       slices at worst.
     - Flag only when the 50 %-ones code lies beyond codes 0 to 63.
     - logic bench cases at +45, -65, +100 and -110 mV, at the eye centre and at a crossing
     - run
   * - DR-05
     - blocking
     - A self-seeding checker locks on all zeros, so a stuck slicer or idle transmitter passes.
     - A window passes only with a non-zero checker state and at least 32 ones and 32 zeros.
     - logic bench cases: stuck at 0, stuck at 1, idle transmitter
     - run
   * - DR-06
     - serious
     - A delay code written in one jump shortens the clock phase in flight and can slip the
       word clock by four bits.
     - Codes move one step per update with eight word-clock cycles between steps; a one-step
       change moves each switch at most once.
     - ``delay`` bench steps the code from 63 to 0 with the clock running and prints the
       narrowest phase and the largest cut; ``delay_walk`` bench walks the code one step a word
       from 40 to 24 through the mid-scale hand-over with the deserializer on the line and counts
       its word-clock edges (row ``deserializer_code_walk``, at ss and ff); the logic's procedural
       check in ``caylo_delay_walk`` and the logic bench's monitor, case ``delay_one_step``
       through training and a margin scan
     - run
   * - DR-07
     - serious
     - Time-outs on the receive word clock stop with the forwarded clock, so training neither
       ends nor flags.
     - Time-outs and status run on the 1 GHz bench clock, with an activity detector.
     - logic bench cases stopping the receive clock at reset and during training, and
       ``clock_restart_retrains``
     - run
   * - DR-08
     - minor
     - VOH from the reference current through an ideal resistor spreads 20 % with ``rscale``.
     - VOH and the DAC's full scale come from vdd dividers of the same kind.
     - ``tx_bias`` bench at tt, ss and ff (row ``voh_every_corner``) and at the four crossed
       corners (``make crossings``); ``rx_dac`` bench
     - run
   * - DR-09
     - minor
     - With 50 % phases both pull-ups are below threshold at the hand-off, so the pad sags in a
       run of ones.
     - Make-before-break hand-off, with 10 mV of sag and 2 ps of crossing error allowed at ss.
     - ``tx_driver`` bench at ss (rows ``driver_sag_ss`` and ``driver_crossing_ss``)
     - run
   * - DR-10
     - minor
     - The phase buffers draw about 2.2 mW, and the clock drivers alone overran the shared-clock
       budget.
     - Energy table rebuilt. The lane deck has its own supply for each domain and loads the
       shared clock with the trunk and the other 15 lanes' delay lines.
     - ``lane`` bench: ``lane.energy_*_fj_bit`` by supply and row ``lane_energy``
     - run
   * - DR-11
     - minor
     - The UI budget's sum was wrong and left out crosstalk on the forwarded clocks.
     - Budget corrected; the model puts crosstalk on the clock channels too.
     - ``model`` bench, ``model.margin_1e12_ui`` (stretch row ``timing_margin_1e12``)
     - run
   * - DR-12
     - not taken
     - Use the sign-off command's own mismatch samples for the slicer rows.
     - None. The command has no mismatch models for ASAP7, so the slicer bench loops over 20
       fixed seeds of ``delvtrand`` itself.
     - ``slicer`` bench: 20 fixed seeds at tt, ss and ff, ``slicer.seeds`` (row ``slicer_seeds``)
     - run
   * - DR-13
     - blocking
     - PRBS7's period of 127 is odd, so a self-seeded checker passes at every bit slip and at
       either gearbox phase. Word lock then reports lock at a wrong boundary.
     - After the PRBS check, a repeated 32-bit marker whose rotations all differ is sent, and
       the bit slip and gearbox phase move until it matches. The transistor lane compares with
       the words sent, at the one offset inside a PRBS7 period that fits, and prints the slip.
     - logic bench case ``word_lock_every_slip``; ``lane.word_slip`` in the lane bench
     - run
   * - DR-14
     - serious
     - With 65 ps of range and a 40 ps opening, about 60 % of starting skews at ff show no
       complete opening, so a good lane fails training.
     - The deskew line must reach one UI plus the widest opening at ff (102.5 ps) with every
       step within 4 ps.
     - ``delay`` bench, project row ``delay_range_full_opening`` at ff; logic bench case
       ``start_skew_full_ui_ff`` (16 skews over one UI)
     - run
   * - DR-15
     - serious
     - In an open eye every code from about 17 to 40 gives 64 or 65 ones in 128, so a binary
       search for 50 % ends near an edge of the eye and the delay sweep then judges codes
       there.
     - Find the codes where the ones count leaves 50 % clearly, above and below, and take their
       midpoint; flag the slicer when that midpoint is outside the DAC.
     - the training logic's threshold trim; logic bench offset cases; the ``slicer`` bench
       applies steps 2 and 5 of the same rule (``caylo/trim.py``, a copy of the logic's
       arithmetic) to each seed's own DAC table and measures the residual on transistors
       (row ``slicer_residual_offset``)
     - run
   * - DR-16
     - serious
     - The signal check at code 28 rejects a slicer 40 mV low when sampling at a crossing (97 of
       128 ones), and reports a slicer beyond the DAC range as a dead transmitter.
     - Report a dead transmitter only when none of the four slicers sees 20 to 80 % ones, and
       let every slicer go on to the threshold trim, which judges its offset.
     - logic bench case ``slicer_40mv_low_at_crossing``
     - run
   * - DR-17
     - serious
     - Sampling near the eye centre, a +45 mV and a +100 mV slicer both show 50 % ones from code 0
       up to an upper edge, so the midpoint rule cannot tell a trimmable slicer from one that is
       not, and the fallback had the wrong sign at code 63.
     - Where one edge is hidden, the centre is the visible edge moved by half the opening the
       lane's other slicers see, toward the hidden end; flag only when that centre lies outside
       codes 0 to 63, or when no slicer sees both edges.
     - logic bench cases at +45, -65, +100 and -110 mV, at the eye centre and at a crossing
     - run
   * - DR-18
     - serious
     - Near a crossing a window passes or fails at random, so a sweep can keep a one-code
       sliver as the first opening.
     - An opening counts only when at least 8 codes wide; a crossing needs two failing codes in
       a row. The model carries noise, jitter and its own seed for every aggressor.
     - logic bench case ``flickering_edge_code``
     - run
   * - DR-19
     - serious
     - The CI run did not fit its time: the lane deck and its calibration run cost about 950 CPU s
       a corner, and a slicer bench running the logic's search on transistors would cost
       16,000 CPU s.
     - Short block decks, no calibration run of the whole lane, one simulation at a time in a
       bench; every bench prints its CPU seconds and ``.ci/run`` prints the whole run's.
     - ``*.cpu_s`` of every command bench; the CPU line at the end of ``.ci/run``; the budget is
       restated by DR-27
     - run
   * - DR-20
     - minor
     - With the receive clock stopped at reset, word-clock registers with a synchronous reset
       stay unknown in Icarus, the activity detector's toggle among them.
     - Every word-clock register is reset asynchronously and released synchronously.
     - Icarus reset test (``logic.reset_unknowns``, two lanes without a clock); logic bench
       cases with the clock stopped
     - run
   * - DR-21
     - minor
     - ngspice's devices are silent in transient, so no slicer noise can come from a transient
       bench, and a noise-free model hides the flicker of DR-18.
     - The slicer noise is an assumed 1.0 mV rms, with its reason in the block figures (a
       ``.noise`` run has no valid operating point for the integrating phase). The model prints
       it and the 1 ps rms random jitter beside every estimate.
     - ``model`` bench notes
     - run
   * - DR-22
     - minor
     - Icarus rejects concurrent assertions, so a one-step rule written as ``assert property``
       does not run.
     - A procedural check with ``$error`` in ``caylo_delay_walk`` and a cocotb monitor on the
       delay codes.
     - logic bench case ``delay_one_step``; ``tests/test_rtl.py``
     - run
   * - DR-23
     - blocking
     - The slice logic missed 1 GHz at the kit's slow library (0.63 V, 100 °C) after placement:
       the training sequencer's centre computation by 2476 ps, the receive results used straight
       across the clock crossing by 1211 ps, the whole-word check by 530 ps and the recovery of the
       slice-wide reset by 784 ps.
     - Registered pipelines in the sequencer, the receive results captured on clk_1g at the
       handshake, a two-stage word check, and reset synchronisers in every lane (failure notes,
       slice logic timing).
     - logic bench (all cases) and reset test; ``make flow``, record ``doc/flow.md``, where the
       lane macro closes at +5.8 ps setup and +6.7 ps hold
     - recorded
   * - DR-24
     - serious
     - The flat flow of the whole slice spends over 2.5 CPU hours in the router's pin access alone,
       so it cannot run beside the lane's benches within CI's 3 CPU hours.
     - One lane is hardened once and placed sixteen times; the detailed router reuses global
       routing's pin access, and a level whose setup slack after its clock tree is beyond
       recovery is not routed. The flow is now the ``flow`` bench of the sign-off run on four
       threads. Global routing keeps most of M2 and M3 back in the lane, and the lane's pins are
       six tracks apart, which brought the lane macro to 1,624 CPU s (failure notes, lane macro
       run time). The slice is now routed in full, with sparse power straps and with the read
       data and map rows passed along chains of lanes, which nearly halved its wire. Its routing
       still costs about 3,900 CPU s, more than the restated budget leaves it (DR-27; failure
       notes, routing the slice in full).
     - ``flow`` bench; ``make flow``, record ``doc/flow.md``
     - run; open for the budget (``signoff/pending``, DR-27)
   * - DR-25
     - blocking
     - The register block reads any of 16 lanes' registers in one 1 GHz cycle. Placed across the
       480 um row of lanes, the read from reg_addr to reg_rdata misses setup at the slow library by
       1311 ps and the margin map's write by about 660 ps, and the flow's timing repair cannot
       close either.
     - The read is pipelined to a fixed latency of three cycles. The request is registered at
       the port, a 32-bit register for each lane, meant to be placed beside it, holds that
       lane's addressed field, and the 16:1 lane select then loads reg_rdata together with a
       new reg_rvalid pulse. The selected lane's map write and the scan busy flag are
       registered once before the map. The logic bench and the reset test follow the new port.
       After the clock tree the final read stage meets setup by 342 ps and the map write by
       260 ps, but the per-lane stage misses by 400 ps on the lane's output budget (DR-26).
     - ``make flow`` on the slice level, record ``doc/flow.md`` (failure notes, slice logic
       through the flow); logic bench (all cases); ``tests/test_rtl.py`` for back-to-back reads
     - open
   * - DR-26
     - blocking
     - The slice around the lane macros missed setup by 400 ps after its clock tree. Each lane's
       port budgets gave the macro 60 % of the period on either side, which left too little for
       the wire to the register block. clk_500 had its own tree and reached the lanes about
       300 ps before clk_1g, a skew that the macro's internal crossings between the two clocks
       never saw. The register block's reset missed recovery by 182 ps.
     - clk_500 is gone: the word logic steps on every other clk_1g edge with a word-phase enable
       of each lane's own, so only clk_1g, the serializer clock and the word clock enter a lane.
       Every lane input and output that the register block sees is a register at the macro edge,
       and the lane's field select moved into the lane. The register block decodes writes at the
       port into a flag for each target, selects its read fields and map rows by flags, and
       registers each lane's scan start. Read data and map rows reach it along two chains a row:
       each lane ORs its own, zero unless it was read or writes a row, into what the lanes before
       it pass on, and the right half of each row is mirrored so that both chains end beside the
       register block. The chain's pass through a lane is the one lane output that is not a
       register at the macro edge, a departure taken because the wires from every lane to the
       register block made up more than half of the slice's routing. Its reset reaches only
       control flops (the map, the read data and the write data have none), and met recovery by
       121 ps at the slow library after the clock tree (run 1 of the failure notes). The lane's
       pins face the register block or the die edge, with the upper row of lanes mirrored.
     - ``flow`` bench, setup and hold of the routed slice at the slow and fast libraries; logic
       bench case ``reads_along_the_chains`` (sixteen lanes read back their own codes in
       sixteen reads back to back); failure notes, slice on one clock tree
     - run
   * - DR-27
     - serious
     - The CPU budget cannot hold with the flow inside it. The lane macro alone took 3,260 CPU s
       on one thread, while CI without the flow took 8,409 CPU s and reused one
       characterisation between the model and lane benches.
     - The budget is restated from DR-19: the whole CI run, flow included, within 4 CPU hours
       and 45 minutes on 8 cores, the simulation benches and their faults within 8,000 CPU s
       with no shared results, the flow bench with its fault within 5,000 CPU s on at most four
       threads. Each bench now characterises in its own run folder, and the decks were made
       cheaper (CI section of the README). A machine of two cores cannot carry this CI within
       120 minutes.
     - CPU line of ``.ci/run``; ``*.cpu_s`` of every command bench, the flow bench's with its
       threads
     - run for the simulation benches and the whole CI run; open for the flow bench, which takes
       about 5,700 CPU s with its fault (``signoff/pending``)
   * - DR-28
     - serious
     - tx_data joins two clock roots: the slice's clk_1g tree reaches the lanes 670 to 885 ps
       late at the slow library, while the serializer's clk1g stays with ph0 to ph3.
     - Each lane has a two-word FIFO (``caylo_tx_fifo``) written on clk_1g and read on the
       serializer's own clock ``tx_clk``, which enters the macro as a clock of its own. The
       write pointer is sampled on the falling serializer edge while the read side is held in
       reset, and the read pointer is set to the other entry, so every entry is read between
       half and one and a half cycles after its write. The entries, the pointer and the read
       side's reset get 400 ps in the lane's constraints, clock latency left out. tx_data
       leaves the macro from registers on tx_clk.
     - logic bench case ``tx_fifo_serializer_phases`` (12 serializer clock phases across one
       period, each lane's words in order and unbroken at one latency inside that window),
       which fails on the RTL without the FIFO; ``tests/test_rtl.py`` with the planted pointer
       parity ``tests/faults/fifo_pointer_parity.patch``
     - run
   * - DR-29
     - serious
     - A register block at the word rate samples one-cycle strobes every other cycle, so half of
       the writes and reads are lost.
     - The register block and the training sequencers stay on clk_1g, and only the transmit
       pattern steps on every other edge, with a word-phase enable of the lane's own. No
       sticky flag is needed while no sequencer runs at the word rate.
     - logic bench case ``writes_on_both_word_phases`` (each of two lanes takes a LANE_REF write
       on each of its word phases, in consecutive cycles), and ``tests/test_rtl.py`` for
       back-to-back reads. The case fails on the RTL before DR-30's repair, because its writes
       are back to back; the sequencers already ran on clk_1g there.
     - run
   * - DR-30
     - serious
     - ``caylo_slice`` handed the raw ``reg_wdata`` to the lanes beside registered write strobes,
       so back-to-back writes to two lanes loaded the second lane's data into the first.
     - ``caylo_regs`` registers the write data beside the strobes, and each lane takes both at
       its edge in the same cycle.
     - logic bench case ``back_to_back_lane_writes``, which reads lane 1's data from both lanes
       on the RTL before the repair
     - run
   * - DR-31
     - minor
     - A write to SCAN_CONFIG during another lane's scan moved the map-write select and dropped
       the rest of the map, while BUSY still ended in done.
     - Writes to SCAN_CONFIG and to CONTROL's pattern and check are ignored while any lane
       trains or scans, and for seven cycles after a start, which covers the start's way to the
       lane and back. CONTROL's start and clear bits still act.
     - logic bench case ``scan_config_during_scan``, which on the RTL before the repair reads
       the moved SCAN_CONFIG and one passing row
     - run
   * - DR-32
     - serious
     - Alignment by the marker pattern: the marker repeats every word, so a lane that trails
       another by a few words pairs its word n-1 with the other's word n without a flag, and
       "beyond the FIFO's reach" can never fire.
     - One aperiodic alignment word, sent once on every lane in one slice-wide word cycle, with
       the data-lane number in its low five bits. Each lane's receive FIFO holds eight words and
       takes up a lead of four. A lane that names another lane or comes more than four words
       after the first flags, and ``rx_valid`` stays low.
     - logic bench cases ``data_skews_phases_slips`` (skews over the deskew range, serializer
       clock phases on both sides of the transmit FIFO's half-cycle boundary, slips that differ
       between lanes), ``align_beyond_reach`` (a lane 5.25 words late) and
       ``align_crossed_lanes``; planted fault ``alignment_without_lane_number``
     - run
   * - DR-33
     - serious
     - Training keeps the first complete opening swept from code 0, so a re-centre after cooling
       at ff finds no lower edge and retrains one UI away.
     - Training keeps the complete I opening nearest mid-scale (code 32) and the Q opening nearest
       I.
     - logic bench case ``opening_nearest_mid_scale`` (16 skews over one UI at ff, ten of them with
       an eye centre below code 17: every I code within half a UI of code 32; the first-opening rule
       fails it with I codes down to 13); logic bench case ``recentre_after_drift_ff`` (16 lanes
       trained on the ff figures at 125 °C, re-centred at −40 °C: every lane re-centred, none
       retrained, I and Q within half their error or 4 ps of the eye centre, PRBS31 clean); the
       ``lane`` bench's rows ``recentre_not_retrained`` and ``recentre_lane_recentred`` at ff
     - run
   * - DR-34
     - serious
     - The in-service functions assumed a loopback. A re-centre or a repair on one slice would
       change what its own transmitter sends while the far slice still reads it as data.
     - Each function is split by direction. With FAR set the receivers train on what the far
       slice sends and training never switches the local transmitter; each host writes only its
       own slice and the two agree through the layer above. The alignment word carries the
       data-lane number, so a mismatched map flags instead of passing wrong words.
     - logic bench cases ``data_two_slices``, ``data_skews_phases_slips`` and
       ``align_crossed_lanes`` on two slices cross-connected through the model, each direction
       with its own seed and link; the ``model`` bench's data rows at every corner. The re-centre
       is receive-only and ``rx_valid`` stays low from its start until the host aligns again; the
       alignment is always redone, even when no delay code moved past the FIFO's slack, so data
       resumes on an alignment word. Logic bench cases on two cross-connected slices:
       ``recentre_far_end_sends_data`` (the far host never leaves data: every lane waits 130
       windows, flags no signal and keeps its codes, and data resumes after alignment),
       ``recentre_two_slices_prbs`` (the far host sends PRBS7 1 µs late: all lanes re-centre, then
       data resumes) and ``recentre_reset`` (both slices reset 400 ns into a re-centre, trained
       again and carrying words). A slice reset alone is not re-linked (``signoff/pending``).
       Repair on two slices is not built.
     - run for training, the data path and the re-centre; open for repair
   * - DR-35
     - serious
     - Seventeen lanes do not fit the slice as built (4-bit lane numbers, ``rx_valid`` waiting for
       every enabled lane, a floorplan of sixteen macros), and word nets across the slice would
       add about 1,900 CPU s to the flow bench.
     - Lane numbers five bits wide, ``rx_valid`` waiting for mapped lanes, lanes in order with the
       spare beside lane 15. Each lane's word pins sit on the slice edge beside it, which is built.
     - flow bench's CPU line for the word pins; the rest is not built
     - open
   * - DR-36
     - serious
     - A full re-centre walk does not fit 3 µs, and the data latency fits 16 ns only with a
       free-running receive FIFO pointer and no extra register for the repair mux.
     - The receive FIFO's read pointer runs free after alignment, the FIFO is written from the
       gearbox's own mux and read straight into ``rx_word``, within a budget of 20 ns. The
       re-centre walks I and Q together, then the four references together, one window a step.
       As built, the delay walks start from a passing pair (the lane's own codes or 8 codes
       either side) rather than from the stored delay edges, which a drift wider than the crossing
       between openings puts in the neighbouring opening (``doc/failures.md``); the references
       walk from their stored edges.
     - logic bench cases print the latency in clk_1g cycles; the ``model`` bench prints
       ``data_latency_ns`` at each corner, the logic's cycles on two slices plus the analog path's
       delay on transistors (row ``data_latency``); ``tests/test_rtl.py`` checks ALIGN.LATENCY on a
       wire loopback. The ``lane`` bench trains 16 lanes on the model at the far end of the
       temperature range, re-centres them at the corner's own and prints ``recentre_us`` (row
       ``recentre_time``, at most 3 µs at tt, ss and ff), each slicer against its opening at an
       estimated 1e-12 (row ``recentre_inside_opening``), and runs the transistor lane on the
       re-centred codes (rows ``recentre_lane_prbs`` and ``recentre_lane_bits``); logic bench cases
       ``recentre_after_drift_tt`` and ``_ff``; planted fault ``recentre_one_direction`` (low delay
       walks stepping up). The fall-back to training for an edge beyond reach has no case that
       reaches it (``signoff/pending``).
     - run
   * - DR-37
     - serious
     - rx_data had a 200 ps budget, but rxd changes 17 to 39 ps after clk1g_rx rises, missing
       hold by 171 ps.
     - rx_data taken on rx_clk's falling edge, circuit figures as pin budgets.
     - rows ``rx_data_*``, ``tx_data_*``, ``flow_*_data_*``
     - run
