# Booster: design notes

## 1 Output headroom at ss, 3.0 V, 125 C

With the cascode PMOS of the mirror load in the vdd well, the output could not rise to the cascode gate level (1.25 V) at ss_hot. The two fold nodes split (0.75 V against 0.48 V), and the triode drain sat 10 mV below vds. The mirror cascodes were moved into their own wells (bulk at source), which removes their body effect and restores the balance.

## 2 Mirror pole and loop bandwidth

A 10 uA tail gave a loop crossing of 80 to 100 MHz in gm. Doubling the current and keeping the 6u/1u mirror devices raised the crossing to 210 MHz but left 45 deg, because the mirror pole sat near 200 MHz. The mirror was made 2u/0.5u at 10 uA, which puts its pole near 1 GHz. The remaining parasitic poles (fold nodes and the triode drain) still cost about 40 deg at 300 MHz, so each gm booster output carries a 63 fF MIM capacitor. The loops then cross at 83 to 187 MHz with 64 to 76 deg over the four corners (stability bench with the whole core as load, schematic, 23 December 2026).
