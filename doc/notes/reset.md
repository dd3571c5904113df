# Reset notes

## 1 Reset path

Each side of a cell is reset to vrst by one PMOS switch of 160 um by 0.45 um, drawn as eight
20 um fingers, whose gate rb is driven between vss and vdd by the cell's reset driver. The
switch conducts in the first half of the cell's reset slot (4.5 ns at 45% clock duty), and the
held nodes then float at vrst until the window opens in the next slot. Each held node carries
its 2 pF capacitor, about 95 fF of drawn wiring and the gate of its mux follower, so its reset
time constant is longer than that of the bare cell in the reset_tau bench (section 2).

The driver's output inverter turns the switches on through a 16 um NMOS and off through a
4 um PMOS. The narrow pull-up makes the release a ramp instead of a step, which is harmless
because the release is not a window edge. The table below gives the delay from the fall of
rst_ph to rb at mid-swing in the driver bench (schematic, 160 um reset switches as the load,
run by hand through `signoff sim`, 23 December 2026).

| Corner   | rb mid-swing after rst_ph falls |
|----------|---------------------------------|
| tt       | 1.73 ns                         |
| ss_cold  | 2.05 ns                         |
| ss_hot   | 2.77 ns                         |

With the 40 um pull-up the release took 0.09 ns at tt (0.3 to 1.5 V on rb, in the pedestal
testbench of section 3), and 0.42 ns with 4 um.

## 2 Reset residue at ss_hot

Symptom: the held-node residue read 0.051% at ss_hot on the schematic against the 0.01%
held, and 0.0018 to 0.0039% at the other three corners. On the extracted core the residue
bench read 0.0203% at ss_hot (by hand through `signoff sim`, 23 December 2026).

Cause: the reset does not settle. A copy of the residue bench that also saves the gates and
rails shows that the difference cp - cn decays with a time constant of 0.48 ns at ss_hot, and
that rb is fully low for only about 4.0 ns, because rst_ph lasts 3.7 ns there and the driver
turns the switches on 0.9 ns after it rises. About 2e-4 of the previous sample (52 to 57 uV
of a 277 mV held difference, about 62 uV at most) is left when the switches open, so a change of sign leaves
about 110 uV, which is 0.02% when referred to the input. The reset_tau testbench gives 0.34 ns
at ss_hot because its cell has no follower gate and no wiring on the held nodes. About
0.85 pF more on each held node would account for the ratio of 0.48 to 0.34 ns.

Fix: the reset driver's pull-up was cut from 40 um to 4 um. The lighter load on the driver's
inner node turns the switches on about 0.25 ns earlier at ss_hot (pedestal testbench), and
the slower release lets the switches go on settling the held nodes while they still conduct.
The residue bench then read 0.0066% at ss_hot (extracted core, by hand through `signoff sim`).
A wider switch was not tried, because it adds gate charge, driver power and released charge.

At tt the residue bench then read 0.0069% (extracted core, by hand through `signoff sim`).
Its worst pair is not the settling of the reset. It is the cell whose reset is released while
the input step of the bench reaches the transconductor, about 52 uV against 4 to 10 uV in
every other window. The likely path, not yet checked, is that the floating held node couples to y
through its off N-steer switch between its release and its window. No run
of the residue bench at tt on the extracted core was made with the 40 um pull-up, so it is
not known whether the later release raised this pair.

## 3 Offset from the released charge

The kit's hv mismatch gives every instance a length spread of 3 nm that does not shrink
with area, so a short, wide switch releases a channel charge that varies by W Cox Vov x 3 nm.
The extracted core holds each finger as a device of its own with its own draw, so each reset
switch varies as the sum of eight independent 20 um fingers, about a third of what one
160 um instance gives in the schematic.

The pedestal testbench was made for this study only and is not in the project. It runs the
extracted core with the kit's mismatch on the reset switches alone, resets all four cells
from a held difference of 0.5 V and reads cp - cn at 13.5 ns, about 6 ns after the release. Its figure is the
held step of cell 0 less the mean of the four, times sqrt(4/3), over 16 fixed-seed samples
at tt. It is not referred to the input.

| Pull-up of the reset driver   | Release, 0.3 to 1.5 V | Step sigma | Common step |
|-------------------------------|-----------------------|------------|-------------|
| 40 um (before)                | 0.09 ns               | 46.4 uV    | 32.2 mV     |
| 8 um                          | 0.22 ns               | 46.1 uV    | 32.1 mV     |
| 4 um (kept)                   | 0.42 ns               | 44.8 uV    | 31.6 mV     |
| 1 um, l = 1 um                | 3.6 ns                | 35.3 uV    | 17.0 mV     |
| 40 um, schematic cell         | 0.09 ns               | 155 uV     | 55.8 mV     |

The released charge is only a small part of the channel offset. With the kit's mismatch on
the reset switches alone, the mismatch bench gives an offset sigma of 0.0099% and a gain sigma
of 0.0044% at tt (6 of 16 samples, extracted core, 40 um pull-up), against 0.0745% and 0.155%
with the mismatch on every device (16 samples, the same bench and corner). Note that an
instance with mm_ok=0 takes no random number, so the draws of the reset switches in the first
run are not those of the second. With the 4 um pull-up and the mismatch on every device, the
mismatch bench gives 0.0743% and 0.159% at tt with the same 16 seeds and the same draws. The
change moves each sample's offset by at most 0.011% and its gain by at most 0.030%, and
neither sigma by more than 0.004%. The reset switches were therefore not made narrower. The
1 um pull-up releases too slowly at ss_cold (rb mid-swing 7.6 ns after rst_ph falls) and was
not kept.

