* ==============================================================================
* levels.sp      steering rails and reset level
* ==============================================================================

.subckt levels vdd vss vcm nb vds pcm vhn vlp vrst

* pcm copy as an nmos gate
XMKS ncm pcm vdd vdd sg13_hv_pmos w=5u l=1u ng=1 as=2.5p ad=2.5p ps=11u pd=11u   $ one cmsource finger, I_CM/10
XMKD ncm ncm vss vss sg13_hv_nmos w=4u l=2u ng=1 as=2p ad=2p ps=9u pd=9u   $ 3.5 A/m, vdsat 0.3 V

* pb copy from nb
XMBN lpb nb vss vss sg13_hv_nmos w=2u l=2u ng=1 as=1p ad=1p ps=5u pd=5u   $ nb unit, 10 uA
XMBP lpb lpb vdd vdd sg13_hv_pmos w=6u l=2u ng=1 as=3p ad=3p ps=13u pd=13u   $ pb unit

* low-headroom pmos gate at I_CM/10
XMKL plo ncm vss vss sg13_hv_nmos w=4u l=2u ng=1 as=2p ad=2p ps=9u pd=9u   $ I_CM/10
XMKP plo plo vdd vdd sg13_hv_pmos w=40u l=1u ng=4 as=15p ad=10p ps=63u pd=42u   $ 0.35 A/m, vdsat 0.15 V

* ------------------------------------------------------------------------------
* vhn: triode, margin, n-steer and follower replicas at I_CM/10
* ------------------------------------------------------------------------------
XMHS hg plo vdd vdd sg13_hv_pmos w=40u l=1u ng=4 as=15p ad=10p ps=63u pd=42u   $ copy of XMKP, stays saturated with hg at vdd - 0.3 V
XMHF hg hg hw vss sg13_hv_nmos w=10u l=0.5u ng=1 as=5p ad=5p ps=21u pd=21u   $ quarter of XMHO
XMHN hw hw hy vss sg13_hv_nmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u   $ tenth of an n-steer switch
XRHA hy ht vss rppd w=1u l=37u   $ with XRHB, cascode vdsat + 0.15 V from I_CM/10 and I_B/2
XRHB ht hx vss rppd w=1u l=77u   $ keeps ht above the sink's vdsat
XMHJ hy lpb vdd vdd sg13_hv_pmos w=6u l=2u ng=1 as=3p ad=3p ps=13u pd=13u   $ pb unit into XRHA, rises with temperature
XMHK ht nb vss vss sg13_hv_nmos w=2u l=2u ng=1 as=1p ad=1p ps=5u pd=5u   $ nb unit, takes it back out
XMHT hx vcm vss vss sg13_hv_nmos w=0.8u l=1.2u ng=1 as=0.4p ad=0.4p ps=2.6u pd=2.6u   $ one gm triode finger, hx near vds

* rail follower
XMHO vdd hg vhn vss sg13_hv_nmos w=40u l=0.5u ng=4 as=15p ad=10p ps=63u pd=42u   $ 55 uA (sink plus driver load), density of XMHF
XMHB vhn nb vss vss sg13_hv_nmos w=6u l=2u ng=1 as=3p ad=3p ps=13u pd=13u   $ 30 uA standing sink
XCH1 vhn vss cap_cmim w=80u l=80u   $ four 9.6 pF units; each N-steer edge's 0.3 pC is 8 mV on 38 pF, and the ramp reads 12 to 23 mV over a cycle (review finding R8, open)
XCH2 vhn vss cap_cmim w=80u l=80u   $ as XCH1
XCH3 vhn vss cap_cmim w=80u l=80u   $ as XCH1
XCH4 vhn vss cap_cmim w=80u l=80u   $ as XCH1

