* follower: one mux follower with its gate floating on a held node
* ==============================================================================
* follower.sp    first-stage mux follower testbench
* ==============================================================================

.options method=gear reltol=1e-4

.include ../circuits/mux.sp

.param vdd=3.3
.param vheld=2.0 vother=1.5 vidle=1.75
.param tsel=10n tstep=25n

* supplies and bias units
VDD  vdd 0 {vdd}
VSS  vss 0 0
INB  vdd nbref 10u
XMNB nbref nbref vss vss sg13_hv_nmos w=2u l=2u ng=1 as=1p ad=1p ps=5u pd=5u
CNB  nbref 0 1n
IPB  pb  vss 10u
XMPB pb  pb  vdd vdd sg13_hv_pmos w=6u l=2u ng=1 as=3p ad=3p ps=13u pd=13u

* 2 mV step of the sink gates at tstep
* CNB holds nbref still, so the step reaches the sinks at once.
VNB  nb nbref PWL(0 0 {tstep} 0 {tstep+10p} 2m)

* held node under test, precharged and released at 2 ns
XCH  cp0 vss cap_cmim w=36.5u l=36.5u
XPRE cp0 release pre vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   $ kit precharge switch, on until 2 ns, then off
VPRE pre 0 {vheld}
VREL release 0 PWL(0 0 2n 0 2.1n {vdd})

* other held nodes, channel 1 is shown first
VCP1 cp1 0 DC {vother} AC 1
VCP2 cp2 0 {vidle}
VCP3 cp3 0 {vidle}
VCN0 cn0 0 {vidle}
VCN1 cn1 0 {vidle}
VCN2 cn2 0 {vidle}
VCN3 cn3 0 {vidle}

* select moves from channel 1 to channel 0, break before make
VSEL0 sel0 0 PWL(0 0 {tsel+300p} 0 {tsel+500p} {vdd})
VSEL1 sel1 0 PWL(0 {vdd} {tsel} {vdd} {tsel+200p} 0)
VSEL2 sel2 0 0
VSEL3 sel3 0 0

XMUX vdd vss nb pb cp0 cp1 cp2 cp3 cn0 cn1 cn2 cn3 sel0 sel1 sel2 sel3 outp outn mux
CLP outp 0 1p
CLN outn 0 1p

.control
set num_threads=1
save v(cp0) v(xmux.sp0) v(outp) i(VCP1)
tran 5p 45n

* held-node disturbance from the select change
let vh_before = -1
let vh_end = -1
let vh_max = -1
let vh_min = -1
meas tran vh_before find v(cp0)      at=9.9n
meas tran vh_end    avg  v(cp0)      from=23n  to=25n
meas tran vh_max    max  v(cp0)      from=9.9n to=25n
meas tran vh_min    min  v(cp0)      from=9.9n to=25n

if (vh_before > 0) & (vh_end > 0) & (vh_max > 0) & (vh_min > 0)
  let held_step_uv = (vh_end - vh_before)*1e6
  let held_peak_mv = max(vh_max - vh_before, vh_before - vh_min)*1e3
  print held_step_uv held_peak_mv
end

* source time constant, 63% of the response to the sink step
let vs_before = -1
let vs_after = -1
let t_cross = -1
meas tran vs_before avg v(xmux.sp0) from=24n to=25n
meas tran vs_after  avg v(xmux.sp0) from=44n to=45n
if (vs_before > 0) & (vs_after > 0) & (vs_after < vs_before)
  let vs_mark = vs_before - 0.632*(vs_before - vs_after)
  meas tran t_cross when v(xmux.sp0)=vs_mark fall=1 td=25n
  if t_cross > 0
    let tau_ns = (t_cross - 25n)*1e9
    print tau_ns
  end
end

* held-node capacitance of a follower, channel shown
ac lin 1 10meg 10meg
let cin_ff = -imag(i(VCP1))/(2*pi*10e6)*1e15
if cin_ff > 0
  print cin_ff
end
.endc
.end
