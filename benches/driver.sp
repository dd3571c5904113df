* driver: sixteen switch drivers with their loads, fed from kit cells
* ==============================================================================
* driver.sp      switch driver block testbench
* ==============================================================================

.options method=gear reltol=1e-4

.include ../circuits/shifter.sp
.include ../circuits/driver_n.sp
.include ../circuits/driver_p.sp
.include ../circuits/driver_r.sp
.include ../circuits/driver_s.sp

.param vdd=3.3 vddl=1.2
.param vhn=1.8 vlp={vdd-1.5}
.param vy=0.6 vz={vdd-0.6} vheld=1.75 vfol=1.0
.param t0=5n

* supplies, one vdd source per use, logic cells on their own source
VDDN  vddn  0 {vdd}
VDDP  vddp  0 {vdd}
VDDR  vddr  0 {vdd}
VDDS  vdds  0 {vdd}
VDDL  vddl  0 {vddl}
VLOG  vlog  0 {vddl}
VSS   vss   0 0
VDDB  vdd   0 {vdd}

* vhn and vlp through their source resistance and decoupling
VHN   hsrc  0 {vhn}
RHN   hsrc  vhn 2k
XCHN  vhn   vss cap_cmim w=57.7u l=57.7u
VLP   lsrc  0 {vlp}
RLP   lsrc  vlp 2k
XCLP  vlp   vss cap_cmim w=57.7u l=57.7u

* load biases
VY    ny    0 {vy}
VZ    nz    0 {vz}
VHELD nheld 0 {vheld}
VFOL  nfol  0 {vfol}

* slot[k] 10 ns of every 40 ns, rst_ph[k] the first half of slot k
VS0 a0 0 PULSE(0 {vddl} {t0}     100p 100p 9.9n 40n)
VS1 a1 0 PULSE(0 {vddl} {t0+10n} 100p 100p 9.9n 40n)
VS2 a2 0 PULSE(0 {vddl} {t0+20n} 100p 100p 9.9n 40n)
VS3 a3 0 PULSE(0 {vddl} {t0+30n} 100p 100p 9.9n 40n)
VR0 b0 0 PULSE(0 {vddl} {t0}     100p 100p 4.9n 40n)
VR1 b1 0 PULSE(0 {vddl} {t0+10n} 100p 100p 4.9n 40n)
VR2 b2 0 PULSE(0 {vddl} {t0+20n} 100p 100p 4.9n 40n)
VR3 b3 0 PULSE(0 {vddl} {t0+30n} 100p 100p 4.9n 40n)
XBS0 slot0 a0 vlog vss sg13g2_buf_2
XBS1 slot1 a1 vlog vss sg13g2_buf_2
XBS2 slot2 a2 vlog vss sg13g2_buf_2
XBS3 slot3 a3 vlog vss sg13g2_buf_2
XBR0 rst0  b0 vlog vss sg13g2_buf_2
XBR1 rst1  b1 vlog vss sg13g2_buf_2
XBR2 rst2  b2 vlog vss sg13g2_buf_2
XBR3 rst3  b3 vlog vss sg13g2_buf_2

* N-steer drivers, cell k in slot k+1
XDN0 vddl vddn vss slot1 vhn vss in0 driver_n
XDN1 vddl vddn vss slot2 vhn vss in1 driver_n
XDN2 vddl vddn vss slot3 vhn vss in2 driver_n
XDN3 vddl vddn vss slot0 vhn vss in3 driver_n

* P-steer drivers
XDP0 vddl vddp vss slot1 vddp vlp ip0 driver_p
XDP1 vddl vddp vss slot2 vddp vlp ip1 driver_p
XDP2 vddl vddp vss slot3 vddp vlp ip2 driver_p
XDP3 vddl vddp vss slot0 vddp vlp ip3 driver_p

* reset drivers
XDR0 vddl vddr vss rst0 vddr vss rb0 driver_r
XDR1 vddl vddr vss rst1 vddr vss rb1 driver_r
XDR2 vddl vddr vss rst2 vddr vss rb2 driver_r
XDR3 vddl vddr vss rst3 vddr vss rb3 driver_r

* select drivers, channel k in slot k+2
XDS0 vddl vdds vss slot2 vdds vss sel0 driver_s
XDS1 vddl vdds vss slot3 vdds vss sel1 driver_s
XDS2 vddl vdds vss slot0 vdds vss sel2 driver_s
XDS3 vddl vdds vss slot1 vdds vss sel3 driver_s

