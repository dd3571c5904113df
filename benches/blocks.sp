* blocks: held value with a late window end, input charge, power by block
* ==============================================================================
* blocks.sp      sampler blocks on their own supplies, slots from kit buffers
* ==============================================================================

.include ../circuits/booster.sp
.include ../circuits/bias.sp
.include ../circuits/gm.sp
.include ../circuits/cmsource.sp
.include ../circuits/levels.sp
.include ../circuits/core.sp
.include ../circuits/mux.sp
.include ../circuits/shifter.sp
.include ../circuits/driver_n.sp
.include ../circuits/driver_p.sp
.include ../circuits/driver_r.sp
.include ../circuits/driver_s.sp

.options method=gear reltol=1e-4
.param vdd=3.3 vddl=1.2 vcm=1.5 duty=0.5
.param vin=0.5 dlate=0 acap=0
.param tr=100p thalf={duty*10n}

* supplies, one a block
VDDF  vddf  0 {vdd}
VDDM  vddm  0 {vdd}
VDDN  vddn  0 {vdd}
VDDP  vddp  0 {vdd}
VDDR  vddr  0 {vdd}
VDDS  vdds  0 {vdd}
VDDL  vddl  0 {vddl}
VLOG  vlog  0 {vddl}
VCM   vcm   0 {vcm}

* Full-scale input, 50 ohm a side. The second run adds 20 mV pulses of opposite
* sign on the two sides, in the reset, integrate and hold slots of cell 0. They
* come after cell 1's window, since a pulse before it moved the held value by 4%
* of the figure, and cell 1 is read at the end of its hold, when the pulses'
* coupling through its off switches has returned. They also come 10 ns after the
* moved edge, whose settling shifted the charge of a pulse 2 ns after it.
VCAP  vcap  0 PWL(0 0 40.3n 0 40.4n {acap} 42.4n {acap} 42.5n 0
+ 52n 0 52.1n {acap} 54.1n {acap} 54.2n 0 62n 0 62.1n {acap} 64.1n {acap} 64.2n 0)
BSRCP srcp  0 V={vcm}+{vin}/2+v(vcap)
BSRCN srcn  0 V={vcm}-{vin}/2-v(vcap)
RSRCP srcp  inp 50
RSRCN srcn  inn 50

* Slot lines from reset: slot 0 and every reset phase high until the first
* slot, then one slot every 10 ns. The second run moves the edge at 30 ns,
* the end of cell 1's window, by dlate.
VA0 a0 0 PWL(0 {vddl} 10n {vddl} {10n+tr} 0 40n 0 {40n+tr} {vddl} 50n {vddl} {50n+tr} 0)
VA1 a1 0 PWL(0 0 10n 0 {10n+tr} {vddl} 20n {vddl} {20n+tr} 0 50n 0 {50n+tr} {vddl} 60n {vddl} {60n+tr} 0)
VA2 a2 0 PWL(0 0 20n 0 {20n+tr} {vddl} {30n+dlate} {vddl} {30n+dlate+tr} 0 60n 0 {60n+tr} {vddl})
VA3 a3 0 PWL(0 0 {30n+dlate} 0 {30n+dlate+tr} {vddl} 40n {vddl} {40n+tr} 0)
VB0 b0 0 PWL(0 {vddl} {thalf} {vddl} {thalf+tr} 0 40n 0 {40n+tr} {vddl} {40n+thalf} {vddl} {40n+thalf+tr} 0)
VB1 b1 0 PWL(0 {vddl} {thalf} {vddl} {thalf+tr} 0 10n 0 {10n+tr} {vddl} {10n+thalf} {vddl} {10n+thalf+tr} 0
+ 50n 0 {50n+tr} {vddl} {50n+thalf} {vddl} {50n+thalf+tr} 0)
VB2 b2 0 PWL(0 {vddl} {thalf} {vddl} {thalf+tr} 0 20n 0 {20n+tr} {vddl} {20n+thalf} {vddl} {20n+thalf+tr} 0
+ 60n 0 {60n+tr} {vddl} {60n+thalf} {vddl} {60n+thalf+tr} 0)
VB3 b3 0 PWL(0 {vddl} {thalf} {vddl} {thalf+tr} 0 {30n+dlate} 0 {30n+dlate+tr} {vddl} {30n+thalf} {vddl} {30n+thalf+tr} 0)
XBS0 slot0 a0 vlog 0 sg13g2_buf_1
XBS1 slot1 a1 vlog 0 sg13g2_buf_1
XBS2 slot2 a2 vlog 0 sg13g2_buf_1
XBS3 slot3 a3 vlog 0 sg13g2_buf_1
XBR0 rst_ph0 b0 vlog 0 sg13g2_buf_1
XBR1 rst_ph1 b1 vlog 0 sg13g2_buf_1
XBR2 rst_ph2 b2 vlog 0 sg13g2_buf_1
XBR3 rst_ph3 b3 vlog 0 sg13g2_buf_1

