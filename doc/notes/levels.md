# Levels: design notes

## 1 Rails without a pb port

The first vlp and vrst followers took their standing current from pb, which is not a port of levels. The net floated, both followers carried no current, and vrst read 0 V. The standing currents now come from pcm copies, and a local pb is made from nb where an I_B current is needed.

## 2 vhn replica head at ss, 125 C

The vhn replica stack was fed by a pcm copy, whose vdsat is about 0.33 V at ss, 125 C. The stack top sits near 2.7 V, so at 3.0 V that source left saturation, the replica triode drain fell to 0.258 V against a vds of 0.290 V, and the y margin dropped to 0.014 V. The stack is now fed from a wide PMOS copy (0.35 A/m, vdsat about 0.15 V) of the same I_CM/10 current.

## 3 Margin voltages over temperature

A margin voltage made from I_CM/10 in a resistor falls with temperature at ss, while the cascode and source vdsat rise. With that alone the y margin at the end of full scale was 0.29 V at tt but 0.08 V at ss, 125 C, and vrst spread over 61 mV. Part of each resistor now also carries an nb unit (I_B/2), whose IR drop rises with temperature. The y margin is now 0.13 V to 0.33 V, the z margin 0.13 V to 0.20 V and vrst 1.741 V to 1.770 V over the four corners (front_dc, schematic).
