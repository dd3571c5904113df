* step_memory: front end and core through a full-scale step
* ==============================================================================
* step_memory.sp  held values of the windows after a full-scale step
* ==============================================================================

.include ../circuits/booster.sp
.include ../circuits/bias.sp
.include ../circuits/gm.sp
.include ../circuits/cmsource.sp
.include ../circuits/levels.sp
.include ../circuits/core.sp
.include ../circuits/shifter.sp
.include ../circuits/driver_n.sp
.include ../circuits/driver_p.sp
.include ../circuits/driver_r.sp
.include slots.inc

.options method=gear reltol=1e-4
.param vdd=3.3 vddl=1.2 vcm=1.5 duty=0.5
.param tclk=1n trel=15n

* supplies and references
VDD  vdd  0 {vdd}
VDDL vddl 0 {vddl}
VCM  vcm  0 {vcm}

* clock through a kit inverter, 100 ps edges
VCKB clkb 0 PULSE({vddl} 0 {tclk} 100p 100p {duty*10n-100p} 10n)
XCKI clk clkb vddl 0 sg13g2_inv_1

* slot lines from sources through kit buffers, reset phases from the
* sequencer's own gates
XSEQ vddl 0 clk slot0 slot1 slot2 slot3 rst_ph0 rst_ph1 rst_ph2 rst_ph3 chan0 chan1 slot_sources

* +0.5 V, then -0.5 V from the middle of cell 1's second window; the three
* windows after it are seen again one cycle later
VDIFF vdiff 0 PWL(0 0.5 97.4n 0.5 97.5n -0.5)
BSRCP srcp 0 V={vcm}+v(vdiff)/2
BSRCN srcn 0 V={vcm}-v(vdiff)/2
RSRCP srcp inp 50
RSRCN srcn inn 50

* bias, levels, transconductor and common-mode source
XBIAS   vdd 0 vcm nb pb pcm vds bias
XLEVELS vdd 0 vcm nb vds pcm vhn vlp vrst levels
XGM     vdd 0 inp inn yp yn vds nb gm
XCMS    vdd pcm zp zn cmsource

* capacitor cells
XCORE vdd 0 yp yn zp zn vrst
+ in0 in1 in2 in3 ip0 ip1 ip2 ip3 rb0 rb1 rb2 rb3
+ cp0 cp1 cp2 cp3 cn0 cn1 cn2 cn3 core

* steering and reset drivers, cell k integrates in slot k+1 and resets in slot k
XDN0 vddl vdd 0 slot1 vhn 0 in0 driver_n
XDN1 vddl vdd 0 slot2 vhn 0 in1 driver_n
XDN2 vddl vdd 0 slot3 vhn 0 in2 driver_n
XDN3 vddl vdd 0 slot0 vhn 0 in3 driver_n
XDP0 vddl vdd 0 slot1 vdd vlp ip0 driver_p
XDP1 vddl vdd 0 slot2 vdd vlp ip1 driver_p
XDP2 vddl vdd 0 slot3 vdd vlp ip2 driver_p
XDP3 vddl vdd 0 slot0 vdd vlp ip3 driver_p
XDR0 vddl vdd 0 rst_ph0 vdd 0 rb0 driver_r
XDR1 vddl vdd 0 rst_ph1 vdd 0 rb1 driver_r
XDR2 vddl vdd 0 rst_ph2 vdd 0 rb2 driver_r
XDR3 vddl vdd 0 rst_ph3 vdd 0 rb3 driver_r

* wire load estimates, as at the top level; the select drivers and the mux
* are left out, so each slot line drives three drivers and the held nodes
* lack the mux's follower gates, a few fF on 2 pF
XCWS0  slot0 0 cparasitic c=30f
XCWS1  slot1 0 cparasitic c=30f
XCWS2  slot2 0 cparasitic c=30f
XCWS3  slot3 0 cparasitic c=30f
XCWHP0 cp0 0 cparasitic c=25f
XCWHP1 cp1 0 cparasitic c=25f
XCWHP2 cp2 0 cparasitic c=25f
XCWHP3 cp3 0 cparasitic c=25f
XCWHN0 cn0 0 cparasitic c=25f
XCWHN1 cn1 0 cparasitic c=25f
XCWHN2 cn2 0 cparasitic c=25f
XCWHN3 cn3 0 cparasitic c=25f
XCWVH  vhn 0 cparasitic c=60f
XCWVL  vlp 0 cparasitic c=60f
XCWIP  inp 0 cparasitic c=20f
XCWIN  inn 0 cparasitic c=20f

.control
set num_threads=1
save v(inp) v(inn) v(in0) v(in1) v(in2) v(in3)
+ v(cp0) v(cp1) v(cp2) v(cp3) v(cn0) v(cn1) v(cn2) v(cn3)
tran 50p 174n
linearize
let vin = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata step_memory.dat vin v(in0) v(in1) v(in2) v(in3) v(cp0) v(cp1) v(cp2) v(cp3) v(cn0) v(cn1) v(cn2) v(cn3)
.endc

.end