* front end
XBIAS   vddf 0 vcm nb pb pcm vds bias
XLEVELS vddf 0 vcm nb vds pcm vhn vlp vrst levels
XGM     vddf 0 inp inn yp yn vds nb gm
XCMS    vddf pcm zp zn cmsource

* capacitor cells and mux, as in the sampler
XCORE vddf 0 yp yn zp zn vrst
+ in0 in1 in2 in3 ip0 ip1 ip2 ip3 rb0 rb1 rb2 rb3
+ cp0 cp1 cp2 cp3 cn0 cn1 cn2 cn3 core
XMUX vddm 0 nb pb cp0 cp1 cp2 cp3 cn0 cn1 cn2 cn3 sel0 sel1 sel2 sel3 outn outp mux
CLOADP outp 0 1p
CLOADN outn 0 1p

* switch drivers
XDN0 vddl vddn 0 slot1 vhn 0 in0 driver_n
XDN1 vddl vddn 0 slot2 vhn 0 in1 driver_n
XDN2 vddl vddn 0 slot3 vhn 0 in2 driver_n
XDN3 vddl vddn 0 slot0 vhn 0 in3 driver_n
XDP0 vddl vddp 0 slot1 vddp vlp ip0 driver_p
XDP1 vddl vddp 0 slot2 vddp vlp ip1 driver_p
XDP2 vddl vddp 0 slot3 vddp vlp ip2 driver_p
XDP3 vddl vddp 0 slot0 vddp vlp ip3 driver_p
XDR0 vddl vddr 0 rst_ph0 vddr 0 rb0 driver_r
XDR1 vddl vddr 0 rst_ph1 vddr 0 rb1 driver_r
XDR2 vddl vddr 0 rst_ph2 vddr 0 rb2 driver_r
XDR3 vddl vddr 0 rst_ph3 vddr 0 rb3 driver_r
XDS0 vddl vdds 0 slot2 vdds 0 sel0 driver_s
XDS1 vddl vdds 0 slot3 vdds 0 sel1 driver_s
XDS2 vddl vdds 0 slot0 vdds 0 sel2 driver_s
XDS3 vddl vdds 0 slot1 vdds 0 sel3 driver_s

* wire load estimates of the sampler
XCWS0 slot0 0 cparasitic c=30f
XCWS1 slot1 0 cparasitic c=30f
XCWS2 slot2 0 cparasitic c=30f
XCWS3 slot3 0 cparasitic c=30f
XCWHP0 cp0 0 cparasitic c=25f
XCWHP1 cp1 0 cparasitic c=25f
XCWHP2 cp2 0 cparasitic c=25f
XCWHP3 cp3 0 cparasitic c=25f
XCWHN0 cn0 0 cparasitic c=25f
XCWHN1 cn1 0 cparasitic c=25f
XCWHN2 cn2 0 cparasitic c=25f
XCWHN3 cn3 0 cparasitic c=25f
XCWVH vhn 0 cparasitic c=60f
XCWVL vlp 0 cparasitic c=60f
XCWIP inp 0 cparasitic c=20f
XCWIN inn 0 cparasitic c=20f

