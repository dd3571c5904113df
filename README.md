# mooringhold

mooringhold is a four-way time-interleaved integrating sample-and-hold for IHP SG13G2.
It samples a 1 V differential input at 100 MS/s aggregate by integrating the current of a
transconductor on one of four discharged capacitor cells for a fixed 10 ns window, and shows
each held sample through a source-follower mux for 10 ns into 1 pF. It is the acquisition
front end of an industrial and automotive data-acquisition chip. The technique follows
"Current-mode integrating sample-and-hold with four subsampled parallel outputs" (IEEE Custom
Integrated Circuits Conference 1995, paper 26.1), with the common-mode feedback of that
paper replaced by fixed current sources ratioed to the bias generator.

## 1 Block diagram

The signal path and its control are shown below. Every block is a hand-written SPICE
subcircuit under `circuits/`, and the phase sequencer is SystemVerilog mapped by Yosys to the
kit's standard cells.

```
            vcm                       cmsource (I_P, from bias)
             |                          zp   zn
inp --+      |                           |    |      P-steer, N-steer, reset
inn --+-> [ gm ] --yp,yn--> [ core: 4 x cell ] --cp0..3,cn0..3--> [ mux ] --> outp, outn
           regulated           2 pF caps, steering, reset      followers, select    1 pF each
           triode pair                ^     ^    ^                    ^
 [ bias ] -> nb, pb, pcm, vds         |     |    |                    |
 [ levels ] -> vhn, vlp, vrst --> [ driver x 16 ] <-- slot[3:0], rst_ph[3:0] <-- [ sequencer ] <-- clk, rst_n
                                                                                  (kit cells, vddl)
```

## 2 Results

The datasheet (doc/datasheet.rst) gives every figure with the netlist and the run that it
comes from, its typical curves, pins, operating conditions and timing. The table below is its
summary. Only the core is drawn, and every bench that holds it simulates it extracted
(capacitance only), with the other blocks as schematics with estimated wire loads. The
sign-off tool's status column reads "on the schematic" for those rows too. model_agreement and
sfdr_stretch come from the real-number model, and the sequencer_* rows from the logic's Icarus
benches and the stock OpenROAD flow. The table is written by `make results` from the sign-off
report of the CI run that it names.

<!-- begin results: written by make results from the sign-off report -->
The table gives each row's figure at tt and its worst over the corners and samples that the row names, from the CI run of commit 5bbd254 on 2026-12-25.

