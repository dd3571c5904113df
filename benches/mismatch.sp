* mismatch: zero input and two DC levels in one transient
* ==============================================================================
* mismatch.sp    channel offset and gain deviation
* ==============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.param vdd=3.3 vddl=1.2 vcm=1.5 duty=0.5
.param tclk=1n trel=15n

.include fixture.inc

* zero, +0.4 V and -0.4 V for five slots each
VDIFF vdiff 0 PWL(0 0 100.5n 0 100.6n 0.4 150.5n 0.4 150.6n -0.4)

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(chan0) v(chan1) v(vdd)
+ v(xdut.in0) v(xdut.in1) v(xdut.in2) v(xdut.in3)
+ v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3)
+ v(xdut.cp0) v(xdut.cp1) v(xdut.cp2) v(xdut.cp3)
+ v(xdut.cn0) v(xdut.cn1) v(xdut.cn2) v(xdut.cn3)
tran 50p 220n
linearize
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata mismatch.dat vin vout v(chan0) v(chan1) v(xdut.in0) v(xdut.in1) v(xdut.in2) v(xdut.in3) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.cp0) v(xdut.cp1) v(xdut.cp2) v(xdut.cp3) v(xdut.cn0) v(xdut.cn1) v(xdut.cn2) v(xdut.cn3)
.endc
.end
