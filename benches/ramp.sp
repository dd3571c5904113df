* ramp: 64-slot differential ramp through all four channels
* ==============================================================================
* ramp.sp        64-slot ramp, every channel read out
* ==============================================================================

.param vdd=3.3 vddl=1.2 vcm=1.5 duty=0.5
.param tclk=1n trel=15n
.param tstart=50n slots=64 tstop=720n

.include fixture.inc

* the sampler with the sequencer's transistor netlist
XDUT vdd vddl 0 inp inn vcm clk rst_n outp outn chan0 chan1 mooringhold

* ramp from -0.52 V to +0.52 V over 64 slots
VDIFF vdiff 0 PWL(0 -0.52 {tstart} -0.52 {tstart+slots*10n} 0.52 {tstop} 0.52)

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(clk) v(chan0) v(chan1) v(vdd) v(vddl)
+ v(xdut.xsampler.in0) v(xdut.xsampler.in1) v(xdut.xsampler.in2) v(xdut.xsampler.in3)
+ v(xdut.xsampler.sel0) v(xdut.xsampler.sel1) v(xdut.xsampler.sel2) v(xdut.xsampler.sel3)
+ v(xdut.xsampler.cp0) v(xdut.xsampler.cp1) v(xdut.xsampler.cp2) v(xdut.xsampler.cp3)
+ v(xdut.xsampler.cn0) v(xdut.xsampler.cn1) v(xdut.xsampler.cn2) v(xdut.xsampler.cn3)
+ v(xdut.xsampler.yp) v(xdut.xsampler.yn) v(xdut.xsampler.zp) v(xdut.xsampler.zn) v(xdut.xsampler.vhn) v(xdut.xsampler.vlp) v(xdut.xsampler.vrst)
+ i(VDD) i(VDDL)
* Gmin stepping finds most operating points, and the supply-ramped transient
* takes the rest; neither alone got every mismatch sample through.
optran 0 1 1 10n 2u 1n
tran 50p 720n

* power over 16 whole cycles
meas tran ivdd avg i(VDD) from=50n to=690n
meas tran ivddl avg i(VDDL) from=50n to=690n
let power_mw = -(ivdd * v(vdd)[0] + ivddl * v(vddl)[0]) * 1e3
print power_mw
linearize
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ramp.dat vin vout v(clk) v(chan0) v(chan1) v(vdd) v(xdut.xsampler.in0) v(xdut.xsampler.in1) v(xdut.xsampler.in2) v(xdut.xsampler.in3) v(xdut.xsampler.sel0) v(xdut.xsampler.sel1) v(xdut.xsampler.sel2) v(xdut.xsampler.sel3) v(xdut.xsampler.cp0) v(xdut.xsampler.cp1) v(xdut.xsampler.cp2) v(xdut.xsampler.cp3) v(xdut.xsampler.cn0) v(xdut.xsampler.cn1) v(xdut.xsampler.cn2) v(xdut.xsampler.cn3) v(xdut.xsampler.yp) v(xdut.xsampler.yn) v(xdut.xsampler.zp) v(xdut.xsampler.zn) v(xdut.xsampler.vhn) v(xdut.xsampler.vlp) v(xdut.xsampler.vrst)
.endc
.end
