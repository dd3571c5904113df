# Power by block

## 1 Currents at tt

The sampler draws 10.97 mW at tt in the ramp bench (CI run of f1cff7c, extracted core). The
block benches at tt give each block's share, listed below from the tt column of
`make crossings` (schematic, 23 December 2026), except the reset drivers, which are from the
driver bench of `make test-drivers` after the reset driver got its 4 um pull-up and the
bench its 160 um reset switches (schematic, 23 December 2026). The front-end figure is the whole supply of
the front_dc bench, which holds the bias, the transconductor, the common-mode source and the
levels with the drivers' mean rail loads.

| Block                                        | Supply | Current   | Plan   |
|----------------------------------------------|--------|-----------|--------|
| bias, transconductor, cmsource, levels       | vdd    | 900 uA    |        |
| mux, followers and output pair               | vdd    | 1,895 uA  | 1,900 uA |
| N-steer drivers (four)                       | vdd    | 103 uA    |        |
| P-steer drivers (four)                       | vdd    | 166 uA    |        |
| reset drivers (four)                         | vdd    | 188 uA    |        |
| select drivers (four)                        | vdd    | 69 uA     |        |
| all sixteen drivers                          | vdd    | 526 uA    | 150 uA |
| shifter inputs                               | vddl   | 5.6 uA    |        |
| sequencer                                    | vddl   | 51.9 uA   | 50 uA  |

Before the reset driver's change the vdd currents added up to 3.34 mA, 11.04 mW at 3.3 V,
and the vddl currents to 0.07 mW, against the ramp's 11.19 mW in the CI run of af41761; the
remaining 0.08 mW was the difference between the benches' ideal slot signals and loads and the
whole circuit's. The change takes 23 uA from the reset drivers.

## 2 Drivers against the plan

The drivers draw 526 uA against the 150 uA that the plan's power budget gives them. The
reset drivers take the largest share, 188 uA, and each of them swings the gates of its
cell's two 160 um PMOS reset switches through the full 3.3 V once a cycle. No breakdown
inside a driver has been run.

The power row holds at tt (10.97 mW against 12 mW), and the aim of at most 11.2 mW leaves
the steering clock 0.23 mW. Its second cut took the sampler to 11.48 mW (design note on the
switch drivers, section 7).
