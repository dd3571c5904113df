// ==============================================================================
// sequencer.sv   slot ring, reset phases and channel index
// ==============================================================================

module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  output logic [3:0] slot,
  output logic [3:0] rst_ph,
  output logic [1:0] chan
);

  logic [1:0] sync;
  logic       running;
  logic [3:0] ring;
  logic [3:0] next;
  logic [3:0] late;
  logic       settled;
  logic [1:0] index;

  // reset synchronizer
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign running = sync[1];

  // self-correcting one-hot ring
  // The first stage takes the NOR of the first three, so any state is one-hot
  // within four clocks and a release inside the recovery window cannot lock up.
  assign next = {ring[2:0], ~|ring[2:0]};

  always_ff @(posedge clk or negedge running)
    if (!running) ring <= 4'b0001;
    else          ring <= next;

  // slot outputs
  // A second register loads the ring's next state and drives only the outputs
  // and identical phase logic. Slot-to-slot skew moves the integration window
  // edges, and the ring's own fan-out differs from stage to stage.
  always_ff @(posedge clk or negedge running)
    if (!running) slot <= 4'b0001;
    else          slot <= next;

  // channel index, registered with the ring
  always_ff @(posedge clk or negedge running)
    if (!running) index <= 2'd2;
    else          index <= {next[0] | next[1], next[1] | next[3]};

  assign chan = index;

  // falling-edge copies
  always_ff @(negedge clk or negedge running)
    if (!running) begin
      late    <= 4'b0000;
      settled <= 1'b0;
    end else begin
      late    <= slot;
      settled <= 1'b1;
    end

  // reset phases
  // Each input of the AND-OR changes on its own clock edge, so the phase cannot
  // glitch. Every cell is held at the reset level while reset is asserted and up
  // to the first falling edge after release, to keep the integrating cell from
  // running its held node into a rail. Only cell 3's first window is short.
  assign rst_ph = (slot & ~late) | {4{~settled}};

endmodule
