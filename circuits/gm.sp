* ==============================================================================
* gm.sp          regulated triode transconductor
* ==============================================================================

.subckt gm vdd vss inp inn yp yn vds nb

* triode pair
XMTP xp inp vss vss sg13_hv_nmos w=8u l=1.2u ng=10 as=2.4p ad=2p ps=15.6u pd=13u   $ K 1 mA/V2, l 1.2 um has the least worst-corner curvature
XMTN xn inn vss vss sg13_hv_nmos w=8u l=1.2u ng=10 as=2.4p ad=2p ps=15.6u pd=13u   $ as XMTP

* regulated cascodes
XMCP yp gp xp vss sg13_hv_nmos w=20u l=0.5u ng=2 as=10p ad=5p ps=42u pd=21u   $ vdsat 0.24 V at 9.5 A/m, l 0.5 um
XMCN yn gn xn vss sg13_hv_nmos w=20u l=0.5u ng=2 as=10p ad=5p ps=42u pd=21u   $ as XMCP
XBP vdd vss vds xp gp nb booster
XBN vdd vss vds xn gn nb booster
XCGP gp vss cap_cmim w=6.5u l=6.5u   $ 63 fF, sets the loop near 120 MHz with 63 deg or more
XCGN gn vss cap_cmim w=6.5u l=6.5u   $ as XCGP

.ends gm
