# Transconductor: design notes

## 1 Triode length and linearity

The first triode pair was 13u/2u. Over a +-0.5 V differential sweep the deviation of the output current from its best-fit line reached 0.28% of full scale at ss, -40 C (front_dc, schematic), above the 0.2% share of the INL budget. A sweep of the pair alone with its drains held at vds gave 0.08% (l = 1 um), 0.07% (l = 1.2 um) and 0.33% (l = 4 um) at that corner, and at most 0.14% over the four corners for l = 1.2 um. The pair is now 8u/1.2u.

## 2 Replica ratio

When the pair was first moved to l = 1.2 um it was drawn with five 1.6 um fingers while the replicas kept one finger, and ip_icm_ratio read 1.98. The pair now has ten 0.8 um fingers, so each replica is exactly one finger and the 10:1 ratio holds.

## 3 Gain at 40 MHz

The booster output capacitors that secure the phase margin also slow the regulation. The small-signal transconductance of gm in the front_dc circuit at 40 MHz is 0.14 dB below its DC value at tt, 0.30 dB at ss, -40 C, 0.10 dB at ss, 125 C and 0.03 dB at ff, 125 C (schematic, from an AC run of that deck).
