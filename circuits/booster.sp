* ==============================================================================
* booster.sp     folded-cascode amplifier regulating a triode drain
* ==============================================================================

.subckt booster vdd vss inp inn out nb

* local bias
XMBN pbias nb vss vss sg13_hv_nmos w=2u l=2u ng=1 as=1p ad=1p ps=5u pd=5u   $ nb unit, 10 uA
XMBP pbias pbias vdd vdd sg13_hv_pmos w=6u l=2u ng=1 as=3p ad=3p ps=13u pd=13u   $ pb unit, local copy of pb
XMCP vcn pbias vdd vdd sg13_hv_pmos w=6u l=2u ng=1 as=3p ad=3p ps=13u pd=13u   $ 10 uA into the cascode bias stack
XMC1 vcn vcn cs1 vss sg13_hv_nmos w=2u l=2u ng=1 as=1p ad=1p ps=5u pd=5u   $ three stacked nb units, vcn = Vth + 1.7 Vov of a sink
XMC2 cs1 vcn cs2 vss sg13_hv_nmos w=2u l=2u ng=1 as=1p ad=1p ps=5u pd=5u   $ as XMBN
XMC3 cs2 vcn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=1p ad=1p ps=5u pd=5u   $ as XMBN

* input pair
XMT tail pbias vdd vdd sg13_hv_pmos w=12u l=2u ng=2 as=6p ad=3p ps=26u pd=13u   $ two pb units, 20 uA
XM1 fp inp tail vdd sg13_hv_pmos w=20u l=0.5u ng=2 as=10p ad=5p ps=42u pd=21u   $ gm/ID 12 at 0.5 A/m, l 0.5 um
XM2 fn inn tail vdd sg13_hv_pmos w=20u l=0.5u ng=2 as=10p ad=5p ps=42u pd=21u   $ as XM1

* folding sinks and cascodes
XM3 fp nb vss vss sg13_hv_nmos w=4u l=2u ng=2 as=2p ad=1p ps=10u pd=5u   $ two nb units, 20 uA, vdsat 0.35 V
XM4 fn nb vss vss sg13_hv_nmos w=4u l=2u ng=2 as=2p ad=1p ps=10u pd=5u   $ as XM3
XM5 mp vcn fp vss sg13_hv_nmos w=4u l=0.5u ng=1 as=2p ad=2p ps=9u pd=9u   $ gm/ID 11 at 2.5 A/m, small fold-node capacitance
XM6 out vcn fn vss sg13_hv_nmos w=4u l=0.5u ng=1 as=2p ad=2p ps=9u pd=9u   $ as XM5

* cascoded mirror load
XM7 pm pm vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u   $ 10 uA at 5 A/m, short and small so the mirror pole sits near 1 GHz
XM7C mp mp pm pm sg13_hv_pmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u   $ own well, keeps out up to vdd - 1.3 V at ss 3.0 V
XM8 po pm vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u   $ as XM7
XM8C out mp po po sg13_hv_pmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u   $ as XM7

.ends booster
