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

Every figure below is from the schematic with estimated wire loads, and none comes from the
model. The table is written by `make results` from the sign-off report of the CI run that it
names.

<!-- begin results: written by make results from the sign-off report -->
<!-- end results: written by make results from the sign-off report -->

The transfer and INL of the ramp at tt (schematic) are shown below, plotted by `scripts/plot_ramp.py` from the ramp run at tt of the CI run named in the table. `make ramp-plot` makes the same plot from a fresh run, in `build/ramp_tt.png`.

![ramp at tt](doc/ramp_tt.png)

## 3 Getting started

The tools are ngspice, Yosys, Icarus Verilog, Python 3 with NumPy, Matplotlib and pytest,
the IHP SG13G2 PDK under `PDK_ROOT`, and `signoff`, the project's sign-off command, which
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
build, tests and sign-off). `make layout` draws the core in `build/layout/core.gds`, and
`make layout-check` runs its DRC, LVS and extraction.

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

Each bench run is one single-threaded ngspice. The table gives the CPU time of each bench in
the CI run named in section 2, taken from the start and end of each run folder while up to
seven other runs shared the machine.

<!-- begin run times: written by make results from the sign-off report -->
<!-- end run times: written by make results from the sign-off report -->

## 6 Repository

The folders are listed below.

| folder | contents |
|---|---|
| circuits | one file per block with its subcircuits, sizes with their reasons |
| benches | ngspice testbenches |
| rtl | phase sequencer and its Yosys script |
| measure | Python measurements of the benches (INL, boxcar fit, droop, settling, mismatch) |
| scripts | gm/ID and delay table builders, netlist writer, plots |
| layout | gdstk script of the drawn core, with the kit's PCells |
| signoff | sign-off configurations (the sampler, and the drawn core alone), the locked limits and the pending list |
| tests | pytest and Icarus tests, planted faults, test cases |
| doc | design review findings and design notes |