.control
set num_threads=1
save v(srcp) v(srcn) v(inp) v(inn) v(cp1) v(cn1) v(vddf) v(vddl)
+ i(VDDF) i(VDDM) i(VDDN) i(VDDP) i(VDDR) i(VDDS) i(VDDL)

* nominal run
tran 20p 66.5n
let iinp = (v(srcp) - v(inp))/50
let iinn = (v(srcn) - v(inn))/50
let held1 = v(cp1) - v(cn1)
let vin = v(inp) - v(inn)
let held = -9
let vin_mean = -9
meas tran held     avg held1 from=48.5n to=49.5n
meas tran vin_mean avg vin from=20n to=30n
meas tran qp1 integ iinp from=40.3n to=42.3n
meas tran qp2 integ iinp from=42.4n to=44.4n
meas tran qp3 integ iinp from=52n to=54n
meas tran qp4 integ iinp from=54.1n to=56.1n
meas tran qp5 integ iinp from=62n to=64n
meas tran qp6 integ iinp from=64.1n to=66.1n
meas tran qn1 integ iinn from=40.3n to=42.3n
meas tran qn2 integ iinn from=42.4n to=44.4n
meas tran qn3 integ iinn from=52n to=54n
meas tran qn4 integ iinn from=54.1n to=56.1n
meas tran qn5 integ iinn from=62n to=64n
meas tran qn6 integ iinn from=64.1n to=66.1n

* power by block over one cycle
meas tran i_front  avg i(VDDF) from=25n to=65n
meas tran i_mux    avg i(VDDM) from=25n to=65n
meas tran i_nsteer avg i(VDDN) from=25n to=65n
meas tran i_psteer avg i(VDDP) from=25n to=65n
meas tran i_reset  avg i(VDDR) from=25n to=65n
meas tran i_select avg i(VDDS) from=25n to=65n
meas tran i_shift  avg i(VDDL) from=25n to=65n
let supply = v(vddf)[0]
let logic = v(vddl)[0]
let power_front_mw   = -i_front*supply*1e3
let power_mux_mw     = -i_mux*supply*1e3
let power_nsteer_mw  = -i_nsteer*supply*1e3
let power_psteer_mw  = -i_psteer*supply*1e3
let power_reset_mw   = -i_reset*supply*1e3
let power_select_mw  = -i_select*supply*1e3
let power_shift_mw   = -i_shift*logic*1e3
let power_drivers_mw = power_nsteer_mw + power_psteer_mw + power_reset_mw + power_select_mw + power_shift_mw
let power_blocks_mw  = power_front_mw + power_mux_mw + power_drivers_mw
print power_front_mw power_mux_mw power_nsteer_mw power_psteer_mw power_reset_mw power_select_mw power_shift_mw
print power_drivers_mw power_blocks_mw

* keep the nominal figures for the second run
setplot const
let held_nominal = tran1.held
let vin_nominal = tran1.vin_mean
let qp_nominal = vector(6)
let qn_nominal = vector(6)
let qp_nominal[0] = tran1.qp1
let qp_nominal[1] = tran1.qp2
let qp_nominal[2] = tran1.qp3
let qp_nominal[3] = tran1.qp4
let qp_nominal[4] = tran1.qp5
let qp_nominal[5] = tran1.qp6
let qn_nominal[0] = tran1.qn1
let qn_nominal[1] = tran1.qn2
let qn_nominal[2] = tran1.qn3
let qn_nominal[3] = tran1.qn4
let qn_nominal[4] = tran1.qn5
let qn_nominal[5] = tran1.qn6
setplot tran1

