* sine40: 40 MHz sine after two DC levels
* ==============================================================================
* sine40.sp      gain at 40 MHz against DC
* ==============================================================================

.param vdd=3.3 vddl=1.2 vcm=1.5 duty=0.5
.param tclk=1n trel=15n fsig=40meg

.include fixture.inc
.include slots.inc

* the sampler with slot sources through kit buffers
XDUT vdd vddl 0 inp inn vcm clk rst_n outp outn chan0 chan1 mooringhold_sources

* +0.4 V and -0.4 V for five slots each, then a 0.4 V sine at fsig
VDC vdc 0 PWL(0 0.4 100.5n 0.4 100.6n -0.4 150.5n -0.4 150.6n 0)
VSINE vsine 0 SIN(0 0.4 {fsig} 150.6n)
BDIFF vdiff 0 V=v(vdc)+v(vsine)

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
tran 50p 470n
linearize
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata sine40.dat vin vout v(chan0) v(chan1) v(xdut.xsampler.in0) v(xdut.xsampler.in1) v(xdut.xsampler.in2) v(xdut.xsampler.in3) v(xdut.xsampler.sel0) v(xdut.xsampler.sel1) v(xdut.xsampler.sel2) v(xdut.xsampler.sel3) v(xdut.xsampler.cp0) v(xdut.xsampler.cp1) v(xdut.xsampler.cp2) v(xdut.xsampler.cp3) v(xdut.xsampler.cn0) v(xdut.xsampler.cn1) v(xdut.xsampler.cn2) v(xdut.xsampler.cn3)
.endc
.end
