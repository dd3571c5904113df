* ==============================================================================
* driver_r.sp        reset switch driver, vss to vdd
* ==============================================================================

.subckt driver_r vddl vdd vss in vhi vlo out

* level shifter from vddl, q and qb swing vss to vdd
XLS   vddl vdd vss in q qb shifter

* buffer
XMN1  d1   qb   vss  vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u   $ reset-off path, pulls d1 low so XMP2 turns the reset switches off
XMP1  d1   qb   vdd  vdd  sg13_hv_pmos w=6u l=0.45u ng=1 as=3p ad=3p ps=13u pd=13u               $ fanout 3 into the output gates

* output inverter
XMN2  out  d1   vlo  vss  sg13_hv_nmos w=16u l=0.45u ng=2 as=8p ad=4p ps=34u pd=17u              $ 0.1 ns into 0.3 pF (vss_vdd table), load is 0.5 pF of reset gates
* A narrow pull-up releases the reset switches slowly, so their channel charge drains
* to vrst while they still conduct and the reset settles longer at ss_hot.
XMP2  out  d1   vhi  vhi  sg13_hv_pmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u                $ rb at mid-swing 1.7 ns after rst_ph falls at tt, 2.8 ns at ss_hot (driver bench)

.ends driver_r