* second run: the window's end 50 ps late, and the input pulses
alterparam dlate=50p
alterparam acap=20m
reset
tran 20p 66.5n
let iinp = (v(srcp) - v(inp))/50
let iinn = (v(srcn) - v(inn))/50
let held1 = v(cp1) - v(cn1)
let held = -9
meas tran held avg held1 from=48.5n to=49.5n
meas tran qp1 integ iinp from=40.3n to=42.3n
meas tran qp2 integ iinp from=42.4n to=44.4n
meas tran qp3 integ iinp from=52n to=54n
meas tran qp4 integ iinp from=54.1n to=56.1n
meas tran qp5 integ iinp from=62n to=64n
meas tran qp6 integ iinp from=64.1n to=66.1n
meas tran qn1 integ iinn from=40.3n to=42.3n
meas tran qn2 integ iinn from=42.4n to=44.4n
meas tran qn3 integ iinn from=52n to=54n
meas tran qn4 integ iinn from=54.1n to=56.1n
meas tran qn5 integ iinn from=62n to=64n
meas tran qn6 integ iinn from=64.1n to=66.1n
meas tran pulse_p find v(inp) at=42.2n
meas tran base_p  find v(inp) at=40.2n
meas tran pulse_n find v(inn) at=42.2n
meas tran base_n  find v(inn) at=40.2n

* held value of cell 1, referred to the input through its held gain
* The held nodes fall as their side's input rises, so sizes are compared.
if (held > -9) & (held_nominal > -9) & (vin_nominal > 0.1)
  let held_gain = abs(held_nominal)/vin_nominal
  let window_late_uv = (abs(held) - abs(held_nominal))*1e6
  let window_late_pct = 100*(abs(held) - abs(held_nominal))/held_gain
  let window_late_share_pct = 100*(abs(held) - abs(held_nominal))/abs(held_nominal)
  print held_gain window_late_uv window_late_pct window_late_share_pct
end

* input capacitance, from the charge of each pulse's two edges
let step_p = pulse_p - base_p
let step_n = base_n - pulse_n
if (step_p > 10m) & (step_n > 10m)
  let cin_reset_p_ff     = ((qp1 - qp_nominal[0]) - (qp2 - qp_nominal[1]))/2/step_p*1e15
  let cin_integrate_p_ff = ((qp3 - qp_nominal[2]) - (qp4 - qp_nominal[3]))/2/step_p*1e15
  let cin_hold_p_ff      = ((qp5 - qp_nominal[4]) - (qp6 - qp_nominal[5]))/2/step_p*1e15
  let cin_reset_n_ff     = -((qn1 - qn_nominal[0]) - (qn2 - qn_nominal[1]))/2/step_n*1e15
  let cin_integrate_n_ff = -((qn3 - qn_nominal[2]) - (qn4 - qn_nominal[3]))/2/step_n*1e15
  let cin_hold_n_ff      = -((qn5 - qn_nominal[4]) - (qn6 - qn_nominal[5]))/2/step_n*1e15
  print cin_reset_p_ff cin_integrate_p_ff cin_hold_p_ff cin_reset_n_ff cin_integrate_n_ff cin_hold_n_ff
  let cin_p = vector(3)
  let cin_n = vector(3)
  let cin_p[0] = cin_reset_p_ff
  let cin_p[1] = cin_integrate_p_ff
  let cin_p[2] = cin_hold_p_ff
  let cin_n[0] = cin_reset_n_ff
  let cin_n[1] = cin_integrate_n_ff
  let cin_n[2] = cin_hold_n_ff
  let cin_max_ff = max(vecmax(cin_p), vecmax(cin_n))
  let cin_change_ff = max(vecmax(cin_p) - vecmin(cin_p), vecmax(cin_n) - vecmin(cin_n))
  print cin_max_ff cin_change_ff
end
.endc
.end
