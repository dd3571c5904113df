# Power by block

## 1 Currents at tt

The sampler draws 11.19 mW at tt in the ramp bench (CI run of af41761, schematic). The
block benches at tt give each block's share, listed below from the tt column of
`make crossings` (schematic, 23 December 2026). The front-end figure is the whole supply of
the front_dc bench, which holds the bias, the transconductor, the common-mode source and the
levels with the drivers' mean rail loads.

| Block                                        | Supply | Current   | Plan   |
|----------------------------------------------|--------|-----------|--------|
| bias, transconductor, cmsource, levels       | vdd    | 900 uA    |        |
| mux, followers and output pair               | vdd    | 1,895 uA  | 1,900 uA |
| N-steer drivers (four)                       | vdd    | 103 uA    |        |
| P-steer drivers (four)                       | vdd    | 166 uA    |        |
| reset drivers (four)                         | vdd    | 211 uA    |        |
| select drivers (four)                        | vdd    | 69 uA     |        |
| all sixteen drivers                          | vdd    | 549 uA    | 150 uA |
| shifter inputs                               | vddl   | 5.6 uA    |        |
| sequencer                                    | vddl   | 51.9 uA   | 50 uA  |

The vdd currents add up to 3.34 mA, 11.04 mW at 3.3 V, and the vddl currents to 0.07 mW.
The remaining 0.08 mW of the ramp's figure is the difference between the benches' ideal
slot signals and loads and the whole circuit's.

## 2 Drivers against the plan

The drivers draw 549 uA against the 150 uA that the plan's power budget gives them. The
reset drivers take the largest share, 211 uA, and each of them swings the gates of its
cell's two 160 um PMOS reset switches through the full 3.3 V once a cycle. No breakdown
inside a driver has been run.

The power row still holds at tt (11.19 mW against 12 mW), and the issue's aim of at most
11.2 mW leaves the steering clock and the reset sizing no room to add power.
