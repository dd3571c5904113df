* ==============================================================================
* driver_s.sp        mux select driver, vss to vdd
* ==============================================================================

.subckt driver_s vddl vdd vss in vhi vlo out

* level shifter from vddl, q and qb swing vss to vdd
XLS   vddl vdd vss in q qb shifter

* Taken from q, whose rise waits for the latch, so a select turns on about
* 0.4 ns after the previous one turns off.

* buffer
XMN1  d1   q    vss  vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u   $ fanout of two into the 12 um output pair
XMP1  d1   q    vdd  vdd  sg13_hv_pmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u   $ P/N of 2 with XMN1, fanout of two into the output pair

* output inverter
XMN2  out  d1   vlo  vss  sg13_hv_nmos w=6u l=0.45u ng=1 as=3p ad=3p ps=13u pd=13u               $ fast turn-off
XMP2  out  d1   vhi  vhi  sg13_hv_pmos w=6u l=0.45u ng=1 as=3p ad=3p ps=13u pd=13u               $ slower turn-on, 0.17 ns into 0.1 pF (vss_vdd table, 8 um)

.ends driver_s
