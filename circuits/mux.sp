* ==============================================================================
* mux.sp         4:1 source-follower output mux
* ==============================================================================

.subckt mux vdd vss nb pb cp0 cp1 cp2 cp3 cn0 cn1 cn2 cn3 sel0 sel1 sel2 sel3 outp outn

* held-node followers, p side
XMFP0 vdd  cp0  sp0  vss  sg13_hv_nmos w=600u l=1u ng=60 as=155p ad=150p ps=651u pd=630u   $ 150 uA at gm/ID 18 (l = 1 um table), tau 0.5 ns with the gate floating; WL 600 um2, more loads the held node past the reset
XMFP1 vdd  cp1  sp1  vss  sg13_hv_nmos w=600u l=1u ng=60 as=155p ad=150p ps=651u pd=630u   $ as XMFP0
XMFP2 vdd  cp2  sp2  vss  sg13_hv_nmos w=600u l=1u ng=60 as=155p ad=150p ps=651u pd=630u   $ as XMFP0
XMFP3 vdd  cp3  sp3  vss  sg13_hv_nmos w=600u l=1u ng=60 as=155p ad=150p ps=651u pd=630u   $ as XMFP0

* held-node followers, n side
XMFN0 vdd  cn0  sn0  vss  sg13_hv_nmos w=600u l=1u ng=60 as=155p ad=150p ps=651u pd=630u   $ as XMFP0
XMFN1 vdd  cn1  sn1  vss  sg13_hv_nmos w=600u l=1u ng=60 as=155p ad=150p ps=651u pd=630u   $ as XMFP0
XMFN2 vdd  cn2  sn2  vss  sg13_hv_nmos w=600u l=1u ng=60 as=155p ad=150p ps=651u pd=630u   $ as XMFP0
XMFN3 vdd  cn3  sn3  vss  sg13_hv_nmos w=600u l=1u ng=60 as=155p ad=150p ps=651u pd=630u   $ as XMFP0

* follower sinks
XMKP0 sp0  nb   vss  vss  sg13_hv_nmos w=60u l=4u ng=6 as=20p ad=15p ps=84u pd=63u           $ 15 nb units, 150 uA at gm/ID 4.5 (l = 4 um table); 240 um2 for its offset share, 0.16 mV at ss_hot
XMKP1 sp1  nb   vss  vss  sg13_hv_nmos w=60u l=4u ng=6 as=20p ad=15p ps=84u pd=63u   $ as XMKP0
XMKP2 sp2  nb   vss  vss  sg13_hv_nmos w=60u l=4u ng=6 as=20p ad=15p ps=84u pd=63u   $ as XMKP0
XMKP3 sp3  nb   vss  vss  sg13_hv_nmos w=60u l=4u ng=6 as=20p ad=15p ps=84u pd=63u   $ as XMKP0
XMKN0 sn0  nb   vss  vss  sg13_hv_nmos w=60u l=4u ng=6 as=20p ad=15p ps=84u pd=63u   $ as XMKP0
XMKN1 sn1  nb   vss  vss  sg13_hv_nmos w=60u l=4u ng=6 as=20p ad=15p ps=84u pd=63u   $ as XMKP0
XMKN2 sn2  nb   vss  vss  sg13_hv_nmos w=60u l=4u ng=6 as=20p ad=15p ps=84u pd=63u   $ as XMKP0
XMKN3 sn3  nb   vss  vss  sg13_hv_nmos w=60u l=4u ng=6 as=20p ad=15p ps=84u pd=63u   $ as XMKP0

* select switches
XMSP0 sp0  sel0 bp   vss  sg13_hv_nmos w=10u l=0.45u ng=1 as=5p ad=5p ps=21u pd=21u          $ about 0.5 kohm at 3.0 V, 0.1 ns on the shared node
XMSP1 sp1  sel1 bp   vss  sg13_hv_nmos w=10u l=0.45u ng=1 as=5p ad=5p ps=21u pd=21u   $ as XMSP0
XMSP2 sp2  sel2 bp   vss  sg13_hv_nmos w=10u l=0.45u ng=1 as=5p ad=5p ps=21u pd=21u   $ as XMSP0
XMSP3 sp3  sel3 bp   vss  sg13_hv_nmos w=10u l=0.45u ng=1 as=5p ad=5p ps=21u pd=21u   $ as XMSP0
XMSN0 sn0  sel0 bn   vss  sg13_hv_nmos w=10u l=0.45u ng=1 as=5p ad=5p ps=21u pd=21u   $ as XMSP0
XMSN1 sn1  sel1 bn   vss  sg13_hv_nmos w=10u l=0.45u ng=1 as=5p ad=5p ps=21u pd=21u   $ as XMSP0
XMSN2 sn2  sel2 bn   vss  sg13_hv_nmos w=10u l=0.45u ng=1 as=5p ad=5p ps=21u pd=21u   $ as XMSP0
XMSN3 sn3  sel3 bn   vss  sg13_hv_nmos w=10u l=0.45u ng=1 as=5p ad=5p ps=21u pd=21u   $ as XMSP0

* output followers, each in its own n-well
XMOP  vss  bp   outp outp sg13_hv_pmos w=400u l=0.5u ng=40 as=105p ad=100p ps=441u pd=420u  $ 350 uA at gm/ID 10 (l = 0.5 um table), tau 0.35 ns into 1 pF
XMON  vss  bn   outn outn sg13_hv_pmos w=400u l=0.5u ng=40 as=105p ad=100p ps=441u pd=420u   $ as XMOP

* output follower sources
XMBP  outp pb   vdd  vdd  sg13_hv_pmos w=210u l=2u ng=21 as=55p ad=55p ps=231u pd=231u     $ 35 pb units, 350 uA at gm/ID 4 (l = 2 um table)
XMBN  outn pb   vdd  vdd  sg13_hv_pmos w=210u l=2u ng=21 as=55p ad=55p ps=231u pd=231u   $ as XMBP

* wire and well estimates
XCBP  bp   vss  cparasitic c=30f                  $ estimate: shared node along four channels
XCBN  bn   vss  cparasitic c=30f   $ as XCBP
XCWP  outp vss  cparasitic c=100f                 $ estimate: n-well of the output follower
XCWN  outn vss  cparasitic c=100f   $ as XCWP

.ends mux
