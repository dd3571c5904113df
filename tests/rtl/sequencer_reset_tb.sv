// ==============================================================================
// sequencer_reset_tb.sv   reset test of the sequencer's gate netlist
// ==============================================================================

`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real PERIOD = 10.0;
  localparam int  CYCLES = 10;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] slot;
  logic [3:0] rst_ph;
  logic [1:0] chan;

  int  unknown = 0;
  int  failures = 0;
  int  events = 0;
  bit  counting = 1'b0;
  int  seed;

  sequencer dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .slot   (slot),
    .rst_ph (rst_ph),
    .chan   (chan)
  );

  always #(PERIOD / 2) clk = ~clk;

  // ----------------------------------------------------------------------------
  // Unknown output bits, at every output change and four times a slot
  // ----------------------------------------------------------------------------

  task automatic count_unknown(input string where);
    logic [9:0] bits;
    bits = {slot, rst_ph, chan};
    for (int n = 0; n < 10; n++)
      if (bits[n] !== 1'b0 && bits[n] !== 1'b1) begin
        unknown++;
        if (unknown <= 20)
          $display("UNKNOWN at %t (%s): slot=%b rst_ph=%b chan=%b", $realtime, where, slot, rst_ph, chan);
      end
  endtask

  always @(slot or rst_ph or chan) if (counting) #0 count_unknown("output change");

  initial forever begin
    #(PERIOD / 4);
    if (counting) count_unknown("sample");
  end

  // ----------------------------------------------------------------------------
  // Sequence after a release
  // ----------------------------------------------------------------------------

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL at %t: %s (slot=%b rst_ph=%b chan=%b)", $realtime, what, slot, rst_ph, chan);
  endtask

  function automatic int slot_index(input logic [3:0] value);
    for (int k = 0; k < 4; k++)
      if (value === 4'b0001 << k) return k;
    return -1;
  endfunction

  // The synchronizer lets go at the second rising edge after the one that
  // takes the release, so the ring leaves slot 0 at the third rising edge after
  // the release, or at the fourth when the first edge misses it.
  // With `passed` set, the first rising edge after the release has just gone
  // by, 1 ps ago.
  task automatic run_after_release(input real offset, input bit passed);
    logic [3:0] first_half, second_half;
    int start, index, previous;
    start = 0;
    previous = 0;
    for (int edge_count = 1; edge_count <= CYCLES; edge_count++) begin
      if (passed && edge_count == 1)
        #(PERIOD / 4 - 0.001) first_half = rst_ph;
      else begin
        @(posedge clk);
        #(PERIOD / 4) first_half = rst_ph;
      end
      index = slot_index(slot);
      if (index < 0) begin
        fail($sformatf("release %0.3f ns, edge %0d: slot not one-hot", offset, edge_count));
        continue;
      end
      if (start == 0 && index != 0) start = edge_count;
      if (start == 0) begin
        if (chan !== 2'd2 || first_half !== 4'b1111)
          fail($sformatf("release %0.3f ns, edge %0d: reset state", offset, edge_count));
      end else begin
        if (index != (previous + 1) % 4)
          fail($sformatf("release %0.3f ns, edge %0d: slot %0d after %0d", offset, edge_count, index, previous));
        if (chan !== 2'((index + 2) % 4))
          fail($sformatf("release %0.3f ns, edge %0d: chan in slot %0d", offset, edge_count, index));
        if (first_half !== 4'b0001 << index)
          fail($sformatf("release %0.3f ns, edge %0d: reset phase in slot %0d", offset, edge_count, index));
      end
      previous = index;
      #(PERIOD / 2) second_half = rst_ph;
      if (start != 0 && second_half !== 4'b0000)
        fail($sformatf("release %0.3f ns, edge %0d: reset phase in second half", offset, edge_count));
      if (start == 0 && second_half !== 4'b1111 && second_half !== 4'b0000)
        fail($sformatf("release %0.3f ns, edge %0d: reset phase in second half", offset, edge_count));
    end
    if (start != 3 && start != 4)
      fail($sformatf("release %0.3f ns: ring left slot 0 at edge %0d", offset, start));
  endtask

  // ----------------------------------------------------------------------------
  // Recovery and removal window of the flops that rst_n releases
  // ----------------------------------------------------------------------------

  // Icarus runs none of the cells' timing checks, and a release inside a
  // flop's recovery or removal window would resolve by event order, the same
  // way in every flop. Silicon resolves each flop on its own, so inside the
  // window each flop is made to see the release just before or just after the
  // clock edge, by a seeded draw, through its internal reset net. The flops and
  // their nets are listed by scripts/seqbench.py in reset_flops.svh.
  // With +notifier=1 the test does instead what a simulator that runs the
  // cells' timing checks would do: it toggles each flop's notifier 1 ps after
  // the later of the two edges, and the kit's flop models then hold an unknown
  // state.
  real recovery, removal;
  int  window_releases = 0;
  bit  notifier = 1'b0;

  `include "reset_flops.svh"

  function automatic bit in_window(input real offset);
    return offset > -recovery && offset < removal;
  endfunction

  // ----------------------------------------------------------------------------
  // One reset: asserted at a random point, released `offset` ns from a rising
  // edge (negative: before it)
  // ----------------------------------------------------------------------------

  function automatic int draw(input int range);
    return $unsigned($random(seed)) % range;
  endfunction

  task automatic reset_event(input real offset);
    bit  late [RESET_FLOPS];
    bit  released;
    real release_at;
    @(posedge clk);
    #(draw(10000) / 1000.0) rst_n = 1'b0;
    repeat (2 + draw(3)) @(posedge clk);

    // release against the next rising edge, one period ahead
    if (in_window(offset) && notifier) begin
      window_releases++;
      release_at = PERIOD + offset;
      if (offset < 0.0) begin
        #(release_at) rst_n = 1'b1;
        #(-offset + 0.001);
      end else begin
        #(PERIOD);
        #(offset) rst_n = 1'b1;
        #0.001;
      end
      for (int n = 0; n < RESET_FLOPS; n++)
        toggle_notifier(n);
    end else if (in_window(offset)) begin
      window_releases++;
      for (int n = 0; n < RESET_FLOPS; n++) begin
        late[n] = draw(2);
        hold_flop(n, 1'b1);
      end
      release_at = PERIOD + offset;
      released = 1'b0;

      // flops that take the edge, then those that miss it
      if (release_at < PERIOD - 0.001) begin
        #(release_at) rst_n = 1'b1;
        released = 1'b1;
        #(PERIOD - 0.001 - release_at);
      end else
        #(PERIOD - 0.001);
      for (int n = 0; n < RESET_FLOPS; n++)
        if (!late[n]) hold_flop(n, 1'b0);
      if (!released && release_at < PERIOD + 0.001) begin
        #(release_at - PERIOD + 0.001) rst_n = 1'b1;
        released = 1'b1;
        #(PERIOD + 0.001 - release_at);
      end else
        #0.002;
      for (int n = 0; n < RESET_FLOPS; n++)
        if (late[n]) hold_flop(n, 1'b0);
      if (!released)
        #(release_at - PERIOD - 0.001) rst_n = 1'b1;

      fork
        #(PERIOD / 4)
          for (int n = 0; n < RESET_FLOPS; n++)
            free_flop(n);
      join_none
    end else
      #(PERIOD + offset) rst_n = 1'b1;
    events++;
    run_after_release(offset, in_window(offset) && release_at < PERIOD + 0.001);
  endtask

  // ----------------------------------------------------------------------------
  // Test sequence
  // ----------------------------------------------------------------------------

  initial begin : test_sequence
    string sdf;
    int random_events, steps;
    real from, to, step;
    $timeformat(-9, 3, " ns", 10);

    if (!$value$plusargs("sdf=%s", sdf)) $fatal(1, "sequencer_reset_tb: no +sdf=FILE");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "sequencer_reset_tb: no +seed=N");
    if (!$value$plusargs("random=%d", random_events)) $fatal(1, "sequencer_reset_tb: no +random=N");
    if (!$value$plusargs("sweep_from=%f", from)) $fatal(1, "sequencer_reset_tb: no +sweep_from=NS");
    if (!$value$plusargs("sweep_to=%f", to)) $fatal(1, "sequencer_reset_tb: no +sweep_to=NS");
    if (!$value$plusargs("sweep_step=%f", step)) $fatal(1, "sequencer_reset_tb: no +sweep_step=NS");
    if (!$value$plusargs("recovery=%f", recovery)) $fatal(1, "sequencer_reset_tb: no +recovery=NS");
    if (!$value$plusargs("removal=%f", removal)) $fatal(1, "sequencer_reset_tb: no +removal=NS");
    void'($value$plusargs("notifier=%d", notifier));
    $sdf_annotate(sdf, dut);
    steps = $rtoi((to - from) / step + 0.5);

    // power-up state is unknown until the first assertion
    #3.3 rst_n = 1'b0;
    #2 counting = 1'b1;
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    run_after_release(1.0, 1'b0);

    // releases stepped through the flops' recovery and removal windows
    for (int n = 0; n <= steps; n++)
      reset_event(from + n * step);

    // releases at random points of the cycle
    repeat (random_events)
      reset_event(draw(10000) / 1000.0 - PERIOD / 2);

    $display("seqbench reset: %0d releases, %0d inside the recovery or removal window", events, window_releases);
    $display("reset_sequence_failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
