* reset_tau: a cell's reset of its held nodes to vrst
* ==============================================================================
* reset_tau.sp   time constant of the reset switches on the hold capacitors
* ==============================================================================

.include ../circuits/cell.sp
.include ../circuits/shifter.sp
.include ../circuits/driver_r.sp

.options method=gear reltol=1e-4
.param vdd=3.3 vddl=1.2 vrst=1.75

* supplies, reset level and the ends of the steering switches
VDD  vdd  0 {vdd}
VDDL vddl 0 {vddl}
VRST vrst 0 {vrst}
VYP  yp   0 0.7
VYN  yn   0 0.7
VZP  zp   0 2.9
VZN  zn   0 2.9

* the reset phase rises at 2 ns and stays high: 4.5 ns at 45% clock duty is read
VPH ph 0 PWL(0 0 2n 0 2.1n {vddl})
XDR vddl vdd 0 ph vdd 0 rb driver_r

* one cell, steering off, its held nodes a full-scale sample apart
XCELL vdd 0 yp yn zp zn vrst 0 vdd rb cp cn cell
.ic v(cp)={vrst+0.25} v(cn)={vrst-0.25}

.control
set num_threads=1
save v(cp) v(cn) v(rb) v(ph)
tran 2p 12n

let d = v(cp) - v(cn)
let reset_tau_ns = -1
let reset_left_pct = -1
let t_gate = -1
let t1 = -1
let t2 = -1
meas tran t_gate when v(rb)=1.65 fall=1
meas tran t1 when d=0.01 fall=1
meas tran t2 when d=0.003679 fall=1
if (t_gate > 0) & (t1 > 0) & (t2 > t1)
  let reset_tau_ns = (t2 - t1) * 1e9
  print reset_tau_ns
end
* what is left of the sample 4.5 ns after the gate crossed mid-swing
let d_read = -1e9
if t_gate > 0
  let t_read = t_gate + 4.5e-9
  meas tran d_read find d at=$&t_read
  if d_read > -1e8
    let reset_left_pct = 100 * abs(d_read) / 0.5
    print reset_left_pct
  end
end
.endc

.end
