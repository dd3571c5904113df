* ==============================================================================
* driver_n.sp        N-steer switch driver, vss to vhn
* ==============================================================================

.subckt driver_n vddl vdd vss in vhi vlo out

* level shifter from vddl, q and qb swing vss to vdd
XLS   vddl vdd vss in q qb shifter

* The turn-on edge comes from the fast, contested fall of qb and the turn-off
* edge from its slow latch rise, so the switch turns off about 0.3 ns after
* the next cell's switch turns on.

* buffers
XMN1  d1   qb   vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   $ minimum width, keeps the load on qb light with XMP1
XMP1  d1   qb   vdd  vdd  sg13_hv_pmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u                 $ light load on qb, slow fall widens the overlap
XMN2  d2   d1   vss  vss  sg13_hv_nmos w=3u l=0.45u ng=1 as=1.5p ad=1.5p ps=7u pd=7u   $ turn-on path, pulls d2 and the 80 um gate of XMP3 low; with XMP3 it sets the turn-on delay and so the overlap
XMP2  d2   d1   vdd  vdd  sg13_hv_pmos w=16u l=0.45u ng=2 as=8p ad=4p ps=34u pd=17u              $ fanout 5 into the output gates

* output inverter
XMN3  out  d2   vlo  vss  sg13_hv_nmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u                 $ turn-off edge, 0.3 ns after the next cell's turn-on at tt
XMP3  out  d2   vhi  vhi  sg13_hv_pmos w=80u l=0.45u ng=8 as=25p ad=20p ps=105u pd=84u           $ turn-on with only vhn - Vtp of drive, 0.12 ns into 0.1 pF (vss_vhn table, 64 um)

.ends driver_n
