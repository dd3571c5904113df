* ==============================================================================
* driver_p.sp        P-steer switch driver, vlp to vdd
* ==============================================================================

.subckt driver_p vddl vdd vss in vhi vlo out

* input complement
XMI1  inb  in   vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   $ minimum width, XMB's gate is its only load
XMI2  inb  in   vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=1p ad=1p ps=5u pd=5u                 $ complement for XMB, fanout of one

* level shifter
XMA   a    in   vss  vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=2p ad=2p ps=9u pd=9u                 $ pulls qb down against XMPA in 0.13 ns at tt, 0.29 ns at ss -40 C 3.6 V (shifter table)
XMB   b    inb  vss  vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=2p ad=2p ps=9u pd=9u   $ as XMA
XMCA  qb   vddl a    vss  sg13_hv_nmos w=20u l=0.45u ng=2 as=10p ad=5p ps=42u pd=21u             $ gate at vddl keeps the thin oxide under vddl, 20 um still flips at 1.08 V against 3.6 V
XMCB  q    vddl b    vss  sg13_hv_nmos w=20u l=0.45u ng=2 as=10p ad=5p ps=42u pd=21u   $ as XMCA
XMPA  qb   q    vdd  vdd  sg13_hv_pmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u             $ weak latch, qb rises 0.4 ns later than it falls (shifter table, tt)
XMPB  q    qb   vdd  vdd  sg13_hv_pmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   $ as XMPA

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
