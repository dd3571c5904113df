seq_reset: sequencer on kit cells, rst_n released 0 to 400 ps after a clock edge
* ==============================================================================
* seq_reset.sp   reset release sweep of the sequencer netlist
* ==============================================================================

.include ../build/rtl/sequencer.sp

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* parameters
* ------------------------------------------------------------------------------
.param vddl   = 1.2
.param period = 10n
.param edge   = 100p
.param step   = {400p/6}

* Release k follows the clock source edge of cycle 2 + 4k by k steps, and reset
* is asserted again late in the fourth cycle after it. The reset driver is about
* 105 ps faster than the loaded clock driver at tt, so every release starts
* that much later. The release times at the pins are printed.
.param lead   = 105p
.func release_at(k) {period/2 + (2 + 4*k)*period + k*step + lead}
.func assert_at(k)  {period/2 + (5 + 4*k)*period + 0.85*period}

* ------------------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------------------
Vdut  vddl_dut  0  {vddl}
Vaux  vddl_aux  0  {vddl}
Vss   vss       0  0

* ------------------------------------------------------------------------------
* clock and reset, each through a kit inverter
* ------------------------------------------------------------------------------
Vclk  clk_in  vss  PULSE({vddl} 0 {period/2} {edge} {edge} {period/2-edge} {period})
Xclk  clk     clk_in  vddl_aux vss sg13g2_inv_1

Vrst  rst_in  vss  PWL(0 {vddl}
+ {release_at(0)} {vddl} {release_at(0)+edge} 0 {assert_at(0)} 0 {assert_at(0)+edge} {vddl}
+ {release_at(1)} {vddl} {release_at(1)+edge} 0 {assert_at(1)} 0 {assert_at(1)+edge} {vddl}
+ {release_at(2)} {vddl} {release_at(2)+edge} 0 {assert_at(2)} 0 {assert_at(2)+edge} {vddl}
+ {release_at(3)} {vddl} {release_at(3)+edge} 0 {assert_at(3)} 0 {assert_at(3)+edge} {vddl}
+ {release_at(4)} {vddl} {release_at(4)+edge} 0 {assert_at(4)} 0 {assert_at(4)+edge} {vddl}
+ {release_at(5)} {vddl} {release_at(5)+edge} 0 {assert_at(5)} 0 {assert_at(5)+edge} {vddl}
+ {release_at(6)} {vddl} {release_at(6)+edge} 0)
Xrst  rst_n   rst_in  vddl_aux vss sg13g2_inv_1

* ------------------------------------------------------------------------------
* sequencer and its loads
* ------------------------------------------------------------------------------
Xdut vddl_dut vss clk rst_n slot0 slot1 slot2 slot3 rst_ph0 rst_ph1 rst_ph2 rst_ph3
+    chan0 chan1 sequencer

Xload0  load0  slot0    vddl_aux vss sg13g2_inv_1
Xload1  load1  slot1    vddl_aux vss sg13g2_inv_1
Xload2  load2  slot2    vddl_aux vss sg13g2_inv_1
Xload3  load3  slot3    vddl_aux vss sg13g2_inv_1
Xload4  load4  rst_ph0  vddl_aux vss sg13g2_inv_1
Xload5  load5  rst_ph1  vddl_aux vss sg13g2_inv_1
Xload6  load6  rst_ph2  vddl_aux vss sg13g2_inv_1
Xload7  load7  rst_ph3  vddl_aux vss sg13g2_inv_1
Xload8  load8  chan0    vddl_aux vss sg13g2_inv_1
Xload9  load9  chan1    vddl_aux vss sg13g2_inv_1

* ------------------------------------------------------------------------------
* transient and checks
* ------------------------------------------------------------------------------
.control
set num_threads=1
save clk rst_n vddl_dut slot0 slot1 slot2 slot3 rst_ph0 rst_ph1 rst_ph2 rst_ph3 chan0 chan1 i(Vdut)
tran 1n 346n

set seq_bad = 0
set order_bad = 0
set chan_bad = 0
set phase_bad = 0
set failures = 0
set events = 0

