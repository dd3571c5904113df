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
array a channel of ten full-width TopMetal1 tracks joins the two lines of each hold node, with
a vss shield at each end. The dummy columns are drawn as used columns, strips and lines
included, and are tied to vss with the dummy rows and the bottom plate.

The switch row lies below the channel, one translated copy of the same switch group under
each column, in the order cp0 cp1 cp2 cp3 cn3 cn2 cn1 cn0. A group holds the reset and
P-steer switches in one NWell with its tie and the N-steer switch beside it. Twelve
full-length gate lines between two vss shields run under the row, and under them the reset
rail and the two-level trees of yp, yn, zp and zn, whose four taps are all at the same wire
length from the tree's root.

## 2 Figures

The figures below come from `signoff run -j 2 signoff/core.toml` on the extracted layout
(Magic, capacitance only), which passed DRC, LVS (56 devices and 27 ports), the gain row and
the planted fault.

| Figure                                   | Value                         |
|------------------------------------------|-------------------------------|
| outline                                  | 214.0 um x 215.8 um           |
| area (core.area_um2)                     | 46,170 um2                    |
| wiring capacitance, all nets (core.wiring_fF) | 1,045 fF                 |
| core_gain_spread_pct at tt               | 0.027 %                       |
| core_gain_spread_pct at ss_cold          | 0.019 %                       |
| core_gain_spread_pct at ff_hot           | 0.032 %                       |

The same bench on the schematic gives 0.0002% at tt and 0.0001% at ss_cold, so the spread
above is the drawn wiring's. Each node's wiring capacitance, summed over all its coupling
capacitors in build/signoff/core/netlists/core.spice, is listed below.

| Node        | Wiring (fF) |
|-------------|-------------|
| yp          | 27.1        |
| yn          | 26.2        |
| zp          | 32.9        |
| zn          | 32.9        |
| vrst        | 158.4       |
| cp0         | 88.9        |
| cp1 to cp3  | 88.6        |
| cn0, cn1    | 88.6        |
| cn2         | 88.7        |
| cn3         | 88.5        |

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

## 4 Extracted core in the whole sampler

The droop bench was run at tt from a copy of the project's configuration in which the
library lists core in place of cell, once on the extracted core and once on the schematic.
The copy left out the [spice] init line `optran 0 0 0 10n 5u 1`, which ngspice refused with
"Optran ramp time larger than final time" on both runs. The figures are listed below.

| Run                                  | droop_pct | cm_dev_mv | cm_dev_mv at vcm 1.45 V | cm_dev_mv at vcm 1.55 V |
|--------------------------------------|-----------|-----------|-------------------------|-------------------------|
| extracted core (build/layout_run/droop)           | 19.34 | 47.8 | 23.3 | 112.3 |
| schematic core (build/layout_run/droop_schematic) | 16.08 | 82.3 | 16.3 | 147.8 |

Both runs miss the droop row of 0.1% by two orders of magnitude with the same schematic
blocks around the core, so the whole circuit in that state, not the drawn core, sets the
droop. The two runs differ by 3.3 points of droop and 34 mV of held common mode.
