.. ==============================================================================
.. datasheet.rst      mooringhold integrating sample-and-hold datasheet
.. ==============================================================================

=====================================================
mooringhold four-way integrating sample-and-hold
=====================================================

1 Description
=============

mooringhold is a four-way time-interleaved integrating sample-and-hold for IHP SG13G2. It
samples a 1 V differential input at 100 MS/s aggregate and is the acquisition front end of an
industrial and automotive data-acquisition chip. The analog blocks use sg13_hv devices at 3.0
to 3.6 V and cap_cmim capacitors, and the phase sequencer uses the kit's standard cells at
1.08 to 1.32 V.

A regulated triode transconductor turns the input into a pair of currents. Current-steering
switches pour them into one of four discharged capacitor cells for one 10 ns slot, so each
held value is the mean over its window of the input as the transconductor passes it on. At
tt the transconductor's current lags the input by 0.60 ns: after a delay of 0.074 ns, 48% of
a step follows with a time constant of 0.022 ns and 52% with one of 1.00 ns (front_step
bench, transconductor schematic, make model-params at commit 31290b6). Because the held
value is a window mean, an early or late window edge moves it by the input times the edge
error over 10 ns, whatever the input's slope, and the input sees only the transconductor's
gates in every slot. Common mode is held by fixed current sources ratioed to the bias
generator, without feedback. The held common mode is nominally 1.75 V. A source-follower mux
shows each cell for 10 ns into 1 pF.

1.1 Block diagram
-----------------

The signal path and its control are shown below.

::

                vcm                       cmsource (I_P, from bias)
                 |                          zp   zn
    inp --+      |                           |    |      P-steer, N-steer, reset
    inn --+-> [ gm ] --yp,yn--> [ core: 4 x cell ] --cp0..3,cn0..3--> [ mux ] --> outp, outn
               regulated           2 pF caps, steering, reset      followers, select    1 pF each
               triode pair                ^     ^    ^                    ^
     [ bias ] -> nb, pb, pcm, vds         |     |    |                    |
     [ levels ] -> vhn, vlp, vrst --> [ driver x 16 ] <-- slot[3:0], rst_ph[3:0] <-- [ sequencer ] <-- clk, rst_n
                                                                                      (kit cells, vddl)

1.2 Netlists behind the figures
-------------------------------

Only the core, the four capacitor cells with their steering and reset switches, is drawn.
Every bench that holds the core simulates it extracted from its layout with capacitance only,
and every other block as its schematic with estimated wire loads. The noise bench holds single
cells, which are schematic. The sign-off table reads "on the schematic" for every
row, including rows whose benches simulate the extracted core, so the netlist column of the
tables below is read from the cells that each run simulated. No figure in section 4 comes
from the real-number model except the rows of the model itself.

2 Pins
======

The IP has the pins in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 22 50

   * - pin
     - type
     - range
     - function
   * - vdd
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - vddl
     - supply
     - 1.08 to 1.32 V
     - logic supply of the sequencer and the level shifters
   * - vss
     - ground
     - 0 V
     - ground and substrate
   * - inp, inn
     - analog input
     - vcm +- 0.25 V
     - differential input, 1 V full scale
   * - vcm
     - analog input
     - 1.5 V +- 50 mV
     - input common-mode reference, also feeds the bias replica
   * - clk
     - logic input
     - vddl
     - 100 MHz slot clock, duty 45 to 55%
   * - rst_n
     - logic input
     - vddl
     - sequencer reset, active low
   * - outp, outn
     - analog output
     - 1.4 to 2.2 V
     - channel shown in the current slot, outp - outn rising with inp - inn
   * - chan[1:0]
     - logic output
     - vddl
     - index of the channel shown at outp and outn

The first held value after rst_n is released is not valid, because its window starts while
the shared transconductor nodes still settle from reset.

3 Operating conditions
======================