* ------------------------------------------------------------------------------
* vlp: source margin, p-steer and follower replicas at I_CM/10
* ------------------------------------------------------------------------------
XRLA vdd lt vss rppd w=1u l=43u   $ with XRLB, cmsource vdsat + 0.15 V from I_CM/10 and I_B/2
XRLB lt lz vss rppd w=1u l=50u   $ second part of the vlp replica resistor, below the node lt where XMLT's nb unit is taken out
XMLT lt nb vss vss sg13_hv_nmos w=2u l=2u ng=1 as=1p ad=1p ps=5u pd=5u   $ nb unit, adds the part that rises with temperature
XMLS lp lp lz vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=2p ad=2p ps=9u pd=9u   $ tenth of a p-steer switch, bulk at vdd as in the cell
XMLF lg lg lp lp sg13_hv_pmos w=5u l=0.5u ng=1 as=2.5p ad=2.5p ps=11u pd=11u   $ quarter of XMLO, own well
XMLK lg ncm vss vss sg13_hv_nmos w=4u l=2u ng=1 as=2p ad=2p ps=9u pd=9u   $ I_CM/10

* rail follower
XMLO vss lg vlp vlp sg13_hv_pmos w=20u l=0.5u ng=4 as=7.5p ad=5p ps=33u pd=22u   $ 58 uA (source plus driver load), own well
XMLB vlp pcm vdd vdd sg13_hv_pmos w=10u l=1u ng=2 as=5p ad=2.5p ps=22u pd=11u   $ two cmsource fingers, 28 uA
XCL1 vlp vdd cap_cmim w=80u l=80u   $ four 9.6 pF units to vdd, the rail is read against vdd
XCL2 vlp vdd cap_cmim w=80u l=80u   $ as XCH1
XCL3 vlp vdd cap_cmim w=80u l=80u   $ as XCH1
XCL4 vlp vdd cap_cmim w=80u l=80u   $ as XCH1

* ------------------------------------------------------------------------------
* vrst: vcm + 0.25 V
* ------------------------------------------------------------------------------
XMRS rr pcm vdd vdd sg13_hv_pmos w=10u l=1u ng=2 as=5p ad=2.5p ps=22u pd=11u   $ two cmsource fingers, I_CM/5
XMRD rg rg rr rr sg13_hv_pmos w=5u l=0.5u ng=1 as=2.5p ad=2.5p ps=11u pd=11u   $ quarter of XMRO, own well
XMRK rg ncm vss vss sg13_hv_nmos w=4u l=2u ng=1 as=2p ad=2p ps=9u pd=9u   $ I_CM/10
XRRA rr rt vss rppd w=1u l=16.3u   $ with XRRB, 0.25 V from I_CM/10 and I_B/2
XRRB rt rq vss rppd w=1u l=32.8u   $ second part of the 0.25 V step, below the node rt where XMRT takes XMRJ's current back out
XMRJ rr lpb vdd vdd sg13_hv_pmos w=6u l=2u ng=1 as=3p ad=3p ps=13u pd=13u   $ pb unit into XRRA, rises with temperature
XMRT rt nb vss vss sg13_hv_nmos w=2u l=2u ng=1 as=1p ad=1p ps=5u pd=5u   $ nb unit, takes it back out
XMRQ rq rq rp vss sg13_hv_nmos w=40u l=2u ng=4 as=15p ad=10p ps=63u pd=42u   $ matched to XMRI, so rq = vcm
XMRI vdd vcm rp vss sg13_hv_nmos w=40u l=2u ng=4 as=15p ad=10p ps=63u pd=42u   $ 0.7 A/m keeps rp above the sink's vdsat
XMRP rp ncm vss vss sg13_hv_nmos w=8u l=2u ng=2 as=4p ad=2p ps=18u pd=9u   $ I_CM/5

* rail follower
XMRO vss rg vrst vrst sg13_hv_pmos w=20u l=0.5u ng=4 as=7.5p ad=5p ps=33u pd=22u   $ 56 uA, density of XMRD
XMRB vrst pcm vdd vdd sg13_hv_pmos w=20u l=1u ng=4 as=7.5p ad=5p ps=33u pd=22u   $ four cmsource fingers, 56 uA
XCR1 vrst vss cap_cmim w=80u l=80u   $ four 9.6 pF units absorb the reset steps
XCR2 vrst vss cap_cmim w=80u l=80u   $ as XCH1
XCR3 vrst vss cap_cmim w=80u l=80u   $ as XCH1
XCR4 vrst vss cap_cmim w=80u l=80u   $ as XCH1

.ends levels