* N-steer loads, two switches and wire
.subckt load_n g y held vss
XM1 held g y vss sg13_hv_nmos w=20u l=0.5u ng=2 as=10p ad=5p ps=42u pd=21u
XM2 held g y vss sg13_hv_nmos w=20u l=0.5u ng=2 as=10p ad=5p ps=42u pd=21u
XCW g vss cparasitic c=20f
.ends load_n

* P-steer loads
.subckt load_p g z held vdd vss
XM1 held g z vdd sg13_hv_pmos w=40u l=0.5u ng=4 as=15p ad=10p ps=63u pd=42u
XM2 held g z vdd sg13_hv_pmos w=40u l=0.5u ng=4 as=15p ad=10p ps=63u pd=42u
XCW g vss cparasitic c=20f
.ends load_p

* reset loads
.subckt load_r g vrst held vdd vss
XM1 held g vrst vdd sg13_hv_pmos w=160u l=0.45u ng=8 as=60p ad=48p ps=130u pd=100u
XM2 held g vrst vdd sg13_hv_pmos w=160u l=0.45u ng=8 as=60p ad=48p ps=130u pd=100u
XCW g vss cparasitic c=30f
.ends load_r

* select loads, one switch a side of the mux
.subckt load_s g fol vss
XM1 fol g fol vss sg13_hv_nmos w=10u l=0.45u ng=1 as=5p ad=5p ps=21u pd=21u
XM2 fol g fol vss sg13_hv_nmos w=10u l=0.45u ng=1 as=5p ad=5p ps=21u pd=21u
XCW g vss cparasitic c=20f
.ends load_s

XLN0 in0 ny nheld vss load_n
XLN1 in1 ny nheld vss load_n
XLN2 in2 ny nheld vss load_n
XLN3 in3 ny nheld vss load_n
XLP0 ip0 nz nheld vdd vss load_p
XLP1 ip1 nz nheld vdd vss load_p
XLP2 ip2 nz nheld vdd vss load_p
XLP3 ip3 nz nheld vdd vss load_p
XLR0 rb0 nheld nheld vdd vss load_r
XLR1 rb1 nheld nheld vdd vss load_r
XLR2 rb2 nheld nheld vdd vss load_r
XLR3 rb3 nheld nheld vdd vss load_r
XLS0 sel0 nfol vss load_s
XLS1 sel1 nfol vss load_s
XLS2 sel2 nfol vss load_s
XLS3 sel3 nfol vss load_s

.control
set num_threads=1
save v(vddn) v(vddl) v(slot1) v(slot2) v(rst1) v(in0) v(in1) v(ip0) v(ip1) v(rb1) v(sel0) v(sel3) v(vhn) v(vlp)
+ i(VDDN) i(VDDP) i(VDDR) i(VDDS) i(VDDL) i(VHN) i(VLP)
tran 10p 130n

* third cycle: slot2 rises and slot1 falls at t0 + 100 ns, rst_ph1 is high from t0 + 90 ns
let half_l = v(vddl)[0]/2
let half_h = v(vddn)[0]/2
let rail_n = -1
let rail_p = -1
meas tran rail_n avg v(vhn) from=85n to=125n
meas tran rail_p avg v(vlp) from=85n to=125n
let half_n = rail_n/2
let half_p = (rail_p + v(vddn)[0])/2

* sentinels, a failed measure leaves them negative
let t_in_r = -1
let t_in_f = -1
let t_n_on = -1
let t_n_off = -1
let t_p_on = -1
let t_p_off = -1
let t_r_in_r = -1
let t_r_in_f = -1
let t_r_on = -1
let t_r_off = -1
let t_s_on = -1
let t_s_off = -1
let i_vddn = 1
let i_vddp = 1
let i_vddr = 1
let i_vdds = 1
let i_vddl = 1
let i_vhn = 1
let i_vlp = 1