The IP is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - condition
     - min
     - typ
     - max
     - unit
   * - analog supply vdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - logic supply vddl
     - 1.08
     - 1.2
     - 1.32
     - V
   * - junction temperature
     - -40
     - 27
     - 125
     - C
   * - input common mode vcm
     - 1.45
     - 1.5
     - 1.55
     - V
   * - differential input inp - inn
     - -0.5
     -
     - 0.5
     - V
   * - clock frequency (100 MS/s aggregate)
     -
     - 100
     -
     - MHz
   * - clock duty
     - 45
     - 50
     - 55
     - %
   * - load on outp and on outn
     -
     - 1
     -
     - pF

The benches feed each input from vcm through 50 ohm and the clock through a kit inverter with
100 ps edges. The corners of the table below are those of every figure in section 4.

.. list-table::
   :header-rows: 1
   :widths: 15 15 15 15 15 25

   * - corner
     - MOS
     - vdd
     - vddl
     - temperature
     - resistors, capacitors
   * - tt
     - typical
     - 3.3 V
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 3.0 V
     - 1.08 V
     - -40 C
     - worst case
   * - ss_hot
     - slow
     - 3.0 V
     - 1.08 V
     - 125 C
     - worst case
   * - ff_hot
     - fast
     - 3.6 V
     - 1.32 V
     - 125 C
     - best case

4 Electrical characteristics
============================

Each row is a row of the sign-off, which holds its figure to the limit at every corner that
the row names. Percentages are of the 1 V differential full scale and referred to the input.
A missed row is shown as missed with its figure, and rows whose benches are not built yet are
shown as not measured.

.. begin electrical: written by make datasheet from the sign-off report

The table gives each row's limit, its figure at tt and its worst figure over the corners and
samples that the row names, from the CI run of commit 5bbd254 on 2026-12-25. A row that this run
did not measure is marked so and has no figure.

