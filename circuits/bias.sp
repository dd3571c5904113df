* ==============================================================================
* bias.sp        beta-multiplier bias with common-mode replica
* ==============================================================================

.subckt bias_ref vdd vss nb pb vds

* beta multiplier
XMNA nm nm vss vss sg13_hv_nmos w=2u l=4u ng=1 as=1p ad=1p ps=5u pd=5u   $ 10 A/m at l 4 um, strong inversion so I_B R follows 1/mobility
XMNB pb nm rs vss sg13_hv_nmos w=8u l=4u ng=4 as=3p ad=2p ps=15u pd=10u   $ four times XMNA
XRS rs vss vss rppd w=1u l=66u   $ sets I_B near 20 uA
XMPA nm pb vdd vdd sg13_hv_pmos w=12u l=2u ng=2 as=6p ad=3p ps=26u pd=13u   $ two pb units at 20 uA
XMPB pb pb vdd vdd sg13_hv_pmos w=12u l=2u ng=2 as=6p ad=3p ps=26u pd=13u   $ gate is pb

* start-up
XMS1 pb kick vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   $ pulls pb down while nm is low
XMS2 kick vss vdd vdd sg13_hv_pmos w=0.5u l=40u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   $ weak pull-up, under 1 uA
XMS3 kick nm vss vss sg13_hv_nmos w=2u l=1u ng=1 as=1p ad=1p ps=5u pd=5u   $ releases the kick once the loop runs

* nb unit
XMPN nb pb vdd vdd sg13_hv_pmos w=6u l=2u ng=1 as=3p ad=3p ps=13u pd=13u   $ pb unit, 10 uA
XMND nb nb vss vss sg13_hv_nmos w=2u l=2u ng=1 as=1p ad=1p ps=5u pd=5u   $ nb unit

* drain reference
XMPV vds pb vdd vdd sg13_hv_pmos w=12u l=2u ng=2 as=6p ad=3p ps=26u pd=13u   $ I_B copy
XRDS vds vss vss rppd w=1u l=38.5u   $ same strip as XRS, so vds = I_B R tracks 1/(mobility R)
XCDS vds vss cap_cmim w=30u l=30u   $ 1.35 pF, filters the resistor and input kickback

.ends bias_ref

* ------------------------------------------------------------------------------
* Common-mode replica at one tenth. go is the booster output and gc the
* replica cascode's gate: one net in bias, two so that the stability bench can
* open the loop between them.
* ------------------------------------------------------------------------------
.subckt cmreplica vdd vss vcm vds nb pcm go gc
XMRP pcm pcm vdd vdd sg13_hv_pmos w=5u l=1u ng=1 as=2.5p ad=2.5p ps=11u pd=11u   $ one cmsource finger
XMRC pcm gc rx vss sg13_hv_nmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u   $ tenth of a gm cascode
XMRT rx vcm vss vss sg13_hv_nmos w=0.8u l=1.2u ng=1 as=0.4p ad=0.4p ps=2.6u pd=2.6u   $ one gm triode finger
XBR vdd vss vds rx go nb booster
XCRG go vss cap_cmim w=14u l=14u   $ 0.29 pF, puts the replica loop near 40 MHz, its small cascode leaves it fast otherwise
.ends cmreplica

* ------------------------------------------------------------------------------
* The bias block: references and the replica with its loop closed
* ------------------------------------------------------------------------------
.subckt bias vdd vss vcm nb pb pcm vds
XREF vdd vss nb pb vds bias_ref
XREP vdd vss vcm vds nb pcm rg rg cmreplica
.ends bias