| row | limit | typical | worst | unit | where worst | status | what it is |
|---|---|---|---|---|---|---|---|
| function_tt | at most 0 | 0 | 0 |  | tt | met on the schematic | read-out samples of a 64-slot differential ramp, shown by the mux in sequencer order, that miss the input's window mean by more than 1% of full scale after one common gain and offset fit |
| function | at most 0 | 0 | 0 |  | tt | met on the schematic | the same count at every corner |
| inl | at most 0.5 | 0.088498 | 0.13649 | % | ss_hot | met on the schematic | largest deviation of a channel's read-out samples from that channel's least-squares line, over a +-0.5 V differential ramp at 100 MS/s |
| offset_sigma | at most 0.1 | 0.069608 | 0.087869 | % | ss_hot, sigma of 16 samples | met on the schematic | channel 0 offset through the mux less the mean of the four, times sqrt(4/3), zero differential input, before any trim |
| gain_mismatch_sigma | at most 0.15 | 0.16341 | 0.4027 | % | ss_cold, sigma of 16 samples | missed on the schematic | channel 0 gain less the mean of the four, relative to that mean, times sqrt(4/3) |
| gain_40mhz | at least -0.5, at most 0.5 | -0.15324 | -0.3212 | dB | ss_cold | met on the schematic | gain at 40 MHz relative to DC, less 20 log10 of sin(pi f T)/(pi f T) with T = 10 ns (-2.42 dB) |
| droop | at most 0.1 | 0.06082 | 0.069622 | % | ss_hot | met on the schematic | change of the held differential value over the 20 ns hold at full-scale input; the specification names 125 C and the fast corner, and every corner is held |
| mux_settling | at most 0.1 | 0.032106 | 0.039565 | % | ff_hot | met on the schematic | output error 8 ns after select, after a full-scale step between consecutive channels, against the value that the same channel shows after a long dwell |
| power | at most 12 | 11.072 | 11.072 | mW | tt | met on the schematic | mean power from vdd and vddl together over whole 40 ns cycles at 100 MS/s |
| held_cm | at most 200 | 45.638 | 74.105 | mV | ff_hot | met on the schematic | largest distance of a held sample's common mode from the nominal held common mode stated in the datasheet |
| inl_typ_stretch | at most 0.25 | 0.088498 | 0.088498 | % | tt | met on the schematic (stretch) | inl_typ_stretch |
| loop_phase_margin | at least 60 | 69.52 | 64.049 | deg | ff_hot | met on the schematic | smallest phase margin over every feedback loop of the design, loaded as in the circuit |
| bias_startup | at most 5 | 0.90726 | 1.2143 | us | ss_hot t_ramp=1e-08 | met on the schematic | time from the supply passing 90% until every bias current of the generator stays within 5% of its final value, for a 10 ns and a 100 us supply ramp |
| model_agreement | at most 0.2 | 0.11198 | 0.13311 | % | ss_cold | met on the schematic | largest difference between the model's and the transistors' sampled values on a 16-step ramp, with the model's parameters taken from block simulations at the same corner |
| sfdr_stretch | at least 55 | 61.542 | 56.634 | dB | ss_hot | met on the schematic (stretch) | spurious-free dynamic range of the model for a 12.5 MHz full-scale input |
| sequencer_bench | at most 0 | 0 | 0 |  | tt | met | failed checks of the self-checking bench around the model |
| sequencer_reset | at most 0 | 0 | 0 |  | tt | met | output bits that are unknown after reset, in Icarus |
| sequencer_routing | at most 0 | 0 | 0 |  | tt | met | routing and DRC violations left by the stock OpenROAD flow |
| sequencer_setup | at least 0 | 1.8319 | 1.8319 | ns | tt | met | worst setup slack over the slow and fast corners with a 5% derate |
| sequencer_hold | at least 0 | 0.0975 | 0.0975 | ns | tt | met | worst hold slack over the slow and fast corners with a 5% derate |
| channel_offset_spread | at most 0.1 | 0.0018767 | 0.0053231 | % | ss_hot | met on the schematic | largest channel offset from the mean of the four, from each channel's own line on the ramp; a fixed offset between channels passes the sigma row |
| channel_gain_spread | at most 0.15 | 0.021224 | 0.027652 | % | ss_hot | met on the schematic | largest channel gain deviation from the mean of the four, from each channel's own line on the ramp |
| mux_offset_sigma | at most 0.55 |  | 0.48553 | mV | ss_hot, sigma of 160 samples | met on the schematic | the mux alone at its operating point: channel 0 offset less the mean of the four, times sqrt(4/3), referred to the held nodes; 0.55 mV is 0.1% of full scale through a held gain of 0.55, just under the lowest of the corners (0.568 at ss_hot, noise bench), so the mux alone meets the channel offset limit |
| reset_residue | at most 0.01 | 0.0069603 | 0.0083467 | % | ff_hot | met on the schematic | held-node residue, cp - cn just before a window after a full-scale sample of the other sign against the same after a sample of the same sign, every cell at every sign change, referred to the input, at 45% clock duty |
| held_cm_vcm | at most 200 | 109.65 | 139.51 | mV | ff_hot vcm=1.55 | met on the schematic | held common mode at the ends of the input common-mode range, full-scale input |
| step_error | at most 0.5 | 0.045243 | 0.057096 | % | ss_cold | met on the schematic | read-out error of the first window after a full-scale input step, against the settled read-outs of that cell at the new level, referred to the input; held to the INL limit, for a step in the middle of the window before it. A step just before a window opens leaves that window beyond this limit |
| step_tail | at most 0.1 | 0.095399 | 0.10753 | % | ss_cold | missed on the schematic | largest drift of one cell's read-out samples at one input level, after start-up and after each full-scale step, referred to the input; held to 0.1% of full scale, as droop, mux settling and offset are |
| window_late | at least 0.2, at most 0.3 | 0.24973 | 0.24873 | % | ff_hot | met on the schematic | change of the held value, referred to the input, when the end of a window at full-scale input comes 50 ps late; integration makes it 0.5 V x 50 ps / 10 ns = 0.25% of full scale, and 20% is left for the shape of the handover |
| input_cap | at most 100 | 65.977 | 66.979 | fF | ss_cold | met on the schematic | largest capacitance at inp or inn in the reset, integrate and hold slots of a cell, from the charge of each edge of a 20 mV pulse through 50 ohm; the triode gate (9.6 um2 at 4.65 fF/um2) and 20 fF of wiring give about 65 fF, and 35 fF is left for overlap and fringe |
| input_cap_change | at most 1 | 0.1005 | 0.21208 | fF | ss_cold | met on the schematic | largest change of the capacitance at inp or inn between the reset, integrate and hold slots; 1 fF is under 2% of the input capacitance, where a switched-capacitor input would add and remove its 2 pF hold capacitor |
| block_power | at most 12 | 10.894 | 10.894 | mW | tt | met on the schematic | power of the front end, the mux and the switch drivers, each on its own supply, at 100 MS/s; the sequencer is not in this bench |
| input_noise | at most 0.11 | 0.07613 | 0.088102 | % | ss_cold | met on the schematic | rms noise of one sample referred to the input, an estimate from .noise (ngspice has no periodic noise analysis): the front end into one cell weighted by the 10 ns window, the reset noise left on a cell, and the mux output over its whole band; held below the quantization noise of 8 bits (0.113%), the resolution that the 0.5% INL limit supports |
<!-- end results: written by make results from the sign-off report -->

