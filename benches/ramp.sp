* ramp: 64-slot differential ramp through all four channels
* ==============================================================================
* ramp.sp        64-slot ramp, every channel read out
* ==============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.param vdd=3.3 vddl=1.2 vcm=1.5 duty=0.5
.param tclk=1n trel=15n
.param tstart=50n slots=64 tstop=720n

.include fixture.inc

* ramp from -0.52 V to +0.52 V over 64 slots
VDIFF vdiff 0 PWL(0 -0.52 {tstart} -0.52 {tstart+slots*10n} 0.52 {tstop} 0.52)

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(clk) v(chan0) v(chan1) v(vdd) v(vddl)
+ v(xdut.in0) v(xdut.in1) v(xdut.in2) v(xdut.in3)
+ v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3)
+ v(xdut.cp0) v(xdut.cp1) v(xdut.cp2) v(xdut.cp3)
+ v(xdut.cn0) v(xdut.cn1) v(xdut.cn2) v(xdut.cn3)
+ v(xdut.yp) v(xdut.yn) v(xdut.zp) v(xdut.zn) v(xdut.vhn) v(xdut.vlp) v(xdut.vrst)
+ i(VDD) i(VDDL)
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
wrdata ramp.dat vin vout v(clk) v(chan0) v(chan1) v(vdd) v(xdut.in0) v(xdut.in1) v(xdut.in2) v(xdut.in3) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.cp0) v(xdut.cp1) v(xdut.cp2) v(xdut.cp3) v(xdut.cn0) v(xdut.cn1) v(xdut.cn2) v(xdut.cn3) v(xdut.yp) v(xdut.yn) v(xdut.zp) v(xdut.zn) v(xdut.vhn) v(xdut.vlp) v(xdut.vrst)
.endc
.end
