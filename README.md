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

Every figure below is from the schematic with estimated wire loads: no layout is drawn yet, and no figure comes from the model. The table gives each row's worst figure in the CI run of 23 December 2026, over the corners and samples that the row names.

| row | limit | worst | unit | where | status |
|---|---|---|---|---|---|
| function_tt | at most 0 | 0 |  | tt | met on the schematic |
| function | at most 0 | 0 |  | tt | met on the schematic |
| inl | at most 0.5 | 0.14565 | % | ss_cold | met on the schematic |
| offset_sigma | at most 0.1 | 0.12823 | % | ss_hot, sigma of 16 samples | missed on the schematic |
| gain_mismatch_sigma | at most 0.15 | 0.41716 | % | ss_cold, sigma of 16 samples | missed on the schematic |
| gain_40mhz | at least -0.5, at most 0.5 | -0.32138 | dB | ss_cold | met on the schematic |
| droop | at most 0.1 | 0.078431 | % | ss_cold | met on the schematic |
| mux_settling | at most 0.1 | 0.058321 | % | ff_hot | met on the schematic |
| power | at most 12 | 11.195 | mW | tt | met on the schematic |
| held_cm | at most 200 | 118.62 | mV | ff_hot | met on the schematic |
| inl_typ_stretch | at most 0.25 | 0.13005 | % | tt | met on the schematic (stretch) |
| loop_phase_margin | at least 60 | 64.071 | deg | ff_hot | met on the schematic |
| bias_startup | at most 5 | 0.14046 | us | ss_hot t_ramp=1e-08 | met on the schematic |
| model_agreement | at most 0.2 |  | % |  | not measured |
| sfdr_stretch | at least 55 |  | dB |  | not measured (stretch) |
| sequencer_bench | at most 0 |  |  |  | not measured |
| sequencer_reset | at most 0 |  |  |  | not measured |
| sequencer_routing | at most 0 |  |  |  | not measured |
| sequencer_setup | at least 0 |  | ns |  | not measured |
| sequencer_hold | at least 0 |  | ns |  | not measured |
| channel_offset_spread | at most 0.1 | 0.004716 | % | ss_hot | met on the schematic |
| channel_gain_spread | at most 0.15 | 0.015771 | % | ss_cold | met on the schematic |
| reset_residue | at most 0.01 | 1.1985 | % | ss_cold | missed on the schematic |
| held_cm_vcm | at most 200 | 185.88 | mV | ff_hot vcm=1.55 | met on the schematic |

The transfer and INL of the ramp at tt (schematic) are shown below, plotted by `scripts/plot_ramp.py` from the ramp run at tt of the same CI run; `make ramp-plot` makes the same plot from a fresh run.

![ramp at tt](doc/ramp_tt.png)

## 3 Getting started

The tools are ngspice, Yosys, Icarus Verilog, Python 3 with NumPy, Matplotlib and pytest,
the IHP SG13G2 PDK under `PDK_ROOT`, and `signoff`, the project's sign-off command, which
must be installed. Only a run whose last line begins with `SIGNOFF PASS` is signed off. A last
line that begins with `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`;
`SIGNOFF FAIL` or `SIGNOFF ERROR` fails CI.

To run the ramp at the typical corner and plot its transfer (written to `doc/ramp_tt.png`):

```
make ramp-plot
```

To build everything and run the tests:

```
make test
```

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does (tool installs,
build, tests and sign-off).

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
| outp, outn | analog output | 1.4 to 2.2 V | channel shown in the current slot |
| chan[1:0] | logic output | vddl | index of the channel shown |

The first held value after rst_n is released is not valid: its window starts while the
shared transconductor nodes still settle from reset. Every whole-circuit bench releases rst_n at 15 ns
and measures the read-outs from 50 ns on (review finding R17).

## 5 Run times

Each bench run is one single-threaded ngspice. The table gives the CPU time of each bench in the CI run of 23 December 2026 on 8 cores, taken from the start and end of each run folder, and the whole CI run's wall time. Up to seven other single-threaded ngspice runs shared the machine during that run, so the times read higher than on an idle machine.

| bench | runs | minutes a run | minutes in all |
|---|---|---|---|
| droop | 12 | 2.9 | 34.8 |
| mismatch | 64 | 4.1 | 264.3 |
| ramp | 4 | 14.3 | 57.0 |
| residue | 4 | 5.8 | 23.4 |
| settle | 4 | 4.7 | 18.7 |
| sine40 | 4 | 9.0 | 36.0 |
| stability | 4 | 0.1 | 0.4 |
| startup | 8 | 0.0 | 0.3 |
| all benches | | | 435 |

The whole CI run (tool installs, build, tests and sign-off) took 61m5.285s of wall time on 8 cores (446 CPU-minutes), over the 30-minute aim and inside the 120-minute limit. On a 2-core machine the sign-off alone would take about four times as long.

## 6 Repository

The folders are listed below.

| folder | contents |
|---|---|
| circuits | one file per block with its subcircuits, sizes with their reasons |
| benches | ngspice testbenches |
| rtl | phase sequencer and its Yosys script |
| measure | Python measurements of the benches (INL, boxcar fit, droop, settling, mismatch) |
| scripts | gm/ID and delay table builders, netlist writer, plots |
| signoff | sign-off configuration, its locked limits and the pending list |
| tests | pytest and Icarus tests, planted faults, test cases |
| doc | design review findings and design notes |
