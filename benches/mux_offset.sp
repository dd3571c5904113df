* mux_offset: channel offsets of the output mux at its operating point
* ==============================================================================
* mux_offset.sp  mux offset between channels, held nodes at rest
* ==============================================================================

.options method=gear reltol=1e-4

.include ../circuits/booster.sp
.include ../circuits/bias.sp
.include ../circuits/mux.sp
.include ../circuits/shifter.sp
.include ../circuits/driver_s.sp

.param vdd=3.3 vddl=1.2 vcm=1.5
.param vheld=1.75

* supplies and bias
VDD   vdd   0 {vdd}
VDDL  vddl  0 {vddl}
VCM   vcm   0 {vcm}
XBIAS vdd 0 vcm nb pb pcm vds bias
.nodeset v(nb)=1.058 v(pb)=2.161 v(pcm)=2.227 v(vds)=0.205

* every held node at the nominal held common mode
* Sources stand for the held capacitors at rest: the follower gates draw no
* current, and the AC run below needs a driven node to read the follower's load.
VHP0 cp0 0 {vheld} AC 1
VHN0 cn0 0 {vheld}
VHP1 cp1 0 {vheld}
VHN1 cn1 0 {vheld}
VHP2 cp2 0 {vheld}
VHN2 cn2 0 {vheld}
VHP3 cp3 0 {vheld}
VHN3 cn3 0 {vheld}

* selects from kit buffers through the select drivers, channel 0 shown
VA0 a0 0 {vddl}
VA1 a1 0 0
VA2 a2 0 0
VA3 a3 0 0
XB0 s0 a0 vddl 0 sg13g2_buf_2
XB1 s1 a1 vddl 0 sg13g2_buf_2
XB2 s2 a2 vddl 0 sg13g2_buf_2
XB3 s3 a3 vddl 0 sg13g2_buf_2
XS0 vddl vdd 0 s0 vdd 0 sel0 driver_s
XS1 vddl vdd 0 s1 vdd 0 sel1 driver_s
XS2 vddl vdd 0 s2 vdd 0 sel2 driver_s
XS3 vddl vdd 0 s3 vdd 0 sel3 driver_s

XMUX vdd 0 nb pb cp0 cp1 cp2 cp3 cn0 cn1 cn2 cn3 sel0 sel1 sel2 sel3 outp outn mux
CLP outp 0 1p
CLN outn 0 1p

.control
set num_threads=1

* Every follower pair drives its own sink whether it is shown or not, and a
* select switch carries no DC current, so one operating point gives each
* channel's offset on its follower sources.
op
let shift0 = v(xmux.sp0) - v(xmux.sn0)
let shift1 = v(xmux.sp1) - v(xmux.sn1)
let shift2 = v(xmux.sp2) - v(xmux.sn2)
let shift3 = v(xmux.sp3) - v(xmux.sn3)
set plotname = $curplot

* follower gain, mux gain and follower load on the held node of channel 0,
* at 10 MHz
ac lin 1 10meg 10meg
let follower_gain = mag(v(xmux.sp0))
let mux_gain = mag(v(outp) - v(outn))
let c_follower = abs(imag(i(VHP0)))/(2*pi*10meg)
set acname = $curplot
setplot const
let follower_gain = {$acname}.follower_gain
let mux_gain = {$acname}.mux_gain
let c_follower_ff = {$acname}.c_follower*1e15

* offsets referred to the held nodes, less the mean of the four
* Channel 0's deviation times sqrt(4/3) has the sigma of one channel's offset
* from the ideal, as in the whole-circuit mismatch bench.
if (follower_gain > 0.3) & (follower_gain < 1.5)
  let mean_shift = ({$plotname}.shift0 + {$plotname}.shift1 + {$plotname}.shift2 + {$plotname}.shift3)/4
  let offset_ch0_mv = ({$plotname}.shift0 - mean_shift)/follower_gain*1e3
  let offset_ch1_mv = ({$plotname}.shift1 - mean_shift)/follower_gain*1e3
  let offset_ch2_mv = ({$plotname}.shift2 - mean_shift)/follower_gain*1e3
  let offset_ch3_mv = ({$plotname}.shift3 - mean_shift)/follower_gain*1e3
  let mux_offset_mv = offset_ch0_mv*sqrt(4/3)
  print follower_gain mux_gain c_follower_ff mux_offset_mv
  print offset_ch0_mv offset_ch1_mv offset_ch2_mv offset_ch3_mv
else
  echo "mux_offset: no usable follower gain"
end
.endc
.end