The channel offset sigma pooled over the four channels misses the 0.1% limit at ss_hot (0.112%, make offset-pooled on the circuit of commit 3186769, 32 samples, extracted core), although the offset_sigma row's channel 0 estimate on 16 samples meets it.

The transfer and INL of the ramp at tt (extracted core) are shown below, plotted by `scripts/plot_ramp.py` from the ramp run at tt of the CI run named in the table. `make ramp-plot` makes the same plot from a fresh run, in `build/ramp_tt.png`.

![ramp at tt](doc/ramp_tt.png)

## 3 Getting started

The tools are ngspice, Yosys, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under
`FLOW_HOME`, Python 3 with NumPy, Matplotlib and pytest, the IHP SG13G2 PDK under `PDK_ROOT`,
and `signoff`, the project's sign-off command, which
must be installed. Only a run whose last line begins with `SIGNOFF PASS` is signed off. A last
line that begins with `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`;
`SIGNOFF FAIL` or `SIGNOFF ERROR` fails CI.

Each command installs the Python packages of `requirements.txt` first. To run the ramp at
the typical corner and plot its transfer (written to `build/ramp_tt.png`, about 15 minutes):

```
make ramp-plot
```

To build everything and run the tests:

```
make test
```

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does (tool installs,
build, then the tests beside the sign-off). `make results REPORT=build/signoff/mooringhold`
writes the tables of this README and of the datasheet from a sign-off report, and
`make datasheet-plots REPORT=...` draws the ramp and settle plots from its tt runs. `make layout` draws the core in `build/layout/core.gds`, and
`make layout-check` runs its DRC, LVS and extraction. Three longer runs stay outside CI:
`make crossings` runs the block benches at the crossing corners and writes
doc/crossings.rst (about 63 CPU-minutes), `make mismatch-200` runs the mismatch bench with
200 samples at tt and ss_cold and prints each sigma with its 95% bounds (about 18 CPU-hours),
and `make offset-pooled` runs it with 32 samples at ss_hot and pools the channel offset and
gain sigma over the four channels of each sample (about 100 CPU-minutes).

