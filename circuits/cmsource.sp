* ==============================================================================
* cmsource.sp    top common-mode current pair
* ==============================================================================

.subckt cmsource vdd pcm zp zn

XMPP zp pcm vdd vdd sg13_hv_pmos w=50u l=1u ng=10 as=15p ad=12.5p ps=66u pd=55u   $ ten replica fingers, vdsat 0.29 V at 2.8 A/m
XMPN zn pcm vdd vdd sg13_hv_pmos w=50u l=1u ng=10 as=15p ad=12.5p ps=66u pd=55u   $ as XMPP

.ends cmsource
