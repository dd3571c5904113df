* front_dc: transconductor, common-mode source and levels at DC
* ==============================================================================
* front_dc.sp    front end loaded by one cell's steering pair
* ==============================================================================

.include ../circuits/booster.sp
.include ../circuits/cmsource.sp
.include ../circuits/levels.sp
.include ../circuits/bias.sp
.include ../circuits/gm.sp
.include ../circuits/cell.sp

.options method=gear reltol=1e-4
.param vdd=3.3 vcm=1.5 vheld=1.75

* supplies and references
VDD vdd 0 {vdd}
VCM vcm 0 {vcm}

* differential input around vcm
VDIFF vdiff 0 0
EINP inp vcm vdiff 0 0.5
EINN inn vcm vdiff 0 -0.5

* front end
XBIAS vdd 0 vcm nb pb pcm vds bias
XGM vdd 0 inp inn yp yn vds nb gm
XCM vdd pcm zp zn cmsource
XLEV vdd 0 vcm nb vds pcm vhn vlp vrst levels

* mean driver currents on the rails
IHN vhn 0 25u
ILP vdd vlp 30u

* one cell of the core, steering on and reset off, held nodes at the reset level
XCELL vdd 0 ysp ysn zsp zsn vrst vhn vlp vdd hp hn cell
VSYP ysp yp 0
VSYN ysn yn 0
VSZP zp zsp 0
VSZN zn zsn 0
VHP hp 0 {vheld}
VHN hn 0 {vheld}

.control
set num_threads=1
save v(vdiff) v(vds) v(vhn) v(vlp) v(vrst) v(yp) v(yn) v(zp) v(zn) v(xgm.xsp.x) v(xgm.xsn.x) v(vdd)
+ i(VSYP) i(VSYN) i(VSZP) i(VSZN) i(VDD)
+ @n.xgm.xsp.xmc.nsg13_hv_nmos[vdss] @n.xgm.xsn.xmc.nsg13_hv_nmos[vdss]
+ @n.xcm.xmpp.nsg13_hv_pmos[vdss] @n.xcm.xmpn.nsg13_hv_pmos[vdss]

* operating point at zero input
op
let icm = (i(VSYP) + i(VSYN)) / 2
let ip = (i(VSZP) + i(VSZN)) / 2
let icm_ua = icm * 1e6
let ip_icm_ratio = ip / icm
let vds_v = v(vds)
let vhn_v = v(vhn)
let vlp_v = v(vlp)
let vrst_v = v(vrst)
let idd_ua = -i(VDD) * 1e6
print icm_ua ip_icm_ratio vds_v vhn_v vlp_v vrst_v idd_ua

* differential sweep over full scale
dc VDIFF -0.5 0.5 0.01
let vd = v(vdiff)
let idiff = i(VSYP) - i(VSYN)
let vd_mean = mean(vd)
let id_mean = mean(idiff)
let slope = mean((vd - vd_mean) * (idiff - id_mean)) / mean((vd - vd_mean) * (vd - vd_mean))
let residue = idiff - id_mean - slope * (vd - vd_mean)
let gm_d_us = slope * 1e6
let gm_nl_pct = 100 * vecmax(abs(residue)) / (slope * 1.0)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata front_dc.dat vd idiff

* headroom over the sweep
let ymp = v(yp) - v(xgm.xsp.x) - abs(@n.xgm.xsp.xmc.nsg13_hv_nmos[vdss])
let ymn = v(yn) - v(xgm.xsn.x) - abs(@n.xgm.xsn.xmc.nsg13_hv_nmos[vdss])
let zmp = v(vdd) - v(zp) - abs(@n.xcm.xmpp.nsg13_hv_pmos[vdss])
let zmn = v(vdd) - v(zn) - abs(@n.xcm.xmpn.nsg13_hv_pmos[vdss])
let y_margin_v = vecmin(ymp)
if vecmin(ymn) < y_margin_v
  let y_margin_v = vecmin(ymn)
end
let z_margin_v = vecmin(zmp)
if vecmin(zmn) < z_margin_v
  let z_margin_v = vecmin(zmn)
end
print gm_d_us gm_nl_pct y_margin_v z_margin_v
.endc

.end
