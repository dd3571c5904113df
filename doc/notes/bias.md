# Bias generator: design notes

## 1 Gm tracking over temperature

The first beta multiplier used two nb units (4u/2u at 20 uA) as its diode device. With vds = I_B R_ds, front_dc at ss gave vds from 0.160 V at -40 C to 0.259 V at 125 C, and Gm_d fell from 215 uS to 142 uS (schematic). The triode K changes by about 2.5 times over that range, but the multiplier devices sat near moderate inversion, so I_B R rose by only 1.6 times. The multiplier devices were moved to l = 4 um at 10 A/m, with a separate nb unit fed from pb. vds now spans 0.156 V to 0.290 V and Gm_d 208 uS to 167 uS at the ss corners. The rest of the spread is listed as open in the block report, because a beta multiplier cannot follow the triode mobility more closely.

## 2 Start-up bench with a ramped reference

The first startup deck ramped vcm together with vdd. On the 100 us ramp the pcm current kept moving until vcm settled, and settle_us read 7.5 us at tt although the generator itself had settled. vcm comes from the system and is present before the supply, so the deck now holds it at its DC value.

## 3 Replica loop stability

After the boosters were made faster, the replica loop (booster, a tenth of a cascode and one triode finger) showed a phase margin of -18 deg at tt in the stability bench. Its cascode gate is small, so the loop crossed unity near 800 MHz, above the parasitic poles. A 0.29 pF MIM capacitor on the replica cascode gate moves the crossing to 30 to 57 MHz with 79 to 84 deg over the four corners (stability bench, schematic, 23 December 2026).
