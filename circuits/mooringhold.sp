* ==============================================================================
* mooringhold.sp     integrating sample-and-hold, top level
* ==============================================================================

.include booster.sp
.include bias.sp
.include gm.sp
.include cmsource.sp
.include levels.sp
.include core.sp
.include mux.sp
.include shifter.sp
.include driver_n.sp
.include driver_p.sp
.include driver_r.sp
.include driver_s.sp

.subckt sampler vdd vddl vss inp inn vcm clk slot0 slot1 slot2 slot3
+ rst_ph0 rst_ph1 rst_ph2 rst_ph3 outp outn

* bias and levels
XBIAS   vdd vss vcm nb pb pcm vds bias
XLEVELS vdd vss vcm nb vds pcm vhn vlp vrst levels

* transconductor and common-mode source
XGM  vdd vss inp inn yp yn vds nb gm
XCMS vdd pcm zp zn cmsource

* capacitor cells
XCORE vdd vss yp yn zp zn vrst
+ in0 in1 in2 in3 ip0 ip1 ip2 ip3 rb0 rb1 rb2 rb3
+ cp0 cp1 cp2 cp3 cn0 cn1 cn2 cn3 core

* output mux
* The held nodes fall as their side's input rises, so the mux's cp side is the
* outn pin and the sampler does not invert.
XMUX vdd vss nb pb cp0 cp1 cp2 cp3 cn0 cn1 cn2 cn3 sel0 sel1 sel2 sel3 outn outp mux

* N-steer drivers, cell k integrates in slot k+1
XDN0 vddl vdd vss slot1 vhn vss in0 driver_n
XDN1 vddl vdd vss slot2 vhn vss in1 driver_n
XDN2 vddl vdd vss slot3 vhn vss in2 driver_n
XDN3 vddl vdd vss slot0 vhn vss in3 driver_n

* P-steer drivers
XDP0 vddl vdd vss slot1 vdd vlp ip0 driver_p
XDP1 vddl vdd vss slot2 vdd vlp ip1 driver_p
XDP2 vddl vdd vss slot3 vdd vlp ip2 driver_p
XDP3 vddl vdd vss slot0 vdd vlp ip3 driver_p

* reset drivers, cell k resets in slot k
XDR0 vddl vdd vss rst_ph0 vdd vss rb0 driver_r
XDR1 vddl vdd vss rst_ph1 vdd vss rb1 driver_r
XDR2 vddl vdd vss rst_ph2 vdd vss rb2 driver_r
XDR3 vddl vdd vss rst_ph3 vdd vss rb3 driver_r

* select drivers, cell k is read out in slot k+2
XDS0 vddl vdd vss slot2 vdd vss sel0 driver_s
XDS1 vddl vdd vss slot3 vdd vss sel1 driver_s
XDS2 vddl vdd vss slot0 vdd vss sel2 driver_s
XDS3 vddl vdd vss slot1 vdd vss sel3 driver_s

* wire load estimates
XCWS0 slot0 vss cparasitic c=30f   $ estimate: 200 um of Metal3 to four drivers
XCWS1 slot1 vss cparasitic c=30f   $ as XCWS0
XCWS2 slot2 vss cparasitic c=30f   $ as XCWS0
XCWS3 slot3 vss cparasitic c=30f   $ as XCWS0
XCWHP0 cp0 vss cparasitic c=25f    $ estimate: 150 um from the core to the mux
XCWHP1 cp1 vss cparasitic c=25f   $ as XCWHP0
XCWHP2 cp2 vss cparasitic c=25f   $ as XCWHP0
XCWHP3 cp3 vss cparasitic c=25f   $ as XCWHP0
XCWHN0 cn0 vss cparasitic c=25f   $ as XCWHP0
XCWHN1 cn1 vss cparasitic c=25f   $ as XCWHP0
XCWHN2 cn2 vss cparasitic c=25f   $ as XCWHP0
XCWHN3 cn3 vss cparasitic c=25f   $ as XCWHP0
XCWVH vhn vss cparasitic c=60f     $ estimate: driver rail along 16 drivers
XCWVL vlp vss cparasitic c=60f   $ as XCWVH
XCWIP inp vss cparasitic c=20f     $ estimate: pad to transconductor
XCWIN inn vss cparasitic c=20f   $ as XCWIP

.ends sampler

* ------------------------------------------------------------------------------
* The IP: the sampler and its phase sequencer
* ------------------------------------------------------------------------------
.subckt mooringhold vdd vddl vss inp inn vcm clk rst_n outp outn chan0 chan1
XSAMPLER vdd vddl vss inp inn vcm clk slot0 slot1 slot2 slot3
+ rst_ph0 rst_ph1 rst_ph2 rst_ph3 outp outn sampler
XSEQ vddl vss clk rst_n slot0 slot1 slot2 slot3 rst_ph0 rst_ph1 rst_ph2 rst_ph3 chan0 chan1 sequencer
.ends mooringhold