Every run with mismatch on the reset switches alone also shows channel 0 offset by -0.03%
from the mean of the four, with little spread, and the run with every device drawn has the
same mean. That offset is fixed, so it does not enter the sigma rows.

## 4 Offset and gain spread by device group

The mismatch bench was run with the kit's mismatch on in one device group at a time and
mm_ok=0 on every other instance, the kit cells of the slot register stand-in and the
bench's clock inverter included. Each run took 16 fixed-seed samples at tt on the extracted
core, by hand through `signoff sim` from a run-only copy of the tree at 478de9a (4 um
pull-up, 24 December 2026). The devices were counted in each run's simulated netlist.
In every run each instance of the group kept its draw and every other instance had mm_ok=0.
The same bench on the unchanged tree, with every device drawn, read 0.0735% and 0.155%, the figures of the CI run
of aae681f.

The table below gives each group's sigma over the 16 samples with its 95% bounds.

| Group                                           | Devices drawn           | Offset sigma | 95% bounds        | Gain sigma | 95% bounds        |
|-------------------------------------------------|-------------------------|--------------|-------------------|------------|-------------------|
| Every device                                    | 768 MOS, 8 rppd, 76 MIM | 0.0735%      | 0.054 to 0.114%   | 0.155%     | 0.115 to 0.240%   |
| Steering switches of the core                   | 48 MOS                  | 0.0523%      | 0.039 to 0.081%   | 0.0153%    | 0.011 to 0.024%   |
| Reset switches of the core (section 3)          | 64 MOS                  | 0.0099%      | not given         | 0.0044%    | not given         |
| Switch drivers and their level shifters         | 216 MOS                 | 0.0033%      | 0.0024 to 0.0051% | 0.0983%    | 0.073 to 0.152%   |
| Sequencer kit cells and clock inverter          | 312 MOS                 | 0.0029%      | 0.0021 to 0.0044% | 0.202%     | 0.149 to 0.313%   |
| Front end (gm, bias, booster, cmsource, levels) | 100 MOS, 8 rppd         | 0.0020%      | 0.0015 to 0.0031% | 0.0095%    | 0.0070 to 0.0148% |
| Output mux                                      | 28 MOS                  | 0.0862%      | 0.064 to 0.134%   | 0.0382%    | 0.028 to 0.059%   |
| MIM capacitors                                  | 76 MIM                  | 0.0024%      | 0.0018 to 0.0038% | 0.0130%    | 0.0096 to 0.020%  |
| Root sum of squares of the groups               |                         | 0.101%       |                   | 0.229%     |                   |

The reset row is the earlier run of section 3 (6 of 16 samples, 40 um pull-up), which was
not repeated. The sequencer group holds the four slot flops (192 MOS), the other 118 MOS of
the stand-in and the 2 MOS of the clock inverter. The capacitor group holds the 32 hold
units, 28 dummy units with both plates on vss and the 16 units of the front end. The wiring
estimates (cparasitic) carry no mismatch in the kit.

The gain spread comes from the window edges, which review finding R20 addresses. The
sequencer's kit cells and the switch drivers give 0.202% and 0.098%, and no other group
exceeds 0.04%. The offset spread comes from the output mux and the steering switches,
at 0.086% and 0.052%, and every other group stays at 0.01% or below. Each channel has its
own held-node followers, sinks and select switches in the mux.

The root sum of squares lies above the run with every device drawn, by 38% in offset and
48% in gain. Note that an instance with mm_ok=0 takes no random number, so no group run
keeps the draws of that run, and that each sigma from 16 samples is known only to within
0.74 to 1.55 times its value. The table therefore ranks the groups. It does not split the
figure of the run with every device drawn.

Channel 0 sits -0.021 to -0.022% from the mean of the four in every group run apart from
the mux and steering runs, with a sigma of 0.004% or less. The fixed offset of section 3 is
therefore present when the core, the mux and the front end are undrawn, and does not come
from their mismatch.

At ss_cold only the two largest groups were run, with 4 fixed-seed samples each and the
same copies (by hand through `signoff sim`, 24 December 2026). Four samples give no useful
bounds, so these figures only show the order of size.

| Group                                  | Samples | Offset sigma | Offset mean | Gain sigma | Gain mean |
|----------------------------------------|---------|--------------|-------------|------------|-----------|
| Sequencer kit cells and clock inverter | 4       | 0.0056%      | -0.236%     | 0.213%     | 0.035%    |
| Output mux                             | 4       | 0.0736%      | -0.184%     | 0.0436%    | -0.299%   |

Both runs place channel 0 about 0.2% below the mean of the four in offset, against -0.021%
at tt, with little spread between samples. With the mux drawn the channels' gains also sit
apart by a fixed pattern, channel 1 at +0.48% and channel 3 at -0.44% from the mean, and the
run with the sequencer drawn has the same signs in its means. Fixed deviations do not enter
the sigma rows. Whether the ramp bench, which keeps the sequencer's own netlist, shows them
too was not checked, and their source was not looked for here.
