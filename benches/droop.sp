* droop: full-scale DC, held nodes over the hold
* ==============================================================================
* droop.sp       hold droop at full scale
* ==============================================================================

.param vdd=3.3 vddl=1.2 vcm=1.5 duty=0.5
.param tclk=1n trel=15n

.include fixture.inc
.include slots.inc

* the sampler with slot sources through kit buffers
XDUT vdd vddl 0 inp inn vcm clk rst_n outp outn chan0 chan1 mooringhold_sources

* +0.5 V differential
VDIFF vdiff 0 DC 0.5

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(chan0) v(chan1) v(vdd)
+ v(xdut.xsampler.in0) v(xdut.xsampler.in1) v(xdut.xsampler.in2) v(xdut.xsampler.in3)
+ v(xdut.xsampler.sel0) v(xdut.xsampler.sel1) v(xdut.xsampler.sel2) v(xdut.xsampler.sel3)
+ v(xdut.xsampler.cp0) v(xdut.xsampler.cp1) v(xdut.xsampler.cp2) v(xdut.xsampler.cp3)
+ v(xdut.xsampler.cn0) v(xdut.xsampler.cn1) v(xdut.xsampler.cn2) v(xdut.xsampler.cn3)
+ v(xdut.slot0) v(xdut.slot1) v(xdut.slot2) v(xdut.slot3)
+ v(xdut.rst_ph0) v(xdut.rst_ph1) v(xdut.rst_ph2) v(xdut.rst_ph3)
+ v(xdut.xsampler.rb0) v(xdut.xsampler.rb1) v(xdut.xsampler.rb2) v(xdut.xsampler.rb3)
* Gmin stepping finds most operating points, and the supply-ramped transient
* takes the rest; neither alone got every mismatch sample through.
optran 0 1 1 10n 2u 1n
tran 50p 117n
linearize
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata droop.dat vin vout v(chan0) v(chan1) v(xdut.xsampler.in0) v(xdut.xsampler.in1) v(xdut.xsampler.in2) v(xdut.xsampler.in3) v(xdut.xsampler.sel0) v(xdut.xsampler.sel1) v(xdut.xsampler.sel2) v(xdut.xsampler.sel3) v(xdut.xsampler.cp0) v(xdut.xsampler.cp1) v(xdut.xsampler.cp2) v(xdut.xsampler.cp3) v(xdut.xsampler.cn0) v(xdut.xsampler.cn1) v(xdut.xsampler.cn2) v(xdut.xsampler.cn3) v(outp) v(outn) v(xdut.slot0) v(xdut.slot1) v(xdut.slot2) v(xdut.slot3) v(xdut.rst_ph0) v(xdut.rst_ph1) v(xdut.rst_ph2) v(xdut.rst_ph3) v(xdut.xsampler.rb0) v(xdut.xsampler.rb1) v(xdut.xsampler.rb2) v(xdut.xsampler.rb3)
.endc
.end