* levels and the first clock edge
let vh = -1
meas tran vh find v(vddl_dut) at=1n
let vh = vh / 2
let first = -1
meas tran first when v(clk)=vh rise=1
if vh le 0 | first le 0
  echo seq_reset: reference measurement failed
  echo meas_failures = 1
  quit 1
end

* Cycle n runs from the n-th rising clock edge at the pin to the next. Release
* k falls early in cycle 2 + 4k, and the ring must leave slot 0 at the second
* or third edge after it. The last release runs on for a whole revolution.
let k = 0
while k lt 7
  let release_cycle = 2 + 4 * k
  let last_cycle = release_cycle + 3
  if k eq 6
    let last_cycle = release_cycle + 7
  end

  let rising = k + 1
  let released = -1
  meas tran released when v(rst_n)=vh rise=$&rising
  if released le 0
    echo seq_reset: release $&k not found
    let tmp = $failures + 1
    set failures = "$&tmp"
  end
  let release_ps = (released - first - release_cycle * 10n) * 1e12
  echo release_ps = $&release_ps

  let moved = 0
  let previous = 0
  let start = -1
  let c = release_cycle
  while c le last_cycle
    let tq = first + c * 10n + 2.5n
    let tm = first + c * 10n + 5n
    let tl = first + c * 10n + 7.5n
    let s0 = -1
    let s1 = -1
    let s2 = -1
    let s3 = -1
    let c0 = -1
    let c1 = -1
    let p0 = -1
    let p1 = -1
    let p2 = -1
    let p3 = -1
    let q0 = -1
    let q1 = -1
    let q2 = -1
    let q3 = -1
    meas tran s0 find v(slot0) at=$&tm
    meas tran s1 find v(slot1) at=$&tm
    meas tran s2 find v(slot2) at=$&tm
    meas tran s3 find v(slot3) at=$&tm
    meas tran c0 find v(chan0) at=$&tm
    meas tran c1 find v(chan1) at=$&tm
    meas tran p0 find v(rst_ph0) at=$&tq
    meas tran p1 find v(rst_ph1) at=$&tq
    meas tran p2 find v(rst_ph2) at=$&tq
    meas tran p3 find v(rst_ph3) at=$&tq
    meas tran q0 find v(rst_ph0) at=$&tl
    meas tran q1 find v(rst_ph1) at=$&tl
    meas tran q2 find v(rst_ph2) at=$&tl
    meas tran q3 find v(rst_ph3) at=$&tl
    if s0 lt -0.5 | s1 lt -0.5 | s2 lt -0.5 | s3 lt -0.5 | c0 lt -0.5 | c1 lt -0.5 | p0 lt -0.5 | p1 lt -0.5 | p2 lt -0.5 | p3 lt -0.5 | q0 lt -0.5 | q1 lt -0.5 | q2 lt -0.5 | q3 lt -0.5
      echo seq_reset: sample failed in cycle $&c
      let tmp = $failures + 1
      set failures = "$&tmp"
    end

    let hot = (s0 gt vh) + (s1 gt vh) + (s2 gt vh) + (s3 gt vh)
    let index = (s1 gt vh) + 2 * (s2 gt vh) + 3 * (s3 gt vh)
    let channel = (c0 gt vh) + 2 * (c1 gt vh)
    let first_half = (p0 gt vh) + 2 * (p1 gt vh) + 4 * (p2 gt vh) + 8 * (p3 gt vh)
    let second_half = (q0 gt vh) + 2 * (q1 gt vh) + 4 * (q2 gt vh) + 8 * (q3 gt vh)

    if hot ne 1
      echo seq_reset: $&hot slots high in cycle $&c
      let tmp = $seq_bad + 1
      set seq_bad = "$&tmp"
      let moved = 1
      let previous = -9
    else
      if moved eq 0 & index eq 0
        * reset state, every cell held until the first falling edge after release
        if channel ne 2 | first_half ne 15 | (second_half ne 15 & second_half ne 0)
          echo seq_reset: reset state wrong in cycle $&c
          let tmp = $phase_bad + 1
          set phase_bad = "$&tmp"
        end
      else
        if moved eq 0
          let start = c - release_cycle
          let moved = 1
          let previous = 0
        end
        if index ne previous + 1 & index ne previous - 3
          echo seq_reset: slot $&index follows slot $&previous in cycle $&c
          let tmp = $order_bad + 1
          set order_bad = "$&tmp"
        end
        if channel ne index + 2 & channel ne index - 2
          echo seq_reset: chan $&channel in slot $&index in cycle $&c
          let tmp = $chan_bad + 1
          set chan_bad = "$&tmp"
        end
        let expected = (index eq 0) + 2 * (index eq 1) + 4 * (index eq 2) + 8 * (index eq 3)
        if first_half ne expected | second_half ne 0
          echo seq_reset: rst_ph $&first_half then $&second_half in cycle $&c
          let tmp = $phase_bad + 1
          set phase_bad = "$&tmp"
        end
        let previous = index
      end
    end
    let c = c + 1
  end

  if start ne 2 & start ne 3
    echo seq_reset: ring left slot 0 $&start cycles after release $&k
    let tmp = $order_bad + 1
    set order_bad = "$&tmp"
  end
  let tmp = $events + 1
  set events = "$&tmp"
  let k = k + 1
