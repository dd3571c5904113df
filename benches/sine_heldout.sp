* sine_heldout: full-scale 3.9 MHz sine for the model's held-out check
* ==============================================================================
* sine_heldout.sp  coherent sine through the whole sampler
* ==============================================================================

.param vdd=3.3 vddl=1.2 vcm=1.5 duty=0.5
.param tclk=1n trel=15n

.include fixture.inc
.include slots.inc

* the sampler with slot sources through kit buffers
XDUT vdd vddl 0 inp inn vcm clk rst_n outp outn chan0 chan1 mooringhold_sources

* 5 cycles in 128 read-outs at 100 MS/s, 3.90625 MHz, full scale from the start
VDIFF vdiff 0 SIN(0 0.5 3.90625meg 0)

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(chan0) v(chan1)
+ v(xdut.slot0) v(xdut.slot1) v(xdut.slot2) v(xdut.slot3)
+ v(xdut.rst_ph0) v(xdut.rst_ph1) v(xdut.rst_ph2) v(xdut.rst_ph3)
+ v(xdut.xsampler.in0) v(xdut.xsampler.in1) v(xdut.xsampler.in2) v(xdut.xsampler.in3)
+ v(xdut.xsampler.sel0) v(xdut.xsampler.sel1) v(xdut.xsampler.sel2) v(xdut.xsampler.sel3)
* Gmin stepping finds most operating points, and the supply-ramped transient
* takes the rest; neither alone got every mismatch sample through.
optran 0 1 1 10n 2u 1n
tran 50p 1345n
linearize
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata sine_heldout.dat vin vout v(chan0) v(chan1) v(xdut.slot0) v(xdut.slot1) v(xdut.slot2) v(xdut.slot3) v(xdut.rst_ph0) v(xdut.rst_ph1) v(xdut.rst_ph2) v(xdut.rst_ph3) v(xdut.xsampler.in0) v(xdut.xsampler.in1) v(xdut.xsampler.in2) v(xdut.xsampler.in3) v(xdut.xsampler.sel0) v(xdut.xsampler.sel1) v(xdut.xsampler.sel2) v(xdut.xsampler.sel3)
.endc
.end
