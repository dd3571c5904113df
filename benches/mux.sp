* mux: output mux settling between channels, DC gain and nonlinearity
* ==============================================================================
* mux.sp         output mux block testbench
* ==============================================================================

.options method=gear reltol=1e-4

.include ../circuits/mux.sp
.include ../circuits/shifter.sp
.include ../circuits/driver_s.sp

.param vdd=3.3 vddl=1.2
.param vcm=1.75

* supplies, drivers and bias units on their own sources
VDD   vdd   0 {vdd}
VDDD  vddd  0 {vdd}
VDDL  vddl  0 {vddl}
VBIAS vddb  0 {vdd}
VSS   vss   0 0
INB   vddb  nb 10u
XMNB  nb    nb  vss  vss  sg13_hv_nmos w=2u l=2u ng=1 as=1p ad=1p ps=5u pd=5u
IPB   pb    vss 10u
XMPB  pb    pb  vddb vddb sg13_hv_pmos w=6u l=2u ng=1 as=3p ad=3p ps=13u pd=13u

* held nodes of 2 pF, precharged until 2 ns
* v(vd) is the held differential of channel 0, channel 1 holds the opposite
VD    vd    0 0.5
BP0   prep0 0 V={vcm}+v(vd)/2
BN0   pren0 0 V={vcm}-v(vd)/2
BP1   prep1 0 V={vcm}-v(vd)/2
BN1   pren1 0 V={vcm}+v(vd)/2
VIDLE idle  0 {vcm}
VREL  release 0 PWL(0 0 2n 0 2.1n {vdd})
.subckt held node pre release vss vdd
XC node vss cap_cmim w=36.5u l=36.5u   $ 2 pF, as a cell's side
XS node release pre vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   $ kit precharge switch, on for the DC sweep, off from 2 ns
.ends held
XHP0 cp0 prep0 release vss vdd held
XHN0 cn0 pren0 release vss vdd held
XHP1 cp1 prep1 release vss vdd held
XHN1 cn1 pren1 release vss vdd held
XHP2 cp2 idle  release vss vdd held
XHN2 cn2 idle  release vss vdd held
XHP3 cp3 idle  release vss vdd held
XHN3 cn3 idle  release vss vdd held

* selects from kit cells: channel 0 until 20 ns, then channel 1
VA0 a0 0 PWL(0 {vddl} 20n {vddl} 20.1n 0)
VA1 a1 0 PWL(0 0 20n 0 20.1n {vddl} 60n {vddl} 60.1n 0)
XB0 slot2 a0 vddl vss sg13g2_buf_2
XB1 slot3 a1 vddl vss sg13g2_buf_2
XS0 vddl vddd vss slot2 vddd vss sel0 driver_s
XS1 vddl vddd vss slot3 vddd vss sel1 driver_s
XS2 vddl vddd vss vss   vddd vss sel2 driver_s
XS3 vddl vddd vss vss   vddd vss sel3 driver_s

XMUX vdd vss nb pb cp0 cp1 cp2 cp3 cn0 cn1 cn2 cn3 sel0 sel1 sel2 sel3 outp outn mux
CLP outp 0 1p
CLN outn 0 1p

.control
set num_threads=1

* DC transfer of channel 0 over held nodes 1.35 V to 2.15 V
* nonlinearity is the worst distance from the best line, referred to the
* held nodes and taken in percent of 1 V
dc VD -0.8 0.8 0.02
let x = v(vd)
let y = v(outp) - v(outn)
let mx = mean(x)
let my = mean(y)
let mux_gain = mean((x - mx)*(y - my))/mean((x - mx)^2)
let fit = my + mux_gain*(x - mx)
let mux_nl_pct = vecmax(abs(y - fit))/mux_gain*100
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata mux_dc.dat x y
if (mux_gain > 0.1) & (mux_gain < 2)
  print mux_gain mux_nl_pct
  let outp_low_v = v(outp)[0]
  let outp_high_v = v(outp)[length(x) - 1]
  print outp_low_v outp_high_v
else
  echo "mux: DC transfer has no usable slope"
end

* full-scale step from channel 0 to channel 1
save v(slot3) v(outp) v(outn) v(xmux.bp) v(xmux.bn) i(VDD)
tran 10p 60n
let vod = v(outp) - v(outn)
let vbd = v(xmux.bp) - v(xmux.bn)
let t_edge = -1
let out_before = 9
let out_after = 9
let out_8ns = 9
let b_after = 9
let b_8ns = 9
let i_mux = 1
meas tran t_edge     when v(slot3)=0.6 rise=1
meas tran out_before avg vod from=18n to=20n
meas tran out_after  avg vod from=55n to=59n
meas tran b_after    avg vbd from=55n to=59n
meas tran i_mux      avg i(VDD) from=10n to=20n
if t_edge > 0
  let t_8ns = t_edge + 8n
  meas tran out_8ns find vod at=$&t_8ns
  meas tran b_8ns   find vbd at=$&t_8ns
end
if (out_8ns < 9) & (out_after < 9) & (out_before < 9)
  let step_mv = (out_after - out_before)*1e3
  let settle_err_uv = (out_8ns - out_after)*1e6
  let settle_err_pct = abs(settle_err_uv/step_mv)/10
  print step_mv settle_err_uv settle_err_pct
end
if (b_8ns < 9) & (b_after < 9)
  let shared_err_uv = (b_8ns - b_after)*1e6
  print shared_err_uv
end
if i_mux < 1
  let mux_current_ua = -i_mux*1e6
  print mux_current_ua
end
.endc
.end
