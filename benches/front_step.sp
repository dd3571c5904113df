* front_step: transconductor current after small and full-scale input steps
* ==============================================================================
* front_step.sp  front-end step response and delay
* ==============================================================================

.include ../circuits/booster.sp
.include ../circuits/cmsource.sp
.include ../circuits/levels.sp
.include ../circuits/bias.sp
.include ../circuits/gm.sp
.include ../circuits/cell.sp

.options method=gear reltol=1e-4
.param vdd=3.3 vcm=1.5 vheld=1.75
.param tstep=20n tedge=100p

* supplies and references
VDD vdd 0 {vdd}
VCM vcm 0 {vcm}

* a 62.5 mV step from zero at 20 ns, then full-scale steps at 40 ns and 60 ns,
* 50 ohm a side and the pad wiring
VDIFF vdiff 0 PWL(0 0 {tstep} 0 {tstep+tedge} 0.0625 40n 0.0625 {40n+tedge} -0.5 60n -0.5 {60n+tedge} 0.5)
BSRCP srcp 0 V={vcm}+v(vdiff)/2
BSRCN srcn 0 V={vcm}-v(vdiff)/2
RSRCP srcp inp 50
RSRCN srcn inn 50
XCWIP inp 0 cparasitic c=20f   $ as the top level's pad wiring
XCWIN inn 0 cparasitic c=20f   $ as XCWIP

* front end
XBIAS vdd 0 vcm nb pb pcm vds bias
XGM vdd 0 inp inn yp yn vds nb gm
XCM vdd pcm zp zn cmsource
XLEV vdd 0 vcm nb vds pcm vhn vlp vrst levels

* mean driver currents on the rails
IHN vhn 0 25u
ILP vdd vlp 30u

* one cell of the core, steering on and reset off, held nodes at the reset level
XCELL vdd 0 ysp ysn zsp zsn vrst vhn vlp vdd hp hn cell
VSYP ysp yp 0
VSYN ysn yn 0
VSZP zp zsp 0
VSZN zn zsn 0
VHP hp 0 {vheld}
VHN hn 0 {vheld}

.control
set num_threads=1
save v(vdiff) v(inp) v(inn) i(VSYP) i(VSYN)
tran 10p 80n
let vin = v(inp) - v(inn)
let idiff = i(VSYP) - i(VSYN)
linearize
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata front_step.dat vin idiff
.endc

.end
