* slots: the sequencer against its two stand-ins
* ==============================================================================
* slots.sp       bench stand-in for the sequencer, checked against it
* ==============================================================================

.include ../build/rtl/sequencer.sp

.options method=gear reltol=1e-4

.param vddl=1.2 duty=0.5
.param tclk=1n trel=15n

.include slots.inc

* supplies
VDDL  vddl 0 {vddl}
VSS   vss  0 0

* clock and reset as the whole-circuit fixture makes them, one clock inverter each
VCKB  clkb  0 PULSE({vddl} 0 {tclk} 100p 100p {duty*10n-100p} 10n)
XCKA  clka  clkb vddl vss sg13g2_inv_1
XCKB  clkc  clkb vddl vss sg13g2_inv_1
XCKC  clkd  clkb vddl vss sg13g2_inv_1
VRSTN rst_n 0 PWL(0 0 {trel} 0 {trel+100p} {vddl})

* the sequencer and the stand-in, each output loaded by one kit inverter
XSEQ  vddl vss clka rst_n a0 a1 a2 a3 p0 p1 p2 p3 c0 c1 sequencer
XREG  vddl vss clkc b0 b1 b2 b3 q0 q1 q2 q3 d0 d1 slot_register
XSRC  vddl vss clkd e0 e1 e2 e3 r0 r1 r2 r3 f0 f1 slot_sources
XLA0 la0 a0 vddl vss sg13g2_inv_1
XLA1 la1 a1 vddl vss sg13g2_inv_1
XLA2 la2 a2 vddl vss sg13g2_inv_1
XLA3 la3 a3 vddl vss sg13g2_inv_1
XLB0 lb0 b0 vddl vss sg13g2_inv_1
XLB1 lb1 b1 vddl vss sg13g2_inv_1
XLB2 lb2 b2 vddl vss sg13g2_inv_1
XLB3 lb3 b3 vddl vss sg13g2_inv_1
XLE0 le0 e0 vddl vss sg13g2_inv_1
XLE1 le1 e1 vddl vss sg13g2_inv_1
XLE2 le2 e2 vddl vss sg13g2_inv_1
XLE3 le3 e3 vddl vss sg13g2_inv_1

.control
set num_threads=1
save a0 a1 a2 a3 b0 b1 b2 b3 e0 e1 e2 e3 p0 p1 p2 p3 q0 q1 q2 q3 c0 c1 d0 d1
tran 10p 130n
set wr_singlescale
set wr_vecnames
wrdata slots.dat a0 a1 a2 a3 b0 b1 b2 b3 e0 e1 e2 e3 p0 p1 p2 p3 q0 q1 q2 q3 c0 c1 d0 d1
.endc
.end
