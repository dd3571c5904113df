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
faults below. A second reading of the plan added R9 to R11. Each finding is covered
by a bench or a run, named in the table with its state in the last sign-off run.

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
       source time constant. STATE_R1
   * - R2
     - Headroom at the hot corners. vds rises to 0.32 V at 125 C, so a fixed vhn puts
       the cascode in triode, and a fixed vlp starves the I_P source when cold.
     - serious
     - vhn and vlp come from replica stacks that track x(T). Ledger per corner.
     - ramp bench prints y_min_v and vdd_z_min_v; front_dc block bench prints the
       margins of y and vdd - z. STATE_R2
   * - R3
     - Steering handover gap. Neither N-steer switch conducts for 0.25 to 0.3 ns,
       y falls 0.15 to 0.22 V and the boosters are kicked.
     - serious
     - Steering drivers turn off 0.3 to 0.5 ns after the next turns on.
     - ramp bench prints yp, yn, zp and zn handover swings; driver bench prints the
       overlaps. STATE_R3
   * - R4
     - Offset sigma at G = 0.66 with 40 uA sinks reaches 0.13%.
     - serious
     - Follower gate area at least 600 um2, sinks at gm/ID of 5 or less.
     - mismatch bench, 16 samples at four corners (row offset_sigma). STATE_R4
   * - R5
     - Sequencer lock-up after a reset released inside the flops' recovery window.
     - serious
     - Asynchronous assertion, two-flop synchronizer, self-correcting ring.
     - Icarus test of all 16 ring states; ngspice run of the mapped netlist with
       rst_n released 0 to 400 ps after a clock edge. STATE_R5
   * - R6
     - CI time. The estimate left out build, extraction and faults.
     - serious
     - Short mismatch transient, faults aimed at short benches, run times measured.
     - Run-time table in the README. STATE_R6
   * - R7
     - Reset residue at 45% clock duty, tau of 0.45 ns leaves 0.013%.
     - minor
     - Reset switch sized for tau below 0.4 ns.
     - residue bench at 45% duty, four corners (row reset_residue). STATE_R7
   * - R8
     - vlp rail current of about 30 uA lifts a weak follower rail and collapses I_P.
     - minor
     - Each rail sources or sinks twice its drivers' mean current.
     - ramp bench prints vhn, vlp and vrst ripple over a cycle. STATE_R8
   * - R9
     - A fixed offset or gain difference between channels passes the sigma rows,
       which remove whatever is common to all samples.
     - serious
     - Rows on the largest channel offset and gain deviation from the mean of the
       four, from each channel's line on the ramp.
     - rows channel_offset_spread and channel_gain_spread. STATE_R9
   * - R10
     - No bench gives a cell two unlike samples in a row, so incomplete reset is
       fitted out as gain and offset.
     - serious
     - A run whose full-scale input changes sign every eight slots at 45% duty.
     - residue bench (row reset_residue). STATE_R10
   * - R11
     - The levels block had no steady reference for vrst. A divider from vdd moves
       by 320 mV over the supply range.
     - serious
     - levels takes vcm and derives vrst from it.
     - row held_cm_vcm (droop bench at vcm of 1.45 and 1.55 V). STATE_R11