meas tran t_in_r   when v(slot2)=half_l rise=1 td=104n
meas tran t_in_f   when v(slot1)=half_l fall=1 td=104n
meas tran t_n_on   when v(in1)=half_n   rise=1 td=104n
meas tran t_n_off  when v(in0)=half_n   fall=1 td=104n
meas tran t_p_on   when v(ip1)=half_p   fall=1 td=104n
meas tran t_p_off  when v(ip0)=half_p   rise=1 td=104n
meas tran t_s_on   when v(sel0)=half_h  rise=1 td=104n
meas tran t_s_off  when v(sel3)=half_h  fall=1 td=104n
meas tran t_r_in_r when v(rst1)=half_l  rise=1 td=94n
meas tran t_r_in_f when v(rst1)=half_l  fall=1 td=94n
meas tran t_r_on   when v(rb1)=half_h   fall=1 td=94n
meas tran t_r_off  when v(rb1)=half_h   rise=1 td=94n
meas tran i_vddn   avg i(VDDN) from=85n to=125n
meas tran i_vddp   avg i(VDDP) from=85n to=125n
meas tran i_vddr   avg i(VDDR) from=85n to=125n
meas tran i_vdds   avg i(VDDS) from=85n to=125n
meas tran i_vddl   avg i(VDDL) from=85n to=125n
meas tran i_vhn    avg i(VHN)  from=85n to=125n
meas tran i_vlp    avg i(VLP)  from=85n to=125n

* figures
if (t_in_r > 0) & (t_n_on > 0)
  let nsteer_on_ns = (t_n_on - t_in_r)*1e9
  print nsteer_on_ns
end
if (t_in_f > 0) & (t_n_off > 0)
  let nsteer_off_ns = (t_n_off - t_in_f)*1e9
  print nsteer_off_ns
end
if (t_in_r > 0) & (t_p_on > 0)
  let psteer_on_ns = (t_p_on - t_in_r)*1e9
  print psteer_on_ns
end
if (t_in_f > 0) & (t_p_off > 0)
  let psteer_off_ns = (t_p_off - t_in_f)*1e9
  print psteer_off_ns
end
if (t_r_in_r > 0) & (t_r_on > 0)
  let reset_on_ns = (t_r_on - t_r_in_r)*1e9
  print reset_on_ns
end
if (t_r_in_f > 0) & (t_r_off > 0)
  let reset_off_ns = (t_r_off - t_r_in_f)*1e9
  print reset_off_ns
end
if (t_in_r > 0) & (t_s_on > 0)
  let select_on_ns = (t_s_on - t_in_r)*1e9
  print select_on_ns
end
if (t_in_f > 0) & (t_s_off > 0)
  let select_off_ns = (t_s_off - t_in_f)*1e9
  print select_off_ns
end
if (t_n_on > 0) & (t_n_off > 0)
  let nsteer_overlap_ns = (t_n_off - t_n_on)*1e9
  print nsteer_overlap_ns
end
if (t_p_on > 0) & (t_p_off > 0)
  let psteer_overlap_ns = (t_p_off - t_p_on)*1e9
  print psteer_overlap_ns
end
if (t_n_on > 0) & (t_n_off > 0) & (t_p_on > 0) & (t_p_off > 0)
  let overlap_mid_diff_ps = ((t_n_on + t_n_off) - (t_p_on + t_p_off))/2*1e12
  print overlap_mid_diff_ps
end
if (t_s_on > 0) & (t_s_off > 0)
  let select_gap_ns = (t_s_on - t_s_off)*1e9
  print select_gap_ns
end

* mean currents over one cycle, rails per driver
if (i_vddn < 1) & (i_vddp < 1) & (i_vddr < 1) & (i_vdds < 1)
  let i_vdd_nsteer_ua = -i_vddn*1e6
  let i_vdd_psteer_ua = -i_vddp*1e6
  let i_vdd_reset_ua = -i_vddr*1e6
  let i_vdd_select_ua = -i_vdds*1e6
  let i_vdd_ua = i_vdd_nsteer_ua + i_vdd_psteer_ua + i_vdd_reset_ua + i_vdd_select_ua
  print i_vdd_ua i_vdd_nsteer_ua i_vdd_psteer_ua i_vdd_reset_ua i_vdd_select_ua
end
if i_vddl < 1
  let i_vddl_ua = -i_vddl*1e6
  print i_vddl_ua
end
if i_vhn < 1
  let vhn_source_ua = -i_vhn*1e6/4
  print vhn_source_ua
end
if i_vlp < 1
  let vlp_sink_ua = i_vlp*1e6/4
  print vlp_sink_ua
end
.endc
.end
