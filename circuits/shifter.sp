* ==============================================================================
* shifter.sp         vddl to vdd level shifter, the input of every switch driver
* ==============================================================================

.subckt shifter vddl vdd vss in q qb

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

.ends shifter
