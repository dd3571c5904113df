# Output mux: design notes

## 1 Follower shape

A first-stage follower of 400u/1.5u at 150 uA, its gate floating on 2 pF and its source loaded by the shared node, settled with a time constant of 0.69 ns at tt, above the 0.6 ns target. At the same gate area, 600u/1u gave 0.53 ns and 800u/0.75u 0.48 ns (one-follower sizing runs, schematic). The follower is 600u/1u, which works at gm/ID 18 and settles with 0.49 ns at tt and 0.56 ns at ss, 125 C (follower bench, schematic).

## 2 Source time constant from a select change

The follower bench first took the time constant from the tail after a select change between channels held 0.5 V apart, and read 0.99 ns at tt. During that step the output PMOS follower is cut off while its source slews up, so its gate capacitance is no longer bootstrapped and loads the shared node. The bench now takes the time constant from a 2 mV step of the sink gates, and keeps the select change for the disturbance of the held node. The full-scale step itself is covered by the mux bench, which reads an error of 8 uV at 8 ns at tt.