end

* slot edge skew over the last revolution
let rises = vector(4)
let falls = vector(4)
let tr0 = -1
let tr1 = -1
let tr2 = -1
let tr3 = -1
let tf0 = -1
let tf1 = -1
let tf2 = -1
let tf3 = -1
meas tran tr0 when v(slot0)=vh rise=last
meas tran tr1 when v(slot1)=vh rise=last
meas tran tr2 when v(slot2)=vh rise=last
meas tran tr3 when v(slot3)=vh rise=last
meas tran tf0 when v(slot0)=vh fall=last
meas tran tf1 when v(slot1)=vh fall=last
meas tran tf2 when v(slot2)=vh fall=last
meas tran tf3 when v(slot3)=vh fall=last
if tr0 le 0 | tr1 le 0 | tr2 le 0 | tr3 le 0 | tf0 le 0 | tf1 le 0 | tf2 le 0 | tf3 le 0
  echo seq_reset: slot edge not found
  let tmp = $failures + 1
  set failures = "$&tmp"
end
let rises[0] = tr0 - first - 10n * floor((tr0 - first) / 10n)
let rises[1] = tr1 - first - 10n * floor((tr1 - first) / 10n)
let rises[2] = tr2 - first - 10n * floor((tr2 - first) / 10n)
let rises[3] = tr3 - first - 10n * floor((tr3 - first) / 10n)
let falls[0] = tf0 - first - 10n * floor((tf0 - first) / 10n)
let falls[1] = tf1 - first - 10n * floor((tf1 - first) / 10n)
let falls[2] = tf2 - first - 10n * floor((tf2 - first) / 10n)
let falls[3] = tf3 - first - 10n * floor((tf3 - first) / 10n)
let spread = vecmax(rises) - vecmin(rises)
if vecmax(falls) - vecmin(falls) gt spread
  let spread = vecmax(falls) - vecmin(falls)
end
let slot_skew_ps = spread * 1e12
let clk_to_slot_ps = mean(rises) * 1e12

* supply current over the same revolution
let window_start = first + 30 * 10n
let window_end = first + 34 * 10n
let iavg = 1
meas tran iavg avg i(Vdut) from=$&window_start to=$&window_end
if iavg ge 0
  echo seq_reset: supply current not measured
  let tmp = $failures + 1
  set failures = "$&tmp"
end
let idd_ua = -iavg * 1e6

echo
echo release_events = $events
echo seq_bad_cycles = $seq_bad
echo seq_order_errors = $order_bad
echo chan_bad_cycles = $chan_bad
echo rst_ph_bad_cycles = $phase_bad
echo meas_failures = $failures
echo slot_skew_ps = $&slot_skew_ps
echo clk_to_slot_ps = $&clk_to_slot_ps
echo idd_ua = $&idd_ua

let total = $seq_bad + $order_bad + $chan_bad + $phase_bad + $failures
if total gt 0 | $events ne 7
  echo seq_reset: FAIL
  quit 1
end
echo seq_reset: pass
quit 0
.endc

.end
