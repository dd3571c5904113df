* ==============================================================================
* gm.sp          regulated triode transconductor
* ==============================================================================

.subckt gm_side vdd vss in y vds nb go gc

* One side of the transconductor. go is the booster output and gc the cascode
* gate: one net in gm, two so that the stability bench can open the loop
* between them.
XMT x in vss vss sg13_hv_nmos w=8u l=1.2u ng=10 as=2.4p ad=2p ps=15.6u pd=13u   $ K 1 mA/V2, l 1.2 um has the least worst-corner curvature
XMC y gc x vss sg13_hv_nmos w=20u l=0.5u ng=2 as=10p ad=5p ps=42u pd=21u   $ vdsat 0.24 V at 9.5 A/m, l 0.5 um
XB vdd vss vds x go nb booster
XCG go vss cap_cmim w=6.5u l=6.5u   $ 63 fF, the loops cross at 83 to 187 MHz with 64 deg or more (stability bench)

.ends gm_side

* ------------------------------------------------------------------------------
* The transconductor: a triode pair with regulated cascodes
* ------------------------------------------------------------------------------
.subckt gm vdd vss inp inn yp yn vds nb
XSP vdd vss inp yp vds nb gp gp gm_side
XSN vdd vss inn yn vds nb gn gn gm_side
.ends gm
