* startup: bias generator on a supply ramp
* ==============================================================================
* startup.sp     bias start-up, currents settled after the ramp
* ==============================================================================

.include ../circuits/booster.sp
.include ../circuits/cmsource.sp
.include ../circuits/bias.sp

.options method=gear reltol=1e-4 rshunt=1e10
.param vdd=3.3 vcm=1.5 t_ramp=1e-8
.param tstop={t_ramp+20u}

* supply ramp from zero, common-mode reference already present
VDD vdd 0 PWL(0 0 {t_ramp} {vdd})
VCM vcm 0 {vcm}

XBIAS vdd 0 vcm nb pb pcm vds bias

* loads: nb and pb mirrors of the chip, the common-mode pair, gm booster inputs
XLN ln nb 0 0 sg13_hv_nmos w=40u l=2u ng=20 as=11p ad=10p ps=55u pd=50u
XLP lp pb vdd vdd sg13_hv_pmos w=36u l=2u ng=6 as=12p ad=9p ps=52u pd=39u
RLN vdd ln 10k
RLP lp 0 10k

* the mux's eight follower sinks and two output follower sources
XLNM lnm nb 0 0 sg13_hv_nmos w=480u l=4u ng=48 as=125p ad=120p ps=525u pd=504u
XLPM lpm pb vdd vdd sg13_hv_pmos w=420u l=2u ng=42 as=110p ad=105p ps=462u pd=441u
RLNM vdd lnm 2k
RLPM lpm 0 2k
XCMS vdd pcm zp zn cmsource
RZP zp 0 5k
RZN zn 0 5k
CVDS vds 0 50f   $ estimate: four booster input gates and wiring

.tran {tstop/4000} {tstop}

.control
set num_threads=1
save v(vdd) @n.xbias.xref.xmpb.nsg13_hv_pmos[ids] @n.xbias.xref.xmpa.nsg13_hv_pmos[ids]
+ @n.xbias.xref.xmnd.nsg13_hv_nmos[ids] @n.xbias.xref.xmpv.nsg13_hv_pmos[ids] @n.xbias.xrep.xmrp.nsg13_hv_pmos[ids]
run

* generator currents against their final values
let last = length(v(vdd)) - 1
let imaster = abs(@n.xbias.xref.xmpa.nsg13_hv_pmos[ids])
let ipb = abs(@n.xbias.xref.xmpb.nsg13_hv_pmos[ids])
let inb = abs(@n.xbias.xref.xmnd.nsg13_hv_nmos[ids])
let ivds = abs(@n.xbias.xref.xmpv.nsg13_hv_pmos[ids])
let ipcm = abs(@n.xbias.xrep.xmrp.nsg13_hv_pmos[ids])
let tstop = time[last]
let settle_us = tstop * 1e6

* a generator that never started keeps the failing figure
if imaster[last] > 5e-6 & ipcm[last] > 2e-6
  let e1 = abs(imaster / imaster[last] - 1)
  let e2 = abs(ipb / ipb[last] - 1)
  let e3 = abs(inb / inb[last] - 1)
  let e4 = abs(ivds / ivds[last] - 1)
  let e5 = abs(ipcm / ipcm[last] - 1)
  let ea = (e1 + e2 + abs(e1 - e2)) / 2
  let eb = (e3 + e4 + abs(e3 - e4)) / 2
  let ec = (ea + eb + abs(ea - eb)) / 2
  let err = (ec + e5 + abs(ec - e5)) / 2
  let thr = 0.9 * v(vdd)[last]
  meas tran t90 when v(vdd)=$&thr rise=1
  meas tran tlast when err=0.05 cross=last
  if t90 > 0 & tlast > 0
    let settle_us = (tlast - t90) * 1e6
    * settled before the supply reached 90%: the generator followed the ramp
    if settle_us < 0
      let settle_us = 0
    end
  end
end
let master_ua = imaster[last] * 1e6
let pb_ua = ipb[last] * 1e6
let nb_ua = inb[last] * 1e6
let vds_ua = ivds[last] * 1e6
let pcm_ua = ipcm[last] * 1e6
print master_ua pb_ua nb_ua vds_ua pcm_ua
print settle_us
.endc

.end
