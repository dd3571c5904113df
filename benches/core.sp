* core: each cell integrates the same differential current in its own window
* ==============================================================================
* core.sp        gain spread of the four cells of the core
* ==============================================================================

.include ../circuits/core.sp

.options method=gear reltol=1e-5
.param vdd=3.3 vrst=1.75 vbp=1.6 vbn_p=1.5 vbn_n=1.2
.param tslot=16n treset=2n tstart=4n twin=10n tedge=100p
.param tround={4*tslot}

* supplies and reset level
VDD  vdd  0 {vdd}
VRST vrst 0 {vrst}

* current sources on the shared nodes: equal sources on z, unequal sinks on y
VBP vdd bp {vbp}
VBNP bnp 0 {vbn_p}
VBNN bnn 0 {vbn_n}
XMZP zp bp vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6p ad=3p ps=26u pd=13u
XMZN zn bp vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6p ad=3p ps=26u pd=13u
XMYP yp bnp 0 0 sg13_hv_nmos w=10u l=2u ng=2 as=3p ad=1.5p ps=16u pd=8u
XMYN yn bnn 0 0 sg13_hv_nmos w=10u l=2u ng=2 as=3p ad=1.5p ps=16u pd=8u

* gate drivers: one inverter a gate line
.subckt gatedrive a y vdd
XMN y a 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u
XMP y a vdd vdd sg13_hv_pmos w=12u l=0.45u ng=2 as=4p ad=2p ps=16u pd=8u
.ends gatedrive

* slot k of each round: cell k reset for treset, then integrating for twin from tstart
* The second round is measured, so that every window follows another cell's window.
VRB0 rbx0 0 PULSE(0 {vdd} {0*tslot} {tedge} {tedge} {treset} {tround})
VIN0 inx0 0 PULSE({vdd} 0 {0*tslot+tstart} {tedge} {tedge} {twin} {tround})
VIP0 ipx0 0 PULSE(0 {vdd} {0*tslot+tstart} {tedge} {tedge} {twin} {tround})
XDRB0 rbx0 rb0 vdd gatedrive
XDIN0 inx0 in0 vdd gatedrive
XDIP0 ipx0 ip0 vdd gatedrive
VRB1 rbx1 0 PULSE(0 {vdd} {1*tslot} {tedge} {tedge} {treset} {tround})
VIN1 inx1 0 PULSE({vdd} 0 {1*tslot+tstart} {tedge} {tedge} {twin} {tround})
VIP1 ipx1 0 PULSE(0 {vdd} {1*tslot+tstart} {tedge} {tedge} {twin} {tround})
XDRB1 rbx1 rb1 vdd gatedrive
XDIN1 inx1 in1 vdd gatedrive
XDIP1 ipx1 ip1 vdd gatedrive
VRB2 rbx2 0 PULSE(0 {vdd} {2*tslot} {tedge} {tedge} {treset} {tround})
VIN2 inx2 0 PULSE({vdd} 0 {2*tslot+tstart} {tedge} {tedge} {twin} {tround})
VIP2 ipx2 0 PULSE(0 {vdd} {2*tslot+tstart} {tedge} {tedge} {twin} {tround})
XDRB2 rbx2 rb2 vdd gatedrive
XDIN2 inx2 in2 vdd gatedrive
XDIP2 ipx2 ip2 vdd gatedrive
VRB3 rbx3 0 PULSE(0 {vdd} {3*tslot} {tedge} {tedge} {treset} {tround})
VIN3 inx3 0 PULSE({vdd} 0 {3*tslot+tstart} {tedge} {tedge} {twin} {tround})
VIP3 ipx3 0 PULSE(0 {vdd} {3*tslot+tstart} {tedge} {tedge} {twin} {tround})
XDRB3 rbx3 rb3 vdd gatedrive
XDIN3 inx3 in3 vdd gatedrive
XDIP3 ipx3 ip3 vdd gatedrive

* held nodes start at the reset level, so that the operating point has no floating node
.ic v(cp0)={vrst} v(cp1)={vrst} v(cp2)={vrst} v(cp3)={vrst} v(cn0)={vrst} v(cn1)={vrst} v(cn2)={vrst} v(cn3)={vrst}

XDUT vdd 0 yp yn zp zn vrst in0 in1 in2 in3 ip0 ip1 ip2 ip3 rb0 rb1 rb2 rb3
+ cp0 cp1 cp2 cp3 cn0 cn1 cn2 cn3 core

.control
set num_threads=1
save v(vdd) v(in0) v(in1) v(in2) v(in3) v(cp0) v(cp1) v(cp2) v(cp3) v(cn0) v(cn1) v(cn2) v(cn3)
tran 5p 129n

* held difference of the second round, from 0.5 ns before the window to 1.5 ns after it
let core_gain_spread_pct = -1
let core_held_mean_mv = -1
let half = v(vdd)[0] / 2
compose held values 0 0 0 0
let count = 0
foreach k 0 1 2 3
  let t_open = -1
  let t_close = -1
  meas tran t_open when v(in$k)=$&half rise=2
  meas tran t_close when v(in$k)=$&half fall=2
  if (t_open > 0) & (t_close > t_open)
    let t_before = t_open - 0.5e-9
    let t_after = t_close + 1.5e-9
    let p_before = -1e9
    let n_before = -1e9
    let p_after = -1e9
    let n_after = -1e9
    meas tran p_before find v(cp$k) at=$&t_before
    meas tran n_before find v(cn$k) at=$&t_before
    meas tran p_after find v(cp$k) at=$&t_after
    meas tran n_after find v(cn$k) at=$&t_after
    if (p_before > -1e8) & (n_before > -1e8) & (p_after > -1e8) & (n_after > -1e8)
      let held[$k] = (p_after - n_after) - (p_before - n_before)
      let count = count + 1
    end
  end
end
if count = 4
  let held_mean = mean(held)
  if abs(held_mean) > 1e-3
    let core_gain_spread_pct = 100 * vecmax(abs(held - held_mean)) / abs(held_mean)
    let core_held_mean_mv = 1e3 * abs(held_mean)
    print core_held_mean_mv
    print core_gain_spread_pct
  end
end
.endc

.end