.. list-table::
   :header-rows: 1
   :widths: 18 14 9 9 6 16 16 12

   * - row
     - limit
     - typical
     - worst
     - unit
     - bench, worst at
     - netlist
     - status
   * - ``function_tt``
     - at most 0
     - 0
     - 0
     -
     - ramp, tt
     - core extracted, the rest schematic
     - met
   * - ``function``
     - at most 0
     - 0
     - 0
     -
     - ramp, tt
     - core extracted, the rest schematic
     - met
   * - ``inl``
     - at most 0.5
     - 0.088498
     - 0.13649
     - %
     - ramp, ss_hot
     - core extracted, the rest schematic
     - met
   * - ``inl_typ_stretch``
     - at most 0.25
     - 0.088498
     - 0.088498
     - %
     - ramp, tt
     - core extracted, the rest schematic
     - met (stretch)
   * - ``channel_offset_spread``
     - at most 0.1
     - 0.0018767
     - 0.0053231
     - %
     - ramp, ss_hot
     - core extracted, the rest schematic
     - met
   * - ``offset_sigma``
     - at most 0.1
     - 0.069608
     - 0.087869
     - %
     - mismatch, ss_hot, sigma of 16 samples
     - core extracted, the rest schematic
     - met
   * - ``channel_gain_spread``
     - at most 0.15
     - 0.021224
     - 0.027652
     - %
     - ramp, ss_hot
     - core extracted, the rest schematic
     - met
   * - ``gain_mismatch_sigma``
     - at most 0.15
     - 0.16341
     - 0.4027
     - %
     - mismatch, ss_cold, sigma of 16 samples
     - core extracted, the rest schematic
     - missed
   * - ``gain_40mhz``
     - at least -0.5, at most 0.5
     - -0.15324
     - -0.3212
     - dB
     - sine40, ss_cold
     - core extracted, the rest schematic
     - met
   * - ``droop``
     - at most 0.1
     - 0.06082
     - 0.069622
     - %
     - droop, ss_hot
     - core extracted, the rest schematic
     - met
   * - ``reset_residue``
     - at most 0.01
     - 0.0069603
     - 0.0083467
     - %
     - residue, ff_hot
     - core extracted, the rest schematic
     - met
   * - ``step_error``
     - at most 0.5
     - 0.045243
     - 0.057096
     - %
     - residue, ss_cold
     - core extracted, the rest schematic
     - met
   * - ``step_tail``
     - at most 0.1
     - 0.095399
     - 0.10753
     - %
     - residue, ss_cold
     - core extracted, the rest schematic
     - missed
   * - ``window_late``
     - at least 0.2, at most 0.3
     - 0.24973
     - 0.24873
     - %
     - blocks, ff_hot
     - core extracted, the rest schematic
     - met
   * - ``mux_settling``
     - at most 0.1
     - 0.032106
     - 0.039565
     - %
     - settle, ff_hot
     - core extracted, the rest schematic
     - met
   * - ``held_cm``
     - at most 200
     - 45.638
     - 74.105
     - mV
     - ramp, ff_hot
     - core extracted, the rest schematic
     - met
   * - ``held_cm_vcm``
     - at most 200
     - 109.65
     - 139.51
     - mV
     - droop, ff_hot vcm=1.55
     - core extracted, the rest schematic
     - met
   * - ``input_cap``
     - at most 100
     - 65.977
     - 66.979
     - fF
     - blocks, ss_cold
     - core extracted, the rest schematic
     - met
   * - ``input_cap_change``
     - at most 1
     - 0.1005
     - 0.21208
     - fF
     - blocks, ss_cold
     - core extracted, the rest schematic
     - met
   * - ``input_noise``
     - at most 0.11
     - 0.07613
     - 0.088102
     - %
     - noise, ss_cold
     - schematic
     - met
   * - ``power``
     - at most 12
     - 11.072
     - 11.072
     - mW
     - ramp, tt
     - core extracted, the rest schematic
     - met
   * - ``block_power``
     - at most 12
     - 10.894
     - 10.894
     - mW
     - blocks, tt
     - core extracted, the rest schematic
     - met
   * - ``loop_phase_margin``
     - at least 60
     - 69.52
     - 64.049
     - deg
     - stability, ff_hot
     - core extracted, the rest schematic
     - met
   * - ``bias_startup``
     - at most 5
     - 0.90726
     - 1.2143
     - us
     - startup, ss_hot t_ramp=1e-08
     - schematic
     - met
   * - ``model_agreement``
     - at most 0.2
     - 0.11198
     - 0.13311
     - %
     - model, ss_cold
     - model
     - met
   * - ``sfdr_stretch``
     - at least 55
     - 61.542
     - 56.634
     - dB
     - model, ss_hot
     - model
     - met (stretch)
   * - ``sequencer_bench``
     - at most 0
     - 0
     - 0
     -
     - seqbench, tt
     - sequencer RTL
     - met
   * - ``sequencer_reset``
     - at most 0
     - 0
     - 0
     -
     - seqbench, tt
     - sequencer RTL
     - met
   * - ``sequencer_routing``
     - at most 0
     - 0
     - 0
     -
     - seqflow, tt
     - sequencer flow
     - met
   * - ``sequencer_setup``
     - at least 0
     - 1.8319
     - 1.8319
     - ns
     - seqflow, tt
     - sequencer flow
     - met
   * - ``sequencer_hold``
     - at least 0
     - 0.0975
     - 0.0975
     - ns
     - seqflow, tt
     - sequencer flow
     - met
   * - ``mux_offset_sigma``
     - at most 0.55
     -
     - 0.48553
     - mV
     - mux_offset, ss_hot, sigma of 160 samples
     - schematic
     - met

.. end electrical: written by make datasheet from the sign-off report

The channel offset sigma pooled over the four channels misses the 0.1% limit at ss_hot
(0.112%, make offset-pooled on the circuit of commit 3186769, 32 samples, extracted core),
although the offset_sigma row's channel 0 estimate on 16 samples meets it.

4.1 Held value against window timing
------------------------------------

