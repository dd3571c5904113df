// ==============================================================================
// sequencer_tb.sv   self-checking testbench of the phase sequencer
// ==============================================================================

`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 10.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] slot;
  logic [3:0] rst_ph;
  logic [1:0] chan;

  logic [3:0] deposit;

  int passed = 0;
  int failed = 0;

  sequencer dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .slot   (slot),
    .rst_ph (rst_ph),
    .chan   (chan)
  );

  always #(PERIOD / 2) clk = ~clk;

  // checking helpers

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %t: %s (slot=%b rst_ph=%b chan=%b)", $realtime, what, slot, rst_ph, chan);
    end
  endtask

  task automatic check_known(input string where);
    check((^{slot, rst_ph, chan}) !== 1'bx, {where, ": an output is x or z"});
  endtask

  function automatic int slot_index(input logic [3:0] value);
    for (int k = 0; k < 4; k++)
      if (value == 4'b0001 << k) return k;
    return -1;
  endfunction

  // One running cycle: at the rising edge the ring moves to the slot after
  // `expected`, the reset phase of that slot is high in the first half and
  // every phase is low in the second half.
  task automatic check_cycle(inout int expected, input string where);
    @(posedge clk) #1;
    expected = (expected + 1) % 4;
    check_known(where);
    check(slot == 4'b0001 << expected, $sformatf("%s: slot should be %0d", where, expected));
    check(chan == (expected + 2) % 4, $sformatf("%s: chan should be %0d", where, (expected + 2) % 4));
    check(rst_ph == 4'b0001 << expected, $sformatf("%s: only rst_ph[%0d] high in the first half", where, expected));
    @(negedge clk) #1;
    check(rst_ph == 4'b0000, $sformatf("%s: rst_ph low in the second half", where));
    check(slot == 4'b0001 << expected, $sformatf("%s: slot steady over the cycle", where));
  endtask

  task automatic check_reset_state(input string where);
    check_known(where);
    check(slot == 4'b0001, {where, ": reset slot is 0"});
    check(rst_ph == 4'b1111, {where, ": every cell held in reset"});
    check(chan == 2'd2, {where, ": reset chan is 2"});
  endtask

  // Release rst_n `offset` ns after a rising edge, then expect the reset
  // state to hold until the synchronizer lets go and the ring to run from
  // slot 0 with no skipped or doubled slot.
  task automatic release_and_run(input real offset, input int cycles);
    int expected;
    int waited;
    @(posedge clk);
    #(offset) rst_n = 1'b1;
    waited = 0;
    while (slot == 4'b0001 && waited < 4) begin
      @(negedge clk) #1;
      check_known($sformatf("release +%0.1f ns", offset));
      check(slot == 4'b0001, "slot stays 0 until the synchronizer releases");
      @(posedge clk) #1;
      waited++;
    end
    check(waited >= 2 && waited <= 3, $sformatf("ring starts 2 to 3 edges after release, took %0d", waited));
    check(slot == 4'b0010, "first slot after reset is 1");
    @(negedge clk) #1;
    expected = 1;
    for (int n = 0; n < cycles; n++)
      check_cycle(expected, $sformatf("release +%0.1f ns, cycle %0d", offset, n));
  endtask

  // Deposit a state in the ring and the slot register between edges, then
  // require one-hot within four rising edges and a clean sequence after that.
  task automatic force_state(input logic [3:0] state);
    int edges;
    int expected;
    @(negedge clk) #1;
    deposit = state;
    force dut.ring = deposit;
    force dut.slot = deposit;
    #1;
    release dut.ring;
    release dut.slot;
    check(slot == state, $sformatf("state %b deposited", state));
    edges = 0;
    while ($countones(slot) != 1 && edges < 5) begin
      @(posedge clk) #1;
      edges++;
    end
    check($countones(slot) == 1 && edges <= 4,
          $sformatf("state %b one-hot after %0d edges", state, edges));
    expected = slot_index(slot);
    for (int n = 0; n < 4 - edges; n++) begin
      @(posedge clk) #1;
      expected = (expected + 1) % 4;
      check(slot == 4'b0001 << expected, $sformatf("state %b stays one-hot", state));
    end
    @(negedge clk) #1;
    for (int n = 0; n < 8; n++)
      check_cycle(expected, $sformatf("after state %b, cycle %0d", state, n));
  endtask

  // test sequence
  real offsets[9] = '{0.0, 0.05, 0.1, 0.2, 0.4, 2.5, 5.0, 7.5, 9.9};

  initial begin
    $timeformat(-9, 3, " ns", 10);

    // asynchronous assertion with no clock edge in between
    #2 rst_n = 1'b0;
    #0.5 check_reset_state("assertion before any edge");
    repeat (3) @(posedge clk);
    #1 check_reset_state("reset held over edges");
    @(negedge clk) #1 check_reset_state("reset held, second half");

    // release at several offsets from the rising edge
    foreach (offsets[step]) begin
      release_and_run(offsets[step], 8);
      #3.3 rst_n = 1'b0;
      #0.1 check_reset_state($sformatf("assertion in run %0d", step));
      repeat (2) @(posedge clk);
    end
    release_and_run(0.3, 4);

    // every ring state
    for (int state = 0; state < 16; state++)
      force_state(state[3:0]);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "sequencer_tb: %0d checks failed", failed);
    $finish;
  end

  // watchdog by cycle count
  initial begin
    repeat (2000) @(posedge clk);
    $fatal(1, "sequencer_tb: watchdog expired");
  end

endmodule
