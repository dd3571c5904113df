.. ==============================================================================
.. design_review.rst  review findings and their coverage
.. ==============================================================================

==========================================
mooringhold design review findings
==========================================

1 Findings
==========

The architecture plan was reviewed before design work by readers who had only the
specification and the plan. They worked concrete cases through it and reported the
faults below. A second reading of the plan added R9 to R11, and a reading of the changes
made in the first build (levels with a vcm port, the sequencer's output register, four
driver variants, the added rows) added R12 to R18. The review of the first landing added
R19 to R26, a fresh reading of the plan for window edges from one clock edge added R27
to R32, and the drawn core added R33. The review of the drawn-core landings added R34 to
R38, and a fresh reading of the gain-matching plan added R39 to R41. R42 is the offset at ss_hot pooled over four channels. Each finding is covered by a bench or a
run, named in the table with its state in the CI run of 23 December 2026 on the schematic,
unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 25 24

   * - id
     - failing case
     - severity
     - fix
     - covered by, state
   * - R1
     - Mux settling at ss_hot. A first-stage follower of 40 uA whose gate floats on
       the held node settles with tau of 1.6 to 3 ns and misses 0.1% at 8 ns.
     - fatal
     - First stage at about 150 uA, wide and short, tau below 0.6 ns. Break before
       make on the select switches.
     - settle bench (row mux_settling) at four corners; follower bench prints the
       source time constant. Met: 0.040 to 0.058% at the four corners; follower tau 0.49 ns at tt (make test-drivers) and 0.56 ns at ss_hot (the follower bench run by hand with the ss_hot models).
   * - R2
     - Headroom at the hot corners. vds rises to 0.32 V at 125 C, so a fixed vhn puts
       the cascode in triode, and a fixed vlp starves the I_P source when cold.
     - serious
     - vhn and vlp come from replica stacks that track x(T). Ledger per corner.
     - ramp bench prints y_min_v and vdd_z_min_v; front_dc block bench prints the
       margins of y and vdd - z. Met on the block bench: y margin 0.13 V and vdd - z margin 0.14 V at ss_hot (front_dc run by hand with the ss_hot models). The ramp prints node minima (y at least 0.65 V, vdd - z at least 0.45 V), not margins to saturation.
   * - R3
     - Steering handover gap. Neither N-steer switch conducts for 0.25 to 0.3 ns,
       y falls 0.15 to 0.22 V and the boosters are kicked.
     - serious
     - Steering drivers turn off 0.3 to 0.5 ns after the next turns on.
     - ramp bench prints yp, yn, zp and zn handover swings; driver bench prints the
       overlaps. Open: y moves 165 to 221 mV and z 140 to 166 mV at each handover. The overlap holds at half swing but not where the switches conduct (design note on the steering handover).
   * - R4
     - Offset sigma at G = 0.66 with 40 uA sinks reaches 0.13%.
     - serious
     - Follower gate area at least 600 um2, sinks at gm/ID of 5 or less.
     - mismatch bench, 16 samples at four corners (row offset_sigma). Met: 0.070 to 0.095% sigma over 16 samples on the extracted core (CI run of 01ab2d0).
   * - R5
     - Sequencer lock-up after a reset released inside the flops' recovery window.
     - serious
     - Asynchronous assertion, two-flop synchronizer, self-correcting ring.
     - Icarus test of all 16 ring states; ngspice run of the mapped netlist with
       rst_n released 0 to 400 ps after a clock edge. Met at tt: 1418 checks pass in Icarus, and no bad cycle over seven releases from 0 to 400 ps (make test-sequencer-rtl and test-sequencer-spice). Other corners not run.
       The seqbench reset test (rows sequencer_reset and sequencer_bench) runs the gate netlist
       with the kit's cell delays at the slow and fast Liberty corners, 801 releases a corner in
       2 ps steps through the synchronizer flops' recovery window, each flop inside the window
       resolving either way by a seeded draw: unknown_outputs 0 and failures 0 (make seqbench by
       hand). The kit's flop models turn every output unknown until the next reset once a
       notifier fires inside that window (make seqbench-notifier, design note on the
       sequencer), which is the models' pessimism and not a state of the circuit.
   * - R6
     - CI time. The estimate left out build, extraction and faults.
     - serious
     - Short mismatch transient, faults aimed at short benches, run times measured.
     - Run-time table in the README. Measured: the whole CI run took 61 minutes on 8 cores, over the 30-minute aim and inside the 120-minute limit. The README holds the table.
   * - R7
     - Reset residue at 45% clock duty, tau of 0.45 ns leaves 0.013%.
     - minor
     - Reset switch sized for tau below 0.4 ns.
     - residue bench at 45% duty, four corners (row reset_residue). Met for the reset itself: the reset_tau block bench (one cell and its reset driver) gives tau 0.28 ns at tt in make test-front, and 0.28 and 0.34 ns at ss_cold and ss_hot when run by hand with those models; 4.5 ns after the gate edge at most 0.0004% of a full-scale sample is left. The residue row itself is open, see R10.
   * - R8
     - vlp rail current of about 30 uA lifts a weak follower rail and collapses I_P.
     - minor
     - Each rail sources or sinks twice its drivers' mean current.
     - ramp bench prints vhn, vlp and vrst ripple over a cycle. Open: with four 9.6 pF units on each rail, vhn moves 12 to 23 mV and vlp 26 to 39 mV over a cycle at the four corners (17 and 32 mV at tt), against 10 mV.
   * - R9
     - A fixed offset or gain difference between channels passes the sigma rows,
       which remove whatever is common to all samples.
     - serious
     - Rows on the largest channel offset and gain deviation from the mean of the
       four, from each channel's line on the ramp.
     - rows channel_offset_spread and channel_gain_spread. Met on the schematic: at most 0.005% offset and 0.016% gain deviation. The case is about the extracted core, which is not drawn yet.
   * - R10
     - No bench gives a cell two unlike samples in a row, so incomplete reset is
       fitted out as gain and offset.
     - serious
     - A run whose full-scale input changes sign every eight slots at 45% duty.
     - residue bench (row reset_residue). Open, in the pending list: 0.26 to 1.20%. The bench shows charge carried from one window into the next through the transconductor output (design note on integration).
   * - R11
     - The levels block had no steady reference for vrst. A divider from vdd moves
       by 320 mV over the supply range.
     - serious
     - levels takes vcm and derives vrst from it.
     - row held_cm_vcm (droop bench at vcm of 1.45 and 1.55 V). Met: at most 186 mV at ff_hot with vcm of 1.55 V.
   * - R12
     - The +0.25 V step from vcm to vrst could follow I_B x R over temperature, as vds does,
       and move vrst by -90 to +150 mV.
     - serious
     - The step is made from a replica that tracks the cell's common mode.
     - front_dc block bench, run by hand at each corner on the schematic, prints vrst: 1.741 to 1.770 V at the four corners. Open at the
       ff, 3.6 V, -40 C crossing, where it reads 1.784 V. Row held_cm_vcm covers the effect.
   * - R13
     - A full-scale step inside a window makes every residue sample wrong by 1.6%.
     - serious
     - None needed. The residue figure leaves out windows that hold an input step, and its
       miss comes from R10's cause, not from the input.
     - residue bench and its known-answer tests. Wrong as stated.
   * - R14
     - If driver_p did not invert, three holding cells would take I_P for a whole slot.
     - serious
     - The description of the plan changes now gives each driver's polarity.
     - ramp bench (rows function and function_tt). Met at the four corners.
   * - R15
     - With vcm's tolerance the common-mode terms add to 153 to 178 mV, and a figure
       measured against vrst could not see vcm.
     - serious
     - Held common mode is measured against a fixed 1.75 V.
     - row held_cm_vcm. Met, with 14 mV to spare at ff_hot and vcm of 1.55 V.
   * - R16
     - vrst's drive is not stated, and a buffer loop on it would go unchecked.
     - serious
     - vrst is driven open loop by a source follower with 38 pF of decoupling, so there is
       no loop.
     - ramp bench prints vrst ripple: 16 to 25 mV over a cycle at the four corners.
   * - R17
     - The reset of the output register and the first, half-length window after reset are
       unstated.
     - minor
     - Every flop resets asynchronously from the synchronized reset. Benches measure from
       50 ns, after the first window.
     - Icarus test (outputs after reset); the droop bench at tt, in a run made by hand while
       its measure still started at 40 ns, showed the first hold off by 0.58%, now left out.
   * - R18
     - The node shunt that lets the operating point converge can hide a floating gate.
     - minor
     - The block benches (front_dc, driver, mux, follower, seq_reset) run without the shunt.
     - make test-front and test-drivers, and the sequencer tests. Met.
   * - R19
     - The handover is a rise: at every handover of the ramp at tt the outgoing N-steer gate
       overshoots 0.25 V above vhn, y rises by 0.18 V and z falls by up to 153 mV. Two
       switches sharing the current lift y by at least 54 mV, so an overlap cannot hold
       y within 50 mV either.
     - serious
     - Gates cross about 60 mV below vhn (above vlp), both switches above 10% of the
       current for at most about 70 ps, neither below it for more than 30 ps, no overshoot
       past a rail by more than 50 mV.
     - ramp bench prints y and z excursions; driver bench. Open after three cuts, none kept
       (driver bench by hand, schematic; design note on the switch drivers, sections 6 to 8).
       The first crosses 58 to 76 mV below vhn but keeps both N-steer switches on for 225 to
       337 ps and overshoots vhn by 144 to 225 mV. The second keeps them on for 205 to 305 ps
       and crosses 24 to 31 mV below vhn. The third keeps them on for 65 to 143 ps but crosses
       470 to 600 mV below vhn, y dips by 100 to 125 mV, and its drivers draw 336 uA at tt
       against 269 uA. In the pending list.
   * - R20
     - A window's length carries four drivers' delay mismatch: gain_mismatch_sigma 0.17% at
       tt and 0.42% at ss_cold.
     - serious
     - Every window edge from one shared clock edge through one edge-triggered last stage per
       driver; the sequencer's ahead register holds the next slot state.
     - window bench (window-length deviation under mismatch). Open: the first cut reads 8.7 to
       16 ps against 5 ps and draws 12.77 mW at tt against 12 mW (runs by hand, schematic).
       The second reads 4.1 to 5.3 ps (N-steer) and 9 to 15 ps (P-steer) and gives 0.087% gain
       sigma at tt (8 of 16 samples, extracted core), but misses R19 and the power. The third
       missed R19 on the driver bench and was not run further. Main keeps today's drivers. In
       the pending list. Drawing only the four slot flops'
       mismatch afresh moved a channel's gain deviation by up to 0.53% at tt (four samples, by
       hand, extracted core). With the mismatch on in one device group at a time, the
       sequencer's kit cells give 0.202% and the switch drivers 0.098% gain sigma at tt (16
       samples each, by hand, extracted core; design note on the reset, section 4).
   * - R21
     - The kit's 3 nm length spread makes each 160 um reset switch's released charge vary by
       0.6 to 0.95 fC, 0.04 to 0.08% of full scale in channel offset.
     - serious
     - Reset switches sized for the time the slot gives; offset and gain sigma broken down by
       device group.
     - offset_sigma, met at 0.071 to 0.095% on the extracted core (CI run of 30d9422). The
       0.132% at ss_cold of the CI runs of f1cff7c and aae681f came from the mismatch bench's
       stand-in, which released its slot flops inside their recovery time there; with a later
       release it reads 0.075%, against 0.073% with the sequencer's netlist (by hand; design
       note on integration). The extracted core draws each 20 um finger on its own, and the reset switches alone give
       0.0099% at tt (6 of 16 samples, by hand). The release was slowed by a 4 um pull-up and
       the width kept (design note on the reset). The breakdown by device group was run at tt
       (16 samples each, by hand, extracted core; design note on the reset, section 4): the
       offset spread comes from the output mux (0.086%) and the steering switches (0.052%),
       and the reset switches give 0.0099%. Done.
   * - R22
     - Benches kept the window after an input step, so reset_residue measured the front end's
       step settling, and the mismatch fits shifted channel 0's mean gain deviation.
     - serious
     - reset_residue read on the held nodes just before each window, every cell at every sign
       change; step error and drift printed as their own figures; one window left out after
       every level change in the mismatch bench.
     - residue and mismatch benches with known-answer tests. Done. The held-node residue read
       0.0018 to 0.0039% at tt, ss_cold and ff_hot and 0.051% at ss_hot on the schematic; on
       the extracted core with the slower reset release it reads 0.0060 to 0.0083% at the
       four corners (by hand, design note on the reset); the first
       window after a full-scale step is 0.16 to 0.25% off and the drift after it 0.07 to
       0.12% (residue bench by hand, four corners, schematic). The drift's source is not found.
       They are now rows step_error and step_tail. On the extracted core the first window
       reads 0.0024 to 0.0695% off and the drift 0.086 to 0.112% (make datasheet-sim by hand);
       step_tail misses at ss_cold and ff_hot and is in the pending list. The step_memory block
       bench shows the memory peaking in the second window after a step, so a handover through
       y, which would fall in the first window only, is not its cause.
   * - R23
     - CI took 66 minutes and 446 CPU-minutes, and would not land on 2 cores.
     - serious
     - Two-level mismatch transient, shorter droop, a tolerance study, sequencer stand-ins on
       kit cells in the shorter benches, with the slot flops kept under mismatch until R20
       holds.
     - README run-time table. Partly done: the mismatch transient is 162 ns (was 220) and the
       droop 117 ns (was 160). reltol 3e-4, trtol 15 and a largest step of 100 or 200 ps each
       move a channel's gain by more than 5% of its limit, so the tolerance stays. The
       mismatch, sine40, droop and settle benches run stand-ins for the sequencer, checked
       against it by the slots bench; a mismatch run at ss_cold takes 34% less CPU time (design
       note on integration). The CI run of 01ab2d0 took 52 minutes and 299 CPU-minutes
       (pending list). Open until R20.
   * - R24
     - Both README commands failed on a fresh machine, and ramp-plot overwrote the committed
       plot.
     - serious
     - make installs requirements.txt first; ramp-plot writes to build/.
     - both commands tried in a fresh clone with an empty HOME. Done: at 8813813 make test
       passed (81 tests) and make ramp-plot wrote build/ramp_tt.png from 64 samples, each
       in a clone of its own, and the committed plot was left unchanged.
   * - R25
     - The README results were pasted, and decks named the kit's install folder.
     - minor
     - make results writes the tables from the sign-off report; decks carry no model lines and
       hand runs go through signoff sim.
     - make results in the README. Done.
   * - R26
     - The transfer was inverting.
     - minor
     - The mux's cp side is the outn pin, so outp - outn rises with inp - inn.
     - ramp (gain printed positive). Done.
   * - R27
     - In the plan for one clock edge, cell 3 integrated without limit during reset.
     - serious
     - All four reset phases stay high during reset, as the sequencer already does.
     - Icarus sequencer test. Answered in the plan.
   * - R28
     - Nothing in that plan placed the crossing 60 mV below vhn over corners.
     - serious
     - The turn-off lags the turn-on by about three of its time constants, made by a replica
       of the turn-on stage.
     - driver bench at the corners. Open with R19.
   * - R29
     - Conduction and overshoot were undefined, and two limits contradicted each other.
     - minor
     - A switch conducts above 10% of the current; "overshoots" replaces "leaves".
     - driver bench. Answered in the plan.
   * - R30
     - The setup and hold of the last stage had no delay budget, and a 0.2 ns shift could not
       show it.
     - minor
     - Data path within 1.5 ns of the clock path; the window bench shifts ahead by 1.5 ns.
     - window bench (window_shift). Open with R20.
   * - R31
     - With vdd up before vddl, the vdd-domain stages could start with no switch on.
     - minor
     - The logic supply comes up before vdd or with it.
     - start-up case. Open with R20.
   * - R32
     - The new clock line's power was not in the budget.
     - minor
     - The steering drivers with the clock shifter draw no more than today's.
     - ramp power. Open: the three cuts draw 730, 335 and 336 uA against 269 uA at tt.
   * - R33
     - On the extracted core the droop bench read 0.14% at tt against 0.1%.
     - serious
     - A vss shield between every two hold tracks of the core's channel, which had taken
       about 15 fF from the other side of a neighbouring cell.
     - droop bench on the extracted core, which every bench now simulates. Done: 0.058 to
       0.064% at tt over the common-mode range (by hand, extracted core; design note on the
       core layout).
   * - R34
     - The three steering-clock cuts were judged by handover and current aims that the
       specification does not hold. One gate drives both N-steer switches of a cell, so a
       channel's gain follows its N-steer window alone (halving cell 0's N-steer turn-off
       device moved its gain by +0.385%, halving its P-steer turn-on device by 0.002%).
     - serious
     - Retime only the four N-steer drivers from one shared clock edge. Judge each cut by the
       rows at four corners, and print the handover figures as diagnostics.
     - row gain_mismatch_sigma at four corners; one group run with the mismatch on the P-steer
       drivers alone. Open: no retimed N-steer cut has been built, and the group run has not
       been made. gain_mismatch_sigma stays in the pending list.
   * - R35
     - offset_sigma has 5% margin at ss_hot (0.095% on 16 samples). The mux gives 0.086% and
       the steering switches 0.052% at tt, the switches' share coming from the current split
       while both conduct.
     - serious
     - Size the mux's sinks by area and its followers within R40, and shorten the N-steer
       both-on time with the retimed stage of R34. Aim at 0.085% or less at every corner.
     - row offset_sigma at four corners. Open: the sinks are resized (R42), and the pooled
       offset at ss_hot stays above the 0.085% aim (pending list, offset-ss_hot).
   * - R36
     - The nominal mismatch bench does not agree with the ramp: its channels sit from -0.047%
       to +0.026% in offset and from -0.039% to +0.036% in gain at tt, against the ramp's
       spreads of 0.0034% and 0.020%.
     - minor
     - Find the cause, then mend the bench or state the fixed error beside its figures.
     - nominal mismatch bench against the ramp's channel lines at tt and ss_cold. Open: not run
       since the finding.
   * - R37
     - CI took 52 minutes and 299 CPU-minutes (CI run of 01ab2d0), and the model bench, its
       planted fault and the flow add to it.
     - serious
     - Slot lines from sources in the mismatch bench once R34 holds; every planted fault aimed
       at a short bench.
     - README run-time table from the CI run. Open, in the pending list (ci-time): the CI run
       of 5bbd254 (by hand, fresh clone) took 55 minutes and 371 CPU-minutes with the model
       bench, its planted fault, the blocks, noise and mux_offset benches and the flow, make
       test running beside the sign-off.
   * - R38
     - After a full-scale step the samples of one cell drift by 0.013 to 0.043% over 40 ns with
       every rail forced, and the source is not found.
     - minor
     - Force the remaining shared nodes in turn in a copy, then mend the source or record it.
     - residue bench, rows step_error and step_tail, which the datasheet records. Open: the
       front end alone leaves 0.002% of a full-scale step in the next window (front_step block
       bench at tt), so the source lies elsewhere and is not found, and the model does not carry
       the tail. step_tail is in the pending list.
   * - R39
     - The slot-flop stand-in removes 196 of the mismatch bench's 768 MOS, not 312, so it saves
       about 35 CPU-minutes and leaves CI near 264 CPU-minutes before the model and the flow.
     - serious
     - List measured levers that bring the whole CI under about 210 CPU-minutes before building
       them; ci-time stays pending with its shortfall until then.
     - README run-time table. Open, in the pending list (ci-time).
   * - R40
     - Resizing the mux for its offset share loads the held nodes. The reset time constant at
       ss_hot follows the held-node capacitance, and reset_residue leaves room for about 4.5%
       more of it (0.14 pF).
     - serious
     - Hold reset_residue at ss_hot as a condition of any resize, size the sinks by area
       first, and grow the follower only with the reset switches scaled to keep the reset time
       constant at or below 0.48 ns.
     - rows offset_sigma and reset_residue at four corners. The sinks are at four times the
       area; both follower cuts missed reset_residue at ss_hot (design note on the output mux).
   * - R41
     - A steering cut that dips y by 100 to 125 mV leaves about 35 mV of the 0.1 V saturation
       margin, and no printed figure shows it.
     - minor
     - The ramp prints the smallest margin of y and vdd - z to saturation, handover dips
       included; a cut that leaves less than 0.1 V has INL and gain given at that corner.
     - ramp at four corners. Open: the ramp prints the node minima y_min_v and vdd_z_min_v,
       not margins to saturation, and no new steering cut has been built.
   * - R42
     - Channel offset pooled over four channels reads 0.117% at ss_hot; the mux's followers
       and sinks alone give 0.10%.
     - minor
     - Sinks at four times the area.
     - mux_offset_sigma; make offset-pooled. Open: 0.112%, in the pending list.
   * - R43
     - A full-scale step just before a window opens is still settling in that window, which
       misses step_error.
     - minor
     - The row and the datasheet say where the steps fall.
     - No bench runs it; datasheet section 4.3 states it.