The blocks bench feeds the front end, the core, the mux and the sixteen switch drivers, each
from its own supply, with the slot and reset lines from sources through kit buffers with
100 ps edges, and loads the outputs with 1 pF. It runs twice in one deck. In the second run
the slot edge that ends cell 1's window comes 50 ps late, which moves the turn-off of cell 1's
steering switches and the turn-on of cell 2's together, as a late clock edge does. Cell 1's
held value is read at the end of its hold.

.. begin window: written by make datasheet from the sign-off report

The table gives cell 1's held value at +0.5 V differential input when its window ends 50 ps
late, against the same run with the window on time, at each corner, from the blocks bench (core
extracted, the rest schematic), of the CI run of commit 5bbd254 on 2026-12-25. The bench moves
the slot edge that ends the window, so the N-steer driver that closes this cell and the one that
opens the next both switch 50 ps later.

.. list-table::
   :header-rows: 1
   :widths: 40 8 13 13 13 13

   * - figure
     - unit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - held gain, held difference over input
     -
     - 0.7001
     - 0.6977
     - 0.5544
     - 0.7958
   * - change of the held difference
     - uV
     - 1748
     - 1750
     - 1383
     - 1979
   * - change, share of the held value
     - %
     - 0.4995
     - 0.5018
     - 0.4989
     - 0.4975
   * - change, referred to the input
     - % FS
     - 0.2497
     - 0.2509
     - 0.2494
     - 0.2487

.. end window: written by make datasheet from the sign-off report

The held value grows by the window's extra length over its 10 ns, so a held value at full
scale moves by about 0.25% of full scale for 50 ps. A track-and-hold at DC input would not
move, and at a full-scale 40 MHz input it would move by up to the slope times 50 ps, about
0.6% of full scale. The window_late row holds the figure between 0.2 and 0.3% at every corner.

4.2 Input capacitance
---------------------

The second run of the blocks bench also pulses both inputs by 20 mV of opposite sign in the
reset, integrate and hold slots of cell 0, and compares the charge drawn through each 50 ohm
source in the 2 ns after each edge with the first run's. The pulses start 10 ns after cell
1's late window end and return before its held value is read. A pulse before that window
moved the held value by 4% of the late-window figure, and a pulse 2 ns after the moved edge
took part of that edge's settling into its charge. As placed, the late-window figure at tt is
the same with and without the pulses (1747.0 uV, the second by hand with the pulses removed).

.. begin input capacitance: written by make datasheet from the sign-off report

The table gives the capacitance seen at each input pin in each phase of cell 0, at +0.5 V
differential input, at each corner. Each figure is the charge drawn through the pin's 50 ohm
source in the 2 ns after each edge of a 20 mV pulse (of opposite sign at the two pins), less the
charge of the same interval in a run without the pulse, over the step. It comes from the blocks
bench (core extracted, the rest schematic), of the CI run of commit 5bbd254 on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 40 8 13 13 13 13

   * - figure
     - unit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - inp, cell 0 in reset
     - fF
     - 65.88
     - 66.77
     - 65.74
     - 64.35
   * - inp, cell 0 integrating
     - fF
     - 65.98
     - 66.98
     - 65.77
     - 64.38
   * - inp, cell 0 holding
     - fF
     - 65.98
     - 66.98
     - 65.77
     - 64.38
   * - inn, cell 0 in reset
     - fF
     - 63.69
     - 65.25
     - 62.61
     - 61.05
   * - inn, cell 0 integrating
     - fF
     - 63.78
     - 65.44
     - 62.62
     - 61.07
   * - inn, cell 0 holding
     - fF
     - 63.78
     - 65.44
     - 62.61
     - 61.07

.. end input capacitance: written by make datasheet from the sign-off report

The input sees the transconductor's triode gates and their wiring, whose drains the boosters
hold still, so the capacitance does not follow the phase. The capacitance at inp and inn
differs by a few femtofarads at full-scale input, because the two triode gates then sit
0.5 V apart.

4.3 Step response and reset residue
-----------------------------------

