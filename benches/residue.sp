* residue: full-scale sign changes every eight slots, 45% clock duty
* ==============================================================================
* residue.sp     reset residue after a sign change
* ==============================================================================

.param vdd=3.3 vddl=1.2 vcm=1.5 duty=0.45
.param tclk=1n trel=15n

.include fixture.inc

* the sampler with the sequencer's transistor netlist, since the residue
* follows the reset phases' timing at every corner
XDUT vdd vddl 0 inp inn vcm clk rst_n outp outn chan0 chan1 mooringhold

* +0.5 V, -0.5 V and +0.5 V, each step in the middle of a window
* The steps are nine slots apart, so they fall in the windows of two different cells
* and every cell sees a clean change of sign.
VDIFF vdiff 0 PWL(0 0.5 117.5n 0.5 117.6n -0.5 207.5n -0.5 207.6n 0.5)

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(chan0) v(chan1) v(vdd)
+ v(xdut.xsampler.in0) v(xdut.xsampler.in1) v(xdut.xsampler.in2) v(xdut.xsampler.in3)
+ v(xdut.xsampler.sel0) v(xdut.xsampler.sel1) v(xdut.xsampler.sel2) v(xdut.xsampler.sel3)
+ v(xdut.xsampler.cp0) v(xdut.xsampler.cp1) v(xdut.xsampler.cp2) v(xdut.xsampler.cp3)
+ v(xdut.xsampler.cn0) v(xdut.xsampler.cn1) v(xdut.xsampler.cn2) v(xdut.xsampler.cn3)
+ v(xdut.slot0) v(xdut.slot1) v(xdut.slot2) v(xdut.slot3)
+ v(xdut.rst_ph0) v(xdut.rst_ph1) v(xdut.rst_ph2) v(xdut.rst_ph3)
* Gmin stepping finds most operating points, and the supply-ramped transient
* takes the rest; neither alone got every mismatch sample through.
optran 0 1 1 10n 2u 1n
tran 50p 300n
linearize
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata residue.dat vin vout v(chan0) v(chan1) v(xdut.xsampler.in0) v(xdut.xsampler.in1) v(xdut.xsampler.in2) v(xdut.xsampler.in3) v(xdut.xsampler.sel0) v(xdut.xsampler.sel1) v(xdut.xsampler.sel2) v(xdut.xsampler.sel3) v(xdut.xsampler.cp0) v(xdut.xsampler.cp1) v(xdut.xsampler.cp2) v(xdut.xsampler.cp3) v(xdut.xsampler.cn0) v(xdut.xsampler.cn1) v(xdut.xsampler.cn2) v(xdut.xsampler.cn3) v(xdut.slot0) v(xdut.slot1) v(xdut.slot2) v(xdut.slot3) v(xdut.rst_ph0) v(xdut.rst_ph1) v(xdut.rst_ph2) v(xdut.rst_ph3)
.endc
.end
