* ==============================================================================
* slots.inc      sequencer stand-ins on kit cells for the shorter benches
* ==============================================================================

* Under mismatch the window edges follow the four slot flops, so the mismatch
* bench keeps them as the mapped sequencer has them: the same kit cell, clock
* pin, load and mismatch draw (slot_register). The ring and synchronizer flops
* only set their data inputs half a slot ahead, and are replaced by sources
* with the sequencer's timing. Without mismatch the four slot lines are alike,
* and the nominal benches take them from sources through kit buffers
* (slot_sources). In both, the reset phases come from the slot lines through
* the sequencer's own gates, and the channel index from its own two flops, so
* that both follow the corner as the slot edges do. The ramp and the residue bench keep the whole sequencer, and the
* slots block bench compares each stand-in with it.

.param tsync  = {tclk + 10n*ceil((trel - tclk)/10n)}
.param trun   = {tsync + 10n}
.param tfirst = {trun + 10n}
* delays behind the clock source edge: tlate, tup and tdown match the mapped
* sequencer's edges at tt in the slots bench, and tq, where data change, only
* has to lie well inside the slot
* The release must come well after the slot flops have taken the clock edge. At
* 0.45 ns it fell inside their recovery time at ss_cold, slot 0 took its data
* there, and no cell integrated for the whole slot after reset.
.param tq       = 0.45n
.param trelease = 2n
.param tlate    = 0.40n
.param tup      = 0.53n
.param tdown    = 0.484n
.param tr       = 0.05n

.subckt phases vddl vss clk run slot0 slot1 slot2 slot3 rst_ph0 rst_ph1 rst_ph2 rst_ph3 chan0 chan1

* release, in the slot where the synchronizer gives it
VRUN  run   vss PWL(0 0 {trun+trelease} 0 {trun+trelease+tr} {vddl})

* late copies of the slot lines and their release, as the falling-edge flops
* give them
VSET  settled vss PWL(0 0 {trun+duty*10n+tlate} 0 {trun+duty*10n+tlate+tr} {vddl})
VL0   late0 vss PULSE(0 {vddl} {trun+duty*10n+tlate} {tr} {tr} {10n-tr} 40n)
VL1   late1 vss PULSE(0 {vddl} {tfirst+duty*10n+tlate} {tr} {tr} {10n-tr} 40n)
VL2   late2 vss PULSE(0 {vddl} {tfirst+10n+duty*10n+tlate} {tr} {tr} {10n-tr} 40n)
VL3   late3 vss PULSE(0 {vddl} {tfirst+20n+duty*10n+tlate} {tr} {tr} {10n-tr} 40n)

* reset phases from the slot lines, the sequencer's own gates
XN0   slotb0 slot0 vddl vss sg13g2_inv_1
XN1   slotb1 slot1 vddl vss sg13g2_inv_1
XN2   slotb2 slot2 vddl vss sg13g2_inv_1
XN3   slotb3 slot3 vddl vss sg13g2_inv_1
XR0   rst_ph0 late0 slotb0 settled vddl vss sg13g2_o21ai_1
XR1   rst_ph1 late1 slotb1 settled vddl vss sg13g2_o21ai_1
XR2   rst_ph2 late2 slotb2 settled vddl vss sg13g2_o21ai_1
XR3   rst_ph3 late3 slotb3 settled vddl vss sg13g2_o21ai_1

* channel index flops, as the mapped netlist has them, 2 in reset and then
* 3 0 1 2 from the first slot on
VC0   index0 vss PULSE({vddl} 0 {tfirst+tq} {tr} {tr} {10n-tr} 20n)
VC1   index1 vss PULSE(0 {vddl} {tfirst+tq} {tr} {tr} {20n-tr} 40n)
XC0   chan0 clk index0 run vddl vss sg13g2_dfrbpq_1
XC1   chanb clk index1 run vddl vss sg13g2_dfrbpq_1
XC2   chan1 chanb vddl vss sg13g2_inv_1

.ends phases

.subckt slot_register vddl vss clk slot0 slot1 slot2 slot3 rst_ph0 rst_ph1 rst_ph2 rst_ph3 chan0 chan1