The residue bench changes the input from +0.5 V to -0.5 V differential and back, nine slots
apart, each in the middle of a window, half a slot before the next window opens, with the
sequencer's transistor netlist at 45% clock duty. Its step error is the read-out of the
first window after a step against the settled read-outs of that cell at the new level, its
tail the largest drift of one cell's read-outs at one level, and its residue what is left of
the previous sample on the held nodes just before a window. A step that comes just before a
window opens is still settling in that window, whose read-out then misses the step_error
limit.

.. begin steps: written by make datasheet from the sign-off report

The table gives the step figures at each corner, in % of full scale referred to the input, from
the residue bench (core extracted, the rest schematic), of the CI run of commit 5bbd254 on
2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 20 14 13 13 13 13

   * - row
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - ``step_error``
     - at most 0.5
     - 0.04524
     - 0.0571
     - 0.02943
     - 0.004029
   * - ``step_tail``
     - at most 0.1
     - 0.0954
     - 0.1075
     - 0.09142
     - 0.1032
   * - ``reset_residue``
     - at most 0.01
     - 0.00696
     - 0.006114
     - 0.006404
     - 0.008347

.. end steps: written by make datasheet from the sign-off report

Where the tail row is missed, the table gives its figure. The drift's source is described, as
far as it has been found, in the design note on integration.

4.4 Noise
---------

The noise figures are estimates. ngspice has no periodic noise analysis, so the sampled noise
is built from .noise analyses at the operating point and is not a transient noise run.

.. begin noise: written by make datasheet from the sign-off report

The table gives the noise estimate at each corner, every figure but the first three referred to
the input. ngspice has no periodic noise analysis and its devices are silent in a transient, so
the noise bench (schematic) runs three .noise analyses at the operating point: the front end
into one cell's conducting steering pair, weighted by the 10 ns window (sin(pi f T)/(pi f T)
squared, 1 kHz to 10 GHz), the held difference of a cell in reset (its kT/C, 1 kHz to 100 GHz),
and the mux output with a held channel shown (1 kHz to 10 GHz). The three are referred to the
input through the held gain and the mux gain that the bench measures, and added as powers.
Figures are from the CI run of commit 5bbd254 on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 40 8 13 13 13 13

   * - figure
     - unit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - transconductance into the held nodes at 10 MHz
     - uS
     - 195.2
     - 208
     - 167.1
     - 206.8
   * - held-node capacitance with follower and wiring
     - fF
     - 2727
     - 2923
     - 2943
     - 2538
   * - held gain, Gm T / C
     -
     - 0.7158
     - 0.7117
     - 0.568
     - 0.815
   * - front end, input-referred density at 10 MHz
     - nV/rtHz
     - 99.17
     - 119.5
     - 74.51
     - 64.5
   * - front end, rms of one sample
     - uV
     - 715.5
     - 852.4
     - 541
     - 472.8
   * - reset noise left on a cell
     - uV
     - 98.87
     - 82.64
     - 136.7
     - 107
   * - mux output, whole band
     - uV
     - 240.6
     - 206.7
     - 383
     - 261
   * - one sample, all three
     - uV
     - 761.3
     - 881
     - 676.8
     - 550.5
   * - one sample, all three
     - % FS
     - 0.07613
     - 0.0881
     - 0.06768
     - 0.05505

.. end noise: written by make datasheet from the sign-off report

The front end gives most of the noise. By hand analysis its largest part is the boosters'
input noise, which reaches the triode drains, whose conductance is several times the pair's
transconductance. ngspice lists no noise by device for the kit's MOS models, so that split was
not simulated. The kit's rppd resistors make thermal noise in .noise (a 17 kohm rppd
against 1 Mohm gave 16.7 nV/rtHz, as 4kTR predicts, run by hand), and the noise bench asks for
the Sparse solver, because KLU breaks .noise. The estimate leaves out the clock's jitter,
the input source and anything after outp and outn.

4.5 Power
---------

.. begin power: written by make datasheet from the sign-off report

