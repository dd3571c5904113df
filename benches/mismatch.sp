* mismatch: two DC levels in one transient
* ==============================================================================
* mismatch.sp    channel offset and gain deviation
* ==============================================================================

.param vdd=3.3 vddl=1.2 vcm=1.5 duty=0.5
.param tclk=1n trel=15n

.include fixture.inc
.include slots.inc

* the sampler with the sequencer's slot register on kit cells
XDUT vdd vddl 0 inp inn vcm clk rst_n outp outn chan0 chan1 mooringhold_register

* +0.4 V, then -0.4 V from the middle of the window that opens near 92.6 ns
* The step's window and the one after it are left out, so each channel gets one
* window at each level.
VDIFF vdiff 0 PWL(0 0.4 97.5n 0.4 97.6n -0.4)

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(chan0) v(chan1) v(vdd)
+ v(xdut.xsampler.in0) v(xdut.xsampler.in1) v(xdut.xsampler.in2) v(xdut.xsampler.in3)
+ v(xdut.xsampler.sel0) v(xdut.xsampler.sel1) v(xdut.xsampler.sel2) v(xdut.xsampler.sel3)
+ v(xdut.xsampler.cp0) v(xdut.xsampler.cp1) v(xdut.xsampler.cp2) v(xdut.xsampler.cp3)
+ v(xdut.xsampler.cn0) v(xdut.xsampler.cn1) v(xdut.xsampler.cn2) v(xdut.xsampler.cn3)
* Gmin stepping finds most operating points, and the supply-ramped transient
* takes the rest; neither alone got every mismatch sample through.
optran 0 1 1 10n 2u 1n
tran 50p 162n
linearize
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata mismatch.dat vin vout v(chan0) v(chan1) v(xdut.xsampler.in0) v(xdut.xsampler.in1) v(xdut.xsampler.in2) v(xdut.xsampler.in3) v(xdut.xsampler.sel0) v(xdut.xsampler.sel1) v(xdut.xsampler.sel2) v(xdut.xsampler.sel3) v(xdut.xsampler.cp0) v(xdut.xsampler.cp1) v(xdut.xsampler.cp2) v(xdut.xsampler.cp3) v(xdut.xsampler.cn0) v(xdut.xsampler.cn1) v(xdut.xsampler.cn2) v(xdut.xsampler.cn3)
.endc
.end
