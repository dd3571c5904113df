* stability: booster loop gains by Tian probe
* ==============================================================================
* stability.sp   phase margin of every booster loop
* ==============================================================================

.include ../circuits/booster.sp
.include ../circuits/cmsource.sp
.include ../circuits/levels.sp
.include ../circuits/bias.sp
.include ../circuits/gm.sp
.include ../circuits/core.sp

.options method=gear reltol=1e-4 rshunt=1e10
.param vdd=3.3 vcm=1.5 vheld=1.75
.param loop=1 inject=0

* supplies and references
VDD vdd 0 {vdd}
VCM vcm 0 {vcm}
VHLD held 0 {vheld}

* Each loop is opened between a booster's output (go) and the cascode gate it
* drives (gc), which the circuit files bring out as two ports of gm_side and
* cmreplica. The probe's voltage source joins them; its current source injects.

* ------------------------------------------------------------------------------
* bias with the common-mode replica loop opened
* ------------------------------------------------------------------------------
XREF vdd 0 nb pb vds bias_ref
XREP vdd 0 vcm vds nb pcm rgo rgl cmreplica
VPR rgo rgl dc 0 ac {(loop == 3) * (1 - inject)}
IPR 0 rgo dc 0 ac {(loop == 3) * inject}

* pcm, vhn, vlp and vrst loads, mean driver currents on the rails
XCM vdd pcm zp zn cmsource
XLEV vdd 0 vcm nb vds pcm vhn vlp vrst levels
IHN vhn 0 25u
ILP vdd vlp 30u

* ------------------------------------------------------------------------------
* transconductor sides at the ends of full scale, 50 ohm sources
* ------------------------------------------------------------------------------
VINP srcp 0 {vcm + 0.25}
VINN srcn 0 {vcm - 0.25}
RINP srcp inp 50
RINN srcn inn 50

* high-current side
XSP vdd 0 inp yp vds nb gpo gpl gm_side
VPP gpo gpl dc 0 ac {(loop == 1) * (1 - inject)}
IPP 0 gpo dc 0 ac {(loop == 1) * inject}

* low-current side
XSN vdd 0 inn yn vds nb gno gnl gm_side
VPN gno gnl dc 0 ac {(loop == 2) * (1 - inject)}
IPN 0 gno dc 0 ac {(loop == 2) * inject}

* ------------------------------------------------------------------------------
* the core as the loops see it in a window: cell 0 integrating, cells 1 to 3
* holding, every reset off, held nodes at the middle of their ramp
* ------------------------------------------------------------------------------
XCORE vdd 0 yp yn zp zn vrst
+ vhn 0 0 0 vlp vdd vdd vdd vdd vdd vdd vdd
+ held held held held held held held held core

.control
set num_threads=1
let pm_deg = -999
let worst = 0
foreach loop 1 2 3
  alterparam loop=$loop
  alterparam inject=0
  reset
  ac dec 20 10 100g
  set vplot = $curplot
  alterparam inject=1
  reset
  ac dec 20 10 100g
  set iplot = $curplot

  * probe node and probe source of this loop
  if $loop = 1
    let va = {$vplot}.v(gpo)
    let ia = {$vplot}.i(vpp)
    let vb = {$iplot}.v(gpo)
    let ib = {$iplot}.i(vpp)
  end
  if $loop = 2
    let va = {$vplot}.v(gno)
    let ia = {$vplot}.i(vpn)
    let vb = {$iplot}.v(gno)
    let ib = {$iplot}.i(vpn)
  end
  if $loop = 3
    let va = {$vplot}.v(rgo)
    let ia = {$vplot}.i(vpr)
    let vb = {$iplot}.v(rgo)
    let ib = {$iplot}.i(vpr)
  end

  * Tian double injection
  let loopgain = -1 / (1 - 1 / (2 * (ia * vb - va * ib) + va + ib))
  let gain_db = db(loopgain)
  let phase_deg = cph(loopgain) * 180 / pi

  * first unity crossing, fails when the loop starts below unity or never falls
  let pm = -999
  let ugf = 0
  let n = length(gain_db)
  let k = 1
  if gain_db[0] > 0
    while k < n
      if gain_db[k] <= 0
        let f1 = real(frequency[k - 1])
        let f2 = real(frequency[k])
        let s = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
        let ugf = f1 * (f2 / f1) ^ s
        let pm = 180 + phase_deg[k - 1] + s * (phase_deg[k] - phase_deg[k - 1])
        let k = n
      end
      let k = k + 1
    end
  end
  let dc_db = gain_db[0]
  if $loop = 1
    let pm_gm_high_deg = pm
    let ugf_gm_high_mhz = ugf / 1e6
    let dc_gm_high_db = dc_db
    print pm_gm_high_deg ugf_gm_high_mhz dc_gm_high_db
  end
  if $loop = 2
    let pm_gm_low_deg = pm
    let ugf_gm_low_mhz = ugf / 1e6
    let dc_gm_low_db = dc_db
    print pm_gm_low_deg ugf_gm_low_mhz dc_gm_low_db
  end
  if $loop = 3
    let pm_replica_deg = pm
    let ugf_replica_mhz = ugf / 1e6
    let dc_replica_db = dc_db
    print pm_replica_deg ugf_replica_mhz dc_replica_db
  end
  if worst = 0 | pm < pm_deg
    let pm_deg = pm
    let worst = 1
  end
end
print pm_deg
.endc

.end
