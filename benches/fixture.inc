* ==============================================================================
* fixture.inc    supplies, clock, input network and loads
* ==============================================================================

.include ../circuits/mooringhold.sp
.include ../build/rtl/sequencer.sp

* A 10 Gohm shunt on every node lets the whole circuit's operating point converge,
* also on mismatch samples where 1 Tohm did not. It draws 175 pA from a held node,
* 1.3 uV over the 20 ns hold.
.options rshunt=1e10

* supplies and references
VDD  vdd  0 {vdd}
VDDL vddl 0 {vddl}
VCM  vcm  0 {vcm}

* clock through a kit inverter, 100 ps edges
VCKB clkb 0 PULSE({vddl} 0 {tclk} 100p 100p {duty*10n-100p} 10n)
XCKI clk clkb vddl 0 sg13g2_inv_1

* reset released at trel
VRSTN rst_n 0 PWL(0 0 {trel} 0 {trel+100p} {vddl})

* differential input from v(vdiff), 50 ohm a side
BSRCP srcp 0 V={vcm}+v(vdiff)/2
BSRCN srcn 0 V={vcm}-v(vdiff)/2
RSRCP srcp inp 50
RSRCN srcn inn 50

* 1 pF loads on the sampler's outputs; the deck places XDUT
CLOADP outp 0 1p
CLOADN outn 0 1p

* Starting guesses for the operating point on the bias, level and transconductor
* nets, from the tt operating point. They only start Newton's iteration: the
* solution is then found with every node free (design note on integration).
.nodeset v(xdut.xsampler.vds)=0.205 v(xdut.xsampler.nb)=1.058 v(xdut.xsampler.pb)=2.161 v(xdut.xsampler.pcm)=2.227
+ v(xdut.xsampler.vhn)=1.81 v(xdut.xsampler.vlp)=1.61 v(xdut.xsampler.vrst)=1.75
+ v(xdut.xsampler.yp)=0.78 v(xdut.xsampler.yn)=0.78 v(xdut.xsampler.zp)=2.77 v(xdut.xsampler.zn)=2.77
