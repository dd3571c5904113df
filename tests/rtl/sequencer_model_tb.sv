// ==============================================================================
// sequencer_model_tb.sv   sequencer driving the real-number model
// ==============================================================================

`timescale 1ns / 1ps

module sequencer_model_tb;

  localparam real PERIOD    = 10.0;
  localparam real READ_OUT  = 8.0;
  localparam real VCM       = 1.5;
  localparam real STEP      = 0.04;
  localparam int  LEVELS    = 26;
  localparam int  SLOTS     = 2 * LEVELS + 12;

  // The model's mux settles with a single time constant that its bench fits to
  // the transistors, which meet the specification's 0.1% of full scale at
  // 8 ns after select. The read-out is held to that limit, 1 mV.
  localparam real TOLERANCE = 1e-3;

  // The architecture's reset rule: reset off at least 1 ns before the
  // cell's window opens.
  localparam real RESET_GAP = 1.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] slot;
  logic [3:0] rst_ph;
  logic [1:0] chan;
  real        inp = VCM;
  real        inn = VCM;
  real        outp, outn;

  int  checks = 0;
  int  failures = 0;
  real largest = 0.0;

  sequencer sequencer (
    .clk    (clk),
    .rst_n  (rst_n),
    .slot   (slot),
    .rst_ph (rst_ph),
    .chan   (chan)
  );

  mooringhold_model dut (
    .inp    (inp),
    .inn    (inn),
    .slot   (slot),
    .rst_ph (rst_ph),
    .outp   (outp),
    .outn   (outn)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %t: %s (slot=%b rst_ph=%b chan=%b shown=%0d)",
               $realtime, what, slot, rst_ph, chan, dut.shown);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Reset phases against integration windows
  // ----------------------------------------------------------------------------

  // Every cell is held in reset up to the first falling edge after release,
  // so the phases are checked from the first slot in which a reset ends.
  real reset_end [0:3];
  bit  reset_done [0:3];
  bit  overlap [0:3];
  bit  armed = 1'b0;

  always @(rst_ph) if (rst_n && rst_ph !== 4'b1111) armed = 1'b1;

  for (genvar k = 0; k < 4; k++) begin : cells
    always @(negedge rst_ph[k]) begin
      reset_end[k] = $realtime;
      reset_done[k] = 1'b1;
    end

    always @(rst_ph[k] or slot[(k + 1) % 4])
      if (armed && rst_ph[k] !== 1'b0 && slot[(k + 1) % 4] !== 1'b0)
        overlap[k] = 1'b1;

    always @(posedge slot[(k + 1) % 4]) if (armed) begin
      check(rst_ph[k] === 1'b0 && reset_done[k] && $realtime - reset_end[k] >= RESET_GAP,
            $sformatf("cell %0d reset and off %0.1f ns before its window", k, RESET_GAP));
      reset_done[k] = 1'b0;
    end
  end

  // ----------------------------------------------------------------------------
  // Read-out of every slot
  // ----------------------------------------------------------------------------

  task automatic check_slot(input int count);
    real shown_value, output_value;
    check($countones(slot) == 1 && !$isunknown(slot), "one slot high");
    for (int k = 0; k < 4; k++) begin
      check(!overlap[k], $sformatf("cell %0d not reset while it integrates", k));
      overlap[k] = 1'b0;
    end
    check(!$isunknown(chan) && dut.shown == int'(chan), "chan names the cell shown");
    if (dut.shown >= 0) begin
      shown_value = dut.value[dut.shown];
      output_value = outp - outn;
      if (output_value - shown_value > largest) largest = output_value - shown_value;
      if (shown_value - output_value > largest) largest = shown_value - output_value;
      check(shown_value - output_value <= TOLERANCE && output_value - shown_value <= TOLERANCE,
            $sformatf("slot %0d: output %.6f V against held %.6f V of cell %0d",
                      count, output_value, shown_value, dut.shown));
    end
  endtask

  // ----------------------------------------------------------------------------
  // Staircase and run
  // ----------------------------------------------------------------------------

  function automatic real level(input int count);
    int step;
    step = count % (2 * LEVELS);
    if (step >= LEVELS) step = 2 * LEVELS - 1 - step;
    return -0.5 + STEP * step;
  endfunction

  initial begin
    $timeformat(-9, 3, " ns", 10);
    for (int k = 0; k < 4; k++) begin
      reset_end[k] = 0.0;
      reset_done[k] = 1'b0;
      overlap[k] = 1'b0;
    end

    // reset over three edges, released mid-cycle
    repeat (3) @(posedge clk);
    #2.5 rst_n = 1'b1;

    // one step a slot, read 8 ns after each select
    for (int count = 0; count < SLOTS; count++) begin
      @(posedge clk);
      inp = VCM + 0.5 * level(count);
      inn = VCM - 0.5 * level(count);
      #(READ_OUT) check_slot(count);
    end

    $display("seqbench model: %0d checks, read-out within %.4f mV of the held value", checks, 1e3 * largest);
    $display("failures = %0d", failures);
    $finish;
  end

  // watchdog by cycle count
  initial begin
    repeat (SLOTS + 20) @(posedge clk);
    $fatal(1, "sequencer_model_tb: watchdog expired");
  end

endmodule
