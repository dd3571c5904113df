* ==============================================================================
* cell.sp        one integrating capacitor cell
* ==============================================================================

.subckt cell vdd vss yp yn zp zn vrst in ip rb cp cn

* hold capacitors, four 0.5 pF units a side
XCP1 cp vss cap_cmim w=18.2u l=18.2u   $ 0.5 pF unit, 2.0 pF with G = Gm T / C near 0.8
XCP2 cp vss cap_cmim w=18.2u l=18.2u   $ as XCP1
XCP3 cp vss cap_cmim w=18.2u l=18.2u   $ as XCP1
XCP4 cp vss cap_cmim w=18.2u l=18.2u   $ as XCP1
XCN1 cn vss cap_cmim w=18.2u l=18.2u   $ as XCP1
XCN2 cn vss cap_cmim w=18.2u l=18.2u   $ as XCP1
XCN3 cn vss cap_cmim w=18.2u l=18.2u   $ as XCP1
XCN4 cn vss cap_cmim w=18.2u l=18.2u   $ as XCP1

* bottom steering to the transconductor
XMNP cp in yp vss sg13_hv_nmos w=20u l=0.5u ng=2 as=12p ad=6p ps=44u pd=21u   $ saturated at 190 uA with gate at vhn, gm/ID 7
XMNN cn in yn vss sg13_hv_nmos w=20u l=0.5u ng=2 as=12p ad=6p ps=44u pd=21u   $ as XMNP

* top steering from the common-mode source
XMPP cp ip zp vdd sg13_hv_pmos w=40u l=0.5u ng=4 as=18p ad=12p ps=66u pd=42u   $ 140 uA with vdd - z under 0.6 V at vlp
XMPN cn ip zn vdd sg13_hv_pmos w=40u l=0.5u ng=4 as=18p ad=12p ps=66u pd=42u   $ as XMPP

* reset to vrst
XMRP cp rb vrst vdd sg13_hv_pmos w=160u l=0.45u ng=8 as=60p ad=48p ps=130u pd=100u   $ 120 ohm on; tau 0.28 ns at tt and 0.34 ns at ss_hot in the reset_tau bench, 0.0004% left after 4.5 ns
XMRN cn rb vrst vdd sg13_hv_pmos w=160u l=0.45u ng=8 as=60p ad=48p ps=130u pd=100u   $ as XMRP

.ends cell
