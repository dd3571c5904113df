* ramp16: 16-step differential ramp for the model comparison
* ==============================================================================
* ramp16.sp      16-step ramp through the whole sampler
* ==============================================================================

.param vdd=3.3 vddl=1.2 vcm=1.5 duty=0.5
.param tclk=1n trel=15n

.include fixture.inc
.include slots.inc

* the sampler with slot sources through kit buffers
XDUT vdd vddl 0 inp inn vcm clk rst_n outp outn chan0 chan1 mooringhold_sources

* -0.5 V to +0.5 V in 16 steps of 62.5 mV, one a slot, each step 100 ps long
* and 6 ns after a clock edge, so that it falls inside a window
VDIFF vdiff 0 PWL(0 -0.5
+ 57n -0.5    57.1n -0.4375  67n -0.4375  67.1n -0.375   77n -0.375   77.1n -0.3125
+ 87n -0.3125 87.1n -0.25    97n -0.25    97.1n -0.1875  107n -0.1875 107.1n -0.125
+ 117n -0.125 117.1n -0.0625 127n -0.0625 127.1n 0       137n 0       137.1n 0.0625
+ 147n 0.0625 147.1n 0.125   157n 0.125   157.1n 0.1875  167n 0.1875  167.1n 0.25
+ 177n 0.25   177.1n 0.3125  187n 0.3125  187.1n 0.375   197n 0.375   197.1n 0.4375
+ 207n 0.4375 207.1n 0.5)

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(chan0) v(chan1)
+ v(xdut.slot0) v(xdut.slot1) v(xdut.slot2) v(xdut.slot3)
+ v(xdut.rst_ph0) v(xdut.rst_ph1) v(xdut.rst_ph2) v(xdut.rst_ph3)
+ v(xdut.xsampler.in0) v(xdut.xsampler.in1) v(xdut.xsampler.in2) v(xdut.xsampler.in3)
+ v(xdut.xsampler.sel0) v(xdut.xsampler.sel1) v(xdut.xsampler.sel2) v(xdut.xsampler.sel3)
+ v(xdut.xsampler.cp0) v(xdut.xsampler.cp1) v(xdut.xsampler.cp2) v(xdut.xsampler.cp3)
+ v(xdut.xsampler.cn0) v(xdut.xsampler.cn1) v(xdut.xsampler.cn2) v(xdut.xsampler.cn3)
* Gmin stepping finds most operating points, and the supply-ramped transient
* takes the rest; neither alone got every mismatch sample through.
optran 0 1 1 10n 2u 1n
tran 50p 232n
linearize
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ramp16.dat vin vout v(chan0) v(chan1) v(xdut.slot0) v(xdut.slot1) v(xdut.slot2) v(xdut.slot3) v(xdut.rst_ph0) v(xdut.rst_ph1) v(xdut.rst_ph2) v(xdut.rst_ph3) v(xdut.xsampler.in0) v(xdut.xsampler.in1) v(xdut.xsampler.in2) v(xdut.xsampler.in3) v(xdut.xsampler.sel0) v(xdut.xsampler.sel1) v(xdut.xsampler.sel2) v(xdut.xsampler.sel3) v(xdut.xsampler.cp0) v(xdut.xsampler.cp1) v(xdut.xsampler.cp2) v(xdut.xsampler.cp3) v(xdut.xsampler.cn0) v(xdut.xsampler.cn1) v(xdut.xsampler.cn2) v(xdut.xsampler.cn3)
.endc
.end