* ring state, as the ring flops give it
VD0   next0 vss PULSE(0 {vddl} {tfirst+20n+tq} {tr} {tr} {10n-tr} 40n)
VD1   next1 vss PULSE({vddl} 0 {tfirst+tq} {tr} {tr} {30n-tr} 40n)
VD2   next2 vss PULSE(0 {vddl} {tfirst+tq} {tr} {tr} {10n-tr} 40n)
VD3   next3 vss PULSE(0 {vddl} {tfirst+10n+tq} {tr} {tr} {10n-tr} 40n)

* slot register, pins as in the mapped netlist
XS0   slot0 open0 clk next0 vddl vss vss run  vddl vss sg13g2_sdfbbp_1
XS1   slot1 open1 clk next1 run  vss vss vddl vddl vss sg13g2_sdfbbp_1
XS2   slot2 open2 clk next2 run  vss vss vddl vddl vss sg13g2_sdfbbp_1
XS3   slot3 open3 clk next3 run  vss vss vddl vddl vss sg13g2_sdfbbp_1

* the other loads of the mapped sequencer on clk: five inverters and the five
* synchronizer and ring flops (the late flops' data pins on the slot lines,
* 1.4 fF each in the kit's Liberty, are left out)
XK0   k0  clk vddl vss sg13g2_inv_1
XK1   k1  clk vddl vss sg13g2_inv_1
XK2   k2  clk vddl vss sg13g2_inv_1
XK3   k3  clk vddl vss sg13g2_inv_1
XK4   k4  clk vddl vss sg13g2_inv_1
XK5   k5  clk vddl vss sg13g2_inv_1
XK6   k6  clk vddl vss sg13g2_inv_1
XK7   k7  clk vddl vss sg13g2_inv_1
XK8   k8  clk vddl vss sg13g2_inv_1
XK9   k9  clk vddl vss sg13g2_inv_1

XPH   vddl vss clk run slot0 slot1 slot2 slot3 rst_ph0 rst_ph1 rst_ph2 rst_ph3 chan0 chan1 phases

.ends slot_register

.subckt slot_sources vddl vss clk slot0 slot1 slot2 slot3 rst_ph0 rst_ph1 rst_ph2 rst_ph3 chan0 chan1

* slot lines, slot 0 from reset to the first slot
VS0   line0 vss PULSE({vddl} 0 {tfirst+tdown} {tr} {tr} {30n+tup-tdown-tr} 40n)
VS1   line1 vss PULSE(0 {vddl} {tfirst+tup} {tr} {tr} {10n+tdown-tup-tr} 40n)
VS2   line2 vss PULSE(0 {vddl} {tfirst+10n+tup} {tr} {tr} {10n+tdown-tup-tr} 40n)
VS3   line3 vss PULSE(0 {vddl} {tfirst+20n+tup} {tr} {tr} {10n+tdown-tup-tr} 40n)
XS0   slot0 line0 vddl vss sg13g2_buf_1
XS1   slot1 line1 vddl vss sg13g2_buf_1
XS2   slot2 line2 vddl vss sg13g2_buf_1
XS3   slot3 line3 vddl vss sg13g2_buf_1

XPH   vddl vss clk run slot0 slot1 slot2 slot3 rst_ph0 rst_ph1 rst_ph2 rst_ph3 chan0 chan1 phases

.ends slot_sources

* ------------------------------------------------------------------------------
* The sampler with each stand-in
* ------------------------------------------------------------------------------

.subckt mooringhold_register vdd vddl vss inp inn vcm clk rst_n outp outn chan0 chan1
XSAMPLER vdd vddl vss inp inn vcm clk slot0 slot1 slot2 slot3
+ rst_ph0 rst_ph1 rst_ph2 rst_ph3 outp outn sampler
XSEQ vddl vss clk slot0 slot1 slot2 slot3 rst_ph0 rst_ph1 rst_ph2 rst_ph3 chan0 chan1 slot_register
.ends mooringhold_register

.subckt mooringhold_sources vdd vddl vss inp inn vcm clk rst_n outp outn chan0 chan1
XSAMPLER vdd vddl vss inp inn vcm clk slot0 slot1 slot2 slot3
+ rst_ph0 rst_ph1 rst_ph2 rst_ph3 outp outn sampler
XSEQ vddl vss clk slot0 slot1 slot2 slot3 rst_ph0 rst_ph1 rst_ph2 rst_ph3 chan0 chan1 slot_sources
.ends mooringhold_sources
