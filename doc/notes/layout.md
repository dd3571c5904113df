# Core layout notes

## 1 Placement

The core is drawn by layout/core.py, which reads every device size from the cell schematic and
takes the MOS switches and the MIM unit from the kit's KLayout PCells. The 32 used units of
0.5 pF sit in four rows of eight columns, with a ring of dummy units around them, at a pitch of
20.2 um. Each column of the mirror pair (k, 7 - k) belongs to cell k: column k holds cp k in
rows 0 and 1 and cn k in rows 2 and 3, and column 7 - k holds the reverse, so that the four
units of every capacitor are point-symmetric about the array centre.

Every column carries two TopMetal2 lines, one over rows 0 and 1 and one over rows 2 and 3,
and each unit's top plate is tapped by a 3 um TopMetal1 strip under its own line. Below the
array a channel of full-width TopMetal1 tracks joins the two lines of each hold node, and
every hold track lies between two vss shields. The dummy columns are drawn as used columns, strips and lines
included, and are tied to vss with the dummy rows and the bottom plate.

The switch row lies below the channel, one translated copy of the same switch group under
each column, in the order cp0 cp1 cp2 cp3 cn3 cn2 cn1 cn0. A group holds the reset and
P-steer switches in one NWell with its tie and the N-steer switch beside it. Twelve
full-length gate lines, with a vss shield between every two, run under the row, and under
them the reset rail and the two-level trees of yp, yn, zp and zn, whose four taps are all at
the same wire length from the tree's root.

## 2 Figures

The figures below come from the extracted layout with the gate-line shields (Magic,
capacitance only), in the core's sign-off of the CI run of 01ab2d0, which passed DRC, LVS,
the gain row at three corners and the planted fault.

| Figure                                   | Value                         |
|------------------------------------------|-------------------------------|
| outline                                  | 214.0 um x 254.8 um           |
| area (core.area_um2)                     | 54,516 um2                    |
| wiring capacitance, all nets (core.wiring_fF) | 1,369 fF                 |
| core_gain_spread_pct at tt               | 0.0066 %                      |
| core_gain_spread_pct at ss_cold          | 0.0062 %                      |
| core_gain_spread_pct at ff_hot           | 0.0069 %                      |

The same bench on the schematic gives 0.0002% at tt and 0.0001% at ss_cold, so the spread
above is the drawn wiring's. Each node's wiring capacitance, summed over all its coupling
capacitors in the extracted netlist, is listed below.

| Node        | Wiring (fF) |
|-------------|-------------|
| yp          | 32.7        |
| yn          | 32.0        |
| zp          | 38.1        |
| zn          | 38.1        |
| vrst        | 168.6       |
| cp0         | 95.1        |
| cp1 to cp3  | 94.8        |
| cn0, cn1, cn3 | 94.8      |
| cn2         | 94.9        |

## 3 Findings

DRC: via3 and via4 arrays of more than three by three cuts in the via stacks broke V3.b1 and
V4.b1. The cause was the 0.22 um spacing of a small array. The fix was a 0.29 um spacing in
every stack.

DRC: M2.b reported eight places where the N-steer gate stub ran 0.14 um from its source stub.
The gate was taken from the middle finger, which for two fingers is the one next to the last
source strip. The fix takes the N-steer gate from its first finger.

Gain spread: the first extraction gave 0.52 to 0.64% over the three corners, all of it in
cell 3. Its cp and cn tracks lay side by side in the channel, which coupled them by 26.7 fF
against 8 fF in the other cells, and since cp and cn move apart in a window, that coupling
counts twice in the cell's gain. The fix orders the tracks so that no track lies beside the
other side of its own cell.

Gain spread: cell 3 still read 0.14% at tt with 12.4 fF between cp3 and cn3. In the middle
columns every row has cp3 beside cn3, and the PCell's full TopMetal1 plates were 2.6 um
apart. The fix taps each unit with a strip under its own line, which left 0.95 fF between
the two sides of every cell.

Gain spread: cell 0 then read 0.06% at tt. Its outer columns saw the dummy plates closer
than an inner column sees its neighbour, and the gate stubs crossed the tree rows a different
number of times in each group, so the coupling of in0 to in3 into yp spread from 0.62 to
0.73 fF. The fix draws the dummy columns as used columns, puts the gate lines above the trees
so that every source stub crosses every gate line, and runs every gate stub to the last gate
line.

Bench: at ss_cold cell 0 read 0.05% off on the extracted core and 0.017% off on the
schematic. The yn sink was nearly off at 1.0 V of gate bias, so yn did not settle between
windows, and the held nodes floated at the operating point. The fix raises the bias of the
three current sources and starts the held nodes at the reset level with .ic.

Gain spread in the whole sampler: channel_gain_spread read 0.245% at ss_cold (ramp bench,
CI run of aae681f). The gate lines lay side by side at a 1 um pitch and took 11 fF from each
neighbour, and in3 and in0 were the only pair that hand over without being neighbours, so in3
fell 24 ps early at that corner. The fix puts a vss shield between every two gate lines,
which took the ramp at ss_cold to 0.021% (design note on integration) and the core's own gain
spread from 0.018 to 0.030% to 0.0062 to 0.0069% over the three corners. The core grew from
243.8 to 254.8 um in height, and each gate's wiring from 33 to 36 fF (N-steer), 37 to 40 fF
(P-steer) and 58 to 60 fF (reset), almost all of it now to vss and vdd.

## 4 Extracted core in the whole sampler

Symptom: with the extracted core in place of the cell schematics, the droop bench at tt read
0.141%, 0.145% and 0.139% at vcm of 1.5, 1.45 and 1.55 V against 0.069% on the schematic
(review finding R33).

Cause: the channel had its hold tracks side by side, 2 um apart. Each track took about 15 fF
from the other side of a neighbouring cell (cn0 from cp1 and cp3, cp0 from cn1, and so on),
and those nodes move by up to 0.4 V in their reset and window while this cell holds. The
coupling is not the same on the two sides of a cell, so it reached the held difference.

Fix: a vss shield between every two hold tracks. The core grew from 215.8 to 243.8 um in
height, and every hold node now carries 94.8 to 95.1 fF of wiring, almost all of it to
vss. The droop bench at tt on the extracted core then read 0.061%, 0.058% and 0.064% at vcm
of 1.5, 1.45 and 1.55 V, with held common mode 44, 28 and 109 mV (runs by hand through
`signoff sim` with the core's layout in the configuration, 23 December 2026). DRC, LVS and
the core's own row passed (`signoff run signoff/core.toml`, figures in section 2).

The configuration now gives the core its layout, so every bench simulates the extracted
core, and the top level lost the estimated loads of the nets inside it (yp, yn, zp, zn and
the reset rail).
