# Steering handover dip

Symptom: the ramp bench shows y falling by 165 to 221 mV and z moving by 140 to 166 mV
at every window edge, at all four corners (CI run of 23 December 2026, schematic), against
50 mV allowed. The driver bench
had shown 0.31 to 0.35 ns of overlap at tt.

Cause: the driver bench measures the overlap where the two gates cross half their swing,
near 0.9 V. An N-steer switch with its source at y (0.7 V) conducts only once its gate is
above about 1.55 V, within 0.25 V of vhn, so the outgoing switch stops conducting almost as
soon as its gate starts to fall while the incoming one conducts only near the top of its
rise. At the conduction threshold the overlap is about zero. The P-steer pair does the same
near vlp.

Fix: not made yet. The steering drivers are to be re-timed so that the overlap of 0.3 to
0.5 ns holds at the conduction threshold (gate within 0.25 V of its on rail), and the driver
bench is to measure it there. The function, INL and settling rows are met with the dip as
it is.
