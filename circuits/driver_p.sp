* ==============================================================================
* driver_p.sp        P-steer switch driver, vlp to vdd
* ==============================================================================

.subckt driver_p vddl vdd vss in vhi vlo out

* level shifter from vddl, q and qb swing vss to vdd
XLS   vddl vdd vss in q qb shifter

* One stage more than in the N-steer driver gives the inverted output. The
* output stage is sized so that its overlap midpoint meets the N-steer one.

* buffers
XMN1  d1   qb   vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   $ minimum width, the same load on qb as in the N-steer driver
XMP1  d1   qb   vdd  vdd  sg13_hv_pmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u                 $ same load on qb as in the N-steer driver
XMN2  d2   d1   vss  vss  sg13_hv_nmos w=3u l=0.45u ng=1 as=1.5p ad=1.5p ps=7u pd=7u   $ turn-on path, as XMN2 of the N-steer driver
XMP2  d2   d1   vdd  vdd  sg13_hv_pmos w=12u l=0.45u ng=2 as=6p ad=3p ps=26u pd=13u   $ turn-off path, drives the 30 um of the third stage's gates
XMN3  d3   d2   vss  vss  sg13_hv_nmos w=6u l=0.45u ng=1 as=3p ad=3p ps=13u pd=13u   $ turn-off path, pulls d3 and the gates of XMP4 and XMN4 low
XMP3  d3   d2   vdd  vdd  sg13_hv_pmos w=24u l=0.45u ng=3 as=8p ad=8p ps=34u pd=34u              $ fanout 5 into the output gates

* output inverter
XMN4  out  d3   vlo  vss  sg13_hv_nmos w=96u l=0.45u ng=10 as=28.8p ad=24p ps=121.2u pd=101u     $ turn-on to vlp with body effect, about 0.5 V of drive (vlp_vdd table, 0.17 ns at 32 um into 0.1 pF)
XMP4  out  d3   vhi  vhi  sg13_hv_pmos w=24u l=0.45u ng=3 as=8p ad=8p ps=34u pd=34u              $ turn-off, matches the overlap midpoint of the N-steer driver

.ends driver_p