The model and the logic have their own targets. `make model-params` runs the model bench at
tt and writes the parameter set tests/cases/model_tt.params, and `make model-heldout` compares
the model with a 3.9 MHz sine through the whole circuit at tt (about 17 CPU-minutes).
`make seqbench` runs the sequencer's bench around the model and its reset test, and
`make seqflow` takes the sequencer through the stock OpenROAD flow. `make gain-plot` (about 22
CPU-minutes) and `make settle-plot` draw the datasheet's gain and settling curves from fresh
runs at tt into build/.

## 4 Pins

The IP has the pins in the table below.

| pin | type | range | function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vddl | supply | 1.08 to 1.32 V | logic supply of the sequencer and level shifters |
| vss | ground | 0 V | ground and substrate |
| inp, inn | analog input | vcm +- 0.25 V | differential input, 1 V full scale |
| vcm | analog input | 1.5 V +- 50 mV | input common-mode reference |
| clk | logic input | vddl | 100 MHz slot clock, duty 45 to 55% |
| rst_n | logic input | vddl | sequencer reset, active low |
| outp, outn | analog output | 1.4 to 2.2 V | channel shown in the current slot, outp - outn rising with inp - inn |
| chan[1:0] | logic output | vddl | index of the channel shown |

The first held value after rst_n is released is not valid: its window starts while the
shared transconductor nodes still settle from reset. Every whole-circuit bench releases rst_n at 15 ns
and measures the read-outs from 50 ns on (review finding R17).

## 5 Run times

Each bench run is one single-threaded ngspice, or one command bench that runs its
simulations one after the other (model, seqbench); the flow (seqflow) routes on several
threads, and its figure is wall time. The table gives the time of each bench in the CI run
named in section 2, taken from the start and end of each run folder while other runs and
`make test` shared the machine. The planted faults' reruns are not in the table, and the
closing sentence gives the whole run's CPU time.

The ramp and residue benches run the sequencer's transistor netlist at every corner. The
model bench's 16-step ramp and the blocks bench also take their slot lines from sources
through kit buffers. To
save time, the mismatch bench keeps only the sequencer's four slot flops, whose mismatch
moves the windows, and the sine40, droop and settle benches take the slot lines from sources
through kit buffers (design note on integration). The slots block bench in `make test`
holds both stand-ins to the sequencer's timing.

<!-- begin run times: written by make results from the sign-off report -->
| bench | runs | minutes a run | minutes in all |
|---|---|---|---|
| blocks | 4 | 1.6 | 6.5 |
| droop | 12 | 1.2 | 14.7 |
| mismatch | 64 | 2.6 | 163.7 |
| model | 4 | 4.8 | 19.0 |
| mux_offset | 160 | 0.0 | 3.4 |
| noise | 4 | 0.1 | 0.3 |
| ramp | 4 | 19.2 | 76.8 |
| residue | 4 | 6.7 | 26.9 |
| seqbench | 1 | 0.1 | 0.1 |
| seqflow | 1 | 1.5 | 1.5 |
| settle | 4 | 2.8 | 11.0 |
| sine40 | 4 | 5.1 | 20.4 |
| stability | 4 | 0.1 | 0.5 |
| startup | 8 | 0.0 | 0.2 |
| all benches | | | 345 |

The whole CI run took 55 minutes of wall time on 8 cores and 371 CPU-minutes, the planted faults and the tests included. On 2 cores it would take at least 185 minutes.
<!-- end run times: written by make results from the sign-off report -->

## 6 Repository

The folders are listed below.

| folder | contents |
|---|---|
| circuits | one file per block with its subcircuits, sizes with their reasons |
| benches | ngspice testbenches |
| rtl | phase sequencer and its Yosys script |
| model | real-number SystemVerilog model and its testbench |
| flow | the sequencer's settings and constraints for the stock OpenROAD flow |
| measure | Python measurements of the benches (INL, boxcar fit, droop, settling, mismatch) |
| scripts | gm/ID and delay table builders, netlist writer, plots |
| layout | gdstk script of the drawn core, with the kit's PCells |
| signoff | sign-off configurations (the sampler, the drawn core alone, and the crossings outside CI), the locked limits and the pending list |
| tests | pytest and Icarus tests, planted faults, test cases |
| doc | datasheet, design review findings and design notes |
