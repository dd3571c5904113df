* noise: input-referred noise of one sample, an estimate from .noise
* ==============================================================================
* noise.sp       front end, reset and mux noise of one sample
* ==============================================================================

.include ../circuits/booster.sp
.include ../circuits/cmsource.sp
.include ../circuits/levels.sp
.include ../circuits/bias.sp
.include ../circuits/gm.sp
.include ../circuits/cell.sp
.include ../circuits/mux.sp

* KLU gives wrong .noise results, so this deck asks for Sparse.
.options method=gear reltol=1e-4 sparse
.param vdd=3.3 vcm=1.5 vheld=1.75

* supplies and references
VDD vdd 0 {vdd}
VCM vcm 0 {vcm}

* input at vcm, 50 ohm a side
VINP srcp vcm 0 AC 1
VINN srcn vcm 0
RSRCP srcp inp 50
RSRCN srcn inn 50

* front end
XBIAS vdd 0 vcm nb pb pcm vds bias
XGM vdd 0 inp inn yp yn vds nb gm
XCM vdd pcm zp zn cmsource
XLEV vdd 0 vcm nb vds pcm vhn vlp vrst levels

* mean driver currents on the rails
IHN vhn 0 25u
ILP vdd vlp 30u

* One cell integrates, steering on and reset off. Its held nodes sit at the
* reset level through ammeters, and the probe turns the difference of their
* currents into volts (1 V per A), so that .noise gives the held current.
XCELL vdd 0 yp yn zp zn vrst vhn vlp vdd hp hn cell
VHP hp0 0 {vheld} AC 0
VHN hn0 0 {vheld}
VMP hp hp0 0
VMN hn hn0 0
HPROBE nout nmid VMP 1
HNPROBE nmid 0 VMN -1

* A second cell is in reset, steering off, with mux channel 1's followers on
* its held nodes; the noise left on them when the reset opens is kT/C.
XRESET vdd 0 yp yn zp zn vrst 0 vdd 0 rp rn cell

* The mux shows channel 0, whose held nodes are sources; channels 2 and 3 idle.
VCP0 cp0 0 {vheld} AC 0
VCN0 cn0 0 {vheld}
VIDLE idle 0 {vheld}
VSEL sel 0 {vdd}
XMUX vdd 0 nb pb cp0 rp idle idle cn0 rn idle idle sel 0 0 0 outp outn mux
CLOADP outp 0 1p
CLOADN outn 0 1p

.control
set num_threads=1

* transconductance into the held nodes, and the held-node capacitance of a
* cell and of its follower, at 10 MHz
ac lin 1 10meg 10meg
let gm = mag(v(nout))
setplot const
let gm_d = ac1.gm
alter @VINP[acmag] = 0
alter @VHP[acmag] = 1
ac lin 1 10meg 10meg
let c_cell = abs(imag(i(VHP)))/(2*pi*10meg)
setplot const
let c_cell = ac2.c_cell
alter @VHP[acmag] = 0
alter @VCP0[acmag] = 1
ac lin 1 10meg 10meg
let c_follower = abs(imag(i(VCP0)))/(2*pi*10meg)
let mux = mag(v(outp) - v(outn))
setplot const
let c_follower = ac3.c_follower
let mux_gain = ac3.mux
alter @VCP0[acmag] = 0
alter @VINP[acmag] = 1

* held gain, with the sampler's 25 fF wire estimate on each held node
let gm_d_us = gm_d*1e6
let held_c_ff = (c_cell + c_follower + 25f)*1e15
let held_gain = gm_d*10n/(c_cell + c_follower + 25f)
print gm_d_us held_c_ff held_gain mux_gain

* Front end. Each sample is the input's mean over the 10 ns window, so the
* input-referred density is weighted by sinc squared and integrated.
noise v(nout) VINP dec 20 1k 10g
setplot previous
let f = frequency
let density = inoise_spectrum
let n = length(f)
let x = pi*f*10n
let s = density^2*(sin(x)/x)^2
let front = 0
let k = 1
while k < n
  let front = front + (s[k] + s[k-1])/2*(f[k] - f[k-1])
  let k = k + 1
end
let spot = -1
let k = 0
while k < n
  if (f[k] >= 10meg) & (spot < 0)
    let spot = density[k]
  end
  let k = k + 1
end
let spot = spot*1e9
set front_var = "$&front"
set spot_nv = "$&spot"

* reset: the whole band of the held difference of the cell in reset
noise v(rp, rn) VINP dec 20 1k 100g
setplot previous
let s = onoise_spectrum^2
let f = frequency
let n = length(f)
let held = 0
let k = 1
while k < n
  let held = held + (s[k] + s[k-1])/2*(f[k] - f[k-1])
  let k = k + 1
end
set reset_var = "$&held"

* mux: the whole band of the output, referred back to the held difference
noise v(outp, outn) VINP dec 20 1k 10g
setplot previous
let s = onoise_spectrum^2
let f = frequency
let n = length(f)
let out = 0
let k = 1
while k < n
  let out = out + (s[k] + s[k-1])/2*(f[k] - f[k-1])
  let k = k + 1
end
set mux_var = "$&out"

* one sample referred to the input, 1 V full scale
setplot const
let front_var = $front_var
let reset_var = $reset_var
let mux_var = $mux_var
let density_10meg_nv = $spot_nv
let noise_front_uv = sqrt(front_var)*1e6
let noise_reset_uv = sqrt(reset_var)/held_gain*1e6
let noise_mux_uv = sqrt(mux_var)/mux_gain/held_gain*1e6
let noise_uv = sqrt(front_var + reset_var/held_gain^2 + mux_var/(mux_gain*held_gain)^2)*1e6
let noise_pct = noise_uv*1e-4
print density_10meg_nv noise_front_uv noise_reset_uv noise_mux_uv noise_uv noise_pct
.endc

.end