The table gives each block's mean power over one 40 ns cycle at tt (3.3 V, 1.2 V, 27 C) and 100
MS/s, from the blocks bench (core extracted, the rest schematic), which feeds each block from
its own supply, and the whole circuit's from the power row of the ramp bench (core extracted,
the rest schematic), both of the CI run of commit 5bbd254 on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 60 15 15

   * - block
     - supply
     - power (mW)
   * - bias, transconductor, common-mode source, levels, with the drivers' rail loads
     - vdd
     - 2.74
   * - mux, held-node followers and output pair
     - vdd
     - 6.50
   * - N-steer drivers (four)
     - vdd
     - 0.34
   * - P-steer drivers (four)
     - vdd
     - 0.58
   * - reset drivers (four)
     - vdd
     - 0.51
   * - select drivers (four)
     - vdd
     - 0.21
   * - level shifter inputs (sixteen)
     - vddl
     - 0.01
   * - blocks together
     -
     - 10.89
   * - whole circuit, power row (ramp bench)
     - vdd, vddl
     - 11.07
   * - rest: sequencer, clock cell and the difference between the benches
     - vddl, vdd
     - 0.18

.. end power: written by make datasheet from the sign-off report

The front end's figure includes the mean load of the N-steer and P-steer drivers on the vhn
and vlp rails, which the levels block supplies. The blocks bench leaves out the sequencer and
takes the slot lines from kit buffers, whose supply is not counted.

5 Timing
========

All edges derive from the rising edge of clk except the end of each reset phase, which
follows the falling edge. Cell k is reset in the first half of slot k, integrates in slot k+1,
holds in slots k+2 and k+3, and is shown by the mux during slot k+2. The phase diagram below
gives a cycle and a half.

::

    clk      _/~~~~\__/~~~~\__/~~~~\__/~~~~\__/~~~~\__/~~~~\__
    slot     |   0    |   1    |   2    |   3    |   0    |   1    |
    cell 0   | reset  | integ  | shown  | hold   | reset  | integ  |
    cell 1   | hold   | reset  | integ  | shown  | hold   | reset  |
    cell 2   | shown  | hold   | reset  | integ  | shown  | hold   |
    cell 3   | integ  | shown  | hold   | reset  | integ  | shown  |
    out      | cell 2 | cell 3 | cell 0 | cell 1 | cell 2 | cell 3 |

A cell's reset switches conduct in the first half of its reset slot, and its held nodes then
float at the reset level until its window opens. A shown cell is holding, and outp - outn is
read 8 ns after its select edge.

The table gives the controls of cell k.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - control
     - active
     - edge rule
   * - reset, rst_ph[k]
     - first half of slot k
     - at least 4.5 ns at 45% clock duty, and off before cell k's steering turns on
   * - N-steer and P-steer
     - slot k+1
     - cell k's switches turn on as cell k-1's turn off; the window edge is the midpoint of
       that handover
   * - select, sel[k]
     - slot k+2
     - break before make between channels; the output is settled to 0.1% of full scale
       8 ns after the select edge (row mux_settling)
   * - chan[1:0]
     - slot k+2
     - equals k while cell k is shown

6 Typical characteristics
=========================

Each plot names its run and its netlist in its title.

The transfer and INL of the ramp at tt are shown below, drawn by make datasheet-plots from the
ramp run at tt of the CI run of commit 5bbd254 (extracted core, the rest schematic).

.. image:: ramp_tt.png
   :width: 90%

The gain against input frequency is shown beside the boxcar response below, from the sine
bench at tt at 10, 25, 40 and 49 MHz (signoff sim by hand with the deck of commit 176b2e7, as
make gain-plot runs it). The 0.5 dB lines are the limits of the gain_40mhz row.

.. image:: gain_tt.png
   :width: 90%

The mux output after each select edge of full-scale steps between consecutive channels is
shown below, drawn by make datasheet-plots from the settle run at tt of the CI run of commit
5bbd254 (extracted core, the rest schematic). Each trace is taken against its own value 9 ns after the select edge,
and the red line marks the read-out at 8 ns.

.. image:: settle_tt.png
   :width: 90%

The drawn core is shown below (make layout-plot).

.. image:: core_layout.png
   :width: 70%
